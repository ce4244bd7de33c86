# The decks of the verifier's constraint probes (lithe_verify::probes
# plans them): each probe's block, its deck by starting state, every
# constraint deck of the libraries for the verifier's batch; on a planted
# copy, the probes the rounds on the libraries already ran (the same block
# in a deck of the same context) taken from those rounds, not run again.
package provide lithe_verify::probedecks 0.1
package require lithe::template
package require lithe::thresholds
package require lithe_verify::gates
package require lithe_verify::latchstim
package require lithe_verify::loops
package require lithe_verify::vdeck
package require lithe_verify::probes

namespace eval lithe_verify::probedecks {
    namespace import ::lithe_verify::latchstim::*
    variable dir [file join [file dirname [file normalize [info script]]] templates]
    # largest time step of a probe (s): its verdicts come at value +/-
    # the margin, ps from the criterion's edge.  5 ps gave the same verdicts
    # as 2 ps on all 706 probes of every entry and midpoint at -40 and at
    # 150 C; 10 ps, and 100 ps per pF more with a load on the output (its
    # edges and settling tail slower: 26 ps at 0.162 pF), the same verdict as
    # 5 ps and 50 ps per pF on all 13558 runs the two share of the CI
    # sample's five libraries (passing shares within 0.13, at 0.62 of the
    # core-seconds; doc/latch-criterion.md)
    variable tmax 10e-12
    variable tmax_load 100.0
    # a probe's run ends as a pass once its last input edge has ended
    # resolve s before and the latch's loop nodes lie within the band of
    # the rails of the value it must end storing, its output within
    # out_band of VDD of that value's level (a hundredth of the band: the
    # share of the level in a passing run's verdict stays under 0.01, near
    # the settled run's, so that the load closest to failing is the same);
    # the cell's own gates (the enable's inverters) lag its pins by less
    # (doc/latch-criterion.md, "When a probe's run ends")
    variable resolve 0.3e-9
    variable out_band 0.001
}

proc lithe_verify::probedecks::fill {name fields} {
    variable dir
    return [lithe::template::fill [file join $dir $name] $fields]
}

# What ends a probe's run before its settled level, and the stop lines:
# {why stops}.  Every probe: a pass once its last input edge has ended
# resolve before (the time its enable's and data's PWLs last change) and
# the loop nodes lie within the band of the rails of the value it must end
# storing (V where the output must reach its level, the held one for a
# hold), the output within out_band of that level.  A failing run goes on
# to its settled level: its share (a hold's largest excursion) is what
# the report gives for how far a value - margin run lies past the
# criterion.
proc lithe_verify::probedecks::ends {info L loops p} {
    variable resolve
    variable out_band
    set vdd [dict get $info vdd]
    set level $lithe_verify::gates::level
    set s [dict get $p stim]
    set last 0.0
    foreach pwl [list [dict get $s en] [dict get $s d]] {
        set prev ""
        foreach {t v} $pwl {
            if {$prev ne "" && $v != $prev} { set last [expr {max($last, $t)}] }
            set prev $v
        }
    }
    set hold [expr {[dict get $p kind] eq "hold"}]
    set stored [expr {$hold ? ![dict get $p V] : [dict get $p V]}]
    set line "stop when time > [g [expr {$last + $resolve}]]"
    foreach n [dict get $loops nodes] l [dict get $loops levels $stored] {
        append line [expr {$l ? " when v(xcell.$n) > [g [expr {(1.0 - $level) * $vdd}]]" : " when v(xcell.$n) < [g [expr {$level * $vdd}]]"}]
    }
    set q [expr {$hold ? [dict get $p held] : [dict get $p target]}]
    append line [expr {$q > $vdd / 2.0 ? " when v([dict get $L out]) > [g [expr {$q - $out_band * $vdd}]]" : " when v([dict get $L out]) < [g [expr {$q + $out_band * $vdd}]]"}]
    return [list "a pass, where the latch has resolved to the value it must end storing after its last edge" $line]
}

