# Probe decks of a latch's constraints (doc/latch-criterion.md): one deck
# per arc and bisection round, one transient per probe, each ending
# settled; the data and enable sources are PWLs set per probe by alter.
# The criterion is the pushout OpenRAM uses and the kit states
# (violation_delay_degrade_pct 10): a probe passes when the output settles
# within band of VDD of the level it must hold and, where an output edge is
# timed, its delay is at most pushout times the relaxed run's.  Liberty's
# constraint tables have no load index, so every entry must hold at every
# load the output may drive: each probe runs at every load of loads still
# in the search, and the entry is the largest value over them.
package provide lithe::latchprobe 0.1
package require lithe::cmdargs
package require lithe::deck
package require lithe::measure
package require lithe::thresholds
package require lithe::cond
package require lithe::liberty
package require lithe::limits
package require lithe::design
package require lithe::bisect
package require lithe::spec
package require lithe::latchstate
package require lithe::recipe

namespace eval lithe::latchprobe {
    namespace import ::lithe::cmdargs::lithe_error
    # the criterion (spec/bounds.tcl); settle in ns, as the decks count time
    variable settle [expr {[lithe::spec::get criterion latch settle] / 1e-9}]
    # more settling time per farad on the output (s/F)
    variable settle_load [lithe::spec::get criterion latch settle_load]
    variable pushout [lithe::spec::get criterion latch pushout]
    variable band [lithe::spec::get criterion latch band]
    # largest time step of a probe (s; ngspice's truncation-error control
    # takes smaller ones on the edges): 5 ps, and 60 ps more per pF on the
    # output, whose edges slow with it (15 ps at 0.162 pF);
    # doc/latch-criterion.md compares the results with 1 ps runs and the
    # heavy loads' with 5 ps runs
    variable tmax 5e-12
    variable tmax_load 60.0
    # the loads every search starts at (every load_step-th index_2 of the
    # delay grid and the largest) and the halvings of their spacing the
    # refinement around the ruling load reaches (spec/bounds.tcl;
    # doc/latch-criterion.md)
    variable load_step [lithe::spec::get criterion loads step]
    variable load_refine [lithe::spec::get criterion loads refine]
    # a probe deck's transient runs tail_ns past its latest probe's end
    variable tail_ns 0.05
    # a run may end as a pass no earlier than resolve_ns after its last
    # input edge has ended: by then the edge has reached the loop through
    # the cell's own gates (its enable's inverters lag the pin), and the
    # loop, at its rails, holds (doc/latch-criterion.md, "When a probe's
    # run ends")
    variable resolve_ns 0.3
}
lithe::recipe::declare lithe::latchprobe {settle settle_load pushout band tmax tmax_load load_step load_refine tail_ns resolve_ns}

# The criterion, for deck headers, the library's header comment and the
# report.
proc lithe::latchprobe::criterion {} {
    variable settle
    variable settle_load
    variable load_step
    variable load_refine
    variable pushout
    variable band
    set pct [format %g [expr {($pushout - 1.0) * 100}]]
    set b [format %g [expr {$band * 100}]]
    return [join [list \
        "setup: the latch keeps the new data (output within $b% of VDD of it ${settle} ns after the last edge) and the data -> output delay is at most $pct% above the relaxed run's;" \
        "hold: the output never moves more than $b% of VDD from the old value;" \
        "min_pulse_width: the pulse carries the new data through the output's delay trip point and on to its slew trip point at the new rail, each reached at most $pct% later than in the relaxed run (a pulse whose output barely crosses its delay trip point is not one);" \
        "each the smallest passing value found to 1/2^[set lithe::bisect::iterations] of its full bracket (lithe::latchsearch, by count), the passing end written: at one temperature of a corner and supply the entries at even positions from the full bracket and the others from around their neighbours', at the others every entry from around the line through its values at the neighbouring temperatures (and at the loads that ruled it there); a bracket that does not hold widened by doubling, then halved;" \
        "the pulse-width runs start with the latch settled (data held long before the pulse: the DC operating point);" \
        "every entry holds at every load the output may drive, up to its max_capacitance: the largest value over [every $load_step] index_2 of its delay tables from the smallest and the largest (the max_capacitance), the loads refined around the one that rules it until its neighbours lie 2^-$load_refine of the coarse spacing from it on the logarithm of the load (a load of the delay grid between it and each neighbour, else their geometric midpoint, run at both ends of the bracket: one that fails at the passing end climbs from there, one that ties joins the refinement), settled read [format %g [expr {$settle_load * 1e-15 / 1e-12}]] ps per fF of load later;" \
        "the load that rules each entry (the largest value's) in the timing group's lithe_ruling_load_rise/_fall, rows by index_1 as in values"] " "]
}

