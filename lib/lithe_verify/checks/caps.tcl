# Every input pin's capacitance, rise_capacitance and fall_capacitance
# against the verifier's own constant-current runs, averaged over the
# kit's grid of the cell; the bound 5% of the specification.  Its planted
# faults: the specification's capacitance doubled (on a cell no earlier
# fault took), and one rise_capacitance just past and just inside the
# tolerance.
package provide lithe_verify::check::caps 0.1
package require lithe::work
package require lithe::measure
package require lithe_verify::registry
package require lithe_verify::gates
package require lithe_verify::sample
package require lithe_verify::kitref
package require lithe_verify::vdeck_cap
package require lithe_verify::loops
package require lithe_verify::plant
package require lithe_verify::fmt

namespace eval lithe_verify::check::caps {
    namespace import ::lithe_verify::fmt::*
    variable reason "LITHE's figure is the charge drawn through the pin while a linear input ramp lasts, over VDD, averaged over the kit's grid of the cell; the verifier's drives the pin with a constant current sized from the library's own figure and times the swing from rail to rail. The two stimuli split the Miller charge differently at single points (up to 7.5%) but their grid averages agree within 1% (measured on clkinvkapwr_4, isobufsrc_1/_8 and inputiso1n_1 at 25 C before the 5% bound was set); a doubled capacitance is far outside."
}

lithe_verify::registry::register caps {
    order 80
    title "Pin capacitance against the verifier's own constant-current measurement"
    prepare lithe_verify::check::caps::prepare
    jobs lithe_verify::check::caps::jobs
    collect lithe_verify::check::caps::collect
    judge lithe_verify::check::caps::judge
    run lithe_verify::check::caps::run
    keys lithe_verify::check::caps::keys
    figures lithe_verify::check::caps::figures
    markdown lithe_verify::check::caps::markdown
    faults lithe_verify::check::caps::faults
    points lithe_verify::check::caps::points
}

# The loop nodes and levels a latch's enable starts from where its edge
# starts closed (lithe_verify::loops::prepare).  Every check's prepare runs
# before any check's decks, whatever the checks' order; the entries check's
# prepare finds them too, so this one finds them only where no prepare
# before it did (they are found for every latch at once).
proc lithe_verify::check::caps::prepare {V} {
    dict for {cellname c} [dict get $V cells] {
        dict for {mode net} [dict get $c nets] {
            if {[dict exists $net loops]} { return $V }
        }
    }
    return [lithe_verify::loops::prepare $V]
}

# A deck per row of the kit's grid of the cell, per input pin with rise and
# fall capacitances (in a latch, one per start of its edges: closed with a
# stored value, or open; lithe_verify::vdeck_cap).  plan: id -> {libpath
# cell pin plan}.
proc lithe_verify::check::caps::jobs {V infos} {
    set jobs {}
    set meta {}
    foreach info $infos {
        set tag [file rootname [file tail [dict get $info path]]]
        dict for {cellname cell} [dict get $info cells] {
            set kgrid [lithe_verify::kitref::grid $V $cellname]
            foreach pin [dict get $cell inputs] {
                if {![dict exists $cell caps $pin rise_capacitance] || ![dict exists $cell caps $pin fall_capacitance]} continue
                if {![lithe_verify::plant::in_scope $info pin $cellname $pin]} continue
                if {$kgrid eq {}} continue
                set mode [dict get $V cells $cellname mode]
                set r 0
                foreach row [lithe_verify::sample::grid_rows c {*}$kgrid] {
                    foreach d [lithe_verify::vdeck_cap::cap_deck $info $cellname $pin [dict get $V cells $cellname nets $mode] \
                            [dict get $V cells $cellname models $mode] [dict get $V options] $row] {
                        lassign $d part text plan
                        set id "verify/$tag/$cellname/$pin/capacitance/c$r[expr {$part ne "" ? "/$part" : ""}]"
                        lappend jobs [list $id $text]
                        dict set meta $id [list [dict get $info path] $cellname $pin $plan]
                    }
                    incr r
                }
            }
        }
    }
    return [dict create jobs $jobs plan $meta]
}

# -> dict libpath -> cap -> cell -> pin -> tag -> {rise_capacitance v
# fall_capacitance v} (library units).
proc lithe_verify::check::caps::collect {V infos meta outs} {
    set byid {}
    foreach info $infos { dict set byid [dict get $info path] $info }
    set out {}
    dict for {id m} $meta {
        lassign $m lp cellname pin plan
        set vals [lithe::measure::parse [dict get $outs $id]]
        # a point's two edges may come from two decks
        dict for {t qv} [lithe_verify::vdeck_cap::cap_results [dict get $byid $lp] $cellname $pin $plan $vals] {
            if {[dict exists $out $lp cap $cellname $pin $t]} {
                set qv [dict merge [dict get $out $lp cap $cellname $pin $t] $qv]
            }
            dict set out $lp cap $cellname $pin $t $qv
        }
    }
    return $out
}

proc lithe_verify::check::caps::judge {V info D} {
    return [dict create caps [cap_check $info $D]]
}

proc lithe_verify::check::caps::run {V infos libs} {
    variable reason
    return [dict create cap_bound [list $lithe_verify::gates::cap_bound $reason]]
}

# {cap CELL PIN ATTRIBUTE} per attribute outside its bound or missing.
proc lithe_verify::check::caps::keys {r} {
    set keys {}
    dict for {cellname per} [dict get $r caps] {
        dict for {pin attrs} $per {
            dict for {a v} $attrs {
                if {![lindex $v 0]} { lappend keys [list cap $cellname $pin $a] }
            }
        }
    }
    return $keys
}

