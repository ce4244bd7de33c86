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

namespace eval lithe::latchprobe {
    namespace import ::lithe::cmdargs::lithe_error
    # the criterion (spec/bounds.tcl); settle in ns, as the decks count time
    variable settle [expr {[lithe::spec::get criterion latch settle] / 1e-9}]
    # more settling time per farad on the output (s/F)
    variable settle_load [lithe::spec::get criterion latch settle_load]
    variable pushout [lithe::spec::get criterion latch pushout]
    variable band [lithe::spec::get criterion latch band]
    # probes planned and rounds run since load (the benchmark's counts)
    variable planned 0
    variable rounds_run 0
    # largest time step of a probe (s; ngspice's truncation-error control
    # takes smaller ones on the edges): 5 ps, and 60 ps more per pF on the
    # output, whose edges slow with it (15 ps at 0.162 pF);
    # doc/latch-criterion.md compares the results with 1 ps runs and the
    # heavy loads' with 5 ps runs
    variable tmax 5e-12
    variable tmax_load 60.0
    # the loads every search starts at (every load_step-th index_2 of the
    # delay grid and the largest), the passes that halve the spacing
    # around the ruling load, and the first climb above a passing end,
    # in final brackets (spec/bounds.tcl; doc/latch-criterion.md)
    variable load_step [lithe::spec::get criterion loads step]
    variable load_refine [lithe::spec::get criterion loads refine]
    variable climb_first [lithe::spec::get criterion loads climb]
}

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
        "each the smallest passing value found by bisection (lithe::bisect, by count) to 1/2^[set lithe::bisect::iterations] of its full bracket, the entries at even positions from the full bracket and the others from around their neighbours', the passing end written;" \
        "the pulse-width runs start with the latch settled (data held long before the pulse: the DC operating point);" \
        "every entry holds at every load the output may drive, up to its max_capacitance: the largest value over [every $load_step] index_2 of its delay tables from the smallest and the largest (the max_capacitance), the loads refined $load_refine times around the one that rules it (a load of the delay grid between it and each neighbour, else their geometric midpoint, run at both ends of the bracket: one that fails at the passing end climbs from there, one that ties joins the refinement), settled read [format %g [expr {$settle_load * 1e-15 / 1e-12}]] ps per fF of load later;" \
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

# The rounds of a procedure's searches, one per plan step.  state holds
# items, round, and the outputs and where of the last round; steps names
# the procedure's own:
#   probe ctx arc item value load tag state -> a probe (see deck), load
#                                          on the output in library units
#   outcome ctx arc item tag state ref  -> {pass delay}
#   describe ctx arc item               -> cell, arc, point, temperature
#   decks ctx arc kind round probes     -> {decks where} (optional: this
#                                          file's decks by default)
# An item is one table entry: ai (the arc's index in arcs), table (what
# names its table among the procedure's), pos (its indices in the table),
# b (its lithe::bisect record, the full bracket: hi the relaxed run),
# needs_ref (1 where the criterion compares a delay with the relaxed
# run's), ref (that delay per load), loads (library units) and alive (the
# indices of those still searched).
#
# Each value probed runs at every load alive; it passes where it passes at
# all of them, so the search finds the largest threshold over the loads.
# A load that passes at a value that fails overall has its threshold below
# the largest and leaves the search; the loads alive at the end failed at
# the last failing value: they rule the entry (ruling).
#
# The entries at even positions in every index (the corners of a table
# and every other entry between) are searched from the full bracket: the
# first round runs both ends (the passing end also the relaxed run),
# then one midpoint a round.  Once every one of a table's is done, each
# other entry starts from a bracket around its neighbours' mean
# (lithe::bisect::predict: the entries at even positions next to it, in
# the one or two indices where its position is odd), with the relaxed run
# where its criterion needs one; where that bracket's upper end fails it
# falls back to its upper end and the relaxed end, where its lower end
# passes to the full bracket's lower end and that end; then midpoints.
# Every search halves until its bracket is no wider than the full
# bracket's width over 2^iterations (lithe::bisect), as fine as from the
# full bracket alone.  -> {decks state}, no decks once every search is
# done.
proc lithe::latchprobe::rounds {ctx arcs state steps} {
    set round [dict get $state round]
    set items [dict get $state items]
    if {[dict exists $state outputs]} {
        set k 0
        foreach it $items {
            foreach tag [dict get $it pending] {
                if {[dict exists $state starts $tag]} {
                    lassign [output $state $tag] raw values
                    lithe::latchstate::check_start $ctx [dict get $state starts $tag] $values $raw
                }
            }
            if {[llength [dict get $it pending]]} {
                lset items $k [advance $ctx [lindex $arcs [dict get $it ai]] $it $state $steps]
            }
            incr k
        }
        dict set state round [incr round]
        dict unset state outputs
        variable rounds_run
        set rounds_run [expr {max($rounds_run, $round)}]
    }
    set items [start_predicted $items]
    # the next round's probes, per arc; where each one's output will be
    set per {}
    set k 0
    foreach it $items {
        set arc [lindex $arcs [dict get $it ai]]
        set want [wanted $it]
        set pending {}
        foreach {role x lis} $want {
            foreach li $lis {
                incr [namespace current]::planned
                set tag p${k}_${role}_$li
                dict lappend per [dict get $it ai] [{*}[dict get $steps probe] $ctx $arc $it $x \
                    [lindex [dict get $it loads] $li] $tag $state]
                lappend pending $tag
            }
        }
        dict set it pending $pending
        lset items $k $it
        incr k
    }
    dict set state items $items
    set out {}
    dict set state where {}
    dict set state starts {}
    set deckstep [expr {[dict exists $steps decks] ? [dict get $steps decks] : "[namespace current]::decks"}]
    dict for {ai probes} $per {
        foreach p $probes {
            if {[dict exists $p starts]} { dict set state starts [dict get $p tag] [dict get $p starts] }
        }
        set arc [lindex $arcs $ai]
        lassign [{*}$deckstep $ctx $arc [dict get $arc timing_type] $round $probes] d w
        lappend out {*}$d
        dict set state where [dict merge [dict get $state where] $w]
    }
    return [list $out $state]
}