# "every", "every 2nd", "every 3rd", "every nth": every nth index_2.
proc lithe::latchprobe::every {n} {
    if {$n == 1} { return "every" }
    return "every $n[expr {$n == 2 ? "nd" : $n == 3 ? "rd" : "th"}]"
}

# Ramps of the run in ns: the full swing of an edge with table index slew
# (ns, library units as the header gives them).
proc lithe::latchprobe::ramp {ctx edge slew} {
    set units [lithe::liberty::units [dict get $ctx header] [dict get $ctx kit header_lib]]
    return [expr {[lithe::thresholds::ramp [dict get $ctx thr] $edge $slew] * [dict get $units time] / 1e-9}]
}

# What a failure names: cell, arc, point and condition.
proc lithe::latchprobe::what {ctx arcname point edge} {
    set cond [dict get $ctx cond]
    return [dict create cell [dict get $ctx cell] arc $arcname edge $edge point $point \
        cond "[lithe::cond::temp $cond] C ([lithe::cond::corner $cond], [lithe::cond::vdd $cond] V)"]
}

# The measures every probe has: the output's level when settled at t (ns);
# it must exist, so a failed run is never read as a violation.
proc lithe::latchprobe::settled {name output t what} {
    return [lithe::measure::find_at $name v($output) [expr {$t * 1e-9}] 1.0 $what]
}

# The raw output and parsed values of the deck that held a probe (parsed
# once per deck by rounds).
proc lithe::latchprobe::output {state tag} {
    set id [dict get $state where $tag]
    return [list [dict get $state outputs $id] [dict get $state parsed $id]]
}

# The decks of an arc's round: its probes in as few decks as the cap on
# transient time points allows (lithe::limits), those that start from a
# .nodeset (the state they start in) apart from the others.  -> {decks
# where}: deck dicts, and tag -> id of the deck that holds the probe.
proc lithe::latchprobe::decks {ctx arc kind round probes} {
    set bystate {}
    foreach p $probes {
        dict lappend bystate [expr {[dict exists $p nodeset] ? [dict get $p nodeset] : ""}] $p
    }
    set parts {}
    set step [lithe::limits::spice_number $lithe::deck::tstep]
    dict for {ns group} $bystate {
        set cur {}
        set n 0.0
        foreach p $group {
            set np [expr {([dict get $p tstop] + $lithe::latchprobe::tail_ns) * 1e-9 / $step}]
            if {[llength $cur] && $n + $np > $lithe::limits::max_tran_points} {
                lappend parts $cur
                set cur {}
                set n 0.0
            }
            lappend cur $p
            set n [expr {$n + $np}]
        }
        lappend parts $cur
    }
    set decks {}
    set where {}
    set k 0
    foreach part $parts {
        set d [deck $ctx $arc $kind $round $k $part]
        lappend decks $d
        foreach p $part { dict set where [dict get $p tag] [dict get $d id] }
        incr k
    }
    return [list $decks $where]
}

