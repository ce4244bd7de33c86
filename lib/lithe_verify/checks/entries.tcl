# Every table entry of every library against the verifier's own run at the
# same indices: a deck per row of the grid, every step at most 1 ps; the
# bound max(0.1%, 0.01 ps) of the specification.  Its planted faults: the
# specification's rise and fall swapped, a table off by 1000 and a sense
# flipped (each on a cell of its own), and entries just past and just
# inside the tolerance, on the percentage and on the floor, and one just
# past it in every other library, on alternating sides.
package provide lithe_verify::check::entries 0.1
package require lithe::work
package require lithe_verify::registry
package require lithe_verify::gates
package require lithe_verify::sample
package require lithe_verify::delays
package require lithe_verify::loops
package require lithe_verify::libinfo
package require lithe_verify::plant
package require lithe_verify::fmt

namespace eval lithe_verify::check::entries {
    namespace import ::lithe_verify::fmt::*
    variable quantities {cell_rise cell_fall rise_transition fall_transition}
    variable reason "The entries and the verifier's runs share the netlist, the models and the time step's scale, and differ in stimulus, measurement and deck (the characteriser's step follows the output's swing between 1 and 10 ps, the verifier's is 1 ps). Measured on the main job (six cells, -40 to 150 C) before the bound was set: the worst entry used 5.3% of the allowed error (isobufsrc_1 SLEEP->X cell_rise at -40 C, 0.01 ns, 82 fF: 0.0053%, 0.08 ps on 1.46 ns), and 30% of it with the characteriser's step at twice its size. The bound, 0.1% with a 0.01 ps floor, catches a fault of 0.15% on one entry; a factor of 2, a swapped edge, a flipped sense or a min written for a max is far outside."
}

lithe_verify::registry::register entries {
    order 70
    title "Table entries against the verifier's own runs at their indices"
    prepare lithe_verify::loops::prepare
    jobs lithe_verify::check::entries::jobs
    collect lithe_verify::check::entries::collect
    judge lithe_verify::check::entries::judge
    run lithe_verify::check::entries::run
    keys lithe_verify::check::entries::keys
    figures lithe_verify::check::entries::figures
    markdown lithe_verify::check::entries::markdown
    faults lithe_verify::check::entries::faults
    points lithe_verify::check::entries::points
}

# Its prepare step (lithe_verify::loops::prepare) finds every latch's loop
# nodes and their levels, the state every latch deck starts from (these
# entries', the unseen points', the kit's, the constraint probes').

# A deck per row of every arc's grid (g<i>_<j>), at 1 ps steps.
proc lithe_verify::check::entries::jobs {V infos} {
    return [lithe_verify::delays::every_arc $V $infos {apply {{info cellname ai arc} { list g [lithe_verify::sample::entries $arc] }}} 1]
}

proc lithe_verify::check::entries::collect {V infos meta outs} {
    return [lithe_verify::delays::collect $V $infos $meta $outs]
}

proc lithe_verify::check::entries::judge {V info D} {
    return [dict create entries [entry_check $info $D]]
}

proc lithe_verify::check::entries::run {V infos libs} {
    variable reason
    return [dict create entry_bound [list $lithe_verify::gates::entry_bound $lithe_verify::gates::entry_floor $reason]]
}

# {entry CELL AI QUANTITY TAG} per entry outside its bound.
proc lithe_verify::check::entries::keys {r} {
    return [lithe_verify::delays::fail_keys entry [dict get $r entries]]
}

proc lithe_verify::check::entries::figures {R} {
    return [lithe_verify::delays::figures entries $R entries entries]
}

proc lithe_verify::check::entries::markdown {R libs} {
    set o ""
    lassign [dict get $R entry_bound] eb ef why
    append o "Every entry of every library. The verifier reads each library and builds its own decks at the tables' indices (a PULSE driver, one input edge per transient, the input's crossing taken from the stimulus, the output's direction from the library's function and the table it feeds from the library's timing_sense; an arc from a latch's enable, marked with its timing_type, has decks of its own: from t=0 the settled state before the enable's measured edge, the latch closed with the data already at the new value and storing the old one (the operating point, the stored value set by .ic on the latch's loop nodes), then the edge; the value the output takes names the table, rising cell_rise). Bound: max([pct $eb], [format %g [expr {$ef * 1e12}]] ps).\n\n"
    append o "Why this bound: $why\n\n"
    append o "One row per arc and temperature, with the worst of its four tables.\n\n"
    append o "| temperature | cell | arc | entries checked / in the tables | worst error | quantity | at (slew, load) | library / SPICE | failing | verdict |\n|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $libs {
        dict for {cell per} [dict get $r entries] {
            dict for {ai m} $per {
                set wq [worst_key [dict get $m worst]]
                set nf [llength [dict get $m fails]]
                if {$wq eq ""} {
                    append o "| [tc $r] C | $cell | [dict get $m arc] | [dict get $m entries] / [dict get $m in_tables] | - | - | - | - | $nf | [ok 0] |\n"
                    continue
                }
                lassign [dict get $m worst $wq] share rel err s c got ref
                append o "| [tc $r] C | $cell | [dict get $m arc] | [dict get $m entries] / [dict get $m in_tables] | [format %.4f%% [expr {$rel * 100}]] | $wq | [format %.4g $s], [format %.4g $c] | [format %.5f $got] / [format %.5f $ref] | $nf | [ok [expr {$nf == 0 && [dict get $m entries] == [dict get $m in_tables]}]] |\n"
            }
        }
    }
    return $o
}

