# The searches of a latch's setup, hold and pulse-width entries
# (doc/latch-criterion.md): each entry's threshold under the criterion of
# lithe::latchprobe, the largest over the loads on the output, found
# round by round, every probe of a round in the decks of one batch.
#
# A procedure's state holds items (one per table entry), round, relaxed
# (the relaxed runs' delays, shared by the entries whose runs they are),
# and the outputs and where of the last round; steps names the
# procedure's own:
#   probe ctx arc item value load tag state -> a probe (lithe::latchprobe
#                                          deck), load on the output in
#                                          library units
#   outcome ctx arc item tag state ref  -> {pass delay}
#   describe ctx arc item               -> cell, arc, point, temperature
#   decks ctx arc kind round probes     -> {decks where} (optional:
#                                          lithe::latchprobe::decks)
# An item is one table entry: ai (the arc's index in arcs), table (what
# names its table among the procedure's), pos (its indices in the table),
# b (its lithe::bisect record: the full bracket, its resolution and the
# current ends), needs_ref
# (1 where the criterion compares a delay with the relaxed run's), relkey
# (what the relaxed run depends on: the entries with one relkey share
# their relaxed runs, load by load), ref (the relaxed delay per load),
# loads (library units), coarse (the loads every search of the entry
# starts from) and alive (the indices of the loads still searched).
#
# Each value probed runs at every load alive; it passes where it passes at
# all of them, so the search finds the largest threshold over the loads.
# A load that passes at a value that fails overall has its threshold below
# the largest and leaves the search; the loads alive at the end failed at
# the last failing value: they rule the entry (ruling).
#
# Where a search starts:
#   - at a temperature whose neighbours in the sweep are already done
#     (temp_sources: the temperature of each corner and supply nearest
#     25 C is searched cold, the others start from the one or two
#     temperatures next to them that are done), every entry starts from a
#     bracket around the line through the same entry at those
#     temperatures, at the load that ruled it there (start_loads);
#   - at the cold temperature, the entries at even positions in every
#     index (the corners of a table and every other entry between) from
#     the full bracket (both ends in the first round, the passing end the
#     relaxed run where the criterion needs one), the others, once every
#     one of their table's is done, from a bracket around the mean of
#     their neighbours (lithe::bisect::predict).
# A bracket around a prediction whose upper end fails is widened upward
# (twice its width past it, doubling each round, at most to the relaxed
# end), one whose lower end passes downward (at most to the full
# bracket's failing end): widened by count, never by a jump to the full
# bracket.  Then each round halves the bracket.  A search ends once its
# bracket is no
# wider than the full bracket's width over 2^iterations (lithe::bisect),
# as fine as the full bracket's halving gives; then the loads are refined
# around the ruling ones (next_loads).
package provide lithe::latchsearch 0.1
package require lithe::cmdargs
package require lithe::bisect
package require lithe::cond
package require lithe::measure
package require lithe::latchprobe
package require lithe::latchstate
package require lithe::spec
package require lithe::recipe

namespace eval lithe::latchsearch {
    namespace import ::lithe::cmdargs::lithe_error
    # probes planned and rounds run since load (the benchmark's counts)
    variable planned 0
    variable rounds_run 0
    # the half-width of a bracket around a prediction from the
    # neighbouring temperatures (ns): a quarter of the predicted change
    # from the nearest of them, at least 2 ps and two final brackets;
    # from one temperature alone 5% of its value, at least 10 ps
    variable temp_share 0.25
    variable temp_floor 0.002
    variable one_share 0.05
    variable one_floor 0.010
    # a search from the full bracket runs at one load (the middle of its
    # coarse loads) until its bracket has been halved this many times,
    # then at every coarse load (lithe::latchsearch::item, join): the
    # first halvings lie far from every load's threshold and tell the
    # loads nothing apart (on the CI sample's latch at 25 C all four loads
    # were still in the search after five halvings)
    variable coarse_halvings 6
    # the temperature (C) nearest which a sweep's searches start cold
    # (temp_order)
    variable reference 25.0
    # a refinement never runs more passes than this (a count, whatever the
    # spacing says)
    variable max_passes 24
    # the first climb above a passing end, in final brackets
    # (spec/bounds.tcl)
    variable climb_first [lithe::spec::get criterion loads climb]
}
lithe::recipe::declare lithe::latchsearch {temp_share temp_floor one_share one_floor coarse_halvings reference max_passes climb_first}