# A probe: dict tag note data_pwl enable_pwl load (library units: the
# output's) tstop (ns: the run stops just after it) measures optional (measure objects; optional ones may find
# nothing), and for a probe that starts from a stored value, nodeset (the
# deck's .nodeset line) and starts (lithe::latchstate::start).  -> deck
# dict id text.
proc lithe::latchprobe::deck {ctx arc kind round part probes} {
    variable tmax
    variable tmax_load
    set def [dict get $ctx def]
    set net [dict get $def net]
    set cond [dict get $ctx cond]
    set l [dict get $arc latch]
    set units [lithe::liberty::units [dict get $ctx header] [dict get $ctx kit header_lib]]
    set blocks {}
    set optional {}
    foreach p $probes {
        lappend optional {*}[dict get $p optional]
        set rl [run_lines $p [dict get $l output]]
        lappend blocks [lithe::deck::fill latch_probe_point.sp [dict create \
            TAG [dict get $p tag] NOTE [dict get $p note] \
            DATA [dict get $l data_in] ENABLE [dict get $l enable] \
            DATA_PWL [lithe::deck::pwl_points [dict get $p data_pwl]] \
            ENABLE_PWL [lithe::deck::pwl_points [dict get $p enable_pwl]] \
            ENDS [lindex $rl 0] STOPS [lindex $rl 1] LATE [expr {[lindex $rl 2] ne "" ? "[lindex $rl 2]\n" : ""}] \
            TSTEP $lithe::deck::tstep TSTOP [lithe::deck::num [expr {[dict get $p tstop] + $lithe::latchprobe::tail_ns}]] \
            TMAX [lithe::deck::num [expr {($tmax + $tmax_load * [dict get $p load] * [dict get $units cap]) / 1e-9}]] \
            LOAD [lithe::deck::num [expr {[dict get $p load] * [dict get $units cap]}]] \
            MEASURES [join [concat [lmap m [concat [dict get $p measures] [dict get $p optional]] {
                lithe::measure::emit $m }] [ends_print $ctx $p [dict get $l output]]] \n]]]
    }
    set arcname "[dict get $arc related_pin]->[dict get $arc pin]"
    set text [lithe::deck::fill latch_probe.sp [dict create \
        KIND $kind ROUND "$round, part [expr {$part + 1}]" CELL [dict get $ctx cell] ARC "$arcname ([dict get $arc timing_type])" \
        NETLIST_MODE [dict get $net mode] COND [lithe::cond::key $cond] \
        EXTRAPOLATION [lithe::deck::extrapolation_note [lithe::cond::extrapolated $cond]] \
        CRITERION [criterion] NPROBES [llength $probes] \
        UNITS "library units: time [dict get $units time] s, capacitance [dict get $units cap] F" \
        THRESHOLDS [lithe::thresholds::note [dict get $ctx thr]] \
        OPTIONAL [lithe::measure::optional_note $optional] \
        MODELS [dict get $ctx models] NETLIST [dict get $net netlist] \
        OPTIONS [dict get $ctx options] TEMP [lithe::cond::temp $cond] \
        SUPPLIES [lithe::deck::supplies [dict get $ctx supplies]] \
        DATA [dict get $l data_in] ENABLE [dict get $l enable] OUTPUT [dict get $l output] \
        PORTS [join [dict get $net ports]] SUBCKT [dict get $net subckt] \
        LOAD [lithe::deck::num [expr {[dict get [lindex $probes 0] load] * [dict get $units cap]}]] \
        NODESET [expr {[dict exists [lindex $probes 0] nodeset] ? [dict get [lindex $probes 0] nodeset] : "* no .nodeset: the probes start transparent, a unique operating point"}] \
        PROBES [join $blocks \n]]]
    set id "[dict get $ctx cell]/[dict get $arc related_pin]->[dict get $arc pin]/[dict get $arc timing_type]/[dict get $net mode]/[lithe::cond::key $cond]/round$round/part$part"
    return [dict create id $id text $text]
}

