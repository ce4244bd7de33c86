# Twins in the kit: two cells whose transistor netlists are the same devices
# on the same nets once pins are renamed (isobufsrc_1 is nor2b_1 with A on
# B_N and SLEEP on A).  A twin's delay tables in the kit's Liberty say
# whether the kit characterised the cell or copied its twin's tables: two
# characterisations of one netlist under different names differ in their
# last digits; copies are equal.
package provide lithe::twins 0.1
package require lithe::cmdargs
package require lithe::devices
package require lithe::extract
package require lithe::liberty
package require lithe::work

namespace eval lithe::twins {
    namespace import ::lithe::cmdargs::lithe_error
    variable quantities {cell_rise rise_transition cell_fall fall_transition}
    variable memo
    array set memo {}
}

# Every subckt of the kit's netlist: name -> {ports devices}, read once.
proc lithe::twins::kit_cells {kit} {
    variable memo
    set path [lithe::extract::kit_netlist $kit]
    if {[info exists memo($path)]} { return $memo($path) }
    set out {}
    set name ""
    foreach line [split [lithe::work::read_file $path] \n] {
        set w [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $w 0]]
        if {$first eq ".subckt"} {
            set name [lindex $w 1]
            set ports [lrange $w 2 end]
            set block "$line\n"
        } elseif {$name ne ""} {
            append block $line \n
            if {$first eq ".ends"} {
                dict set out $name [list $ports [lithe::devices::parse $block "cell $name"]]
                set name ""
            }
        }
    }
    set memo($path) $out
    return $out
}

# What a device is without its nets: model and size.
proc lithe::twins::kind {dev} {
    return [list [dict get $dev model] [dict get $dev w] [dict get $dev l] [dict get $dev m]]
}

# Each net's incidences: net -> sorted {kind terminal} (drain and source
# one terminal, a MOS being symmetric).
proc lithe::twins::incidences {devs} {
    set inc {}
    foreach d $devs {
        set k [kind $d]
        foreach t {d g s b} {
            dict lappend inc [dict get $d $t] [list $k [expr {$t in {d s} ? "sd" : $t}]]
        }
    }
    dict for {n l} $inc { dict set inc $n [lsort $l] }
    return $inc
}

# The devices under a net map, as a sorted list: equal lists are the same
# circuit.
proc lithe::twins::canonical {devs map} {
    set out {}
    foreach d $devs {
        set m [lmap t {d g s b} { dict get $map [dict get $d $t] }]
        lappend out [list [kind $d] [lindex $m 1] [lsort [list [lindex $m 0] [lindex $m 2]]] [lindex $m 3]]
    }
    return [lsort $out]
}

# A map of the nets of devices a (ports pa) onto those of b (ports pb)
# under which the two are the same circuit, ports onto ports: dict, or {}
# when there is none.  Backtracking over nets with equal incidences.
proc lithe::twins::match {a pa b pb} {
    if {[llength $a] != [llength $b]} { return {} }
    if {[lsort [lmap d $a { kind $d }]] ne [lsort [lmap d $b { kind $d }]]} { return {} }
    set ia [incidences $a]
    set ib [incidences $b]
    # the most connected nets first: fewest choices early
    set nets [lsort -command {apply {{x y} {
        upvar 1 ia ia
        expr {[llength [dict get $ia $y]] - [llength [dict get $ia $x]]}
    }}} [dict keys $ia]]
    set want [canonical $b [dict create {*}[concat {*}[lmap n [dict keys $ib] { list $n $n }]]]]
    return [assign $nets 0 {} {} $ia $ib $pa $pb $a $want]
}

proc lithe::twins::assign {nets k map used ia ib pa pb a want} {
    if {$k == [llength $nets]} {
        return [expr {[canonical $a $map] eq $want ? $map : {}}]
    }
    set n [lindex $nets $k]
    set port [expr {$n in $pa}]
    dict for {c inc} $ib {
        if {[dict exists $used $c] || $inc ne [dict get $ia $n] || ($c in $pb) != $port} continue
        set r [assign $nets [expr {$k + 1}] [dict replace $map $n $c] [dict replace $used $c 1] $ia $ib $pa $pb $a $want]
        if {[llength $r]} { return $r }
    }
    return {}
}

