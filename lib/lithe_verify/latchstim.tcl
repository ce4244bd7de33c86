# The latch's constraints as the written library states them, and the
# verifier's own stimulus for probing them (doc/latch-criterion.md): the
# latch's pins and output from its latch group and functions, every entry
# and every midpoint of each constraint table, and the PWLs on the enable
# and the data pin of a setup, hold or pulse-width probe.
package provide lithe_verify::latchstim 0.1
package require lithe::cmdargs
package require lithe::func
package require lithe::thresholds
package require lithe::template
package require lithe_verify::gates
package require lithe_verify::sample
package require lithe_verify::table
package require lithe_verify::plant

namespace eval lithe_verify::latchstim {
    namespace import ::lithe::cmdargs::lithe_error
    # first edge of a probe (s)
    variable t0 100e-12
    variable kinds {setup_falling setup hold_falling hold min_pulse_width mpw}
    namespace export kind arc_name quantity in_scope latch entries slews point_tag unseen_points ramp at_in edge setup_hold_stim mpw_stim g rulings
}

proc lithe_verify::latchstim::g {v} { return [lithe::template::num $v] }

# A constraint's kind (setup, hold, mpw), or error 6401 for a timing_type
# the criterion does not cover.
proc lithe_verify::latchstim::kind {info cellname con} {
    variable kinds
    set t [dict get $con timing_type]
    if {![dict exists $kinds $t]} {
        lithe_error 6401 "verify [dict get $info name]: cell $cellname pin [dict get $con pin]: timing_type $t has no criterion in doc/latch-criterion.md (setup_falling, hold_falling, min_pulse_width)"
    }
    return [dict get $kinds $t]
}

proc lithe_verify::latchstim::arc_name {con} {
    return "[dict get $con related_pin]->[dict get $con pin]"
}

# The quantity of a table in failure keys: setup_rise, hold_fall, mpw_rise.
proc lithe_verify::latchstim::quantity {kind q} {
    return "${kind}_[lindex [split $q _] 0]"
}

# Whether a constraint group is one a library's checks run on: on a
# planted copy, a group of the fault's target arc whose quantities
# (setup_rise, ...) the target names (lithe_verify::plant::in_scope).
proc lithe_verify::latchstim::in_scope {info cellname con} {
    if {![dict exists $info scope]} { return 1 }
    set kind [kind $info $cellname $con]
    return [lithe_verify::plant::in_scope $info arc $cellname [arc_name $con] \
        [list [quantity $kind rise_constraint] [quantity $kind fall_constraint]]]
}

