# A latch's feedback loop, found by the verifier from the netlist its decks
# include, and the levels the loop's nodes hold for each stored value: what
# every latch deck that starts closed sets by .ic (the state before the
# measured edge is the settled one, the DC operating point of the closed
# latch; without .ic on the loop the operating point lands on the loop's
# unstable midpoint).
#
# The loop from the devices alone: nets joined through a MOSFET's source
# and drain (never through a rail) form a group, a stage and the output it
# drives; group X drives group Y when a net of X is the gate of a
# device of Y; a feedback loop is a cycle of groups (a strongly connected
# set of two or more), and its nodes are the nets of the cycle that gate a
# device of another group of the cycle.  A resistor joins its two ends
# into one net (the wiring of an rc extraction).
package provide lithe_verify::loops 0.1
package require lithe::cmdargs
package require lithe::func
package require lithe::template
package require lithe::work
package require lithe::runner
package require lithe::measure
package require lithe_verify::libinfo
package require lithe_verify::vdeck

namespace eval lithe_verify::loops {
    namespace import ::lithe::cmdargs::lithe_error
    variable dir [file join [file dirname [file normalize [info script]]] templates]
}

# The devices of subckt in a netlist's text: MOSFETs (an M line, or an X
# line whose model names an nfet or pfet) as {mos d g s b}, resistors as
# {res a b}.  A subckt not in the text is {}.
proc lithe_verify::loops::devices {text subckt} {
    # continuation lines joined first (a '+' after blanks, or a CRLF line end, too)
    regsub -all {\r?\n[ \t]*\+} $text " " text
    set in 0
    set out {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        # name = value as one word
        set w [regexp -all -inline {\S+} [regsub -all {\s*=\s*} [regsub {[;$].*} $line ""] =]]
        set key [string tolower [lindex $w 0]]
        if {$key eq ".subckt"} {
            set in [string equal -nocase [lindex $w 1] $subckt]
            continue
        }
        if {$key eq ".ends"} { set in 0; continue }
        if {!$in} continue
        switch -- [string index $key 0] {
            m {
                if {[regexp -nocase {[np]fet} [lindex $w 5]]} { lappend out [list mos {*}[lrange $w 1 4]] }
            }
            x {
                # the nodes, then the model, then name=value parameters
                set k [lsearch -regexp [lrange $w 1 end] =]
                set args [expr {$k < 0 ? [lrange $w 1 end] : [lrange $w 1 $k]}]
                if {[llength $args] == 5 && [regexp -nocase {[np]fet} [lindex $args end]]} {
                    lappend out [list mos {*}[lrange $args 0 3]]
                }
            }
            r {
                lappend out [list res {*}[lrange $w 1 2]]
            }
        }
    }
    return $out
}