# The kit cells that are twins of cell: a list of {twin pinmap}, pinmap
# the cell's pins used by its devices -> the twin's.
proc lithe::twins::find {kit cell} {
    set cells [kit_cells $kit]
    if {![dict exists $cells $cell]} {
        lithe_error 3102 "cell $cell has no subckt in the kit netlist [lithe::extract::kit_netlist $kit]"
    }
    lassign [dict get $cells $cell] pa a
    set out {}
    dict for {name pd} $cells {
        if {$name eq $cell} continue
        lassign $pd pb b
        set map [match $a $pa $b $pb]
        if {![llength $map]} continue
        set pins {}
        dict for {n c} $map { if {$n in $pa} { dict set pins $n $c } }
        lappend out [list $name $pins]
    }
    return $out
}

# The kit's delay tables of cell and of its twin in one Liberty file, arc
# by arc under the pin map: a list of dicts arc (related->pin of cell),
# twin_arc, tables (quantity -> largest |cell - twin| / |twin| over its
# entries, 0 when equal), same_index (1 when both tables have the same
# indices) and worst.  Error 3103 when a timing group of the cell has no
# counterpart in the twin.
proc lithe::twins::compare {lib cell twin pinmap} {
    variable quantities
    set ca [lithe::liberty::read_cell $lib $cell]
    set cb [lithe::liberty::read_cell $lib $twin]
    if {$ca eq {} || $cb eq {}} {
        lithe_error 3104 "Liberty $lib: no cell [expr {$ca eq {} ? $cell : $twin}]"
    }
    set out {}
    foreach pin [lithe::liberty::groups $ca pin] {
        set pname [lindex [dict get $pin args] 0]
        foreach t [lithe::liberty::groups $pin timing] {
            if {[lithe::liberty::group $t cell_rise] eq {}} continue
            set rp [lithe::liberty::attr $t related_pin]
            set ttype [lithe::liberty::attr $t timing_type combinational]
            if {![dict exists $pinmap $pname] || ![dict exists $pinmap $rp]} {
                lithe_error 3103 "Liberty $lib: cell $cell arc $rp->$pname: a pin the twin $twin has no counterpart for"
            }
            set tp [dict get $pinmap $pname]
            set trp [dict get $pinmap $rp]
            set tt {}
            foreach g [lithe::liberty::groups [lithe::liberty::group $cb pin $tp] timing] {
                if {[lithe::liberty::attr $g related_pin] eq $trp
                    && [lithe::liberty::attr $g timing_type combinational] eq $ttype
                    && [lithe::liberty::group $g cell_rise] ne {}} {
                    set tt $g
                    break
                }
            }
            if {$tt eq {}} {
                lithe_error 3105 "Liberty $lib: cell $cell arc $rp->$pname has no timing group $trp->$tp in its twin $twin"
            }
            set tabs {}
            set same 1
            foreach q $quantities {
                set ga [lithe::liberty::group $t $q]
                set gb [lithe::liberty::group $tt $q]
                foreach i {index_1 index_2} {
                    if {[lithe::liberty::numbers [lithe::liberty::cattr $ga $i]] ne [lithe::liberty::numbers [lithe::liberty::cattr $gb $i]]} {
                        set same 0
                    }
                }
                set worst 0.0
                foreach ra [lithe::liberty::table_values $ga] rb [lithe::liberty::table_values $gb] {
                    foreach x $ra y $rb {
                        set d [expr {$x == $y ? 0.0 : abs($x - $y) / abs($y)}]
                        if {$d > $worst} { set worst $d }
                    }
                }
                dict set tabs $q $worst
            }
            lappend out [dict create arc "$rp->$pname" twin_arc "$trp->$tp" tables $tabs same_index $same \
                worst [tcl::mathfunc::max {*}[dict values $tabs]]]
        }
    }
    return $out
}