# A probe's transient, its run: dict with (each optional) pass, fail
# (each {at T conds {{vector cmp level} ...}}: a stop when time > T and
# every condition holds) and late ({at T extreme vecmax|vecmin cmp CMP
# level L}: a pause at T, the run ending there where the output's extreme
# so far is not CMP L).  -> {ends stops late}: what may end the run, the
# stop lines before its tran, and the block after it that goes on from a
# pause (latch_probe_late.sp; "" without one).
proc lithe::latchprobe::run_lines {p output} {
    set r [expr {[dict exists $p run] ? [dict get $p run] : {}}]
    set ends {}
    set final [list "stop when time > [lithe::deck::num [dict get $p tstop]]n"]
    if {[dict exists $r pass]} {
        lappend final [stop_line [dict get $r pass]]
        lappend ends "a pass, where the latch has resolved to the value it must end at after the last edge (its inputs still, it cannot leave it)"
    }
    set stops {}
    set late ""
    if {[dict exists $r late]} {
        set l [dict get $r late]
        lappend stops "stop when time > [lithe::deck::num [dict get $l at]]n"
        set late [lithe::deck::fill latch_probe_late.sp [dict create TAG [dict get $p tag] OUTPUT $output \
            LEVEL [lithe::deck::num [dict get $l level]] TLATE [lithe::deck::num [dict get $l at]] \
            EXTREME [dict get $l extreme] CMP [dict get $l cmp] STOPS [join [lmap x $final { string cat "  " $x }] \n]]]
        lappend ends "a failure, where the output has not crossed its delay trip point in time"
    } else {
        lappend stops {*}$final
    }
    if {[dict exists $r fail]} {
        lappend stops [stop_line [dict get $r fail]]
        lappend ends "a failure, where the output leaves the band around the level it holds"
    }
    if {![llength $ends]} { lappend ends "none" }
    return [list [join $ends "; "] [join $stops \n] $late]
}

# The lines that print a probe's output and loop nodes at the end of its
# run (TAG_z<k>: the loop nodes in loop_nets' order, then the output),
# where it can end before its tstop: what a verdict without a settled
# level reads.
proc lithe::latchprobe::ends_print {ctx p output} {
    if {![dict exists $p run pass]} { return {} }
    set out {}
    set k 0
    foreach vec [concat [lmap n [lithe::latchstate::loop_nets $ctx] { string cat v(xdut.$n) }] [list v($output)]] {
        set z [dict get $p tag]_z$k
        lappend out "let $z = ${vec}\[length($vec) - 1\]" "print $z"
        incr k
    }
    return $out
}

# A stop line: {at T conds {{vector cmp level} ...}}.
proc lithe::latchprobe::stop_line {s} {
    set line "stop when time > [lithe::deck::num [dict get $s at]]n"
    foreach c [dict get $s conds] {
        lassign $c vec cmp level
        append line " when $vec $cmp [lithe::deck::num $level]"
    }
    return $line
}

# A condition that a vector lies within band of VDD of the rail of logic
# v: {vector cmp level}.
proc lithe::latchprobe::near_rail {ctx vec v} {
    variable band
    set vdd [lithe::cond::vdd [dict get $ctx cond]]
    return [expr {$v ? [list $vec > [expr {(1.0 - $band) * $vdd}]] : [list $vec < [expr {$band * $vdd}]]}]
}

# A condition that a vector has left the band of VDD around the rail of
# logic v: {vector cmp level}.
proc lithe::latchprobe::out_of_band {ctx vec v} {
    variable band
    set vdd [lithe::cond::vdd [dict get $ctx cond]]
    return [expr {$v ? [list $vec < [expr {(1.0 - $band) * $vdd}]] : [list $vec > [expr {$band * $vdd}]]}]
}

# A probe's run and the measures it needs, from what the search knows:
# the latch's loop levels (lithe::latchstate::levels) and the value it
# must end storing where it passes (stored), the time its last edge ends
# (quiet, ns), its output; fail (a condition {vector cmp level} after
# from, ns, that fails the criterion the moment it holds: a hold probe's
# output out of its band; "" for none) and late (a time, ns, by when the
# output must have crossed level toward logic v; "" for none).  -> {run
# measures optional}: the measures the run always has (the time it ended,
# its output and loop nodes there) and those it may lack (the settled
# level, where it ends before).
proc lithe::latchprobe::early {ctx name levels stored quiet output fail from late level v tstop what} {
    set nets [lithe::latchstate::loop_nets $ctx]
    set rails [dict get $levels $stored]
    set conds {}
    foreach n $nets rail [lrange $rails 0 end-1] {
        lappend conds [near_rail $ctx v(xdut.$n) [expr {$rail > 0}]]
    }
    lappend conds [near_rail $ctx v($output) [expr {[lindex $rails end] > 0}]]
    variable resolve_ns
    set run [dict create pass [dict create at [expr {$quiet + $resolve_ns}] conds $conds]]
    if {$fail ne ""} { dict set run fail [dict create at $from conds [list $fail]] }
    if {$late ne ""} {
        dict set run late [dict create at $late extreme [expr {$v ? "vecmax" : "vecmin"}] cmp [expr {$v ? ">=" : "<="}] level $level]
    }
    return [list $run [list [lithe::measure::extreme ${name}_t max time 0 [expr {$tstop * 1e-9}] 1e9 $what]]]
}