# The latch as the cell's description gives it: enable and data pins, the
# output and its level for each stored value V, the loads on it every
# constraint is checked at: every index_2 of the cell's delay tables up to
# the output's max_capacitance, and it (the grid), and the geometric
# midpoint of every two adjacent ones (the verifier's own loads between,
# which an entry's second round runs next to the load closest to failing,
# lithe_verify::probeloads).  dict enable data out qlevel {0 l0 1 l1} light
# heavy grid between (library units: the smallest, the largest, the grid,
# the midpoints).
proc lithe_verify::latchstim::latch {info cellname {out ""}} {
    set cell [dict get $info cells $cellname]
    set l [dict get $cell latch]
    set where "verify [dict get $info name]: cell $cellname"
    if {$l eq {}} {
        lithe_error 6402 "$where has setup, hold or pulse-width tables but no latch group: the criterion is a latch's"
    }
    set en [dict get $l enable]
    set d [dict get $l data_in]
    foreach p [list $en $d] {
        if {$p ni [dict get $cell inputs]} {
            lithe_error 6403 "$where: the latch's enable or data_in '$p' is not an input pin (inputs [dict get $cell inputs]); the criterion needs an active-high enable pin"
        }
    }
    set others [lsearch -all -inline -not -regexp [dict get $cell inputs] "^($en|$d)\$"]
    if {[llength $others]} {
        lithe_error 6404 "$where: inputs [join $others {, }] besides the latch's enable and data; the criterion gives them no level"
    }
    # the output: the one named (related_output_pin), else the first whose
    # function is the latch's state
    set st [list [dict get $l state] [dict get $l state_n]]
    set qlevel {}
    dict for {pin func} [dict get $cell functions] {
        if {$out ne "" && $pin ne $out} continue
        set ast [lithe::func::parse $func]
        set vars [lithe::func::vars $ast]
        if {![llength $vars] || [llength [lsearch -all -inline -not -regexp $vars "^([join $st |])\$"]]} continue
        set out $pin
        foreach v {0 1} {
            dict set qlevel $v [lithe::func::eval $ast [dict create [lindex $st 0] $v [lindex $st 1] [expr {!$v}]]]
        }
        break
    }
    if {$qlevel eq {}} {
        lithe_error 6405 "$where: no output whose function is the latch's state [join $st {, }]"
    }
    set loads {}
    foreach arc [dict get $cell arcs] {
        foreach l [dict get $arc index_2] { lappend loads [expr {double($l)}] }
    }
    if {![llength $loads]} {
        lithe_error 6406 "$where: no delay table with loads; the lightest load on $out is the smallest index_2 of the cell's delay tables"
    }
    if {![dict exists $cell max_capacitance $out]} {
        lithe_error 6413 "$where: output $out has no max_capacitance; the constraints must hold up to it, the heaviest load checked"
    }
    set heavy [expr {double([dict get $cell max_capacitance $out])}]
    # every index_2 up to the max_capacitance, and it
    set grid [lsort -real -unique [concat [lmap l $loads { expr {$l <= $heavy ? $l : [continue]} }] [list $heavy]]]
    # and between every two of them: their geometric midpoint, to four
    # significant digits
    set between [lmap a [lrange $grid 0 end-1] b [lrange $grid 1 end] { expr {double([format %.4g [expr {sqrt($a * $b)}]])} }]
    return [dict create enable $en data $d out $out qlevel $qlevel light [lindex $grid 0] heavy $heavy grid $grid between $between]
}

# The entries checked: every entry of each table.  A list of {q i j
# value ruling}; for a table on index_1 alone (min_pulse_width) i is 0 and
# j indexes index_1; ruling the load the library says rules the entry
# (rulings).
proc lithe_verify::latchstim::entries {info cellname con} {
    set rule [rulings $info $cellname $con]
    set out {}
    foreach q {rise_constraint fall_constraint} {
        if {![dict exists $con tables $q]} continue
        set i 0
        foreach row [dict get $con tables $q] {
            set j 0
            foreach v $row { lappend out [list $q $i $j $v [lindex [dict get $rule $q] $i $j]]; incr j }
            incr i
        }
    }
    return $out
}

# The load that rules each entry, as the library states it
# (lithe_ruling_load_rise/_fall of the timing group: rows by index_1
# separated by ";", a load in library units per entry): q -> rows, the
# tables' shape.  A table without one, or one that does not parse to its
# shape in positive numbers, is error 6414: the check at value - margin
# needs it.
proc lithe_verify::latchstim::rulings {info cellname con} {
    set out {}
    foreach q {rise_constraint fall_constraint} {
        if {![dict exists $con tables $q]} continue
        set a lithe_ruling_load_[lindex [split $q _] 0]
        set text [expr {[dict exists $con ruling $q] ? [dict get $con ruling $q] : ""}]
        set rows [lmap r [split $text ";"] { string trim $r }]
        set tab [dict get $con tables $q]
        set ok [expr {$text ne "" && [llength $rows] == [llength $tab]}]
        if {$ok} {
            foreach r $rows t $tab {
                if {[llength $r] != [llength $t]} { set ok 0; break }
                foreach v $r {
                    if {![string is double -strict $v] || $v <= 0} { set ok 0 }
                }
            }
        }
        if {!$ok} {
            lithe_error 6414 "[dict get $info path]: cell $cellname [dict get $con timing_type] [arc_name $con] $q: $a '$text' does not give a load for each of the table's [llength $tab]x[llength [lindex $tab 0]] entries (rows by index_1, separated by ';'); the check at value - margin runs at the ruling load"
        }
        dict set out $q [lmap r $rows { lmap v $r { expr {double($v)} } }]
    }
    return $out
}

