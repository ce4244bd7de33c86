# The latch's constraints by their criterion (doc/latch-criterion.md), from
# the written library alone: for each setup_falling, hold_falling and
# min_pulse_width entry checked, a run at the tabled value minus
# max(5% of it, 5 ps) must fail the criterion and a run at the value plus
# that margin must pass.  The same two runs at points the tables never saw
# (every midpoint between adjacent indices, the value there the table's
# bilinear interpolation, which is what OpenSTA uses): whether the grid is
# fine enough, a figure apart from the entries'.  The stimulus is the
# verifier's own (a PWL per probe on the enable and the data pin, the
# stored value set by the circuit), as are the relaxed runs setup and
# min_pulse_width compare their delay with.  Also: the library's entries
# beside the kit's at the kit's indices (reported, no bound: the kit's
# criterion is unpublished), the planted faults of the latch's constraint
# arcs, and the report's section.
package provide lithe::vseq 0.1
package require lithe::cmdargs
package require lithe::template
package require lithe::thresholds
package require lithe::func
package require lithe::liberty
package require lithe::libinfo
package require lithe::vdeck
package require lithe::signoff
package require lithe::gates
package require lithe::plant
package require lithe::work
package require lithe::spec

namespace eval lithe::vseq {
    namespace import ::lithe::cmdargs::lithe_error
    variable dir [file join [file dirname [file normalize [info script]]] templates]
    # the check: value -/+ max(5% of |value|, 5 ps) (doc/latch-criterion.md)
    variable margin_bound [lithe::spec::get figure constraint_margin bound]
    variable margin_floor [lithe::spec::get figure constraint_margin floor]
    # the criterion: 10% of VDD, 1.10 times the relaxed delay, settled 1 ns
    # after the last ramp
    variable level [lithe::spec::get criterion latch band]
    variable pushout [lithe::spec::get criterion latch pushout]
    variable settle [lithe::spec::get criterion latch settle]
    # first edge of a probe (s); the gap between the preparing edges of a
    # pulse-width probe (gaps of 1 and 2 ns give the same delays within
    # 0.1 ps, 0.3 ns within 0.4 ps: extracted latch, 25 C, transition 0.01)
    variable t0 100e-12
    # largest time step of a probe: steps of 0.5, 1 and 2 ps give the same
    # verdicts on the extracted latch at 25 C; 5 ps the same as 2 ps on all
    # 706 probes of every entry and midpoint at -40 and at 150 C (shares
    # within 0.08 wherever one is below 2), at 2.4 times fewer core-seconds
    variable tmax 5p
    variable prep 1e-9
    variable kinds {setup_falling setup hold_falling hold min_pulse_width mpw}
}

proc lithe::vseq::fill {name fields} {
    variable dir
    return [lithe::template::fill [file join $dir $name] $fields]
}

proc lithe::vseq::g {v} { return [lithe::template::num $v] }

# --- what the library says ---------------------------------------------------

# A constraint's kind (setup, hold, mpw), or error 6401 for a timing_type
# the criterion does not cover.
proc lithe::vseq::kind {info cellname con} {
    variable kinds
    set t [dict get $con timing_type]
    if {![dict exists $kinds $t]} {
        lithe_error 6401 "verify [dict get $info name]: cell $cellname pin [dict get $con pin]: timing_type $t has no criterion in doc/latch-criterion.md (setup_falling, hold_falling, min_pulse_width)"
    }
    return [dict get $kinds $t]
}

proc lithe::vseq::arc_name {con} {
    return "[dict get $con related_pin]->[dict get $con pin]"
}

# The quantity of a table in failure keys: setup_rise, hold_fall, mpw_rise.
proc lithe::vseq::quantity {kind q} {
    return "${kind}_[lindex [split $q _] 0]"
}

# The latch as the cell's description gives it: enable and data pins, the
# output and its level for each stored value V, the load on it.  dict
# enable data out qlevel {0 l0 1 l1} load (library units).
proc lithe::vseq::latch {info cellname {out ""}} {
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
        if {[llength [dict get $arc index_2]]} { lappend loads [tcl::mathfunc::min {*}[dict get $arc index_2]] }
    }
    if {![llength $loads]} {
        lithe_error 6406 "$where: no delay table with loads; the load on $out is the smallest index_2 of the cell's delay tables"
    }
    return [dict create enable $en data $d out $out qlevel $qlevel load [tcl::mathfunc::min {*}$loads]]
}

# The entries checked: every entry of each table.  A list of {q i j
# value}; for a table on index_1 alone (min_pulse_width) i is 0 and j
# indexes index_1.
proc lithe::vseq::entries {con} {
    set out {}
    foreach q {rise_constraint fall_constraint} {
        if {![dict exists $con tables $q]} continue
        set i 0
        foreach row [dict get $con tables $q] {
            set j 0
            foreach v $row { lappend out [list $q $i $j $v]; incr j }
            incr i
        }
    }
    return $out
}

# The transitions of an entry: {index_1 value, index_2 value or ""}.
proc lithe::vseq::slews {con i j} {
    if {![llength [dict get $con index_2]]} {
        return [list [lindex [dict get $con index_1] $j] ""]
    }
    return [list [lindex [dict get $con index_1] $i] [lindex [dict get $con index_2] $j]]
}