# The probe's block of a deck, and its transient time points.  Its
# starting level is read when its first edge starts: Q and the latch's
# loop nodes (loops, as lithe_verify::loops::prepare gives them) at the
# levels of the stored !V.
proc lithe_verify::probedecks::probe_block {info L loops name p} {
    set vdd [dict get $info vdd]
    set thr [dict get $info thr]
    set s [dict get $p stim]
    # the output's first crossing toward the level it must reach
    set dir [expr {[dict get $p target] > [dict get $p held] ? "rise" : "fall"}]
    set end [dict get $s settle]
    set gv [expr {($dir eq "rise" ? 2 : -2) * $vdd}]
    set tstop [expr {$end + 10e-12}]
    variable tmax
    variable tmax_load
    lassign [lithe_verify::loops::measures $loops [expr {![dict get $p V]}] $vdd $name [dict get $s from]] lmeas
    set far [lindex [lithe::thresholds::slew_levels $thr $dir] 1]
    lassign [ends $info $L $loops $p] why stops
    set text [fill check_latch_probe.sp [dict create TAG $name NOTE "[dict get $s note]; load [g [dict get $p load]]" LOOP_MEASURES $lmeas \
        ENDS $why STOPS $stops \
        LOAD_F [g [expr {[dict get $p load] * [dict get $info units cap]}]] VF [g [expr {$vdd * $far}]] \
        ENABLE_PWL [join [lmap v [dict get $s en] {g $v}]] DATA_PWL [join [lmap v [dict get $s d] {g $v}]] \
        GUARD_PWL [join [lmap v [list 0 0 [expr {$end + 2e-12}] 0 [expr {$end + 3e-12}] $gv] {g $v}]] \
        TSTEP 1p TSTOP [g [expr {$tstop + 50e-12}]] TMAX [g [expr {$tmax + $tmax_load * [dict get $p load] * [dict get $info units cap]}]] TSHORT [g $tstop] N $name VM [g [expr {$vdd * [dict get $thr out_$dir]}]] DIR $dir \
        OUT [dict get $L out] TSETTLE [g $end] TFROM [g [dict get $s from]]]]
    return [list $text [expr {($tstop + 50e-12) / 1e-12}]]
}

# The decks of one set of probes of a constraint arc (the names given, in
# order), apart by starting state: those that start closed by the value
# the latch stores (the decks' .ic differ), the others together; each set
# in as few decks as the verifier's cap on time points allows
# (lithe_verify::vdeck::max_points).  A probe whose block (its name
# aside) the first round ran in a deck of the same context (the deck
# without its probes: temperature, netlist, models, options, starting
# state) is in no deck: first (lithe_verify::probedecks::firsts) gives its
# values.  -> dict decks {text ...} keys {name {context block}} (the
# probes in the decks) reused {name values} (those taken from first).
proc lithe_verify::probedecks::decks {info cellname con L loops net models options plan names {first {}}} {
    set groups {}
    foreach name $names {
        set p [dict get $plan probes $name]
        dict lappend groups [expr {[dict get $p ic] ? ![dict get $p V] : ""}] $name
    }
    set parts {}
    set keys {}
    set reused {}
    dict for {stored members} $groups {
        set context [deck_text $info $cellname $con $L $loops $net $models $options $stored {}]
        set blocks {}
        set n 0
        foreach name $members {
            # the block with its name left out: the same run in any deck of
            # this context, whatever the probe is called there
            lassign [probe_block $info $L $loops \x01 [dict get $plan probes $name]] block pts
            if {[dict exists $first $context $block]} {
                dict set reused $name [dict get $first $context $block]
                continue
            }
            dict set keys $name [list $context $block]
            set text [string map [list \x01 $name] $block]
            if {[llength $blocks] && $n + $pts > $lithe_verify::gates::max_points} {
                lappend parts [list $stored $blocks]
                set blocks {}
                set n 0
            }
            lappend blocks $text
            set n [expr {$n + $pts}]
        }
        if {[llength $blocks]} { lappend parts [list $stored $blocks] }
    }
    set out {}
    foreach part $parts {
        lassign $part stored blocks
        set text [deck_text $info $cellname $con $L $loops $net $models $options $stored $blocks]
        lithe_verify::vdeck::check_length "verify [dict get $info name]: cell $cellname [dict get $con timing_type] [arc_name $con]" $text
        lappend out $text
    }
    return [dict create decks $out keys $keys reused $reused]
}