# An item's probes of the next round by its step: {role value loads ...},
# loads the indices of the loads it runs at: those alive, or in a
# refinement the loads new to the search (fresh).
proc lithe::latchprobe::wanted {it} {
    set b [dict get $it b]
    set alive [dict get $it alive]
    switch -- [dict get $it step] {
        ends { return [list hi [dict get $b hi] $alive lo [dict get $b lo] $alive] }
        start {
            set out [list phi [dict get $it near hi] $alive plo [dict get $it near lo] $alive]
            if {[dict get $it needs_ref]} { lappend out rel [dict get $b hi] $alive }
            return $out
        }
        hi { return [list hi [dict get $b hi] $alive] }
        lo { return [list lo [dict get $b lo] $alive] }
        mid { return [list mid [lithe::bisect::mid $b] $alive] }
        refine {
            set f [dict get $it fresh]
            set out {}
            if {[dict get $it needs_ref]} { lappend out frel [lindex [dict get $b full] 1] $f }
            return [concat $out [list flo [dict get $b lo] $f fhi [dict get $b hi] $f]]
        }
        climb { return [list up [climb_to $it] $alive] }
        default { return {} }
    }
}

# Move one search on by its last round's probes.
proc lithe::latchprobe::advance {ctx arc it state steps} {
    set what [{*}[dict get $steps describe] $ctx $arc $it]
    # role -> load index -> tag
    set tags {}
    foreach t [dict get $it pending] {
        lassign [split $t _] - role li
        dict set tags $role $li $t
    }
    set b [dict get $it b]
    switch -- [dict get $it step] {
        ends {
            lassign [judge $ctx $arc $it $state $steps $tags hi {}] hi_pass - ref
            dict set it ref $ref
            lassign [judge $ctx $arc $it $state $steps $tags lo $ref] lo_pass it
            set b [lithe::bisect::bracket $b $hi_pass $lo_pass $what]
            dict set it step mid
        }
        start {
            if {[dict get $it needs_ref]} {
                lassign [judge $ctx $arc $it $state $steps $tags rel {}] rel_pass - ref
                lithe::bisect::bracket $b $rel_pass 0 $what
                dict set it ref $ref
            }
            lassign [judge $ctx $arc $it $state $steps $tags phi [dict get $it ref]] phi_pass it
            lassign [judge $ctx $arc $it $state $steps $tags plo [dict get $it ref]] plo_pass it
            lassign [lithe::bisect::around $b [dict get $it near] $phi_pass $plo_pass [dict get $it needs_ref] $what] b step
            dict set it step $step
        }
        hi {
            # the relaxed end, where the bracket around the neighbours'
            # mean failed at its upper end
            lassign [judge $ctx $arc $it $state $steps $tags hi {}] hi_pass - ref
            dict set it ref $ref
            set b [lithe::bisect::bracket $b $hi_pass 0 $what]
            dict set it step mid
        }
        lo {
            lassign [judge $ctx $arc $it $state $steps $tags lo [dict get $it ref]] lo_pass it
            set b [lithe::bisect::bracket $b 1 $lo_pass $what]
            dict set it step mid
        }
        mid {
            lassign [judge $ctx $arc $it $state $steps $tags mid [dict get $it ref]] pass it
            set b [lithe::bisect::narrow $b $pass]
        }
        refine {
            # the loads new to the search at both ends of the bracket: one
            # that fails at the passing end lies above every load before
            # it, and the search climbs from there with it alone; one that
            # fails at the failing end and passes at the other ties with
            # the loads still in the search, within the bracket's
            # resolution, and joins them: the next pass refines around it
            # too (where the value has two humps of nearly one height, so
            # that the higher one is not lost)
            if {[dict get $it needs_ref]} {
                lassign [judge $ctx $arc $it $state $steps $tags frel {}] rel_pass - ref
                lithe::bisect::bracket [dict replace $b hi [lindex [dict get $b full] 1]] $rel_pass 0 \
                    "$what, loads [lmap li [dict get $it fresh] { lindex [dict get $it loads] $li }]"
                dict set it ref [dict merge [dict get $it ref] $ref]
            }
            set lo_v [verdicts $ctx $arc $it $state $steps $tags flo]
            set hi_v [verdicts $ctx $arc $it $state $steps $tags fhi]
            set above {}
            set tied {}
            foreach li [dict get $it fresh] {
                # (one that passes at the failing end and fails at the
                # passing end, one final bracket above, is the criterion's
                # own noise at that scale: it climbs as one above)
                if {![dict get $hi_v $li]} {
                    lappend above $li
                } elseif {![dict get $lo_v $li]} {
                    lappend tied $li
                }
            }
            dict incr it refine -1
            dict set it fresh {}
            if {[llength $above]} {
                dict set it alive $above
                set b [dict replace $b lo [dict get $b hi]]
                dict set it climb 0
                dict set it step climb
            } else {
                dict set it alive [lsort -integer [concat [dict get $it alive] $tied]]
            }
        }
        climb {
            # above the passing end of the loads before: up by a step that
            # doubles each round until every load alive passes
            set x [climb_to $it]
            lassign [judge $ctx $arc $it $state $steps $tags up [dict get $it ref]] pass it
            if {$pass} {
                set b [dict replace $b hi $x]
                dict set it step mid
            } elseif {$x >= [lindex [dict get $b full] 1]} {
                # the full bracket's passing end fails at a load the
                # refinement brought in
                lithe::bisect::bracket [dict replace $b hi $x] 0 0 "$what, load [lindex [dict get $it loads] [lindex [dict get $it alive] 0]]"
            } else {
                set b [dict replace $b lo $x]
                dict incr it climb
            }
        }
    }
    dict set it b $b
    if {[dict get $it step] in {mid refine} && [lithe::bisect::done $b]} {
        set it [next_loads $it]
    }
    return $it
}