# The loop nodes of a subckt's feedback loop (sorted), rails the names of
# its supply and ground nets (a device's bulk counts as one too).  what
# names cell and netlist in the errors: a netlist with no MOSFET in the
# subckt is error 6047, none or more than one loop 6046.
proc lithe_verify::loops::find {text subckt rails what} {
    set devs [devices $text $subckt]
    set rail {}
    foreach r $rails { dict set rail [string tolower $r] 1 }
    set mos [lsearch -all -inline -index 0 $devs mos]
    if {![llength $mos]} {
        lithe_error 6047 "$what: no MOSFET in subckt $subckt (M lines, or X lines of an nfet or pfet model)"
    }
    foreach d $mos { dict set rail [string tolower [lindex $d 4]] 1 }
    # nets: one name per net, the resistors' ends joined (union-find); a
    # net wired to a rail is that rail (an rc extraction's supply wiring:
    # VPWR -R- VPWR.n0 -R- each source)
    set up {}
    foreach d $devs {
        foreach n [lrange $d 1 end] { dict set up $n $n }
    }
    foreach d [lsearch -all -inline -index 0 $devs res] {
        lassign $d - a b
        join_sets up $a $b
    }
    set railed {}
    dict for {n -} $up {
        if {[dict exists $rail [string tolower $n]]} { dict set railed [root up $n] 1 }
    }
    set net {}
    dict for {n -} $up {
        set r [root up $n]
        if {![dict exists $railed $r]} { dict set net $n $r }
    }
    # groups: nets joined through source and drain
    set grp {}
    dict for {n r} $net { dict set grp $r $r }
    foreach d $mos {
        lassign $d - dn gn sn
        if {[dict exists $net $dn] && [dict exists $net $sn]} { join_sets grp [dict get $net $dn] [dict get $net $sn] }
    }
    set gof {}
    dict for {n r} $net { dict set gof $r [root grp $r] }
    # edges: the gate's group drives the device's; who gates whom
    set to {}
    set gates {}
    foreach d $mos {
        lassign $d - dn gn sn
        set y ""
        foreach n [list $dn $sn] { if {[dict exists $net $n]} { set y [dict get $gof [dict get $net $n]] } }
        if {$y eq "" || ![dict exists $net $gn]} continue
        set gnet [dict get $net $gn]
        set x [dict get $gof $gnet]
        if {$x eq $y} continue
        dict lappend to $x $y
        dict lappend gates $gnet $y
    }
    set cycles [lmap c [sccs [lsort -unique [dict values $gof]] $to] { expr {[llength $c] > 1 ? $c : [continue]} }]
    if {[llength $cycles] != 1} {
        set shown [lmap c $cycles { lsort [lmap g $c { lsort [lmap {n r} $net { expr {[dict get $gof $r] eq $g ? $n : [continue]} }] }] }]
        lithe_error 6046 "$what: [expr {[llength $cycles] ? "[llength $cycles] feedback loops ([join [lmap c $shown { join $c { <-> } }] {; }])" : "no feedback loop"}] in subckt $subckt; a latch has one"
    }
    set cyc [lindex $cycles 0]
    set nodes {}
    dict for {gnet ys} $gates {
        set x [dict get $gof $gnet]
        if {$x ni $cyc} continue
        foreach y $ys {
            if {$y in $cyc} { lappend nodes [name $net $gnet]; break }
        }
    }
    return [lsort $nodes]
}

proc lithe_verify::loops::root {var n} {
    upvar 1 $var up
    while {[dict get $up $n] ne $n} { set n [dict get $up $n] }
    return $n
}

proc lithe_verify::loops::join_sets {var a b} {
    upvar 1 $var up
    set ra [root up $a]
    set rb [root up $b]
    if {$ra ne $rb} { dict set up $rb $ra }
}

# A net's name in decks: of the names joined into it, one without a
# resistor's suffix (no '.') where there is one, else the first.
proc lithe_verify::loops::name {net r} {
    set names [lsort [lmap {n x} $net { expr {$x eq $r ? $n : [continue]} }]]
    set plain [lsearch -inline -not -glob $names *.*]
    return [expr {$plain ne "" ? $plain : [lindex $names 0]}]
}

# Strongly connected sets of a graph (nodes, edges node -> successors),
# Tarjan's walk.
proc lithe_verify::loops::sccs {nodes to} {
    set st [dict create index 0 stack {} idx {} low {} on {} out {}]
    foreach v $nodes {
        if {![dict exists $st idx $v]} { set st [visit $v $to $st] }
    }
    return [dict get $st out]
}

proc lithe_verify::loops::visit {v to st} {
    dict set st idx $v [dict get $st index]
    dict set st low $v [dict get $st index]
    dict incr st index
    dict lappend st stack $v
    dict set st on $v 1
    foreach w [expr {[dict exists $to $v] ? [lsort -unique [dict get $to $v]] : {}}] {
        if {![dict exists $st idx $w]} {
            set st [visit $w $to $st]
            dict set st low $v [expr {min([dict get $st low $v], [dict get $st low $w])}]
        } elseif {[dict get $st on $w]} {
            dict set st low $v [expr {min([dict get $st low $v], [dict get $st idx $w])}]
        }
    }
    if {[dict get $st low $v] == [dict get $st idx $v]} {
        set c {}
        while 1 {
            set w [lindex [dict get $st stack] end]
            dict set st stack [lrange [dict get $st stack] 0 end-1]
            dict set st on $w 0
            lappend c $w
            if {$w eq $v} break
        }
        dict lappend st out $c
    }
    return $st
}

