# The CI sample (tests/cases/ci_sample.tcl): four of the main job's cells
# that between them hold every kind of arc and supply, on the main job's
# grids at the five CI temperatures, from layout to signed-off libraries,
# run as a user runs it, verified in full (every entry, midpoint and
# constraint point simulated), then rerun from the cache.  Bounds are the
# specification's; the figures come from verify's results.dict, the
# structure from the written files.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe_verify::libinfo
package require lithe_verify::verify
package require lithe::spec

set dir [test_dir ci_sample]
set cells {clkinvkapwr_4 inputiso1n_1 isobufsrc_8 inputisolatch_1}
set cells [lmap c $cells { string cat sky130_fd_sc_hd__lpflow_ $c }]
set job [file join $::root tests cases ci_sample.tcl]
set t0 [clock milliseconds]
lassign [run_lithe $dir $job] rc1 out1
set wall1 [expr {([clock milliseconds] - $t0) / 1000.0}]
set outdir [file join $dir out ci_sample]
set res {}
if {[file exists [file join $outdir results.dict]]} {
    set res [read_text [file join $outdir results.dict]]
}
set R [expr {[dict exists $res results] ? [dict get $res results] : {}}]
set libs [lsort [glob -nocomplain -directory $outdir *.lib]]
set first {}
foreach l [concat $libs [glob -nocomplain -directory $outdir manifest.dict]] {
    dict set first [file tail $l] [read_text $l]
}
set signed {}
foreach l [glob -nocomplain -directory [file join $outdir signoff] *.lib] {
    dict set signed [file tail $l] [read_text $l]
}
puts "ci_sample: first run [format %.0f $wall1] s"