proc lithe::vseq::point_tag {con i j} {
    return [expr {[llength [dict get $con index_2]] ? "g${i}_$j" : "g$j"}]
}

# The points the tables never saw: every arithmetic midpoint between
# adjacent indices, in both indices ((n1-1)(n2-1) a table; n1-1 for a table
# on index_1 alone), as lithe::vdeck::midpoints gives the delay tables'.
# The value there is the table's bilinear interpolation on its index axes
# (linear for one axis), OpenSTA's for constraint tables
# (lithe::signoff::bilinear, checked against OpenSTA's setup and hold on
# the latch path).  A list of {q tag s1 s2 value i j}, tag m<i>_<j> (m<j>
# for one axis).
proc lithe::vseq::unseen_points {con} {
    set out {}
    set i1 [dict get $con index_1]
    set i2 [dict get $con index_2]
    foreach q {rise_constraint fall_constraint} {
        if {![dict exists $con tables $q]} continue
        set rows [dict get $con tables $q]
        set i 0
        foreach s1 [lithe::vdeck::midpoints $i1] {
            if {[llength $i2]} {
                set j 0
                foreach s2 [lithe::vdeck::midpoints $i2] {
                    lappend out [list $q m${i}_$j $s1 $s2 [lithe::signoff::bilinear $i1 $i2 $rows $s1 $s2] $i $j]
                    incr j
                }
            } else {
                # one row along index_1: an axis of one point is constant
                lappend out [list $q m$i $s1 "" [lithe::signoff::bilinear {0} $i1 $rows 0 $s1] 0 $i]
            }
            incr i
        }
    }
    return $out
}

# --- stimulus ------------------------------------------------------------------

# The full-swing ramp (s) of an edge whose table index is slew.
proc lithe::vseq::ramp {info edge slew} {
    return [expr {[lithe::thresholds::ramp [dict get $info thr] $edge $slew] * [dict get $info units time]}]
}

# Where in its ramp an edge crosses the input threshold (fraction of the
# ramp's duration).
proc lithe::vseq::at_in {info edge} {
    set thr [dict get $info thr]
    return [expr {$edge eq "rise" ? [dict get $thr in_rise] : 1.0 - [dict get $thr in_fall]}]
}

proc lithe::vseq::edge {v} { return [expr {$v ? "rise" : "fall"}] }