proc lithe_verify::check::caps::figures {R} {
    set f {}
    foreach r [dict get $R libs] {
        dict for {cell per} [dict get $r caps] {
            dict for {pin attrs} $per {
                dict for {a v} $attrs {
                    lappend f [list "$a [dict get $r name] $cell $pin" [lindex $v 0]]
                }
            }
        }
    }
    return $f
}

proc lithe_verify::check::caps::markdown {R libs} {
    set o ""
    lassign [dict get $R cap_bound] cb cwhy
    append o "Bound: [pct $cb]. $cwhy\n\n"
    append o "| temperature | cell | pin | capacitance, library / verifier (pF) | rise | fall | worst error | verdict |\n|---|---|---|---|---|---|---|---|\n"
    foreach r $libs {
        dict for {cell per} [dict get $r caps] {
            dict for {pin attrs} $per {
                set cols {}
                set worst 0.0
                set pass 1
                foreach a {capacitance rise_capacitance fall_capacitance} {
                    if {![dict exists $attrs $a]} { lappend cols "-"; set pass 0; continue }
                    lassign [dict get $attrs $a] p got ref rel
                    if {!$p} { set pass 0 }
                    if {$rel eq "missing" || $got eq ""} { lappend cols "missing"; continue }
                    lappend cols "[format %.6f $got] / [format %.6f $ref]"
                    set worst [expr {max($worst, $rel)}]
                }
                append o "| [tc $r] C | $cell | $pin | [join $cols { | }] | [pct $worst] | [ok $pass] |\n"
            }
        }
    }
    return $o
}

# Each input pin's capacitance, rise_capacitance and fall_capacitance
# against the constant-current runs averaged over the pin's grid (of a
# planted copy, its target pin's alone).
proc lithe_verify::check::caps::cap_check {info spice} {
    set cap_bound $lithe_verify::gates::cap_bound
    set out {}
    dict for {cellname cell} [dict get $info cells] {
        foreach pin [dict get $cell inputs] {
            if {![lithe_verify::plant::in_scope $info pin $cellname $pin]} continue
            if {![dict exists $spice cap $cellname $pin]} {
                if {[dict exists $cell caps $pin]} {
                    dict set out $cellname $pin capacitance [list 0 "" "" missing]
                }
                continue
            }
            set sum {rise_capacitance 0.0 fall_capacitance 0.0}
            set n 0
            dict for {t v} [dict get $spice cap $cellname $pin] {
                foreach a {rise_capacitance fall_capacitance} {
                    dict set sum $a [expr {[dict get $sum $a] + [dict get $v $a]}]
                }
                incr n
            }
            set ref [dict create rise_capacitance [expr {[dict get $sum rise_capacitance] / $n}] \
                fall_capacitance [expr {[dict get $sum fall_capacitance] / $n}]]
            dict set ref capacitance [expr {([dict get $ref rise_capacitance] + [dict get $ref fall_capacitance]) / 2.0}]
            foreach a {capacitance rise_capacitance fall_capacitance} {
                if {![dict exists $cell caps $pin $a]} {
                    dict set out $cellname $pin $a [list 0 "" [dict get $ref $a] missing]
                    continue
                }
                set got [dict get $cell caps $pin $a]
                set g [lithe_verify::gates::within $got [dict get $ref $a] $cap_bound 0.0]
                dict set out $cellname $pin $a [list [dict get $g ok] $got [dict get $ref $a] [dict get $g rel]]
            }
        }
    }
    return $out
}

# A pin's capacitance is touched and run where the pin has runs.
proc lithe_verify::check::caps::points {V p info D} {
    lassign [dict get $p target] kind cellname pin
    return [list 1 [dict exists $D cap $cellname $pin]]
}

# The faults, in the target library: the capacitances of the first pin of
# the first cell no earlier fault claimed doubled; the first cell's first
# pin's rise_capacitance just past and just inside the tolerance.
proc lithe_verify::check::caps::faults {ctx} {
    set info [dict get $ctx target]
    set cb $lithe_verify::gates::cap_bound
    set text [lithe::work::read_file [dict get $info path]]
    set cells [dict keys [dict get $info cells]]
    set out {}
    set cc [lithe_verify::plant::other $cells [dict get $ctx claimed]]
    set pin [lindex [dict keys [dict get $info cells $cc caps]] 0]
    set t2 $text
    foreach a {capacitance rise_capacitance fall_capacitance} {
        set t2 [lithe_verify::plant::set_pin_attr $t2 $cc $pin $a [expr {2 * [dict get $info cells $cc caps $pin $a]}]]
    }
    lappend out [dict create name cap_doubled \
        what "capacitance, rise_capacitance and fall_capacitance of $cc pin $pin doubled" \
        text $t2 target [list pin $cc $pin {capacitance rise_capacitance fall_capacitance}] expect caught claims $cc]
    set ec [lindex $cells 0]
    set pin [lindex [dict keys [dict get $info cells $ec caps]] 0]
    set c [dict get $info cells $ec caps $pin rise_capacitance]
    foreach {name k expect} [list near_cap $lithe_verify::gates::near caught inside_cap $lithe_verify::gates::inside clean] {
        set nv [expr {$c * (1 + $k * $cb)}]
        lappend out [dict create name $name \
            what "rise_capacitance of $ec pin $pin: $c -> [format %.6g $nv] ($k x the allowed error)" \
            text [lithe_verify::plant::set_pin_attr $text $ec $pin rise_capacitance $nv] \
            target [list pin $ec $pin rise_capacitance] expect $expect]
    }
    return [lmap p $out { dict replace $p info $info }]
}