# The transitions of an entry: {index_1 value, index_2 value or ""}.
proc lithe_verify::latchstim::slews {con i j} {
    if {![llength [dict get $con index_2]]} {
        return [list [lindex [dict get $con index_1] $j] ""]
    }
    return [list [lindex [dict get $con index_1] $i] [lindex [dict get $con index_2] $j]]
}

proc lithe_verify::latchstim::point_tag {con i j} {
    return [expr {[llength [dict get $con index_2]] ? "g${i}_$j" : "g$j"}]
}

# The points the tables never saw: every arithmetic midpoint between
# adjacent indices, in both indices ((n1-1)(n2-1) a table; n1-1 for a table
# on index_1 alone), as lithe_verify::sample::midpoints gives the delay tables'.
# The value there is the table's bilinear interpolation on its index axes
# (linear for one axis), OpenSTA's for constraint tables
# (lithe_verify::table::bilinear, checked against OpenSTA's setup and hold on
# the latch path).  A list of {q tag s1 s2 value i j ruling}, tag
# m<i>_<j> (m<j> for one axis), ruling the loads that rule the entries
# around it, each once.
proc lithe_verify::latchstim::unseen_points {info cellname con} {
    set rule [rulings $info $cellname $con]
    set out {}
    set i1 [dict get $con index_1]
    set i2 [dict get $con index_2]
    foreach q {rise_constraint fall_constraint} {
        if {![dict exists $con tables $q]} continue
        set rows [dict get $con tables $q]
        set rr [dict get $rule $q]
        set i 0
        foreach s1 [lithe_verify::sample::midpoints $i1] {
            if {[llength $i2]} {
                set j 0
                foreach s2 [lithe_verify::sample::midpoints $i2] {
                    set i_ [expr {$i + 1}]
                    set j_ [expr {$j + 1}]
                    set near [lsort -real -unique [list [lindex $rr $i $j] [lindex $rr $i $j_] [lindex $rr $i_ $j] [lindex $rr $i_ $j_]]]
                    lappend out [list $q m${i}_$j $s1 $s2 [lithe_verify::table::bilinear $i1 $i2 $rows $s1 $s2] $i $j $near]
                    incr j
                }
            } else {
                # one row along index_1: an axis of one point is constant
                set near [lsort -real -unique [list [lindex $rr 0 $i] [lindex $rr 0 [expr {$i + 1}]]]]
                lappend out [list $q m$i $s1 "" [lithe_verify::table::bilinear {0} $i1 $rows 0 $s1] 0 $i $near]
            }
            incr i
        }
    }
    return $out
}

# The full-swing ramp (s) of an edge whose table index is slew.
proc lithe_verify::latchstim::ramp {info edge slew} {
    return [expr {[lithe::thresholds::ramp [dict get $info thr] $edge $slew] * [dict get $info units time]}]
}

# Where in its ramp an edge crosses the input threshold (fraction of the
# ramp's duration).
proc lithe_verify::latchstim::at_in {info edge} {
    set thr [dict get $info thr]
    return [expr {$edge eq "rise" ? [dict get $thr in_rise] : 1.0 - [dict get $thr in_fall]}]
}

proc lithe_verify::latchstim::edge {v} { return [expr {$v ? "rise" : "fall"}] }