# Setup (D moves to V, its crossing s before the enable's falling one) and
# hold (the latch holds !V; D moves to V, its crossing h after the
# enable's).  x in library units.  role relaxed: D's ramp ends `settle`
# before the enable starts to fall.  -> dict en d tref from settle note.
proc lithe::vseq::setup_hold_stim {info kind V sc sd x role} {
    variable t0
    variable settle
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

# Min pulse width: transparent with D at !V, the enable falls (the
# fastest transition of the table), D moves to V, then the enable pulses
# high for w between its crossings, both edges with transition slew.  role
# relaxed: the pulse falls `settle` after its rising ramp ends.  Pulses
# narrower than their ramps are clipped where the two ramps meet.
proc lithe::vseq::mpw_stim {info V slew fast w role} {
    variable t0
    variable settle
    variable prep
    set ts [dict get $info units time]
    set vdd [dict get $info vdd]
    set de [edge $V]
    set rcf [ramp $info fall $fast]
    set rdf [ramp $info $de $fast]
    set rr [ramp $info rise $slew]
    set rf [ramp $info fall $slew]
    set c1 [expr {$t0 + $rcf}]
    set d0 [expr {$c1 + $prep}]
    set d1 [expr {$d0 + $rdf}]
    set a [expr {$d1 + $prep}]
    set tr [expr {$a + $rr * [at_in $info rise]}]
    if {$role eq "relaxed"} {
        set f0 [expr {$a + $rr + $settle}]
        set note "relaxed: a pulse wide enough that the output settles before it ends"
    } else {
        set f0 [expr {$tr + $w * $ts - $rf * [at_in $info fall]}]
        set note "min_pulse_width [g $w] ($role)"
    }
    set en [list 0 $vdd $t0 $vdd $c1 0]
    if {$a + $rr < $f0} {
        lappend en $a 0 [expr {$a + $rr}] $vdd $f0 $vdd [expr {$f0 + $rf}] 0
    } else {
        # the rising and the falling line meet at tp
        set tp [expr {(1.0 + $a / $rr + $f0 / $rf) / (1.0 / $rr + 1.0 / $rf)}]
        if {$tp > $a} {
            lappend en $a 0 $tp [expr {$vdd * ($tp - $a) / $rr}] [expr {$f0 + $rf}] 0
        }
    }
    lassign [expr {$V ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
    return [dict create en $en d [list 0 $v0 $d0 $v0 $d1 $v1] tref $tr from $t0 \
        settle [expr {max($f0 + $rf, $a + $rr) + $settle}] \
        note "$note; transition [g $slew], D [expr {$V ? "rises" : "falls"}] while closed"]
}

# --- decks -------------------------------------------------------------------

# The probes of one constraint arc: per point checked its runs at value -
# margin (lo) and + margin (hi), for V by the table (setup, hold) or both V
# (min_pulse_width), plus the relaxed runs; the table's entries (probes
# p<k>) and its unseen points (u<k>) apart, each set with its own relaxed
# runs, so that each set's decks stand alone.  -> dict entries unseen
# probes names; an entry or unseen point {q i j value tag margin lo hi runs
# {lo {name ...} hi {name ...}}}, a probe name -> {kind V role stim target
# held relaxed}, names {entries {name ...} unseen {name ...}}.
proc lithe::vseq::plan {info cellname con L} {
    set kind [kind $info $cellname $con]
    set pts {}
    foreach e [entries $con] {
        lassign $e q i j value
        lappend pts [list $q [point_tag $con $i $j] {*}[slews $con $i $j] $value $i $j]
    }
    set probes {}
    set names {}
    set sets {}
    foreach {which prefix points} [list entries p $pts unseen u [unseen_points $con]] {
        set n0 [dict size $probes]
        dict set sets $which [plan_points $info $cellname $con $L $kind $prefix $points probes]
        dict set names $which [lrange [dict keys $probes] $n0 end]
    }
    return [dict create kind $kind arc [arc_name $con] timing_type [dict get $con timing_type] \
        entries [dict get $sets entries] unseen [dict get $sets unseen] probes $probes names $names]
}

# The probes of a list of points {q tag s1 s2 value i j}, named prefix<k>
# and added to the caller's probes; -> the points as plan gives them.
proc lithe::vseq::plan_points {info cellname con L kind prefix points probesvar} {
    variable margin_bound
    variable margin_floor
    upvar 1 $probesvar probes
    set floor [expr {$margin_floor / [dict get $info units time]}]
    set fast [tcl::mathfunc::min {*}[dict get $con index_1]]
    set out {}
    set relaxed {}
    set k 0
    foreach pt $points {
        lassign $pt q tag s1 s2 value i j
        if {$kind eq "mpw"} {
            if {$q ne "rise_constraint"} {
                lithe_error 6407 "verify [dict get $info name]: cell $cellname pin [dict get $con pin]: min_pulse_width $q (a low pulse) has no criterion in doc/latch-criterion.md"
            }
            set vs {1 0}
        } else {
            set vs [expr {$q eq "rise_constraint" ? 1 : 0}]
        }
        set p [lithe::gates::constraint_probes $value $margin_bound $floor]
        set runs {}
        foreach role {lo hi} {
            set names {}
            foreach V $vs {
                set rname ""
                if {$kind ne "hold"} {
                    # setup: one relaxed run per point; pulse width: per transition
                    set rk [expr {$kind eq "setup" ? [list $V $s1 $s2] : [list $V $s1]}]
                    if {![dict exists $relaxed $rk]} {
                        set rname $prefix$k
                        incr k
                        dict set relaxed $rk $rname
                        dict set probes $rname [probe $info $kind $V $s1 $s2 $fast 0 relaxed $L ""]
                    }
                    set rname [dict get $relaxed $rk]
                }
                set name $prefix$k
                incr k
                dict set probes $name [probe $info $kind $V $s1 $s2 $fast [dict get $p $role] $role $L $rname]
                lappend names $name
            }
            dict set runs $role $names
        }
        lappend out [dict create q $q i $i j $j s1 $s1 s2 $s2 value $value tag $tag \
            margin [dict get $p margin] lo [dict get $p lo] hi [dict get $p hi] runs $runs]
    }
    return $out
}

# One probe: its stimulus, Q's level it must reach (target, for setup and
# pulse width) or keep (held, for hold), and its relaxed run.
proc lithe::vseq::probe {info kind V s1 s2 fast x role L rname} {
    if {$kind eq "mpw"} {
        set stim [mpw_stim $info $V $s1 $fast $x $role]
    } else {
        set stim [setup_hold_stim $info $kind $V $s1 $s2 $x $role]
    }
    set vdd [dict get $info vdd]
    return [dict create kind $kind V $V role $role stim $stim relaxed $rname \
        target [expr {[dict get $L qlevel $V] * $vdd}] held [expr {[dict get $L qlevel [expr {!$V}]] * $vdd}]]
}

# The probe's block of a deck, and its transient time points.
proc lithe::vseq::probe_block {info L name p} {
    set vdd [dict get $info vdd]
    set thr [dict get $info thr]
    set s [dict get $p stim]
    # the output's first crossing toward the level it must reach
    set dir [expr {[dict get $p target] > [dict get $p held] ? "rise" : "fall"}]
    set end [dict get $s settle]
    set gv [expr {($dir eq "rise" ? 2 : -2) * $vdd}]
    set tstop [expr {$end + 10e-12}]
    variable tmax
    set text [fill check_latch_probe.sp [dict create TAG $name NOTE [dict get $s note] \
        ENABLE_PWL [join [lmap v [dict get $s en] {g $v}]] DATA_PWL [join [lmap v [dict get $s d] {g $v}]] \
        GUARD_PWL [join [lmap v [list 0 0 [expr {$end + 2e-12}] 0 [expr {$end + 3e-12}] $gv] {g $v}]] \
        TSTEP 1p TSTOP [g [expr {$tstop + 50e-12}]] TMAX $tmax TSHORT [g $tstop] N $name VM [g [expr {$vdd * [dict get $thr out_$dir]}]] DIR $dir \
        OUT [dict get $L out] TSETTLE [g $end] TFROM [g [dict get $s from]]]]
    return [list $text [expr {($tstop + 50e-12) / 1e-12}]]
}

# The decks of one set of probes of a constraint arc (the names given, in
# order): as few as the verifier's cap on time points allows
# (lithe::vdeck::max_points).
proc lithe::vseq::decks {info cellname con L net models options plan names} {
    set blocks {}
    set n 0
    set parts {}
    foreach name $names {
        lassign [probe_block $info $L $name [dict get $plan probes $name]] text pts
        if {[llength $blocks] && $n + $pts > $lithe::vdeck::max_points} {
            lappend parts $blocks
            set blocks {}
            set n 0
        }
        lappend blocks $text
        set n [expr {$n + $pts}]
    }
    if {[llength $blocks]} { lappend parts $blocks }
    set out {}
    foreach blocks $parts {
        set text [fill check_latch_deck.sp [dict create TIMING_TYPE [dict get $con timing_type] \
            LIBRARY [dict get $info name] CELL $cellname PIN [dict get $con pin] RELATED_PIN [dict get $con related_pin] \
            STATE [dict get $info cells $cellname latch state] DATA [dict get $L data] ENABLE [dict get $L enable] \
            TEMP [g [dict get $info temp]] NETLIST [dict get $net netlist] MODELS $models OPTIONS $options \
            RAILS [lithe::vdeck::rails $info $cellname] VDD [g [dict get $info vdd]] OUT [dict get $L out] \
            LOAD_F [g [expr {[dict get $L load] * [dict get $info units cap]}]] \
            CONNECTIONS [join [dict get $net ports]] SUBCKT [dict get $net subckt] PROBES [join $blocks \n]]]
        lithe::vdeck::check_length "verify [dict get $info name]: cell $cellname [dict get $con timing_type] [arc_name $con]" $text
        lappend out $text
    }
    return $out
}

# Every constraint deck of the libraries, for the verifier's batch: every
# entry and unseen point of every table.
# V: the verifier's record (cells nets/models/mode, options).  -> dict jobs
# {{id text} ...} cons {id {lp cellname ci}} plans {lp {cellname {ci plan}}}.
proc lithe::vseq::jobs {V infos} {
    set jobs {}
    set cons {}
    set plans {}
    foreach info $infos {
        set lp [dict get $info path]
        set tag [file rootname [file tail $lp]]
        dict for {cellname cell} [dict get $info cells] {
            if {![dict exists $cell constraints] || ![llength [dict get $cell constraints]]} continue
            set mode [dict get $V cells $cellname mode]
            set net [dict get $V cells $cellname nets $mode]
            set models [dict get $V cells $cellname models $mode]
            set ci 0
            foreach con [dict get $cell constraints] {
                set L [latch $info $cellname [dict get $con related_output_pin]]
                set plan [plan $info $cellname $con $L]
                dict set plans $lp $cellname $ci [dict replace $plan latch $L]
                # the entries' decks (d<k>) and the unseen points' (u<k>)
                foreach {which dp} {entries d unseen u} {
                    set k 0
                    foreach text [decks $info $cellname $con $L $net $models [dict get $V options] $plan [dict get $plan names $which]] {
                        set id "verify/$tag/$cellname/[dict get $con timing_type]/[arc_name $con]/$dp$k"
                        lappend jobs [list $id $text]
                        dict set cons $id [list $lp $cellname $ci]
                        incr k
                    }
                }
                incr ci
            }
        }
    }
    return [dict create jobs $jobs cons $cons plans $plans]
}

# The runs' values into spice (simulate's result): per library
# constraints {cellname {ci {plan P values {probe {tq qe qmin qmax}}}}}.
# A missing measure is error 6408; a relaxed run that does not bring the
# output to its level, 6409 (the deck cannot judge the criterion).
proc lithe::vseq::collect {infos vs outs spice} {
    variable level
    set byid {}
    foreach info $infos { dict set byid [dict get $info path] $info }
    set raw {}
    dict for {id where} [dict get $vs cons] {
        lassign $where lp cellname ci
        set vals [lithe::measure::parse [dict get $outs $id]]
        dict for {k v} $vals { dict set raw $lp $cellname $ci $k $v }
    }
    dict for {lp per} [dict get $vs plans] {
        set info [dict get $byid $lp]
        set vdd [dict get $info vdd]
        dict for {cellname cons} $per {
            dict for {ci plan} $cons {
                set values {}
                dict for {name p} [dict get $plan probes] {
                    foreach m {tq qe qmin qmax} {
                        if {![dict exists $raw $lp $cellname $ci ${name}_$m]} {
                            lithe_error 6408 "verify [dict get $info name]: cell $cellname [dict get $plan timing_type] [dict get $plan arc] probe $name ([dict get $p stim note]) at [dict get $info temp] C: measure ${name}_$m failed"
                        }
                        dict set values $name $m [dict get $raw $lp $cellname $ci ${name}_$m]
                    }
                    if {[dict get $p role] eq "relaxed"} {
                        set qe [dict get $values $name qe]
                        if {abs($qe - [dict get $p target]) > $level * $vdd} {
                            lithe_error 6409 "verify [dict get $info name]: cell $cellname [dict get $plan timing_type] [dict get $plan arc] at [dict get $info temp] C: the relaxed run ([dict get $p stim note]) leaves the output at [format %.3f $qe] V, not within [expr {$level * 100}]% of VDD of [format %.2f [dict get $p target]] V: the deck cannot judge the criterion"
                        }
                    }
                }
                dict set spice $lp constraints $cellname $ci [dict create plan $plan values $values]
            }
        }
    }
    return $spice
}

# --- the check -----------------------------------------------------------------

# The criterion on one probe's values: {ok share delay relaxed final}.
proc lithe::vseq::judge {info plan values name} {
    variable level
    variable pushout
    set p [dict get $plan probes $name]
    set v [dict get $values $name]
    set vdd [dict get $info vdd]
    if {[dict get $p kind] eq "hold"} {
        set g [lithe::gates::latch_keep [dict get $v qmin] [dict get $v qmax] [dict get $p held] $vdd $level]
        return [list [dict get $g ok] [dict get $g share] "" "" [dict get $v qe]]
    }
    set delay [expr {[dict get $v tq] - [dict get $p stim tref]}]
    set r [dict get $p relaxed]
    set rdelay [expr {[dict get $values $r tq] - [dict get $plan probes $r stim tref]}]
    set g [lithe::gates::latch_capture [dict get $v qe] [dict get $p target] $vdd $delay $rdelay $level $pushout]
    return [list [dict get $g ok] [dict get $g share] $delay $rdelay [dict get $v qe]]
}

# Every checked entry and unseen point of a library's constraint arcs
# against the criterion at value -/+ margin.  -> dict results {cellname {ci
# R}} keys {...}; R: timing_type arc kind entries {{q tag s1 s2 value
# margin lo hi pass_lo share_lo pass_hi share_hi ok detail} ...} fails n
# unseen {entries {...} fails n} (the unseen points, tags m<i>_<j>, a figure
# of their own).  Failure keys: {constraint CELL ARC QUANTITY TAG:minus|plus}
# (minus: the run at value - margin passes, the value is pessimistic; plus:
# the run at value + margin fails, it is optimistic).
proc lithe::vseq::check {info spice} {
    set results {}
    set keys {}
    if {![dict exists $spice constraints]} { return [dict create results {} keys {}] }
    dict for {cellname cons} [dict get $spice constraints] {
        dict for {ci c} $cons {
            set plan [dict get $c plan]
            set values [dict get $c values]
            set R [dict create timing_type [dict get $plan timing_type] arc [dict get $plan arc] kind [dict get $plan kind]]
            # how many entries and midpoints the library's tables hold
            set con [lindex [dict get $info cells $cellname constraints] $ci]
            lassign [table_points $con] nentries nunseen
            foreach which {entries unseen} {
                lassign [check_points $info $cellname $plan $values $which] rows nf k
                lappend keys {*}$k
                if {$which eq "entries"} {
                    dict set R entries $rows
                    dict set R fails $nf
                    dict set R in_tables $nentries
                } else {
                    dict set R unseen [dict create entries $rows fails $nf in_tables $nunseen]
                }
            }
            dict set results $cellname $ci $R
        }
    }
    return [dict create results $results keys $keys]
}

# The entries of a constraint arc's tables and the midpoints between them:
# {entries midpoints}.
proc lithe::vseq::table_points {con} {
    set ne 0
    set nm 0
    foreach q {rise_constraint fall_constraint} {
        if {![dict exists $con tables $q]} continue
        set rows [dict get $con tables $q]
        set n1 [llength $rows]
        set n2 [llength [lindex $rows 0]]
        incr ne [expr {$n1 * $n2}]
        incr nm [expr {$n1 > 1 ? ($n1 - 1) * ($n2 - 1) : $n2 - 1}]
    }
    return [list $ne $nm]
}

# The points of one set of a plan (entries, unseen) judged: {rows fails keys}.
proc lithe::vseq::check_points {info cellname plan values which} {
    set rows {}
    set keys {}
    set nf 0
    foreach e [dict get $plan $which] {
        set row [dict create q [dict get $e q] tag [dict get $e tag] s1 [dict get $e s1] s2 [dict get $e s2] \
            value [dict get $e value] margin [dict get $e margin] lo [dict get $e lo] hi [dict get $e hi]]
        set detail {}
        foreach role {lo hi} {
            set pass 1
            set share -Inf
            foreach name [dict get $e runs $role] {
                set j [judge $info $plan $values $name]
                if {![lindex $j 0]} { set pass 0 }
                set share [expr {max($share, [lindex $j 1])}]
                lappend detail [list $role [dict get $plan probes $name V] {*}$j]
            }
            dict set row pass_$role $pass
            dict set row share_$role $share
        }
        set vd [lithe::gates::constraint_verdict [dict get $row pass_lo] [dict get $row pass_hi]]
        dict set row ok [dict get $vd ok]
        dict set row detail $detail
        set qn [quantity [dict get $plan kind] [dict get $e q]]
        if {![dict get $vd lo_ok]} { lappend keys [list constraint $cellname [dict get $plan arc] $qn [dict get $e tag]:minus] }
        if {![dict get $vd hi_ok]} { lappend keys [list constraint $cellname [dict get $plan arc] $qn [dict get $e tag]:plus] }
        if {![dict get $vd ok]} { incr nf }
        lappend rows $row
    }
    return [list $rows $nf $keys]
}

# --- against the kit -----------------------------------------------------------

# The library's setup, hold and pulse-width entries beside the kit's at the
# kit's indices (where the kit's index is not one of the library's, the
# library's table interpolated linearly), with LITHE - kit.  Reported only.
# ref: the kit's Liberty at the library's condition, or "".  -> dict
# cellname -> list of {timing_type arc q s1 s2 lithe kit diff how}.
proc lithe::vseq::kit_compare {info ref} {
    if {$ref eq ""} { return {} }
    set out {}
    set vmap ""
    dict for {cellname cell} [dict get $info cells] {
        if {![dict exists $cell constraints] || ![llength [dict get $cell constraints]]} continue
        set kc [lithe::liberty::read_cell $ref $cellname]
        if {$kc eq {}} continue
        if {$vmap eq ""} {
            set vmap {}
            foreach vm [lithe::liberty::cattrs [lithe::liberty::read_header $ref] voltage_map] {
                dict set vmap [lindex $vm 0] [lindex $vm 1]
            }
        }
        set kcons [dict get [lithe::libinfo::cell_info $kc $vmap $ref] constraints]
        set rows {}
        foreach con [dict get $cell constraints] {
            foreach kcon $kcons {
                if {[dict get $kcon timing_type] ne [dict get $con timing_type] || [arc_name $kcon] ne [arc_name $con]} continue
                foreach q {rise_constraint fall_constraint} {
                    if {![dict exists $con tables $q] || ![dict exists $kcon tables $q]} continue
                    set k1 [dict get $kcon index_1]
                    set k2 [dict get $kcon index_2]
                    set i 0
                    foreach krow [dict get $kcon tables $q] {
                        set j 0
                        foreach kv $krow {
                            lassign [expr {[llength $k2] ? [list [lindex $k1 $i] [lindex $k2 $j]] : [list [lindex $k1 $j] ""]}] s1 s2
                            lassign [value_at $con $q $s1 $s2] mine how
                            lappend rows [list [dict get $con timing_type] [arc_name $con] $q $s1 $s2 $mine $kv [expr {$mine - $kv}] $how]
                            incr j
                        }
                        incr i
                    }
                }
            }
        }
        dict set out $cellname $rows
    }
    return $out
}

# A table's value at (s1, s2): the entry where both are indices, else
# linear interpolation (and extrapolation) between the nearest indices.
# -> {value entry|interpolated}
proc lithe::vseq::value_at {con q s1 s2} {
    set rows [dict get $con tables $q]
    set i1 [dict get $con index_1]
    if {![llength [dict get $con index_2]]} {
        lassign [bracket $i1 $s1] a b t exact
        set r [lindex $rows 0]
        return [list [expr {[lindex $r $a] + $t * ([lindex $r $b] - [lindex $r $a])}] [expr {$exact ? "entry" : "interpolated"}]]
    }
    lassign [bracket $i1 $s1] a1 b1 t1 e1
    lassign [bracket [dict get $con index_2] $s2] a2 b2 t2 e2
    set lo [expr {[lindex $rows $a1 $a2] + $t2 * ([lindex $rows $a1 $b2] - [lindex $rows $a1 $a2])}]
    set hi [expr {[lindex $rows $b1 $a2] + $t2 * ([lindex $rows $b1 $b2] - [lindex $rows $b1 $a2])}]
    return [list [expr {$lo + $t1 * ($hi - $lo)}] [expr {$e1 && $e2 ? "entry" : "interpolated"}]]
}

# The interval of idx around x: {a b t exact}, x = idx[a] + t (idx[b] - idx[a]).
proc lithe::vseq::bracket {idx x} {
    set n [llength $idx]
    for {set k 0} {$k < $n} {incr k} {
        if {abs([lindex $idx $k] - $x) <= 1e-6 * abs($x)} { return [list $k $k 0.0 1] }
    }
    if {$n == 1} { return {0 0 0.0 0} }
    set a 0
    for {set k 0} {$k < $n - 1} {incr k} {
        if {[lindex $idx $k] <= $x} { set a $k }
    }
    set b [expr {$a + 1}]
    return [list $a $b [expr {($x - [lindex $idx $a]) / double([lindex $idx $b] - [lindex $idx $a])}] 0]
}

# --- planted faults ------------------------------------------------------------

# The range of a constraint's timing group in a library's text (after
# lithe::plant's ranges: the cell, its pin, the timing group whose
# timing_type and related_pin are the constraint's).
proc lithe::vseq::group_range {text cellname con} {
    set c [lithe::plant::block $text [lithe::plant::name_re cell $cellname] 0 [string length $text]]
    set p [lithe::plant::block $text [lithe::plant::name_re pin [dict get $con pin]] {*}$c]
    set from [lindex $p 0]
    while {[set t [lithe::plant::block $text {timing\s*\(\s*\)\s*\{} $from [lindex $p 1]]] ne {}} {
        set body [string range $text {*}$t]
        if {[regexp "timing_type\\s*:\\s*\"?[dict get $con timing_type]\"?\\s*;" $body]
            && [regexp "related_pin\\s*:\\s*\"?[dict get $con related_pin]\"?\\s*;" $body]} {
            return $t
        }
        set from [expr {[lindex $t 1] + 1}]
    }
    lithe_error 6410 "plant: no [dict get $con timing_type] group on pin [dict get $con pin] of $cellname"
}

# The faults planted on the latch's constraint arcs of the library info
# describes (lithe::plant's shape: name what text target expect): setup
# and hold swapped, setup's rise and fall swapped, min_pulse_width halved
# (caught), and one setup entry moved 1 ps toward failing: less than the
# bisection's resolution, inside the margin (clean where the written passing
# end lies within 6 ps of the criterion's edge); the unseen point of the
# cell it is a corner of moves by a quarter of that (bilinear weight at the
# centre), 0.25 ps, and stays clean too.
proc lithe::vseq::faults {info} {
    set text [lithe::work::read_file [dict get $info path]]
    set out {}
    dict for {cellname cell} [dict get $info cells] {
        if {![dict exists $cell constraints] || ![llength [dict get $cell constraints]]} continue
        set by {}
        foreach con [dict get $cell constraints] { dict set by [dict get $con timing_type] $con }
        if {[dict exists $by setup_falling] && [dict exists $by hold_falling]} {
            set su [dict get $by setup_falling]
            set ho [dict get $by hold_falling]
            set rs [group_range $text $cellname $su]
            set rh [group_range $text $cellname $ho]
            # the later group first: the earlier one's range stays valid
            set t $text
            set edits {}
            foreach {r from to} [list $rs setup_falling hold_falling $rh hold_falling setup_falling] {
                lappend edits [list [lindex $r 0] [lindex $r 1] $from $to]
            }
            foreach ed [lsort -integer -index 0 -decreasing $edits] {
                lassign $ed a b from to
                set body [string range $t $a $b]
                regsub "(timing_type\\s*:\\s*\"?)$from" $body "\\1$to" body
                set t [string replace $t $a $b $body]
            }
            lappend out [dict create name setup_hold_swapped \
                what "setup_falling's tables of $cellname [arc_name $su] written under hold_falling and hold_falling's under setup_falling" \
                text $t target [list arc $cellname [arc_name $su] {setup_rise setup_fall hold_rise hold_fall}] expect caught]
        }
        if {[dict exists $by setup_falling]} {
            set su [dict get $by setup_falling]
            set r [group_range $text $cellname $su]
            set body [string map {"rise_constraint (" "fall_constraint (" "fall_constraint (" "rise_constraint ("} [string range $text {*}$r]]
            lappend out [dict create name setup_rise_fall_swapped \
                what "rise_constraint and fall_constraint of $cellname setup_falling [arc_name $su] swapped" \
                text [string replace $text {*}$r $body] \
                target [list arc $cellname [arc_name $su] {setup_rise setup_fall}] expect caught]
        }
        if {[dict exists $by min_pulse_width]} {
            set mp [dict get $by min_pulse_width]
            lappend out [dict create name mpw_halved \
                what "min_pulse_width (rise_constraint) of $cellname pin [dict get $mp pin] halved" \
                text [lithe::plant::edit_table $text [group_range $text $cellname $mp] rise_constraint {rows {lmap row $rows {lmap v $row {expr {$v * 0.5}}}}}] \
                target [list arc $cellname [arc_name $mp] mpw_rise] expect caught]
        }
        if {[dict exists $by setup_falling]} {
            set su [dict get $by setup_falling]
            set q [expr {[dict exists $su tables rise_constraint] ? "rise_constraint" : "fall_constraint"}]
            set v [lindex [dict get $su tables $q] 0 0]
            set nv [expr {$v - 1e-12 / [dict get $info units time]}]
            lappend out [dict create name setup_inside \
                what "setup_falling $q (0,0) of $cellname [arc_name $su]: $v -> [format %.6g $nv] (1 ps earlier, inside the margin)" \
                text [lithe::plant::edit_table $text [group_range $text $cellname $su] $q [list rows [list lset rows 0 0 $nv]]] \
                target [list arc $cellname [arc_name $su] [quantity setup $q] [point_tag $su 0 0]] expect clean]
        }
        # the first latch only: one set of faults is enough to prove the check
        break
    }
    return $out
}

# --- report ----------------------------------------------------------------------

# Verdicts for lithe::report::figures: per library and constraint arc one
# for its entries and one for its unseen points.
proc lithe::vseq::figures {r} {
    set f {}
    if {![dict exists $r constraints]} { return $f }
    dict for {cell per} [dict get $r constraints] {
        dict for {ci m} $per {
            set what "[dict get $r name] $cell [dict get $m timing_type] [dict get $m arc]"
            lappend f [list "constraints $what" [expr {[dict get $m fails] == 0}]]
            if {[dict exists $m unseen]} {
                lappend f [list "constraints unseen $what" [expr {[dict get $m unseen fails] == 0}]]
            }
        }
    }
    return $f
}

proc lithe::vseq::fmt_share {s} {
    if {$s eq ""} { return "-" }
    if {$s > 99} { return ">99" }
    return [format %.2f $s]
}

# The report's section: per library and constraint arc the entries checked,
# how many fail at value - margin and pass at value + margin, the worst of
# each; the same for the unseen points; every point that misses; then the
# kit's entries beside LITHE's.
proc lithe::vseq::markdown {libs} {
    variable margin_bound
    variable margin_floor
    variable level
    variable pushout
    variable settle
    set any 0
    foreach r $libs { if {[dict exists $r constraints] && [dict size [dict get $r constraints]]} { set any 1 } }
    if {!$any} { return "" }
    set o "\n## 8. Latch constraints: setup, hold and min_pulse_width against their criterion\n\n"
    append o "The criterion of doc/latch-criterion.md, on the verifier's own decks (a PWL per probe on the enable and the data pin, the stored value set by the circuit, the smallest load of the cell's delay tables): setup and min_pulse_width pass when Q is within [expr {$level * 100}]% of VDD of its new level [format %g [expr {$settle * 1e9}]] ns after the last ramp and its delay is at most [format %.2f $pushout] times the verifier's relaxed run's; hold passes when Q never moves more than [expr {$level * 100}]% of VDD from the level it holds. For every entry of every table in every library the run at the value minus max([expr {$margin_bound * 100}]%, [format %g [expr {$margin_floor * 1e12}]] ps) must fail and the run at the value plus that margin must pass. Share: the run's worst figure over its bound (> 1 fails); at - margin the smallest (closest to passing) is the worst, at + margin the largest.\n\n"
    set misses {}
    append o [arc_rows $libs entries "entries checked / in the tables" misses]
    append o "\nUnseen points: every midpoint between adjacent indices of each table (both indices; index_1 alone for min_pulse_width), the value there the table's bilinear interpolation on its indices, as OpenSTA computes it; the same two runs at every one of them in every library. It measures whether the grid is fine enough for the criterion between its entries.\n\n"
    append o [arc_rows $libs unseen "midpoints checked / in the tables" misses]
    if {[llength $misses]} {
        append o "\nPoints that miss (pessimistic: the run at - margin passes; optimistic: the run at + margin fails):\n\n"
        foreach x $misses {
            lassign $x r cell m e which
            set why {}
            if {[dict get $e pass_lo]} { lappend why "pessimistic: passes at [format %.4f [dict get $e lo]] (share [fmt_share [dict get $e share_lo]])" }
            if {![dict get $e pass_hi]} { lappend why "optimistic: fails at [format %.4f [dict get $e hi]] (share [fmt_share [dict get $e share_hi]])" }
            set where [expr {$which eq "unseen" ? "unseen point [dict get $e tag] " : ""}]
            append o "- [format %g [dict get $r temp]] C $cell [dict get $m timing_type] [dict get $e q] at $where[point_text $e]: [expr {$which eq "unseen" ? "interpolated " : ""}]value [format %.4f [dict get $e value]], [join $why {; }]\n"
        }
    }
    set kit 0
    foreach r $libs { if {[dict exists $r constraint_kit] && [dict size [dict get $r constraint_kit]]} { set kit 1 } }
    if {$kit} {
        append o "\nBeside the kit's tables at the kit's indices (LITHE's entry where the kit's index is one of LITHE's, else LITHE's table interpolated linearly). Reported only, no bound: the kit's criterion is unpublished.\n\n"
        append o "| temperature | cell | constraint | table | transition (related, constrained) | LITHE | kit | LITHE - kit | LITHE's from |\n|---|---|---|---|---|---|---|---|---|\n"
        foreach r $libs {
            if {![dict exists $r constraint_kit]} continue
            dict for {cell rows} [dict get $r constraint_kit] {
                foreach row $rows {
                    lassign $row tt arc q s1 s2 mine kv diff how
                    append o "| [format %g [dict get $r temp]] C | $cell | $tt $arc | $q | [format %g $s1][expr {$s2 ne "" ? ", [format %g $s2]" : ""}] | [format %.4f $mine] | [format %.4f $kv] | [format %+.4f $diff] | $how |\n"
                }
            }
        }
    }
    return $o
}

# The table of one set (entries, unseen) per library and constraint arc;
# the points that miss are added to the caller's misses.
proc lithe::vseq::arc_rows {libs which label missesvar} {
    upvar 1 $missesvar misses
    set o "| temperature | cell | constraint | arc | $label | fail at - margin | pass at + margin | worst at - margin | worst at + margin | verdict |\n|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $libs {
        if {![dict exists $r constraints]} continue
        dict for {cell per} [dict get $r constraints] {
            dict for {ci m} $per {
                if {$which eq "entries"} {
                    set s $m
                } elseif {[dict exists $m unseen]} {
                    set s [dict get $m unseen]
                } else {
                    continue
                }
                set n [llength [dict get $s entries]]
                set nlo 0
                set nhi 0
                set wlo {}
                set whi {}
                foreach e [dict get $s entries] {
                    if {![dict get $e pass_lo]} { incr nlo }
                    if {[dict get $e pass_hi]} { incr nhi }
                    if {$wlo eq {} || [dict get $e share_lo] < [dict get $wlo share_lo]} { set wlo $e }
                    if {$whi eq {} || [dict get $e share_hi] > [dict get $whi share_hi]} { set whi $e }
                    if {![dict get $e ok]} { lappend misses [list $r $cell $m $e $which] }
                }
                append o "| [format %g [dict get $r temp]] C | $cell | [dict get $m timing_type] | [dict get $m arc] | $n / [dict get $s in_tables] | $nlo/$n | $nhi/$n | [worst_text $wlo lo] | [worst_text $whi hi] | [expr {[dict get $s fails] ? "**FAIL**" : "pass"}] |\n"
            }
        }
    }
    return $o
}

proc lithe::vseq::point_text {e} {
    return "([format %g [dict get $e s1]][expr {[dict get $e s2] ne "" ? ", [format %g [dict get $e s2]]" : ""}])"
}

proc lithe::vseq::worst_text {e role} {
    if {$e eq {}} { return "-" }
    return "[fmt_share [dict get $e share_$role]] ([lindex [split [dict get $e q] _] 0] at [point_text $e])"
}