# Where a converged search goes on: refine where passes are left, else
# done.  A refinement puts a load between every load alive and each of its
# neighbours among the loads searched (every load ever in the search,
# alive or not) into the search (fresh): a load of the delay grid between
# the two where there is one (the one nearest their geometric midpoint),
# else that midpoint.  Where every load alive has its neighbours next to it
# already, the search is done.
proc lithe::latchprobe::next_loads {it} {
    if {[dict get $it refine] <= 0} { return [dict replace $it step done] }
    set loads [dict get $it loads]
    set order [lsort -real -indices $loads]
    set fresh {}
    foreach li [dict get $it alive] {
        set k [lsearch -exact -integer $order $li]
        foreach n [list [expr {$k - 1}] [expr {$k + 1}]] {
            if {$n < 0 || $n >= [llength $order]} continue
            set m [midload [lindex $loads $li] [lindex $loads [lindex $order $n]] [dict get $it grid]]
            if {$m eq "" || [lsearch -exact -real $loads $m] >= 0} continue
            lappend loads $m
            lappend fresh [expr {[llength $loads] - 1}]
        }
    }
    if {![llength $fresh]} { return [dict replace $it step done refine 0] }
    return [dict replace $it loads $loads fresh $fresh step refine]
}

# The load a refinement puts between loads a and b (library units): the
# load of grid strictly between them nearest their geometric midpoint (on
# the logarithm), else that midpoint to four significant digits; "" where
# it rounds onto a or b.
proc lithe::latchprobe::midload {a b grid} {
    set lo [expr {min($a, $b)}]
    set hi [expr {max($a, $b)}]
    set mid [expr {sqrt($lo * $hi)}]
    set best ""
    foreach g $grid {
        if {$g > $lo * (1 + 1e-9) && $g < $hi * (1 - 1e-9)
            && ($best eq "" || abs(log($g / $mid)) < abs(log($best / $mid)))} { set best $g }
    }
    if {$best ne ""} { return $best }
    set m [expr {double([format %.4g $mid])}]
    return [expr {$m > $lo && $m < $hi ? $m : ""}]
}

# The value a climb probes: its failing end plus climb_first final
# brackets, doubled each climb round, at most the full bracket's passing
# end.
proc lithe::latchprobe::climb_to {it} {
    variable climb_first
    set b [dict get $it b]
    set x [expr {[dict get $b lo] + $climb_first * [dict get $b res] * pow(2, [dict get $it climb])}]
    return [expr {min($x, [lindex [dict get $b full] 1])}]
}

