# The transistors of a subckt as data: what the studies of the kit's
# netlists read (twins, the output pull-up).  Sizes in um: the sky130
# models set `.option scale=1.0u`, so the kit's `w=1e+06u` and Magic's
# `w=1` are both 1 um.
package provide lithe::devices 0.1
package require lithe::cmdargs
package require lithe::extract

namespace eval lithe::devices {
    namespace import ::lithe::cmdargs::lithe_error
    variable suffix {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# A SPICE number with its scale suffix, in the deck's units.
proc lithe::devices::number {s} {
    variable suffix
    if {![regexp -nocase {^([-+0-9.eE]+?)(t|g|meg|k|mil|m|u|n|p|f)?[a-z]*$} $s -> v sfx]
        || ![string is double -strict $v]} {
        return ""
    }
    if {$sfx eq ""} { return [expr {double($v)}] }
    return [expr {$v * [dict get $suffix [string tolower $sfx]]}]
}

# The MOS devices of subckt block text: a list of dicts name, d g s b (nets),
# model, w, l (um) and m.  Lines other than X devices are left out; a device
# with a size that is not a number is error 3101.
proc lithe::devices::parse {block {where ""}} {
    set out {}
    set joined {}
    foreach line [split $block \n] {
        set t [string trim $line]
        if {[string index $t 0] eq "+" && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $t 1 end]"
        } else {
            lappend joined $t
        }
    }
    foreach t $joined {
        set w [regexp -all -inline {\S+} $t]
        if {![string match -nocase x* [lindex $w 0]]} continue
        set params {}
        set nodes {}
        foreach x [lrange $w 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $x -> k v]} {
                dict set params [string tolower $k] $v
            } else {
                lappend nodes $x
            }
        }
        if {[llength $nodes] != 5} continue
        lassign $nodes d g s b model
        set dev [dict create name [lindex $w 0] d $d g $g s $s b $b model $model m 1]
        foreach k {w l m} {
            if {![dict exists $params $k]} continue
            set v [number [dict get $params $k]]
            if {$v eq ""} {
                lithe_error 3101 "$where: device [lindex $w 0]: $k=[dict get $params $k] is not a number"
            }
            # under scale=1u the kit's 1e+06u and Magic's 1 are both 1 um
            dict set dev $k $v
        }
        lappend out $dev
    }
    return $out
}

# The devices of CELL in the kit's transistor netlist.
proc lithe::devices::of_kit_cell {kit cell} {
    return [parse [lithe::extract::kit_subckt $kit $cell] "cell $cell"]
}

# Whether a device is a p-channel one (its model names a pfet).
proc lithe::devices::is_p {dev} {
    return [string match -nocase *pfet* [dict get $dev model]]
}