# The inputs of a latch held transparent: dict held (the enable active,
# every other input but the data low) data (0 and 1 -> the first
# assignment of data_in's pins giving it), or error 6040.
proc lithe_verify::loops::transparent {info cellname} {
    set cell [dict get $info cells $cellname]
    set latch [dict get $cell latch]
    set held [lithe::func::when_parse [dict get $latch enable]]
    set dast [lithe::func::parse [dict get $latch data_in]]
    set dvars [lmap v [lithe::func::vars $dast] { expr {[dict exists $held $v] ? [continue] : $v} }]
    set data [lithe_verify::vdeck::data_assignments $dast $dvars $held]
    foreach b {0 1} {
        if {![dict exists $data $b]} {
            lithe_error 6040 "verify [dict get $info name]: cell $cellname: the latch's data_in [dict get $latch data_in] is never $b with its enable [dict get $latch enable] active"
        }
    }
    foreach p [dict get $cell inputs] {
        if {![dict exists $held $p] && $p ni $dvars} { dict set held $p 0 }
    }
    return [dict create held $held data $data]
}

# The deck that reads the loop nodes' levels: the latch transparent (its
# operating point is then unique), the data giving 0, then 1.
proc lithe_verify::loops::state_deck {info cellname net models options nodes} {
    set vdd [dict get $info vdd]
    set latch [dict get $info cells $cellname latch]
    set t [transparent $info $cellname]
    set lets {}
    foreach b {0 1} {
        if {$b} {
            dict for {p v} [dict get $t data $b] { lappend lets "alter Vtie_$p dc [lithe_verify::vdeck::g [expr {$v ? $vdd : 0.0}]]" }
        }
        lappend lets op
        set names {}
        foreach n $nodes {
            lappend names s${b}_[llength $names]
            lappend lets "let [lindex $names end] = v(xcell.$n)"
        }
        lappend lets "print [join $names]"
    }
    variable dir
    return [lithe::template::fill [file join $dir check_latch_state.sp] [dict create \
        LIBRARY [dict get $info name] CELL $cellname \
        LATCH "[dict get $latch state] <- [dict get $latch data_in] while [dict get $latch enable]" \
        NODES [join $nodes {, }] TEMP [lithe_verify::vdeck::g [dict get $info temp]] \
        NETLIST [dict get $net netlist] MODELS $models OPTIONS $options \
        RAILS [lithe_verify::vdeck::rails $info $cellname] \
        TIES [lithe_verify::vdeck::ties [dict merge [dict get $t held] [dict get $t data 0]] $vdd] \
        CONNECTIONS [join [dict get $net ports]] SUBCKT [dict get $net subckt] \
        LETS [join $lets \n]]]
}