# A role's probes, one per load alive, by the criterion: refs load index
# -> the relaxed run's delay ({} where these are the relaxed runs).  The
# value passes where every load passes; where it fails, the loads that
# passed leave the search.  -> {pass item delays} (load index -> delay).
proc lithe::latchprobe::judge {ctx arc it state steps tags role refs} {
    set pass 1
    set passing {}
    set delays {}
    dict for {li tag} [dict get $tags $role] {
        set ref [expr {[dict exists $refs $li] ? [dict get $refs $li] : ""}]
        lassign [{*}[dict get $steps outcome] $ctx $arc $it $tag $state $ref] ok d
        if {$ok} { lappend passing $li } else { set pass 0 }
        dict set delays $li $d
    }
    if {!$pass} {
        dict set it alive [lmap li [dict get $it alive] { expr {$li in $passing ? [continue] : $li} }]
    }
    return [list $pass $it $delays]
}

# A role's probes one by one: load index -> 1 where it passes the
# criterion (against the relaxed run at its load).
proc lithe::latchprobe::verdicts {ctx arc it state steps tags role} {
    set out {}
    set refs [dict get $it ref]
    dict for {li tag} [dict get $tags $role] {
        set ref [expr {[dict exists $refs $li] ? [dict get $refs $li] : ""}]
        dict set out $li [lindex [{*}[dict get $steps outcome] $ctx $arc $it $tag $state $ref] 0]
    }
    return $out
}

# The searches that wait for their neighbours start once every entry at
# even positions of their table is done.
proc lithe::latchprobe::start_predicted {items} {
    set open {}
    set result {}
    foreach it $items {
        if {[dict get $it step] ne "wait"} {
            if {[dict get $it step] ne "done"} { dict set open [dict get $it table] 1 }
            dict set result [dict get $it table] [dict get $it pos] [lithe::bisect::result [dict get $it b]]
        }
    }
    set out {}
    foreach it $items {
        if {[dict get $it step] eq "wait" && ![dict exists $open [dict get $it table]]} {
            set near [lithe::bisect::predict [dict get $result [dict get $it table]] [dict get $it pos] [dict get $it b]]
            dict set it near $near
            dict set it step start
        }
        lappend out $it
    }
    return $out
}

# An item's search for an entry at pos (its indices in the table) at
# loads (lithe::latchprobe::loads): searched from the full bracket {lo hi}
# where every index is even, else waiting for its neighbours.
proc lithe::latchprobe::item {fields table pos lo hi needs_ref loads {refine 0} {grid {}}} {
    set even 1
    foreach i $pos { if {$i % 2} { set even 0 } }
    set alive {}
    for {set i 0} {$i < [llength $loads]} {incr i} { lappend alive $i }
    return [dict merge $fields [dict create table $table pos $pos b [lithe::bisect::new $lo $hi] \
        needs_ref $needs_ref ref {} loads $loads alive $alive pending {} \
        refine $refine grid $grid fresh {} climb 0 step [expr {$even ? "ends" : "wait"}]]]
}

# The load (library units) that rules a finished search: the lightest of
# those alive (all of them failed at the last failing value, within the
# bracket's resolution of each other).
proc lithe::latchprobe::ruling {it} {
    set loads [dict get $it loads]
    return [tcl::mathfunc::min {*}[lmap li [dict get $it alive] { lindex $loads $li }]]
}

# The raw output and parsed values of the deck that held a probe.
proc lithe::latchprobe::output {state tag} {
    set raw [dict get $state outputs [dict get $state where $tag]]
    return [list $raw [lithe::measure::parse $raw]]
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
            set np [expr {([dict get $p tstop] + 0.05) * 1e-9 / $step}]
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
        lappend blocks [lithe::deck::fill latch_probe_point.sp [dict create \
            TAG [dict get $p tag] NOTE [dict get $p note] \
            DATA [dict get $l data_in] ENABLE [dict get $l enable] \
            DATA_PWL [lithe::deck::pwl_points [dict get $p data_pwl]] \
            ENABLE_PWL [lithe::deck::pwl_points [dict get $p enable_pwl]] \
            TSTEP $lithe::deck::tstep TSTOP [lithe::deck::num [expr {[dict get $p tstop] + 0.05}]] \
            TMAX [lithe::deck::num [expr {($tmax + $tmax_load * [dict get $p load] * [dict get $units cap]) / 1e-9}]] \
            TEND [lithe::deck::num [dict get $p tstop]] \
            LOAD [lithe::deck::num [expr {[dict get $p load] * [dict get $units cap]}]] \
            MEASURES [join [lmap m [concat [dict get $p measures] [dict get $p optional]] {
                lithe::measure::emit $m }] \n]]]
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