# ---------------------------------------------------------------- items

# An item's search for an entry at pos (its indices in the table) at loads
# (lithe::latchprobe::loads): the full bracket {lo hi} (hi the relaxed
# run's value), refine (lithe::latchprobe::refinements) and grid (the
# delay grid's loads, which a refinement takes where one lies between).
proc lithe::latchsearch::item {fields table pos lo hi needs_ref loads {refine 0} {grid {}} {relkey ""}} {
    set even 1
    foreach i $pos { if {$i % 2} { set even 0 } }
    # from the full bracket: the middle load (the heavier of two) alone
    # until coarse_halvings, the others set aside (rest) and joined then
    set order [lsort -real -indices $loads]
    set alive [lindex $order [expr {[llength $order] / 2}]]
    set rest [lsort -integer [lmap li $order { expr {$li == $alive ? [continue] : $li} }]]
    if {$relkey eq ""} { set relkey [list $table $pos] }
    return [dict merge $fields [dict create table $table pos $pos b [lithe::bisect::new $lo $hi] \
        needs_ref $needs_ref relkey $relkey ref {} loads $loads coarse $loads alive $alive rest $rest pending {} \
        refine $refine grid $grid fresh {} check {} far {} nearloads {} climb 0 passes 0 widen 0 w 0.0 \
        step [expr {$even ? "ends" : "wait"}]]]
}

# The load (library units) that rules a finished search: the lightest of
# those alive (all of them failed at the last failing value, within the
# bracket's resolution of each other).
proc lithe::latchsearch::ruling {it} {
    set loads [dict get $it loads]
    return [tcl::mathfunc::min {*}[lmap li [dict get $it alive] { lindex $loads $li }]]
}

proc lithe::latchsearch::result {it} {
    return [lithe::bisect::result [dict get $it b]]
}

# ---------------------------------------------------------------- rounds