# A deck of probes (blocks, as probe_block gives them) that start from
# stored ("" transparent, else closed storing it).
proc lithe_verify::probedecks::deck_text {info cellname con L loops net models options stored blocks} {
    if {$stored eq ""} {
        set state "Every probe starts transparent ([dict get $L enable] high: the operating point is\n* then unique) with [dict get $L data] at the value the latch is to hold first."
        set ic ""
    } else {
        set state "Every probe starts from the settled state before its pulse, the data held long\n* before it: the latch closed, [dict get $L data] at [expr {!$stored}], storing $stored, the operating\n* point with the stored value chosen by .ic on the latch's loop nodes\n* ([join [dict get $loops nodes] {, }]), without uic: solved with them held at\n* their levels, then released."
        set ic [lithe_verify::loops::ic $loops $stored [dict get $info vdd]]
    }
    return [fill check_latch_deck.sp [dict create TIMING_TYPE [dict get $con timing_type] START $state IC $ic \
        LIBRARY [dict get $info name] CELL $cellname PIN [dict get $con pin] RELATED_PIN [dict get $con related_pin] \
        STATE [dict get $info cells $cellname latch state] DATA [dict get $L data] ENABLE [dict get $L enable] \
        TEMP [g [dict get $info temp]] NETLIST [dict get $net netlist] MODELS $models OPTIONS $options \
        RAILS [lithe_verify::vdeck::rails $info $cellname] VDD [g [dict get $info vdd]] OUT [dict get $L out] \
        LOAD_F [g [expr {[dict get $L light] * [dict get $info units cap]}]] \
        CONNECTIONS [join [dict get $net ports]] SUBCKT [dict get $net subckt] PROBES [join $blocks \n]]]
}

# The values of every probe the first rounds ran, by deck context and
# block (decks' keys), from V's first (the data of the rounds on the
# libraries, which lithe_verify::verify gives the checks that run after
# them: the planted faults' round): context -> block -> values; empty in
# those rounds themselves.
proc lithe_verify::probedecks::firsts {V} {
    set first {}
    if {![dict exists $V first constraints]} { return $first }
    dict for {lp spice} [dict get $V first constraints] {
        dict for {cellname cons} [dict get $spice constraints] {
            dict for {ci c} $cons {
                set values [dict get $c values]
                dict for {name key} [dict get $c plan keys] {
                    lassign $key context block
                    dict set first $context $block [dict get $values $name]
                }
            }
        }
    }
    return $first
}

# Every constraint deck of the libraries, for the verifier's batch: every
# entry and unseen point of every table (of a planted copy, of its
# target's groups: lithe_verify::latchstim::in_scope), but the
# probes the first rounds ran (firsts).
# V: the verifier's record (cells nets/models/mode, options).  -> dict jobs
# {{id text} ...} cons {id {lp cellname ci}} plans {lp {cellname {ci plan}}}
# first (firsts'); each plan with keys (the probes in decks, by
# context and block) and reused (the probes taken from first: name ->
# values).
proc lithe_verify::probedecks::jobs {V infos} {
    set jobs {}
    set cons {}
    set plans {}
    set first [firsts $V]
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
                if {![in_scope $info $cellname $con]} { incr ci; continue }
                set L [latch $info $cellname [dict get $con related_output_pin]]
                set loops [lithe_verify::loops::of $net "verify [dict get $info name]: cell $cellname [dict get $con timing_type] [arc_name $con]"]
                set plan [dict replace [lithe_verify::probes::plan $info $cellname $con $L] latch $L loops $loops keys {} reused {}]
                # the entries' decks (d<k>) and the unseen points' (u<k>)
                foreach {which dp} {entries d unseen u} {
                    set d [decks $info $cellname $con $L $loops $net $models [dict get $V options] $plan [dict get $plan names $which] $first]
                    set plan [taken $plan $d]
                    set k 0
                    foreach text [dict get $d decks] {
                        set id "verify/$tag/$cellname/[dict get $con timing_type]/[arc_name $con]/$dp$k"
                        lappend jobs [list $id $text]
                        dict set cons $id [list $lp $cellname $ci]
                        incr k
                    }
                }
                dict set plans $lp $cellname $ci $plan
                incr ci
            }
        }
    }
    return [dict create jobs $jobs cons $cons plans $plans first $first]
}

# Of the probes of a library's constraint arcs (D: collect's data of it),
# those simulated and those taken from the first rounds' runs: {simulated
# reused}.
proc lithe_verify::probedecks::counts {D} {
    set sim 0
    set re 0
    if {[dict exists $D constraints]} {
        dict for {cellname per} [dict get $D constraints] {
            dict for {ci c} $per {
                set r [dict size [dict get $c plan reused]]
                incr sim [expr {[dict size [dict get $c plan probes]] - $r}]
                incr re $r
            }
        }
    }
    return [list $sim $re]
}

# A plan with what decks (decks') ran and took from the first rounds.
proc lithe_verify::probedecks::taken {plan d} {
    dict set plan keys [dict merge [dict get $plan keys] [dict get $d keys]]
    dict set plan reused [dict merge [dict get $plan reused] [dict get $d reused]]
    return $plan
}