# The table entries that were run against the runs at their indices (of a
# planted copy, its target arc's alone).
proc lithe_verify::check::entries::entry_check {info spice} {
    set entry_bound $lithe_verify::gates::entry_bound
    set entry_floor $lithe_verify::gates::entry_floor
    variable quantities
    set floor [expr {$entry_floor / [dict get $info units time]}]
    set out {}
    dict for {cellname cell} [dict get $info cells] {
        set ai 0
        foreach arc [dict get $cell arcs] {
            if {![lithe_verify::plant::in_scope $info arc $cellname $ai]} { incr ai; continue }
            set worst {}
            set fails {}
            set n 0
            foreach q $quantities {
                set i 0
                foreach row [dict get $arc tables $q] {
                    set j 0
                    foreach got $row {
                        # an entry without a run is not covered: a failure
                        if {![dict exists $spice delay $cellname $ai g${i}_$j $q]} {
                            lappend fails [list $q g${i}_$j $got norun]
                            incr j
                            continue
                        }
                        set ref [dict get $spice delay $cellname $ai g${i}_$j $q]
                        set g [lithe_verify::gates::within $got $ref $entry_bound $floor]
                        if {![dict get $g ok]} { lappend fails [list $q g${i}_$j $got $ref] }
                        if {![dict exists $worst $q] || [dict get $g share] > [lindex [dict get $worst $q] 0]} {
                            dict set worst $q [list [dict get $g share] [dict get $g rel] [dict get $g err] \
                                [lindex [dict get $arc index_1] $i] [lindex [dict get $arc index_2] $j] $got $ref]
                        }
                        incr n
                        incr j
                    }
                    incr i
                }
            }
            dict set out $cellname $ai [dict create arc [lithe_verify::libinfo::arc_label $arc] \
                entries $n in_tables [expr {[llength $quantities] * [llength [dict get $arc index_1]] * [llength [dict get $arc index_2]]}] \
                worst $worst fails $fails]
            incr ai
        }
    }
    return $out
}

# The points of a fault planted on an arc that the check ran: the entries
# it names, or all of the arc's.  -> {touched simulated}
proc lithe_verify::check::entries::points {V p info D} {
    lassign [dict get $p target] kind cellname ai what tags
    set arc [lindex [dict get $info cells $cellname arcs] $ai]
    if {$tags eq ""} {
        set tags [lmap pt [concat {*}[lithe_verify::sample::entries $arc]] { lindex $pt 0 }]
    }
    set run 0
    foreach t $tags { if {[dict exists $D delay $cellname $ai $t]} { incr run } }
    return [list [llength $tags] $run]
}