# The verifier's prepare step for every latch deck: per cell with a latch
# group (the first library of the manifest says which, and its pg_pins
# name the rails) and per netlist mode, the loop nodes and their levels for
# each stored value, into the net as loops {nodes {N ...} levels {0 {0|1
# ...} 1 {...}}}: the rail each node sits at, from the state deck (each
# within 1% of VDD of a rail, else error 6048; no level printed, 6039; a
# node at one rail for both values, 6049).
proc lithe_verify::loops::prepare {V} {
    set files [dict keys [dict get $V libraries]]
    if {![llength $files]} { return $V }
    set path [file join [dict get $V dir] [lindex $files 0]]
    if {![file readable $path]} { return $V }
    set info [lithe_verify::libinfo::read $path]
    set jobs {}
    set meta {}
    dict for {cellname cell} [dict get $info cells] {
        if {![dict exists $V cells $cellname] || ![dict size [dict get $cell latch]]} continue
        dict for {mode net} [dict get $V cells $cellname nets] {
            set what "verify [dict get $info name]: cell $cellname, netlist [dict get $net netlist]"
            set nodes [find [lithe::work::read_file [dict get $net netlist]] [dict get $net subckt] [dict keys [dict get $cell supplies]] $what]
            set id "verify/latch_state/$cellname/$mode"
            lappend jobs [list $id [state_deck $info $cellname $net [dict get $V cells $cellname models $mode] [dict get $V options] $nodes]]
            dict set meta $id [list $cellname $mode $nodes]
        }
    }
    if {![llength $jobs]} { return $V }
    set outs [lithe::runner::run $jobs "verify: latch state"]
    set vdd [dict get $info vdd]
    dict for {id m} $meta {
        lassign $m cellname mode nodes
        set vals [lithe::measure::parse [dict get $outs $id]]
        set levels {}
        foreach b {0 1} {
            set k 0
            foreach n $nodes {
                set where "verify [dict get $info name]: cell $cellname ($mode netlist) at [dict get $info temp] C: loop node $n with the latch transparent and the data giving $b"
                if {![dict exists $vals s${b}_$k]} {
                    lithe_error 6039 "$where: the state deck printed no level (its output: [string range [string trim [dict get $outs $id]] 0 200])"
                }
                set v [dict get $vals s${b}_$k]
                set l [expr {abs($v) <= 0.01 * $vdd ? 0 : abs($v - $vdd) <= 0.01 * $vdd ? 1 : ""}]
                if {$l eq ""} {
                    lithe_error 6048 "$where: [format %.4f $v] V, not within 1% of VDD of a rail ([format %g $vdd] V)"
                }
                dict lappend levels $b $l
                incr k
            }
        }
        foreach n $nodes a [dict get $levels 0] b [dict get $levels 1] {
            if {$a == $b} {
                lithe_error 6049 "verify [dict get $info name]: cell $cellname ($mode netlist): loop node $n sits at [expr {$a ? "VDD" : "ground"}] whichever value the latch stores; it cannot set the state"
            }
        }
        dict set V cells $cellname nets $mode loops [dict create nodes $nodes levels $levels]
    }
    return $V
}

# A latch net's loop as prepare left it, or error 6019 (a latch deck needs it).
proc lithe_verify::loops::of {net what} {
    if {![dict exists $net loops]} {
        lithe_error 6019 "$what: no loop nodes for the netlist [dict get $net netlist]; the verifier's prepare step (lithe_verify::loops::prepare) finds them before any latch deck"
    }
    return [dict get $net loops]
}

# The .ic line setting a stored value: each loop node at its rail (vdd the
# library's).  Without uic: the operating point is solved with the nodes
# held there, then they are released.
proc lithe_verify::loops::ic {loops stored vdd} {
    return ".ic [join [lmap n [dict get $loops nodes] l [dict get $loops levels $stored] {
        format "v(xcell.%s)=%s" $n [lithe_verify::vdeck::g [expr {$l ? $vdd : 0.0}]]
    }]]"
}

# The measures of the loop nodes' levels at time t: meas lines named
# <prefix>_l<k>, and what each must read, {{name volts node} ...}.
proc lithe_verify::loops::measures {loops stored vdd prefix t} {
    set lines {}
    set expect {}
    set k 0
    foreach n [dict get $loops nodes] l [dict get $loops levels $stored] {
        lappend lines "meas tran ${prefix}_l$k find v(xcell.$n) at=[lithe_verify::vdeck::g $t]"
        lappend expect [list ${prefix}_l$k [expr {$l ? $vdd : 0.0}] $n]
        incr k
    }
    return [list [join $lines \n] $expect]
}