# Where a probe that lacks its settled level (its run ended before it)
# stands: "pass" where its output and loop nodes at the end (the _z
# values the deck prints) are those its pass stop asks for, else "" (the
# caller's fail condition, or an error: the run ended for no reason its
# verdict knows).
proc lithe::latchprobe::passed_early {ctx values name levels stored} {
    set rails [dict get $levels $stored]
    set k 0
    foreach rail $rails {
        set key [string tolower ${name}_z$k]
        if {![dict exists $values $key]} { return "" }
        lassign [near_rail $ctx x [expr {$rail > 0}]] - cmp level
        set x [dict get $values $key]
        # the print keeps 7 digits: a level the stop saw just past its
        # condition can print as the condition's own
        set slack [expr {1e-6 * [lithe::cond::vdd [dict get $ctx cond]]}]
        if {!($cmp eq ">" ? $x >= $level - $slack : $x <= $level + $slack)} { return "" }
        incr k
    }
    return pass
}

# A probe whose run ended before its settled level for no reason its
# verdict knows (neither late, nor out of its band, nor the latch resolved
# as its pass stop asks): error 4328, never a verdict.  what: the search's
# description (cell, arc, point, temperature).
proc lithe::latchprobe::unended {what tag} {
    lithe_error 4328 "$what: probe $tag ended before its settled level, neither failed early nor with the latch resolved to the value it must end at"
}

# The latest time (ns) a probe's output may reach its trip point, from
# the trigger's crossing at t0 (ns), for its delay to lie within the
# pushout of the relaxed run's (ref, ns: "" where the probe is the relaxed
# run, or its relaxed run has not run yet): "" where none is known or the
# run ends before it.
proc lithe::latchprobe::late_at {t0 ref tend} {
    variable pushout
    if {$ref eq ""} { return "" }
    set at [expr {$t0 + $pushout * $ref}]
    return [expr {$at < $tend ? $at : ""}]
}

# The relaxed delay (ns) of an item at the load of a probe's tag
# (p<k>_<role>_<load index>), "" where it has none yet.
proc lithe::latchprobe::ref_of {it tag} {
    set li [lindex [split $tag _] 2]
    if {![dict get $it needs_ref] || ![dict exists $it ref $li]} { return "" }
    return [dict get $it ref $li]
}

# The loads (library units) on the output every constraint's search
# starts at: set_grid's -constraint_loads, else every load_step-th index_2
# of the cell's delay grid from the smallest, and the largest, the
# output's max_capacitance (lithe::delaytab::output_limits writes it as
# the largest), each once.
proc lithe::latchprobe::loads {ctx} {
    variable load_step
    set g [dict get $ctx def grid]
    if {[dict exists $g constraint_loads]} { return [dict get $g constraint_loads] }
    set i2 [dict get $g index_2]
    set out {}
    for {set k 0} {$k < [llength $i2]} {incr k $load_step} { lappend out [lindex $i2 $k] }
    if {[lindex $i2 end] ni $out} { lappend out [lindex $i2 end] }
    return $out
}

# How many times a search refines the loads around the one that rules it
# (lithe::latchprobe::next_loads): none where set_grid's
# -constraint_loads names them.
proc lithe::latchprobe::refinements {ctx} {
    variable load_refine
    if {[dict exists $ctx def grid constraint_loads]} { return 0 }
    return $load_refine
}

# When a probe with load (library units) on the output reads its settled
# level: ns after its last ramp ends.
proc lithe::latchprobe::settle_at {ctx load} {
    variable settle
    variable settle_load
    set units [lithe::liberty::units [dict get $ctx header] [dict get $ctx kit header_lib]]
    return [expr {$settle + $settle_load * $load * [dict get $units cap] / 1e-9}]
}

# The define statements of the ruling loads' attributes.
proc lithe::latchprobe::defines {} {
    return [list {lithe_ruling_load_rise timing string} {lithe_ruling_load_fall timing string}]
}