# The faults: in the target library the full set, in every other library
# one entry just past the tolerance on cell number n (in its order), on
# alternating sides (above for even n).  ctx: target, infos, claimed (the
# cells earlier checks' faults took).
proc lithe_verify::check::entries::faults {ctx} {
    set info [dict get $ctx target]
    set eb $lithe_verify::gates::entry_bound
    set floor [expr {$lithe_verify::gates::entry_floor / [dict get $info units time]}]
    set near $lithe_verify::gates::near
    set inside $lithe_verify::gates::inside
    set text [lithe::work::read_file [dict get $info path]]
    set cells [dict keys [dict get $info cells]]
    set out {}
    # 1. rise and fall swapped where they differ most
    lassign [lithe_verify::plant::most_different $info] sc sai
    set used [concat [dict get $ctx claimed] [list $sc]]
    set arc [lindex [dict get $info cells $sc arcs] $sai]
    lappend out [dict create name swap_rise_fall \
        what "cell_rise and cell_fall swapped on $sc [lithe_verify::plant::arc_label $arc]" \
        text [lithe_verify::plant::swap_tables $text [lithe_verify::plant::arc_range $text $info $sc $sai]] \
        target [list arc $sc $sai {cell_rise cell_fall}] expect caught claims $sc]
    # 1b. the same on the first arc from a latch's enable (rising_edge,
    # falling_edge), where rise and fall are the value the latch takes, not
    # the input's edge: its own deck must tell them apart
    foreach c $cells {
        set k [lsearch -exact [lmap a [dict get $info cells $c arcs] { lithe_verify::plant::edge_arc $a }] 1]
        if {$k < 0} continue
        set arc [lindex [dict get $info cells $c arcs] $k]
        lappend out [dict create name swap_edge_rise_fall \
            what "cell_rise and cell_fall swapped on $c [lithe_verify::plant::arc_label $arc]" \
            text [lithe_verify::plant::swap_tables $text [lithe_verify::plant::arc_range $text $info $c $k]] \
            target [list arc $c $k {cell_rise cell_fall}] expect caught]
        break
    }
    # 2. a delay table off by 1000 (a unit), on another cell
    set uc [lithe_verify::plant::other $cells $used]
    lappend used $uc
    set arc [lindex [dict get $info cells $uc arcs] 0]
    lappend out [dict create name unit_1000 \
        what "cell_rise of $uc [lithe_verify::plant::arc_label $arc] multiplied by 1000" \
        text [lithe_verify::plant::edit_table $text [lithe_verify::plant::arc_range $text $info $uc 0] cell_rise {rows {lmap row $rows {lmap v $row {expr {$v * 1000}}}}}] \
        target [list arc $uc 0 cell_rise] expect caught claims $uc]
    # 3. a positive_unate arc's sense flipped, on a third cell where one has it
    foreach c [concat [lsearch -all -inline -not -regexp $cells "^([join $used |])\$"] $cells] {
        set k [lsearch -exact [lmap a [dict get $info cells $c arcs] {dict get $a timing_sense}] positive_unate]
        if {$k < 0} continue
        set arc [lindex [dict get $info cells $c arcs] $k]
        lappend out [dict create name sense_flipped \
            what "timing_sense of $c [lithe_verify::plant::arc_label $arc] flipped to negative_unate" \
            text [lithe_verify::plant::flip_sense $text [lithe_verify::plant::arc_range $text $info $c $k]] \
            target [list arc $c $k {cell_rise cell_fall rise_transition fall_transition}] expect caught claims $c]
        break
    }
    # 4. one entry near the far corner of fall_transition, just past and
    # just inside the entry tolerance
    set ec [lindex $cells 0]
    foreach {name k expect} [list near_entry $near caught inside_entry $inside clean] {
        lappend out [lithe_verify::plant::entry_fault $info $text $name $ec fall_transition $k $expect $eb $floor]
    }
    # 4b. where an entry is small enough that the floor rules (|v| * bound
    # below the floor: delays near zero), one such entry just past the floor
    set best {}
    foreach c $cells {
        set ai 0
        foreach arc [dict get $info cells $c arcs] {
            foreach q {cell_rise cell_fall} {
                set i 0
                foreach row [dict get $arc tables $q] {
                    set j 0
                    foreach v $row {
                        if {$eb * abs($v) < $floor && ($best eq {} || abs($v) < abs([lindex $best 0]))} {
                            set best [list $v $c $ai $q $i $j]
                        }
                        incr j
                    }
                    incr i
                }
            }
            incr ai
        }
    }
    if {$best ne {}} {
        lassign $best v c ai q i j
        lappend out [lithe_verify::plant::entry_fault $info $text near_entry_floor $c $q -$near caught $eb $floor [list $ai $i $j]]
    }
    set out [lmap p $out { dict replace $p info $info }]
    # 5. in every other library, one entry just past the tolerance
    set n 0
    foreach other [dict get $ctx infos] {
        if {[dict get $other path] eq [dict get $info path]} continue
        lappend out [dict replace [temperature_fault $other $n [expr {$n % 2 ? -1 : 1}]] info $other]
        incr n
    }
    return $out
}

# One entry of cell_rise just past the entry tolerance, on cell number n of
# the library (in its order) and on the side sign gives (+1 above, -1
# below), so that a fault on one entry at one temperature is seen among all
# the others.
proc lithe_verify::check::entries::temperature_fault {info n sign} {
    set floor [expr {$lithe_verify::gates::entry_floor / [dict get $info units time]}]
    set text [lithe::work::read_file [dict get $info path]]
    set cells [dict keys [dict get $info cells]]
    set c [lindex $cells [expr {$n % [llength $cells]}]]
    set t [string map {- n . p} [format %g [dict get $info temp]]]
    set side [expr {$sign > 0 ? "above" : "below"}]
    return [lithe_verify::plant::entry_fault $info $text near_entry_${side}_${t}C $c cell_rise \
        [expr {$sign * $lithe_verify::gates::near}] caught $lithe_verify::gates::entry_bound $floor]
}