# Setup (D moves to V, its crossing s before the enable's falling one) and
# hold (the latch holds !V; D moves to V, its crossing h after the
# enable's).  x in library units; load_f the output's load (F), which sets
# when the run is settled (lithe_verify::gates::settle_time).  role
# relaxed: D's ramp ends that long before the enable starts to fall.
# -> dict en d tref from settle note.
proc lithe_verify::latchstim::setup_hold_stim {info kind V sc sd x role load_f} {
    variable t0
    set settle [lithe_verify::gates::settle_time $load_f]
    set ts [dict get $info units time]
    set vdd [dict get $info vdd]
    set de [edge $V]
    set rd [ramp $info $de $sd]
    set rc [ramp $info fall $sc]
    set ad [at_in $info $de]
    set ac [at_in $info fall]
    if {$role eq "relaxed"} {
        set d0 $t0
        set td [expr {$d0 + $rd * $ad}]
        set c0 [expr {$d0 + $rd + $settle}]
        set note "relaxed: D settled before the enable falls"
    } else {
        # the enable's crossing tc, D's td = tc - s (setup) or tc + h (hold)
        set off [expr {($kind eq "setup" ? -1 : 1) * $x * $ts}]
        set tc [expr {$t0 + max($rc * $ac, $rd * $ad - $off)}]
        set td [expr {$tc + $off}]
        set c0 [expr {$tc - $rc * $ac}]
        set d0 [expr {$td - $rd * $ad}]
        set note "$kind [g $x] ($role)"
    }
    lassign [expr {$V ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
    set end [expr {max($c0 + $rc, $d0 + $rd) + $settle}]
    return [dict create en [list 0 $vdd $c0 $vdd [expr {$c0 + $rc}] 0] \
        d [list 0 $v0 $d0 $v0 [expr {$d0 + $rd}] $v1] \
        tref $td from [expr {min($c0, $d0)}] settle $end \
        note "$note; enable falls with transition [g $sc], D [expr {$V ? "rises" : "falls"}] with [g $sd]"]
}

# Min pulse width: the latch closed, storing !V with D at V from t=0 (the
# settled state, set by .ic on the loop nodes: probedecks::decks), then the
# enable pulses high for w between its crossings, both edges with
# transition slew.  role relaxed: the pulse falls the settling time of
# load_f (F, the output's load) after its rising ramp ends.  Pulses
# narrower than their ramps are clipped where the two ramps meet.
proc lithe_verify::latchstim::mpw_stim {info V slew w role load_f} {
    variable t0
    set settle [lithe_verify::gates::settle_time $load_f]
    set ts [dict get $info units time]
    set vdd [dict get $info vdd]
    set rr [ramp $info rise $slew]
    set rf [ramp $info fall $slew]
    set a $t0
    set tr [expr {$a + $rr * [at_in $info rise]}]
    if {$role eq "relaxed"} {
        set f0 [expr {$a + $rr + $settle}]
        set note "relaxed: a pulse wide enough that the output settles before it ends"
    } else {
        set f0 [expr {$tr + $w * $ts - $rf * [at_in $info fall]}]
        set note "min_pulse_width [g $w] ($role)"
    }
    set en [list 0 0 $a 0]
    if {$a + $rr < $f0} {
        lappend en [expr {$a + $rr}] $vdd $f0 $vdd [expr {$f0 + $rf}] 0
    } else {
        # the rising and the falling line meet at tp
        set tp [expr {(1.0 + $a / $rr + $f0 / $rf) / (1.0 / $rr + 1.0 / $rf)}]
        if {$tp > $a} {
            lappend en $tp [expr {$vdd * ($tp - $a) / $rr}] [expr {$f0 + $rf}] 0
        }
    }
    set v1 [expr {$V ? $vdd : 0.0}]
    return [dict create en $en d [list 0 $v1 1 $v1] tref $tr from $t0 \
        settle [expr {max($f0 + $rf, $a + $rr) + $settle}] \
        note "$note; transition [g $slew], D at [expr {$V ? 1 : 0}], the latch storing [expr {$V ? 0 : 1}]"]
}