# Liberty's attribute of the ruling loads of a table (lithe_ruling_load_rise
# for rise_constraint): rows by index_1 as in values, separated by ";",
# the loads in library units.
proc lithe::latchprobe::ruling_attr {q rows} {
    return [lithe::liberty::simple lithe_ruling_load_[lindex [split $q _] 0] \
        [join [lmap row $rows { join [lmap v $row { lithe::liberty::fmt_num $v }] " " }] " ; "]]
}

# Whether a settled level is within band of VDD of the rail of logic v.
proc lithe::latchprobe::holds {ctx level v} {
    variable band
    set vdd [lithe::cond::vdd [dict get $ctx cond]]
    return [expr {abs($level - ($v ? $vdd : 0.0)) <= $band * $vdd}]
}

# Whether a delay ("" when the output never got there) is within the
# pushout of the relaxed one.
proc lithe::latchprobe::in_time {delay ref} {
    variable pushout
    return [expr {$delay ne "" && $delay <= $pushout * $ref}]
}

# The grid and template of a constraint of the cell: the kit's indices of
# the first of types found in the kit's description, refined as set_grid
# -constraint_refine asks (geometric points into every interval, as for the
# delay grid), or set_grid's -constraint_index_1/_2 (a pulse width's table
# takes index_1).  The kit's template where the size is the kit's, else one
# named for the size after it (vio_5_5_1, constraint_5_0_1).
# -> {name group index_1 index_2}.  LITHE runs these indices; the numbers
# are its own.
proc lithe::latchprobe::grid {ctx types} {
    set kc [dict get $ctx def kit]
    set refine {0 0}
    if {[dict exists $ctx def grid constraint_refine]} { set refine [dict get $ctx def grid constraint_refine] }
    foreach pin [lithe::liberty::groups $kc pin] {
        foreach t [lithe::liberty::groups $pin timing] {
            if {[lithe::liberty::attr $t timing_type] ni $types} continue
            foreach q {rise_constraint fall_constraint} {
                set tab [lithe::liberty::group $t $q]
                if {$tab eq {}} continue
                set name [lindex [dict get $tab args] 0]
                set g [lithe::liberty::group [dict get $ctx header] lu_table_template $name]
                if {$g eq {}} {
                    lithe_error 4323 "cell [dict get $ctx cell]: the kit's $q table of [join $types /] uses template $name, which its header does not declare"
                }
                set k1 [lithe::liberty::numbers [lithe::liberty::cattr $tab index_1]]
                set k2 [lithe::liberty::numbers [lithe::liberty::cattr $tab index_2]]
                set i1 [lithe::design::refine $k1 [lindex $refine 0]]
                set i2 [lithe::design::refine $k2 [lindex $refine 1]]
                if {[dict exists $ctx def grid constraint_index_1]} {
                    set i1 [dict get $ctx def grid constraint_index_1]
                    set i2 [expr {[llength $k2] ? [dict get $ctx def grid constraint_index_2] : {}}]
                }
                if {[llength $i1] == [llength $k1] && [llength $i2] == [llength $k2]} {
                    return [list $name $g $i1 $i2]
                }
                set n2 [llength $i2]
                set tn [expr {[regexp {^(.*?)_\d+_\d+_(\d+)$} $name -> stem last]
                    ? "${stem}_[llength $i1]_${n2}_$last" : "${name}_[llength $i1]_$n2"}]
                set seq {apply {{n} { set l {}; for {set i 1} {$i <= $n} {incr i} { lappend l $i }; join $l {, } }}}
                set items [list [lithe::liberty::simple variable_1 [lithe::liberty::attr $g variable_1]]]
                if {$n2} { lappend items [lithe::liberty::simple variable_2 [lithe::liberty::attr $g variable_2]] }
                lappend items [lithe::liberty::complex index_1 [{*}$seq [llength $i1]]]
                if {$n2} { lappend items [lithe::liberty::complex index_2 [{*}$seq $n2]] }
                return [list $tn [dict create type lu_table_template args [list $tn] items $items] $i1 $i2]
            }
        }
    }
    lithe_error 4322 "cell [dict get $ctx cell]: the kit's Liberty has no [join $types /] table whose indices LITHE could run"
}