# The kit's tables disagree with the shipped layout on some arcs: a cell
# whose model misses a kit figure is left out of the signed-off libraries
# and listed, by name, in tests/unmet.tsv; every other figure passes, so
# verify signs the rest off.
test ci-sample-0 {bin/lithe runs tests/cases/ci_sample.tcl to the end and signs off; the only figures missed are the kit's of the cells left out, which are those tests/unmet.tsv lists for the job, each named on stderr} -body {
    set failing [lmap f [dict get $res figures] { expr {[lindex $f 1] ? [continue] : [lindex $f 0]} }]
    set left [dict keys [dict get $R signoff left_out]]
    set said [lmap {- c} [regexp -all -inline {verify: left out of the signed-off libraries: (\S+) } $out1] { set c }]
    list $rc1 [regexp {Error 1802} $out1] [lsort -unique [lmap f $failing { lindex $f 0 }]] \
        [lsort -unique [lmap f $failing { expr {[lindex $f 3] in $left && $f in [dict get $R signoff excused]} }]] \
        [expr {[lsort $said] eq [lsort $left] && [lsort $left] eq [lsort [dict keys [unmet_left_out ci_sample.tcl]]]}] \
        [regexp {## 14. Cache} $out1] [regexp {Verdict: every figure within its bound but the accuracy gates missed by the cells left out} $out1]
} -result {0 0 kit 1 1 1 1}

test ci-sample-0.1 {one library per temperature, named as the kit names them, and the manifest} -body {
    lsort [dict keys $first]
} -result {lithe_sky130_fd_sc_hd__tt_025C_1v80.lib lithe_sky130_fd_sc_hd__tt_100C_1v80.lib lithe_sky130_fd_sc_hd__tt_125C_1v80.lib lithe_sky130_fd_sc_hd__tt_150C_1v80.lib lithe_sky130_fd_sc_hd__tt_n40C_1v80.lib manifest.dict}

test ci-sample-1 {LVS: every extracted layout matches the kit netlist uniquely, and is the netlist the libraries came from} -body {
    lmap c $cells {
        list [lrange [dict get $R lvs $c] 0 0] [string match *uniquely* [lindex [dict get $R lvs $c] 1]] \
            [lindex [dict get $R lvs $c] 2] [lindex [dict get $R netlists $c] 2]
    }
} -result [lrepeat 4 {extracted 1 1 1}]

test ci-sample-1.1 {libraries at or above 125 C say they extrapolate the models; the others do not} -body {
    set bad {}
    foreach r [dict get $R libs] {
        set text [dict get $first [file tail [dict get $r path]]]
        set says [regexp {EXTRAPOLATION} $text]
        if {$says != ([dict get $r temp] >= 125) || [dict get $r marked] != $says} { lappend bad [dict get $r temp] }
    }
    list [llength [dict get $R libs]] $bad
} -result {5 {}}

test ci-sample-2 {OpenSTA reads every library: exit 0, no Warning/Error line, sentinel printed; the lint finds nothing} -body {
    lmap r [dict get $R libs] {
        set s [dict get $r sta]
        list [dict get $s exit] [llength [dict get $s messages]] [dict get $s sentinel] [llength [dict get $r lint problems]]
    }
} -result [lrepeat 5 {0 0 1 0}]

# The sample has no buffer, which iso_wrapper.v needs: Yosys maps the latch
# design with cells standing in for what ABC needs, none of them used.
test ci-sample-3 {Yosys/ABC maps the latch design with each library: check -assert, the latch by dfflibmap, only the library's cells} -body {
    lmap r [dict get $R libs] {
        set y [dict get $r yosys]
        set used [dict keys [dict get $y cells]]
        set foreign [lmap c $used { expr {$c in $cells ? [continue] : $c} }]
        list [dict get $y ok] [dict get $y design] [dict get $y checks check_assert] $foreign \
            [expr {"sky130_fd_sc_hd__lpflow_inputisolatch_1" in $used}]
    }
} -result [lrepeat 5 {1 latch_alone pass {} 1}]

# Against the kit at 25 and 100 C: per arc, the median over every point of
# each of the four tables at the kit's own indices, the worst table's the
# figure; on the extracted netlist a gate, on the plain netlist beside it
# reported (no verdict).
proc kit_arcs {R mode} {
    set out {}
    foreach r [dict get $R libs] {
        if {![dict size [dict get $r kit]]} continue
        dict for {cell per} [dict get $r kit arcs] {
            dict for {ai modes} $per {
                lassign [dict get $modes $mode] med max n bound where ok per_table table class bounds role
                set arc [string map {" " ""} [dict get $r entries $cell $ai arc]]
                lappend out [list [expr {round([dict get $r temp])}] $cell $arc $n $bound $ok $med $table $class $role]
            }
        }
    }
    return $out
}
# the bound of a table: the figure's, or on the extracted netlist the class
# bound for the rise tables of a cell with single-finger pull-ups
proc kit_table_bound {fig mode class table} {
    if {$mode eq "extracted" && $class && $table in {cell_rise rise_transition}} {
        return [lithe::spec::get figure kit_single_finger_rise bound]
    }
    return [lithe::spec::get figure $fig bound]
}
test ci-sample-4-extracted "extracted: median |LITHE-kit|/kit per table at 25 and 100 C, 196 points per arc, all six delay arcs, each a gate: within [expr {[lithe::spec::get figure kit_extracted bound] * 100}]% (the class's tables their own bound), or its cell left out with the median measured here in its verify's reasons" -body {
    set bad {}
    set a [kit_arcs $R extracted]
    foreach x $a {
        lassign $x temp cell arc n b ok med table class role
        if {$n != 196 || $b != [kit_table_bound kit_extracted extracted $class $table] || $role ne "gate"} { lappend bad "$x: points, bound or role" }
        set why [expr {[dict exists $R signoff left_out $cell] ? [dict get $R signoff left_out $cell] : {}}]
        set item [format "%.2f%% %s %s %d C" [expr {$med * 100}] $arc $table $temp]
        if {!$ok && [lsearch -glob $why "kit_* $item"] < 0} { lappend bad "$x: missed, its cell not left out with $item" }
    }
    list [llength $a] $bad
} -result {12 {}}

test ci-sample-4-plain {plain netlist beside the extracted libraries: every arc at 25 and 100 C compared at the kit's 196 points with the 25% bound, reported, no verdict of the run} -body {
    set a [kit_arcs $R plain]
    set figs [lmap f [dict get $res figures] { expr {[string match "kit plain *" [lindex $f 0]] ? $f : [continue]} }]
    list [llength $a] [lsort -unique [lmap x $a { list [lindex $x 3] [lindex $x 4] [lindex $x end] }]] $figs
} -result {12 {{196 0.25 reported}} {}}

test ci-sample-4.2 {every input pin's capacitance, rise_capacitance and fall_capacitance within the specification's 10% of the kit's at 25 and 100 C} -body {
    set n 0
    set bad {}
    foreach r [dict get $R libs] {
        if {![dict size [dict get $r kit]]} continue
        dict for {cell per} [dict get $r kit caps] {
            dict for {pin attrs} $per {
                dict for {a v} $attrs {
                    incr n
                    if {![lindex $v 0] || abs([lindex $v 3]) > [lithe::spec::get figure kit_cap_extracted bound]} { lappend bad [list $cell $pin $a $v] }
                }
            }
        }
    }
    list $n $bad
} -result {42 {}}

test ci-sample-5 {points the tables never saw, every midpoint and 8 seeded random points per arc, all simulated at every temperature: OpenSTA within max(5%, 2 ps) of direct runs, every delay and transition of every arc} -body {
    set out {}
    set nr [lithe::spec::get sample random_points count]
    foreach r [dict get $R libs] {
        set info [lithe_verify::libinfo::read [file join $dir [dict get $r path]]]
        foreach cell [dict keys [dict get $info cells]] {
            set ai 0
            foreach arc [dict get $info cells $cell arcs] {
                set all [expr {([llength [dict get $arc index_1]] - 1) * ([llength [dict get $arc index_2]] - 1) + $nr}]
                if {![dict exists $r unseen $cell $ai]} { lappend out [list [dict get $r temp] $cell $ai missing]; incr ai; continue }
                set m [dict get $r unseen $cell $ai]
                set worst 0
                dict for {k w} [dict get $m worst] { set worst [expr {max($worst, [lindex $w 0])}] }
                lappend out [list [expr {[dict get $m points] == $all}] [llength [dict get $m fails]] [expr {$worst <= 1.0}]]
                incr ai
            }
        }
    }
    list [llength $out] [lsort -unique $out]
} -result {30 {{1 0 1}}}

test ci-sample-5.1 {every table entry of every arc at every temperature simulated by the verifier at its indices (count = 4 tables x index_1 x index_2), within max(0.1%, 0.01 ps)} -body {
    set out {}
    foreach r [dict get $R libs] {
        set info [lithe_verify::libinfo::read [file join $dir [dict get $r path]]]
        foreach cell [dict keys [dict get $info cells]] {
            set ai 0
            foreach arc [dict get $info cells $cell arcs] {
                set all [expr {4 * [llength [dict get $arc index_1]] * [llength [dict get $arc index_2]]}]
                if {![dict exists $r entries $cell $ai]} { lappend out [list [dict get $r temp] $cell $ai missing]; incr ai; continue }
                set m [dict get $r entries $cell $ai]
                lappend out [list [expr {[dict get $m entries] == $all}] [llength [dict get $m fails]]]
                incr ai
            }
        }
    }
    list [llength $out] [lsort -unique $out]
} -result {30 {{1 0}}}

test ci-sample-5.2 {every pin capacitance agrees with the verifier's constant-current measurement within 5%} -body {
    set out {}
    foreach r [dict get $R libs] {
        dict for {cell per} [dict get $r caps] {
            dict for {pin attrs} $per {
                dict for {a v} $attrs { lappend out [lindex $v 0] }
            }
        }
    }
    list [llength $out] [lsort -unique $out]
} -result {105 1}

test ci-sample-5.3 {every bound the run applied is the specification's} -body {
    set bad {}
    set n 0
    dict for {section ids} [dict get $R bounds] {
        dict for {id keys} $ids {
            dict for {key v} $keys {
                incr n
                if {![close_to $v [lithe::spec::get $section $id $key]]} { lappend bad "$section $id $key $v" }
            }
        }
    }
    list [expr {$n >= 18}] $bad
} -result {1 {}}

test ci-sample-5.4 {every library's limits are the specification's: input max_transition, output max_capacitance, output max_transition the largest of its tables} -body {
    lmap l $libs { limit_diffs $l }
} -result [lrepeat 5 {15 {}}]

test ci-sample-6 {planted faults: each caught by value on its own arc, entry or pin alone (the latch's: its rising_edge rise/fall swapped, setup and hold swapped, setup rise/fall swapped, min_pulse_width halved, one setup entry 1.5 times its margin optimistic and one pessimistic, each caught on that entry as what it is); faults inside the tolerance raise nothing} -body {
    planted_summary $R
} -result {{swap_rise_fall caught 1 1 0} {swap_edge_rise_fall caught 1 1 0} {unit_1000 caught 1 1 0} {sense_flipped caught 1 1 0} {near_entry caught 1 1 0} {inside_entry clean 1 0 0} {near_entry_floor caught 1 1 0} {near_entry_above_n40C caught 1 1 0} {near_entry_below_100C caught 1 1 0} {near_entry_above_125C caught 1 1 0} {near_entry_below_150C caught 1 1 0} {cap_doubled caught 1 1 0} {near_cap caught 1 1 0} {inside_cap clean 1 0 0} {setup_hold_swapped caught 1 1 0} {setup_rise_fall_swapped caught 1 1 0} {mpw_halved caught 1 1 0} {setup_optimistic caught 1 1 0} {setup_pessimistic caught 1 1 0} {setup_inside clean 1 0 0}}

test ci-sample-6.1 {the four named faults lie on four different cells; one entry fault in every library but the one holding the set, on alternating sides, each on its own temperature} -body {
    set f [dict get $R planted faults]
    set named [lmap x $f { expr {[dict get $x name] in {swap_rise_fall unit_1000 sense_flipped cap_doubled} ? [lindex [dict get $x target] 1] : [continue]} }]
    list [llength $named] [llength [lsort -unique $named]] \
        [lmap x [lsearch -all -inline -regexp [lmap x $f { list [dict get $x name] [dict get $x temp] }] {^near_entry_(above|below)}] { lindex $x 1 }]
} -result {4 4 {-40.0 100.0 125.0 150.0}}

test ci-sample-6.2 {every planted fault sits on points the check simulates: every point it touches was run} -body {
    lmap x [dict get $R planted faults] {
        list [dict get $x name] [dict get $x check] [expr {[dict get $x points] > 0 && [dict get $x simulated] == [dict get $x points]}]
    }
} -result {{swap_rise_fall entries 1} {swap_edge_rise_fall entries 1} {unit_1000 entries 1} {sense_flipped entries 1} {near_entry entries 1} {inside_entry entries 1} {near_entry_floor entries 1} {near_entry_above_n40C entries 1} {near_entry_below_100C entries 1} {near_entry_above_125C entries 1} {near_entry_below_150C entries 1} {cap_doubled caps 1} {near_cap caps 1} {inside_cap caps 1} {setup_hold_swapped constraints 1} {setup_rise_fall_swapped constraints 1} {mpw_halved constraints 1} {setup_optimistic constraints 1} {setup_pessimistic constraints 1} {setup_inside constraints 1}}

# The same sample verified before the verifier's checks were files of their
# own behind a registry (tests/cases/ci_sample_before.dict.gz: that run's
# results.dict and report.md).  Its numbers no longer compare: the sample's
# grids are per cell now (doc/grid-refinement.md), the latch starts from its
# settled state and the constraint searches from their neighbours
# (doc/latch-criterion.md), each checked against its own references above
# and below.  What must not change is what is judged: every figure, with
# its verdict, and every table of the report.
set before {}
if {![catch {open [file join $::root tests cases ci_sample_before.dict.gz] rb} fh]} {
    set before [encoding convertfrom utf-8 [zlib gunzip [read $fh]]]
    close $fh
}
test ci-sample-6.3 {every figure of the results as verified before the checks became files is a figure now, with the same verdict, and there is no other but coverage's, the signed-off libraries' and the two setup entries planted past the margin} -body {
    set old [dict get $before results]
    # since: the plain netlist beside an extracted library is reported, not
    # a figure; the models named from $PDK_ROOT; coverage and the signed-off
    # libraries are figures of their own
    set fa [lsort -index 0 [lmap f [dict get $old figures] {
        expr {[string match "kit plain *" [lindex $f 0]] ? [continue] : [list [string map [list [file normalize $::env(PDK_ROOT)] {$PDK_ROOT}] [lindex $f 0]] [lindex $f 1]]}
    }]]
    set fb [lsort -index 0 [lmap f [dict get $res figures] { expr {[regexp {^(coverage|signed-off) |^planted fault setup_(optimistic|pessimistic)$} [lindex $f 0]] ? [continue] : $f} }]]
    set gone [lmap f $fa { expr {$f in $fb ? [continue] : $f} }]
    set new [lmap f $fb { expr {$f in $fa ? [continue] : $f} }]
    list [llength $fa] $gone $new
} -result {302 {} {}}

# The header row of each table of the report before: in the report now, but
# for the two whose columns changed: OpenSTA's read (lint is a table of its
# own) and the planted faults' (a column naming the check).
proc report_heads {text} {
    set out {}
    set lines [split $text \n]
    for {set i 0} {$i + 1 < [llength $lines]} {incr i} {
        if {[string match "| *" [lindex $lines $i]] && [string match "|---*" [lindex $lines $i+1]]} { lappend out [lindex $lines $i] }
    }
    return $out
}
test ci-sample-6.4 {every table of the report as verified before the checks became files is in the report now, by its header row, but the two whose columns changed} -body {
    set now [report_heads [read_text [file join $outdir report.md]]]
    set old [report_heads [dict get $before report]]
    set gone [lmap l $old { expr {$l in $now ? [continue] : $l} }]
    list [llength $old] $gone
} -result {13 {{| library | exit | Warning/Error lines | sentinel | lint problems | verdict |} {| fault | library | change | expected | failures on the target | failures elsewhere | points | verdict |}}}

# Structure from the kit's cell, never its tables.
set kitlib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set lib25 [lithe::liberty::read_file [file join $outdir lithe_sky130_fd_sc_hd__tt_025C_1v80.lib]]

test ci-sample-7 {cell and pin attributes are the kit cell's: pg_pins, function, power intent, isolation and always-on marks} -body {
    set diffs {}
    foreach c $cells {
        set k [lithe::liberty::read_cell $kitlib $c]
        set w [lithe::liberty::group $lib25 cell $c]
        foreach a {cell_footprint is_isolation_cell always_on} {
            if {[lithe::liberty::attr $k $a] ne [lithe::liberty::attr $w $a]} { lappend diffs "$c $a" }
        }
        if {[lmap g [lithe::liberty::groups $k pg_pin] { dict get $g args }] ne [lmap g [lithe::liberty::groups $w pg_pin] { dict get $g args }]} {
            lappend diffs "$c pg_pins"
        }
        foreach kp [lithe::liberty::groups $k pin] {
            set p [lindex [dict get $kp args] 0]
            set wp [lithe::liberty::group $w pin $p]
            foreach a {direction function power_down_function related_power_pin related_ground_pin clock isolation_cell_enable_pin isolation_cell_data_pin} {
                if {[lithe::liberty::attr $kp $a] ne [lithe::liberty::attr $wp $a]} { lappend diffs "$c $p $a" }
            }
        }
        if {abs([lithe::liberty::attr $k area] - [lithe::liberty::attr $w area]) > 1e-6} { lappend diffs "$c area" }
    }
    set diffs
} -result {}

test ci-sample-7.1 {KAPWR is a backup_power pg_pin of the kapwr cell only, and its pins are related to it} -body {
    lmap c $cells {
        set w [lithe::liberty::group $lib25 cell $c]
        set kap [lithe::liberty::group $w pg_pin KAPWR]
        list [expr {$kap ne {} ? [lithe::liberty::attr $kap pg_type] : "-"}] \
            [lsort -unique [lmap p [lithe::liberty::groups $w pin] { lithe::liberty::attr $p related_power_pin }]]
    }
} -result {{backup_power KAPWR} {- VPWR} {- VPWR} {- VPWR}}

test ci-sample-7.2 {every arc given -when carries when and sdf_cond; each table uses the template named for the grid, declared in the header} -body {
    set out {}
    set tnames [lmap t [lithe::liberty::groups $lib25 lu_table_template] { lindex [dict get $t args] 0 }]
    foreach c $cells {
        set w [lithe::liberty::group $lib25 cell $c]
        foreach p [lithe::liberty::groups $w pin] {
            foreach t [lithe::liberty::groups $p timing] {
                set tab [lithe::liberty::group $t cell_rise]
                if {$tab eq {}} continue
                set n1 [llength [lithe::liberty::numbers [lithe::liberty::cattr $tab index_1]]]
                set n2 [llength [lithe::liberty::numbers [lithe::liberty::cattr $tab index_2]]]
                set tn [lindex [dict get $tab args] 0]
                lappend out [list [lithe::liberty::attr $t related_pin] [lithe::liberty::attr $t when] \
                    [lithe::liberty::attr $t sdf_cond] [expr {$tn eq "del_1_${n1}_$n2" && $tn in $tnames}]]
            }
        }
    }
    set out
} -result {{A {} {} 1} {A SLEEP_B {SLEEP_B == 1'b1} 1} {SLEEP_B !A {A == 1'b0} 1} {SLEEP A {A == 1'b1} 1} {D SLEEP_B {SLEEP_B == 1'b1} 1} {SLEEP_B {} {} 1}}

test ci-sample-8 {characterize and verify report progress, one line per batch of decks, each with the time left and the phase so far; a step's last line leaves 0 s; plain text} -body {
    set lines [regexp -all -inline -line {^lithe: [^\n]* decks done [^\n]*$} $out1]
    set odd [lsearch -all -inline -not -regexp $lines {, (about \d+ s left|time left unknown); (characterize|verify) so far: \d+ decks \(\d+ run\), \d+ core-s, \d+ s$}]
    set ends [lsearch -all -inline -regexp $lines {: (\d+)/\1 decks done}]
    list [regexp {lithe: characterize: (\d+)/\1 decks done \(0 from cache, 0 failed\)} $out1] \
        [regexp {lithe: verify: (\d+)/\1 decks done \(0 from cache, 0 failed\)} $out1] \
        [expr {[regexp -all {lithe: verify: \d+/\d+ decks done} $out1] >= 2}] \
        [expr {[llength $lines] > 10}] $odd [lsearch -all -inline -not -regexp $ends {, about 0 s left;}] \
        [regexp {[\x00-\x08\x0b-\x1f\x7f]} $out1]
} -result {1 1 1 1 {} {} 0}

# The run summary beside the report: a row per library, its counts the
# report's own, and the time of each phase with the runs the log and the
# record give.
set summary [expr {[file exists [file join $outdir summary.md]] ? [read_text [file join $outdir summary.md]] : ""}]
test ci-sample-8.1 {summary.md: a row per library with the report's entries checked, OpenSTA's reading of it and of its signed-off copy; the phases characterize, write_liberty and verify with the runs the log and verify's record give, on the run's cores} -body {
    set per {}
    foreach r [section_rows [read_text [file join $outdir report.md]] {Table entries} "entries checked / in the tables"] {
        lassign $r v c
        regexp {^(\d+) /} $v -> a
        dict incr per [lindex $c 0] $a
    }
    set bad {}
    set rows [summary_table $summary Temperatures]
    foreach r $rows {
        set t [dict get $r temperature]
        if {![regexp {^(\d+) / \1$} [dict get $r "entries checked / in the tables"] -> a] || ![dict exists $per $t] || $a != [dict get $per $t]} {
            lappend bad "$t entries"
        }
        foreach col {"OpenSTA reads it" "OpenSTA reads the signed-off library" verdict} {
            if {[dict get $r $col] ne "pass"} { lappend bad "$t $col" }
        }
    }
    set ph {}
    foreach r [summary_table $summary "Time per phase"] { dict set ph [dict get $r phase] $r }
    lassign [char_counts $out1] - - char_runs
    list [llength $rows] $bad [dict keys $ph] \
        [expr {[dict get $ph characterize "ngspice runs"] == $char_runs}] \
        [expr {[dict get $ph verify "ngspice runs"] == [dict get $R runs]}] \
        [lsort -unique [lmap p {characterize write_liberty verify} { expr {[dict get $ph $p cores] == [lithe::runner::jobs]} }]]
} -result {5 {} {characterize write_liberty verify all} 1 1 1}

# The latch's held state is the settled one (doc/latch-criterion.md): its
# enable -> Q delays against runs that hold the data 2 ms before the edge,
# set by the circuit (tests/cases/latch_hold.sp, no .nodeset or .ic), at
# both corners of the slew and load grid, both values, at 25 and 150 C.
proc hold_reference {V info arc i j v hold} {
    set cell sky130_fd_sc_hd__lpflow_inputisolatch_1
    set thr [dict get $info thr]
    set vdd [dict get $info vdd]
    set slew [lindex [dict get $arc index_1] $i]
    set load [lindex [dict get $arc index_2] $j]
    set tr [expr {[lithe::thresholds::ramp $thr rise $slew] * [dict get $info units time]}]
    set topen [expr {2.09e-9 + $hold}]
    set dir [expr {$v ? "rise" : "fall"}]
    set net [dict get $V cells $cell nets extracted]
    set text [string map [list MODELS [dict get $V cells $cell models extracted] NETLIST [dict get $net netlist] \
        OPTIONS [dict get $V options] TEMP [dict get $info temp] VDD $vdd \
        T_PRE [expr {$topen - 1e-12}] T_OPEN $topen T_RAMPED [expr {$topen + $tr}] T_FINE [expr {$topen - 100e-12}] \
        T_STOP [expr {$topen + $tr + 12e-9}] V_OLD [expr {$v ? 0 : $vdd}] V_NEW [expr {$v ? $vdd : 0}] \
        PORTS [join [dict get $net ports]] SUBCKT [dict get $net subckt] LOAD [expr {$load * [dict get $info units cap]}] \
        CMP [expr {$v ? ">" : "<"}] V_STOP [expr {$v ? 0.98 * $vdd : 0.02 * $vdd}] \
        V_IN [expr {$vdd * [dict get $thr in_rise]}] V_OUT [expr {$vdd * [dict get $thr out_$dir]}] DIR $dir] \
        [read_text [file join $::root tests cases latch_hold.sp]]]
    return [list "ci_sample/hold/[dict get $info temp]/$i/$j/$v" "* $cell\n$text"]
}
# In a procedure of its own: nothing it sets touches the file's variables.
proc hold_check {outdir} {
    package require lithe::thresholds
    lassign [lithe_verify::verify::setup $outdir {}] V infos
    set hjobs {}
    set want {}
    foreach info $infos {
        if {[dict get $info temp] ni {25.0 150.0}} continue
        set arc [lindex [lmap a [dict get $info cells sky130_fd_sc_hd__lpflow_inputisolatch_1 arcs] {
            expr {[dict get $a timing_type] eq "rising_edge" ? $a : [continue]} }] 0]
        set i1 [dict get $arc index_1]
        set ilast [lindex [lmap x $i1 { expr {$x < 1.0 ? [lsearch -exact $i1 $x] : [continue]} }] end]
        foreach i [list 0 $ilast] {
            foreach j [list 0 [expr {[llength [dict get $arc index_2]] - 1}]] {
                foreach v {1 0} {
                    set hj [hold_reference $V $info $arc $i $j $v 2e-3]
                    lappend hjobs $hj
                    dict set want [lindex $hj 0] [lindex [dict get $arc tables [expr {$v ? "cell_rise" : "cell_fall"}]] $i $j]
                }
            }
        }
    }
    set outs [lithe::runner::run $hjobs "latch hold reference"]
    set bad {}
    set worst 0
    dict for {id lib} $want {
        set vals [lithe::measure::parse [dict get $outs $id]]
        set ref [expr {[dict get $vals dly] / 1e-9}]
        set share [expr {abs($lib - $ref) / max(0.001 * abs($ref), 1e-5)}]
        set worst [expr {max($worst, $share)}]
        if {$share > 1.0} { lappend bad "$id lib $lib ref $ref" }
    }
    puts "ci_sample: latch against the 2 ms hold: worst [format %.3f $worst] of the entry tolerance over [dict size $want] values"
    list [dict size $want] $bad
}
test ci-sample-9.5 {the latch's rising_edge cell_rise and cell_fall at the grid's corners (slew 0.01 and the largest under 1 ns, the lightest and heaviest load) at 25 and 150 C: within the entry tolerance max(0.1%, 0.01 ps) of runs that hold the data 2 ms before the edge} -body {
    hold_check $outdir
} -result {16 {}}

# --- The isolation latch: its structure, constraints and timed path.
set latch sky130_fd_sc_hd__lpflow_inputisolatch_1

test ci-sample-10 {every library: the latch group, clock on SLEEP_B and the timing groups by Liberty's names, the constraints on the 7x7 grid of tests/cases/ci_sample.tcl (template declared), the criterion in the header} -body {
    set out {}
    foreach f [lsort [dict keys $first]] {
        if {![string match *.lib $f]} continue
        set text [dict get $first $f]
        set lib [lithe::liberty::read_file [file join $outdir $f]]
        set w [lithe::liberty::group $lib cell $latch]
        set lg [lithe::liberty::group $w latch]
        set types {}
        foreach p {D Q SLEEP_B} {
            lappend types $p [lmap t [lithe::liberty::groups [lithe::liberty::group $w pin $p] timing] { lithe::liberty::attr $t timing_type }]
        }
        set setup [lithe::liberty::group [lindex [lithe::liberty::groups [lithe::liberty::group $w pin D] timing] 0] rise_constraint]
        set mpw [lithe::liberty::group [lindex [lithe::liberty::groups [lithe::liberty::group $w pin SLEEP_B] timing] 0] rise_constraint]
        lappend out [list [dict get $lg args] [lithe::liberty::attr $lg data_in] [lithe::liberty::attr $lg enable] \
            [lithe::liberty::attr [lithe::liberty::group $w pin SLEEP_B] clock] $types \
            [lithe::liberty::numbers [lithe::liberty::cattr $setup index_1]] [lithe::liberty::numbers [lithe::liberty::cattr $setup index_2]] \
            [lithe::liberty::numbers [lithe::liberty::cattr $mpw index_1]] \
            [lmap t [list $setup $mpw] { expr {[lithe::liberty::group $lib lu_table_template [lindex [dict get $t args] 0]] ne {} ? [lindex [dict get $t args] 0] : "undeclared"} }] \
            [regexp {setup/hold/min_pulse_width: setup: the latch keeps the new data .* at most 10% above the relaxed run's; hold: the output never moves more than 10% of VDD} $text]]
    }
    lsort -unique $out
} -result {{{IQ IQ_N} D SLEEP_B true {D {setup_falling hold_falling} Q {combinational rising_edge} SLEEP_B min_pulse_width} {0.0100000000 0.1300000000 0.2500000000 0.5000000000 0.7500000000 1.0000000000 1.5000000000} {0.0100000000 0.1300000000 0.2500000000 0.5000000000 0.7500000000 1.0000000000 1.5000000000} {0.0100000000 0.1300000000 0.2500000000 0.5000000000 0.7500000000 1.0000000000 1.5000000000} {vio_7_7_1 constraint_7_0_1} 1}}

# The verifier's own probes at every entry and midpoint: value - margin
# must fail the criterion and value + margin pass.
test ci-sample-10.1 {setup, hold and min_pulse_width: every entry of every table simulated at every temperature (98 a setup or hold arc, 7 the pulse width), each failing at value - max(5%, 5 ps) and passing at value + it} -body {
    set out {}
    foreach r [dict get $R libs] {
        dict for {ci m} [dict get $r constraints $latch] {
            set n [llength [dict get $m entries]]
            set want [expr {[dict get $m kind] eq "mpw" ? 7 : 98}]
            lappend out [list [dict get $m timing_type] [expr {$n == $want}] [dict get $m fails]]
        }
    }
    list [llength $out] [lsort -unique $out]
} -result {15 {{hold_falling 1 0} {min_pulse_width 1 0} {setup_falling 1 0}}}

test ci-sample-10.1.1 {setup, hold and min_pulse_width at every midpoint of their tables at every temperature (72 a setup or hold arc, 6 the pulse width): the bilinear value minus max(5%, 5 ps) fails, plus it passes} -body {
    set out {}
    foreach r [dict get $R libs] {
        dict for {ci m} [dict get $r constraints $latch] {
            set u [dict get $m unseen]
            set n [llength [dict get $u entries]]
            set want [expr {[dict get $m kind] eq "mpw" ? 6 : 72}]
            lappend out [list [dict get $m timing_type] [expr {$n == $want}] [dict get $u fails]]
        }
    }
    list [llength $out] [lsort -unique $out]
} -result {15 {{hold_falling 1 0} {min_pulse_width 1 0} {setup_falling 1 0}}}

# Every value must hold at every load Q may drive: the runs at value +
# margin at every load of the latch's delay tables, at an entry also at the
# geometric midpoint of every two adjacent ones, and at the ruling ones, at
# value - margin at the ruling one (at a midpoint the loads ruling the
# entries around it); the ruling loads the libraries name lie within Q's
# range, between the delay grid's loads where the value peaks there.
test ci-sample-10.1.2 {every constraint entry and midpoint at every temperature ran value + margin at every load of the delay grid (an entry also between them) and at its ruling ones, value - margin at its ruling ones; every ruling load within Q's range, some between the grid's loads; each library's header states the rule} -body {
    set i2 [lmap v [dict get [lindex [dict get [lithe_verify::libinfo::read [file join $outdir lithe_sky130_fd_sc_hd__tt_025C_1v80.lib]] cells $latch arcs] 0] index_2] { expr {double($v)} }]
    set grid [lmap v $i2 { format %g $v }]
    set mids [lmap a [lrange $i2 0 end-1] b [lrange $i2 1 end] { format %g [format %.4g [expr {sqrt($a * $b)}]] }]
    set bad {}
    set n 0
    set between 0
    foreach r [dict get $R libs] {
        dict for {ci m} [dict get $r constraints $latch] {
            foreach which {entries unseen} rows [list [dict get $m entries] [dict get [dict get $m unseen] entries]] {
                foreach e $rows {
                    incr n
                    set lo {}
                    set hi {}
                    foreach d [dict get $e detail] {
                        set l [format %g [lindex $d 2]]
                        if {[lindex $d 0] eq "lo"} { lappend lo $l } else { lappend hi $l }
                    }
                    set ruling [lmap l [dict get $e ruling] { format %g $l }]
                    set want_hi [lsort -real -unique [concat $grid [expr {$which eq "entries" ? $mids : {}}] $ruling]]
                    if {[lsort -unique $lo] ne [lsort -unique $ruling] || [lsort -real -unique $hi] ne $want_hi} {
                        lappend bad "[dict get $r temp] [dict get $m timing_type] [dict get $e q] [dict get $e tag]"
                    }
                    foreach l $ruling {
                        if {$l < [lindex $i2 0] || $l > [lindex $i2 end]} { lappend bad "outside: [dict get $r temp] [dict get $e tag] $l" }
                        if {$l ni $grid} { incr between }
                    }
                }
            }
        }
    }
    set header 1
    foreach f [dict keys $first] {
        if {[string match *.lib $f] && ![regexp {every entry holds at every load the output may drive, up to its max_capacitance: the largest value over every 2nd index_2 of its delay tables from the smallest and the largest \(the max_capacitance\), the loads refined 5 times around the one that rules it} [dict get $first $f]]} { set header 0 }
    }
    list [expr {$n == 5 * (4 * (49 + 36) + 7 + 6)}] [lrange $bad 0 5] [expr {$between > 0}] $header
} -result {1 {} 1 1}

# A rising data edge may neither be taken before the closing edge nor leave
# the old value after it: the window setup + hold of the same edge is
# positive wherever the latch works.
test ci-sample-10.2 {setup + hold of the same data edge is positive at every entry and temperature} -body {
    set bad {}
    set n 0
    foreach f [lsort [dict keys $first]] {
        if {![string match *.lib $f]} continue
        set c [dict get [lithe_verify::libinfo::read [file join $outdir $f]] cells $latch]
        set t {}
        foreach con [dict get $c constraints] { dict set t [dict get $con timing_type] [dict get $con tables] }
        foreach q {rise_constraint fall_constraint} {
            foreach rs [dict get $t setup_falling $q] rh [dict get $t hold_falling $q] {
                foreach a $rs b $rh {
                    incr n
                    if {$a + $b <= 0} { lappend bad "$f $q $a $b" }
                }
            }
        }
    }
    list $n $bad
} -result {490 {}}

test ci-sample-10.3 {OpenSTA times a path through the latch with every library: setup and hold checks from LITHE's tables, D rising and falling} -body {
    lmap r [dict get $R libs] {
        list [dict get $r latch ok] [lsort [dict keys [dict get $r latch checks]]]
    }
} -result [lrepeat 5 {1 {hold_fall hold_rise setup_fall setup_rise}}]

# The kit's column of the comparison is the kit's own table, read here from
# the kit's Liberty at the kit's indices.
proc kit_constraint {kitlib timing_type q s1 s2} {
    set kc [lithe::liberty::read_cell $kitlib sky130_fd_sc_hd__lpflow_inputisolatch_1]
    foreach p [lithe::liberty::groups $kc pin] {
        foreach t [lithe::liberty::groups $p timing] {
            if {[lithe::liberty::attr $t timing_type] ne $timing_type} continue
            set g [lithe::liberty::group $t $q]
            if {$g eq {}} continue
            set i1 [lithe::liberty::numbers [lithe::liberty::cattr $g index_1]]
            set i2 [lithe::liberty::numbers [lithe::liberty::cattr $g index_2]]
            set rows [lithe::liberty::table_values $g]
            set i [lsearch -real $i1 $s1]
            if {![llength $i2] || $s2 eq ""} { return [lindex $rows 0 $i] }
            return [lindex $rows $i [lsearch -real $i2 $s2]]
        }
    }
    return ""
}
test ci-sample-10.4 {setup, hold and min_pulse_width beside the kit's at 25 and 100 C: every kit entry, the kit's column the kit's own table at its indices} -body {
    set out {}
    foreach r [dict get $R libs] {
        if {![dict size [dict get $r constraint_kit]]} continue
        set t [expr {round([dict get $r temp])}]
        set klib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib [format "sky130_fd_sc_hd__tt_%03dC_1v80.lib" $t]]
        set rows [dict get $r constraint_kit $latch]
        set same [lsort -unique [lmap x $rows {
            lassign $x tt arc q s1 s2 mine kv
            close_to $kv [kit_constraint $klib $tt $q $s1 $s2]
        }]]
        lappend out [list $t [llength $rows] $same]
    }
    set out
} -result {{25 39 1} {100 39 1}}

# --- What is signed off, read from the files; what the checks must cover.

test ci-sample-11 {the signed-off libraries: each the library verified less the cells left out, the same set at every temperature, that set the cells whose accuracy figures miss, each listed in tests/unmet.tsv with what verify measured} -body {
    list [llength [glob -nocomplain -directory [file join $outdir signoff] *.lib]] [signoff_audit $outdir $R ci_sample.tcl]
} -result {5 {}}

# Planted worlds for the audit, from this run's files: a copy of the output
# folder with one more cell taken out of the signed-off libraries, the
# results with one more miss, and the list with a row more or less.
proc planted_outdir {name drop} {
    set d [file join $::dir planted_$name]
    file delete -force $d
    file mkdir [file join $d signoff]
    foreach l [glob -directory $::outdir *.lib] { file copy $l $d }
    foreach l [glob -directory [file join $::outdir signoff] *.lib] {
        set t [read_text $l]
        foreach c $drop { set t [string replace $t {*}[drop_group $t cell $c] ""] }
        write_script [file join $d signoff] [file tail $l] $t
    }
    return $d
}
set kept [lindex [lib_cells [lindex [glob -directory [file join $outdir signoff] *.lib] 0]] 0]
proc with_miss {R cell} {
    set libs [lmap r [dict get $R libs] {
        if {[dict get $r temp] == 25} {
            dict set r kit arcs $cell 0 extracted [lreplace [dict get $r kit arcs $cell 0 extracted] 5 5 0]
        }
        set r
    }]
    dict set R libs $libs
    dict set R signoff left_out $cell {{kit_extracted 99.00% planted}}
    return $R
}
set listed [read_text [file join $::root tests unmet.tsv]]
test ci-sample-11.1 {planted: a cell whose model misses held in the signed-off libraries fails the audit, naming it; the same cell left out and listed passes} -body {
    set R2 [with_miss $R $kept]
    set held [signoff_audit $outdir $R2 ci_sample.tcl]
    set row "left out of ci_sample.tcl: $kept\t-\tkit_extracted 99.00% planted\tplanted"
    set out [signoff_audit [planted_outdir out $kept] $R2 ci_sample.tcl "$listed\n$row\n"]
    list [llength $held] [string match "*holds $kept, whose model misses*" [lindex $held 0]] $out
} -result {1 1 {}}

test ci-sample-11.2 {planted: a cell left out that misses nothing, a left-out cell the list lacks, a listed cell that is signed off: each named by the audit} -body {
    set out {}
    set a [signoff_audit [planted_outdir extra $kept] $R ci_sample.tcl]
    lappend out [lsort [lmap p $a { expr {[string match "*$kept*" $p] ? "left or listed" : $p} }]]
    set b [signoff_audit $outdir $R ci_sample.tcl "$listed\nleft out of ci_sample.tcl: $kept\t-\tkit_extracted 1.00%\tplanted\n"]
    lappend out [lmap p $b { string match "*lists $kept as left out*which signs it off*" $p }]
    set c [signoff_audit $outdir $R ci_sample.tcl [join [lsearch -all -inline -not -glob [split $listed \n] "left out of ci_sample.tcl:*"] \n]]
    lappend out [expr {[llength $c] == [dict size [dict get $R signoff left_out]]}]
} -result {{{left or listed} {left or listed}} 1 1}

# The coverage check on copies of this run's libraries, each with one item
# removed: the item is named, at that temperature alone.
lassign [lithe_verify::verify::setup $outdir] V infos
proc lib_at {infos t} { lsearch -inline -index 1 [lmap i $infos { list $i [dict get $i temp] }] $t* }
proc coverage_with {infos t text} {
    set info [lindex [lib_at $infos $t] 0]
    set p [write_script $::dir [file tail [dict get $info path]] $text]
    set out {}
    foreach i $infos {
        if {[dict get $i temp] == $t} { set i [dict replace [lithe_verify::libinfo::read $p] cond [dict get $info cond]] }
        foreach m [dict get [lithe_verify::check::coverage::check $::V $i] missing] {
            lappend out [list [format %g [dict get $i temp]] {*}$m]
        }
    }
    return $out
}
set inv sky130_fd_sc_hd__lpflow_clkinvkapwr_4
test ci-sample-11.3 {coverage: every library of the run holds all the manifest and the kit ask, and the 100 C library with one arc's timing group removed fails naming that arc at 100 C alone} -body {
    set all {}
    foreach i $infos { lappend all [dict get [lithe_verify::check::coverage::check $V $i] missing] }
    set t [read_text [dict get [lindex [lib_at $infos 100] 0] path]]
    set cell [drop_group $t cell $inv]
    set pin [drop_group $t pin Y $cell]
    set t2 [string replace $t {*}[drop_group $t timing "" $pin] ""]
    list [lsort -unique $all] [coverage_with $infos 100 $t2]
} -result [list {{}} [list [list 100 $inv {arc A->Y: no timing group}]]]

test ci-sample-11.4 {coverage: the 25 C library with one pin's rise_capacitance removed fails naming that pin at 25 C alone} -body {
    set t [read_text [dict get [lindex [lib_at $infos 25] 0] path]]
    set cell [drop_group $t cell $inv]
    set pin [drop_group $t pin A $cell]
    set body [string range $t {*}$pin]
    regsub {\n\s*rise_capacitance\s*:[^;]*;} $body {} body
    coverage_with $infos 25 [string replace $t {*}$pin $body]
} -result [list [list 25 $inv {pin A: no rise_capacitance}]]

# A kit folder without its 100 C Liberty (a copy of $PDK_ROOT of links but
# that file, link_tree): the kit figure at 100 C fails naming the file, the
# 25 C ones are this run's.
test ci-sample-11.5 {the kit's 100 C Liberty missing: the kit figure at 100 C is one failure naming the file, and no other figure changes} -body {
    set real [file normalize $env(PDK_ROOT)]
    set lib [file join $real sky130A libs.ref sky130_fd_sc_hd lib]
    set fake [file join $dir fakepdk]
    file delete -force $fake
    link_tree $real $fake [dict create [file join $real sky130A] deeper [file join $real sky130A libs.ref] deeper \
        [file join $real sky130A libs.ref sky130_fd_sc_hd] deeper $lib deeper \
        [file join $lib sky130_fd_sc_hd__tt_100C_1v80.lib] skip]
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $fake
    try {
        lassign [lithe_verify::verify::setup $outdir] V2 infos2
        set res2 [lithe_verify::rounds::run $V2 $infos2 {kit} "verify (a kit without its 100 C file)"]
        set libs2 [lmap i $infos2 { dict merge [dict create name [dict get $i name] temp [dict get $i temp] path [dict get $i path]] [dict get $res2 results [dict get $i path]] }]
        set f2 [lithe_verify::check::kit::figures [dict create libs $libs2]]
    } finally {
        set env(PDK_ROOT) $saved
    }
    set f1 [lithe_verify::check::kit::figures $R]
    set new [lmap f $f2 { expr {$f in $f1 ? [continue] : $f} }]
    set gone [lmap f $f1 { expr {$f in $f2 ? [continue] : [lindex $f 0]} }]
    list $new [lsort -unique [lmap g $gone { string match "kit * lithe_sky130_fd_sc_hd__tt_100C_1v80 *" $g }]]
} -result [list [list [list {kit lithe_sky130_fd_sc_hd__tt_100C_1v80: the kit's Liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib is missing} 0]] 1]

# Rerun from the cache: zero ngspice runs, identical files.
lassign [run_lithe $dir $job] rc2 out2

test ci-sample-9 {a rerun makes zero ngspice runs, all from the cache, and reaches the same verdict} -body {
    lassign [char_counts $out2] decks hits runs
    list $rc2 [expr {$decks > 0 && $hits == $decks}] $runs [regexp {: 0 ngspice run\(s\) \(0 core-s\), \d+ from the cache} $out2] \
        [regexp {Error 1802} $out2]
} -result {0 1 0 1 0}

test ci-sample-9.1 {a rerun writes byte-identical Liberty, manifest and signed-off libraries} -body {
    set diff {}
    dict for {f text} $first {
        if {[read_text [file join $outdir $f]] ne $text} { lappend diff $f }
    }
    dict for {f text} $signed {
        if {![file exists [file join $outdir signoff $f]] || [read_text [file join $outdir signoff $f]] ne $text} { lappend diff signoff/$f }
    }
    list [dict size $first] [dict size $signed] $diff
} -result {6 5 {}}

cleanupTests