# The next round of a procedure's searches: {decks state}, no decks once
# every search is done, none with state wait 1 while the temperatures it
# starts from are not done yet.
proc lithe::latchsearch::rounds {ctx arcs state steps} {
    dict set state wait 0
    if {![dict exists $state sourced]} {
        set src [temp_sources $ctx]
        foreach s $src {
            if {![dict get $ctx peers $s done]} {
                dict set state wait 1
                return [list {} $state]
            }
        }
        if {[llength $src]} {
            dict set state items [warm [dict get $state items] $ctx $src]
        }
        dict set state sourced $src
    }
    set round [dict get $state round]
    set items [dict get $state items]
    if {![dict exists $state relaxed]} { dict set state relaxed {} }
    if {[dict exists $state outputs]} {
        # each deck's output parsed once, however many probes it holds
        set parsed {}
        dict for {id raw} [dict get $state outputs] { dict set parsed $id [lithe::measure::parse $raw] }
        dict set state parsed $parsed
        # the relaxed runs first: every entry that shares one reads it
        dict for {key tag} [dict get $state relplan] {
            lassign $key ai relkey load
            set it [lindex $items [dict get $state relowner $key]]
            set arc [lindex $arcs $ai]
            lassign [{*}[dict get $steps outcome] $ctx $arc $it $tag $state ""] ok d
            if {!$ok} {
                lithe_error 4327 "[{*}[dict get $steps describe] $ctx $arc $it], load $load: the relaxed run ([format %.4g [lindex [dict get $it b full] 1]] ns) fails the criterion; no search of its entries can bracket"
            }
            dict set state relaxed $key $d
        }
        set k 0
        foreach it $items {
            foreach tag [dict get $it pending] {
                if {[dict exists $state starts $tag]} {
                    lassign [lithe::latchprobe::output $state $tag] raw values
                    lithe::latchstate::check_start $ctx [dict get $state starts $tag] $values $raw
                }
            }
            if {[llength [dict get $it pending]]} {
                set it [take_ref $it $state]
                lset items $k [advance $ctx [lindex $arcs [dict get $it ai]] $it $state $steps]
            }
            incr k
        }
        dict set state round [incr round]
        dict unset state outputs
        dict unset state parsed
        variable rounds_run
        set rounds_run [expr {max($rounds_run, $round)}]
    }
    set items [start_predicted $items]
    # the next round's probes, per arc; where each one's output will be;
    # the relaxed runs planned once per arc, relkey and load
    set per {}
    set relplan {}
    set relowner {}
    set k 0
    foreach it $items {
        set arc [lindex $arcs [dict get $it ai]]
        set it [take_ref $it $state]
        set pending {}
        foreach {role x lis} [wanted $it] {
            foreach li $lis {
                set load [lindex [dict get $it loads] $li]
                if {$role eq "rel"} {
                    set key [list [dict get $it ai] [dict get $it relkey] $load]
                    if {[dict exists $relplan $key]} continue
                    set tag p${k}_rel_$li
                    dict set relplan $key $tag
                    dict set relowner $key $k
                } else {
                    set tag p${k}_${role}_$li
                    lappend pending $tag
                }
                incr [namespace current]::planned
                dict lappend per [dict get $it ai] [{*}[dict get $steps probe] $ctx $arc $it $x $load $tag $state]
            }
        }
        dict set it pending $pending
        lset items $k $it
        incr k
    }
    dict set state items $items
    dict set state relplan $relplan
    dict set state relowner $relowner
    set out {}
    dict set state where {}
    dict set state starts {}
    set deckstep [expr {[dict exists $steps decks] ? [dict get $steps decks] : "lithe::latchprobe::decks"}]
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

# The relaxed delays an item has from the runs of its relkey, load by load.
proc lithe::latchsearch::take_ref {it state} {
    if {![dict get $it needs_ref]} { return $it }
    set ref [dict get $it ref]
    set li 0
    foreach load [dict get $it loads] {
        set key [list [dict get $it ai] [dict get $it relkey] $load]
        if {![dict exists $ref $li] && [dict exists $state relaxed $key]} {
            dict set ref $li [dict get $state relaxed $key]
        }
        incr li
    }
    return [dict replace $it ref $ref]
}

# The loads of an item (indices) still without a relaxed delay.
proc lithe::latchsearch::unrelaxed {it lis} {
    if {![dict get $it needs_ref]} { return {} }
    return [lmap li $lis { expr {[dict exists $it ref $li] ? [continue] : $li} }]
}

# An item's probes of the next round by its step: {role value loads ...},
# loads the indices of the loads it runs at: those alive, or in a
# refinement the loads new to the search (fresh); rel the relaxed runs it
# still lacks.
proc lithe::latchsearch::wanted {it} {
    set b [dict get $it b]
    set alive [dict get $it alive]
    set full [dict get $b full]
    set out {}
    switch -- [dict get $it step] {
        ends {
            # the relaxed run is the passing end where there is one
            if {[dict get $it needs_ref]} {
                lappend out rel [lindex $full 1] [unrelaxed $it $alive]
            } else {
                lappend out hi [lindex $full 1] $alive
            }
            lappend out lo [lindex $full 0] $alive
        }
        start {
            lappend out rel [lindex $full 1] [unrelaxed $it $alive]
            lappend out phi [dict get $it near hi] $alive plo [dict get $it near lo] $alive
        }
        up - down { lappend out rel [lindex $full 1] [unrelaxed $it $alive] w [widen_to $it] $alive }
        mid {
            lappend out rel [lindex $full 1] [unrelaxed $it $alive] mid [lithe::bisect::mid $b] $alive
        }
        refine {
            set f [dict get $it fresh]
            set far [dict get $it far]
            lappend out rel [lindex $full 1] [unrelaxed $it $f]
            lappend out flo [dict get $b lo] [lmap li $f { expr {$li in $far ? [continue] : $li} }] fhi [dict get $b hi] $f
        }
        climb { lappend out rel [lindex $full 1] [unrelaxed $it $alive] up [climb_to $it] $alive }
        join {
            set r [dict get $it rest]
            lappend out rel [lindex $full 1] [unrelaxed $it $r] jn [dict get $b hi] $r
        }
    }
    # roles without loads left out
    set keep {}
    foreach {role x lis} $out { if {[llength $lis]} { lappend keep $role $x $lis } }
    return $keep
}

# The value a widening probes: twice the bracket's width past its end
# that failed to bracket, doubled each round, at most the full bracket's
# end on that side.
proc lithe::latchsearch::widen_to {it} {
    set b [dict get $it b]
    lassign [dict get $b full] flo fhi
    set d [expr {2.0 * [dict get $it w] * pow(2, [dict get $it widen])}]
    if {[dict get $it step] eq "up"} { return [expr {min($fhi, [dict get $b lo] + $d)}] }
    return [expr {max($flo, [dict get $b hi] - $d)}]
}

# Whether a search from the full bracket has halved it coarse_halvings
# times: its bracket no wider than the full one's over 2^coarse_halvings.
proc lithe::latchsearch::coarse_done {b} {
    variable coarse_halvings
    lassign [dict get $b full] flo fhi
    return [expr {[dict get $b hi] - [dict get $b lo] <= ($fhi - $flo) / pow(2, $coarse_halvings) * (1.0 + 1e-9)}]
}

# Move one search on by its last round's probes.
proc lithe::latchsearch::advance {ctx arc it state steps} {
    set what [{*}[dict get $steps describe] $ctx $arc $it]
    # role -> load index -> tag
    set tags {}
    foreach t [dict get $it pending] {
        lassign [split $t _] - role li
        dict set tags $role $li $t
    }
    dict set it pending {}
    set b [dict get $it b]
    lassign [dict get $b full] flo fhi
    switch -- [dict get $it step] {
        ends {
            # the relaxed run, where there is one, is the passing end
            # (rounds has checked that it passes)
            set hi_pass 1
            if {![dict get $it needs_ref]} {
                lassign [judge $ctx $arc $it $state $steps $tags hi] hi_pass it
            }
            lassign [judge $ctx $arc $it $state $steps $tags lo] lo_pass it
            set b [lithe::bisect::bracket $b $hi_pass $lo_pass $what]
            dict set it step mid
        }
        start {
            lassign [judge $ctx $arc $it $state $steps $tags phi] phi_pass it
            lassign [judge $ctx $arc $it $state $steps $tags plo] plo_pass it
            set nlo [dict get $it near lo]
            set nhi [dict get $it near hi]
            if {!$phi_pass && $plo_pass} {
                lithe_error 4324 "$what: [format %.4g $nlo] ns passes the criterion and [format %.4g $nhi] ns, larger, fails: the criterion is not monotonic there and bisection cannot find its threshold"
            }
            dict set it w [expr {$nhi - $nlo}]
            dict set it widen 0
            if {$phi_pass && !$plo_pass} {
                set b [dict replace $b lo $nlo hi $nhi]
                dict set it step mid
            } elseif {!$phi_pass} {
                # above the bracket: widen upward from its upper end
                set b [dict replace $b lo $nhi hi $fhi]
                dict set it step up
            } else {
                # below it: widen downward from its lower end
                set b [dict replace $b lo $flo hi $nlo]
                dict set it step down
            }
        }
        up {
            set x [widen_to $it]
            lassign [judge $ctx $arc $it $state $steps $tags w] pass it
            if {$pass} {
                set b [dict replace $b hi $x]
                dict set it step mid
            } elseif {$x >= $fhi} {
                lithe::bisect::bracket [dict replace $b hi $x] 0 0 $what
            } else {
                set b [dict replace $b lo $x]
                dict incr it widen
            }
        }
        down {
            set x [widen_to $it]
            lassign [judge $ctx $arc $it $state $steps $tags w] pass it
            if {!$pass} {
                set b [dict replace $b lo $x]
                dict set it step mid
            } elseif {$x <= $flo} {
                lithe::bisect::bracket [dict replace $b lo $x] 1 1 $what
            } else {
                set b [dict replace $b hi $x]
                dict incr it widen
            }
        }
        mid {
            lassign [judge $ctx $arc $it $state $steps $tags mid] pass it
            set b [lithe::bisect::narrow $b $pass]
            if {[llength [dict get $it rest]] && [coarse_done $b]} { dict set it step join }
        }
        join {
            # the loads set aside at the passing end of the coarse bracket:
            # where every one passes, all are searched on from it; where one
            # fails, the value lies above it, at the loads that failed
            # (those that passed lie below it), widened upward from there
            set v [verdicts $ctx $arc $it $state $steps $tags jn]
            set failing [lmap li [dict get $it rest] { expr {[dict get $v $li] ? [continue] : $li} }]
            if {![llength $failing]} {
                dict set it alive [lsort -integer [concat [dict get $it alive] [dict get $it rest]]]
                dict set it step mid
            } else {
                dict set it alive $failing
                dict set it w [expr {([dict get $b hi] - [dict get $b lo]) / 2.0}]
                dict set it widen 0
                set b [dict replace $b lo [dict get $b hi] hi $fhi]
                dict set it step up
            }
            dict set it rest {}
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
                } elseif {[dict exists $lo_v $li] && ![dict get $lo_v $li]} {
                    lappend tied $li
                }
            }
            dict incr it passes
            dict set it fresh {}
            dict set it far {}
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
            lassign [judge $ctx $arc $it $state $steps $tags up] pass it
            if {$pass} {
                set b [dict replace $b hi $x]
                dict set it step mid
            } elseif {$x >= $fhi} {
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

# A role's probes, one per load alive, by the criterion.  The value passes
# where every load passes; where it fails, the loads that passed leave the
# search.  -> {pass item}.
proc lithe::latchsearch::judge {ctx arc it state steps tags role} {
    set v [verdicts $ctx $arc $it $state $steps $tags $role]
    set pass 1
    dict for {li ok} $v { if {!$ok} { set pass 0 } }
    if {!$pass} {
        dict set it alive [lmap li [dict get $it alive] { expr {[dict exists $v $li] && [dict get $v $li] ? [continue] : $li} }]
    }
    return [list $pass $it]
}

# A role's probes one by one: load index -> 1 where it passes the
# criterion (against the relaxed run at its load).
proc lithe::latchsearch::verdicts {ctx arc it state steps tags role} {
    set out {}
    if {![dict exists $tags $role]} { return $out }
    set refs [dict get $it ref]
    dict for {li tag} [dict get $tags $role] {
        set ref ""
        if {[dict get $it needs_ref]} {
            if {![dict exists $refs $li]} {
                lithe_error 4326 "$tag of [{*}[dict get $steps describe] $ctx $arc $it]: no relaxed run at its load to compare with"
            }
            set ref [dict get $refs $li]
        }
        dict set out $li [lindex [{*}[dict get $steps outcome] $ctx $arc $it $tag $state $ref] 0]
    }
    return $out
}

# The searches that wait for their table's neighbours start once every
# entry at even positions of their table is done: from a bracket around
# their neighbours' mean (lithe::bisect::predict), at the coarse loads
# and the loads around those that rule the neighbours.
proc lithe::latchsearch::start_predicted {items} {
    set open {}
    set result {}
    set done {}
    foreach it $items {
        if {[dict get $it step] ne "wait"} {
            if {[dict get $it step] ne "done"} { dict set open [dict get $it table] 1 }
            dict set result [dict get $it table] [dict get $it pos] [result $it]
            dict set done [dict get $it table] [dict get $it pos] $it
        }
    }
    set out {}
    foreach it $items {
        if {[dict get $it step] eq "wait" && ![dict exists $open [dict get $it table]]} {
            set table [dict get $it table]
            set near [lithe::bisect::predict [dict get $result $table] [dict get $it pos] [dict get $it b]]
            set from {}
            foreach pos [neighbours [dict get $it pos]] {
                if {[dict exists $done $table $pos]} { lappend from [dict get $done $table $pos] }
            }
            lappend out [dict merge [dict replace $it near $near step start] [start_loads $it $from]]
        } else {
            lappend out $it
        }
    }
    return $out
}

# The positions next to pos in every index where pos is odd (the entries
# at even positions around it, as lithe::bisect::predict takes them).
proc lithe::latchsearch::neighbours {pos} {
    set cands {{}}
    foreach i $pos {
        set next {}
        foreach c $cands {
            foreach j [expr {$i % 2 ? [list [expr {$i - 1}] [expr {$i + 1}]] : [list $i]}] {
                lappend next [concat $c $j]
            }
        }
        set cands $next
    }
    return $cands
}

# The loads a search starts from where it starts from others' results
# (froms: their finished items): dict loads alive check ref rest
# nearloads.  The load that ruled each (the lightest of its ruling loads)
# is searched from the first round; the coarse loads and the loads around
# each result's ruling ones (around_ruling, which nearloads lists) are
# set aside (check) and run at the passing end once the bracket has
# converged (next_loads): one
# that fails there lies above the others and the search climbs from there
# with it alone; one that passes holds the value.  (A refinement's new
# loads run at the failing end too, where one that fails ties and joins
# the loads that rule; the loads set aside lay below the value at the
# result they come from, and a load that ties passes there within the
# resolution.)  Probing every one of them in every round would cost the
# most where the value is flat over the loads, where most stay in the
# search to the end.
proc lithe::latchsearch::start_loads {it froms} {
    set rule {}
    set near {}
    foreach sit $froms {
        lappend near {*}[around_ruling $sit]
        lappend rule [ruling $sit]
    }
    set loads [lsort -real -unique [concat [dict get $it coarse] $near]]
    if {![llength $rule]} { set rule $loads }
    set alive {}
    set check {}
    set i 0
    foreach l $loads {
        if {[lsearch -exact -real $rule $l] >= 0} { lappend alive $i } else { lappend check $i }
        incr i
    }
    return [dict create loads $loads alive $alive check $check ref {} rest {} nearloads [lsort -real -unique $near]]
}

# The loads of a finished search around those that ruled it: the lightest
# and the heaviest of the loads still in it at the end (where the value
# is flat within the resolution over a plateau, every load on it ties:
# its two ends stand for it, and for two humps of nearly one height, one
# at each), and the nearest load it ran on either side of each: where
# the value peaks at the result it comes from.  A hump further off shows
# at the coarse loads.
proc lithe::latchsearch::around_ruling {sit} {
    set sl [dict get $sit loads]
    set order [lsort -real -indices $sl]
    set out {}
    foreach k [alive_ends $order [dict get $sit alive]] {
        foreach n [list [expr {$k - 1}] $k [expr {$k + 1}]] {
            if {$n >= 0 && $n < [llength $order]} { lappend out [lindex $sl [lindex $order $n]] }
        }
    }
    return $out
}

# The places in order (the load indices by load) of the lightest and the
# heaviest of the loads alive (indices), once each.
proc lithe::latchsearch::alive_ends {order alive} {
    set ks [lsort -integer [lmap li $alive { lsearch -exact -integer $order $li }]]
    return [lsort -unique -integer [list [lindex $ks 0] [lindex $ks end]]]
}

# ---------------------------------------------------------------- loads

# Where a converged search goes on: the loads it set aside first (check),
# then refine where the loads around a ruling one are not yet fine, else
# done.  A refinement puts a load between every load alive and each of its
# neighbours among the loads searched (every load ever in the search,
# alive or not) where the two lie further apart than the finest spacing
# (fine), into the search (fresh): a load of the delay grid between the
# two where there is one (the one nearest their geometric midpoint), else
# that midpoint.  Where every load alive has its neighbours at the finest
# spacing, the search is done.
proc lithe::latchsearch::next_loads {it} {
    variable max_passes
    # the loads a search started from another's result set aside: run now
    # at the passing end (far)
    if {[llength [dict get $it check]]} {
        return [dict replace $it fresh [dict get $it check] far [dict get $it check] check {} step refine]
    }
    if {[dict get $it refine] <= 0 || [dict get $it passes] >= $max_passes} { return [dict replace $it step done] }
    set loads [dict get $it loads]
    set order [lsort -real -indices $loads]
    set fresh {}
    # around the lightest and the heaviest load still in the search: where
    # the value is flat within the resolution over a plateau, every load on
    # it ties, and loads put between ties tie again (on the CI sample's
    # setup tables at 150 C the ties of a plateau, each refined around,
    # took more probes than the bisection); a hump above the plateau shows
    # at its ends' refinement, one between two ruling loads as the
    # refinement between them
    foreach li [lsort -unique [lmap k [alive_ends $order [dict get $it alive]] { lindex $order $k }]] {
        set k [lsearch -exact -integer $order $li]
        foreach n [list [expr {$k - 1}] [expr {$k + 1}]] {
            if {$n < 0 || $n >= [llength $order]} continue
            set a [lindex $loads $li]
            set o [lindex $loads [lindex $order $n]]
            if {[fine $it $a $o]} continue
            # around a load next to the ruling ones of the result the search
            # started from, where that search refined to the finest spacing,
            # one finest step toward the neighbour (the peak moved by a step:
            # the search follows it step by step); elsewhere the load midway
            set m [expr {[lsearch -exact -real [dict get $it nearloads] $a] >= 0 ? [step_load $it $a $o] : [midload $a $o [dict get $it grid]]}]
            if {$m eq "" || [lsearch -exact -real $loads $m] >= 0} continue
            lappend loads $m
            lappend fresh [expr {[llength $loads] - 1}]
        }
    }
    if {![llength $fresh]} { return [dict replace $it step done] }
    return [dict replace $it loads $loads fresh $fresh step refine]
}

# Whether loads a and b lie at the finest spacing: on the logarithm of the
# load, no further apart than 2^-refine of the interval between the coarse
# loads that holds them (what refine halvings of that interval leave; half
# as far again allows for the grid's loads and the four digits a midpoint
# is rounded to).
proc lithe::latchsearch::fine {it a b} {
    lassign [span $it $a $b] lo hi w
    if {$w eq ""} { return 1 }
    return [expr {log($hi / $lo) <= 1.5 * $w / pow(2, [dict get $it refine])}]
}

# Loads a and b in order, and the width of the interval between the coarse
# loads that holds them, on the logarithm of the load: {lo hi width},
# width "" where no two coarse loads hold them.
proc lithe::latchsearch::span {it a b} {
    set lo [expr {min($a, $b)}]
    set hi [expr {max($a, $b)}]
    set coarse [lsort -real [dict get $it coarse]]
    set c0 [lindex $coarse 0]
    set c1 [lindex $coarse end]
    foreach c $coarse {
        if {$c <= $lo * (1 + 1e-9)} { set c0 $c }
        if {$c >= $hi * (1 - 1e-9)} { set c1 $c; break }
    }
    if {$c1 <= $c0} { return [list $lo $hi ""] }
    return [list $lo $hi [expr {log($c1 / $c0)}]]
}

# The load one finest step (fine's spacing) from a toward b, on the
# logarithm of the load, to four significant digits; "" where it rounds
# onto a or b.
proc lithe::latchsearch::step_load {it a b} {
    lassign [span $it $a $b] lo hi w
    if {$w eq ""} { return "" }
    set s [expr {$w / pow(2, [dict get $it refine])}]
    set m [expr {double([format %.4g [expr {$a * exp($b > $a ? $s : -$s)}]])}]
    return [expr {$m > $lo && $m < $hi ? $m : ""}]
}

# The load a refinement puts between loads a and b (library units): the
# load of grid strictly between them nearest their geometric midpoint (on
# the logarithm), else that midpoint to four significant digits; "" where
# it rounds onto a or b.
proc lithe::latchsearch::midload {a b grid} {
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
proc lithe::latchsearch::climb_to {it} {
    variable climb_first
    set b [dict get $it b]
    set x [expr {[dict get $b lo] + $climb_first * [dict get $b res] * pow(2, [dict get $it climb])}]
    return [expr {min($x, [lindex [dict get $b full] 1])}]
}

# ---------------------------------------------------------- temperatures

# The conditions (keys among ctx's peers) a search at ctx's condition
# starts from: among the peers of the same corner and supply, in order of
# temperature (temp_order).  {} for the cold one, or a peer list of one
# condition.
proc lithe::latchsearch::temp_sources {ctx} {
    if {![dict exists $ctx peers]} { return {} }
    set cond [dict get $ctx cond]
    set same {}
    dict for {key p} [dict get $ctx peers] {
        set c [dict get $p cond]
        if {[lithe::cond::corner $c] eq [lithe::cond::corner $cond] && [lithe::cond::vdd $c] == [lithe::cond::vdd $cond]} {
            lappend same [list [lithe::cond::temp $c] $key]
        }
    }
    set same [lsort -real -index 0 $same]
    set keys [lmap s $same { lindex $s 1 }]
    set order [temp_order [lmap s $same { lindex $s 0 }]]
    set me [lsearch -exact $keys [lithe::cond::key $cond]]
    if {$me < 0 || ![dict exists $order $me]} { return {} }
    return [lmap i [dict get $order $me] { lindex $keys $i }]
}

# The order of a sweep's temperatures (ascending): index -> the indices
# it starts from, {} for the cold one.  The cold one is the temperature
# nearest the reference (25 C, the kit's first corner; the lower of two
# as near), so that a job at that temperature alone runs the decks every
# sweep through it runs there.  Then, level by level, the lowest and the
# highest start from the nearest one done (and the next nearest on the
# same side, where there is one), and every run of temperatures between
# two done ones its middle one from those two.
proc lithe::latchsearch::temp_order {temps} {
    variable reference
    set n [llength $temps]
    if {$n <= 0} { return {} }
    set cold 0
    for {set i 1} {$i < $n} {incr i} {
        if {abs([lindex $temps $i] - $reference) < abs([lindex $temps $cold] - $reference)} { set cold $i }
    }
    set src [dict create $cold {}]
    while {[dict size $src] < $n} {
        set known [lsort -integer [dict keys $src]]
        set level {}
        set first [lindex $known 0]
        set last [lindex $known end]
        # the ends, from the nearest done and the next nearest
        if {$first > 0} { dict set level 0 [lrange $known 0 1] }
        if {$last < $n - 1} { dict set level [expr {$n - 1}] [lreverse [lrange $known end-1 end]] }
        # the middle of every run between two done ones
        foreach a [lrange $known 0 end-1] b [lrange $known 1 end] {
            if {$b - $a > 1} { dict set level [expr {($a + $b) / 2}] [list $a $b] }
        }
        set src [dict merge $src $level]
    }
    return $src
}

# The items of a search at a temperature that starts from others (src:
# peer keys, nearest first): each entry starts near the line through its
# values there, at its coarse loads and the loads around those that
# ruled it there.
proc lithe::latchsearch::warm {items ctx src} {
    variable temp_share
    variable temp_floor
    variable one_share
    variable one_floor
    set t [lithe::cond::temp [dict get $ctx cond]]
    # each source's items by table and position
    set by {}
    foreach s $src {
        set p [dict get $ctx peers $s]
        set ts [lithe::cond::temp [dict get $p cond]]
        foreach it [dict get $p state items] {
            dict set by [list [dict get $it table] [dict get $it pos]] $s [list $ts $it]
        }
    }
    set out {}
    foreach it $items {
        set key [list [dict get $it table] [dict get $it pos]]
        if {![dict exists $by $key]} { lappend out $it; continue }
        set pts {}
        set froms {}
        dict for {s tv} [dict get $by $key] {
            lassign $tv ts sit
            lappend pts [list $ts [result $sit]]
            lappend froms $sit
        }
        set pts [lsort -real -index 0 $pts]
        set b [dict get $it b]
        lassign [dict get $b full] flo fhi
        set res [dict get $b res]
        # the nearest source first
        set pts [lsort -real -command [list apply {{t a b} {
            set da [expr {abs([lindex $a 0] - $t)}]
            set db [expr {abs([lindex $b 0] - $t)}]
            expr {$da < $db ? -1 : $da > $db ? 1 : 0}
        }} $t] $pts]
        lassign [lindex $pts 0] t0 v0
        if {[llength $pts] >= 2} {
            lassign [lindex $pts 1] t1 v1
            set v [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
            set w [expr {max($temp_floor, 2.0 * $res, $temp_share * abs($v - $v0))}]
        } else {
            set v $v0
            set w [expr {max($one_floor, 2.0 * $res, $one_share * abs($v0))}]
        }
        set lo [expr {max($flo, $v - $w)}]
        set hi [expr {min($fhi, $v + $w)}]
        if {$hi - $lo < 2.0 * $res} {
            # squeezed against an end of the full bracket
            set lo [expr {max($flo, $hi - 2.0 * $res)}]
            set hi [expr {min($fhi, $lo + 2.0 * $res)}]
        }
        lappend out [dict merge [dict replace $it near [dict create lo $lo hi $hi] step start] [start_loads $it $froms]]
    }
    return $out
}
