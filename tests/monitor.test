# Monitor versus path (report_monitor): the monitor's CI job
# (tests/cases/monitor.tcl: the cells of tests/cases/paths.spec's circuits
# characterised at the CI temperatures, then report_monitor) and the gate
# on its own figures; planted libraries (one cell's tables scaled by 1.15,
# which must fail naming the path, edge and cell, and by 1.05, which must
# pass); the gate's edges and one failing item among many, on the run's
# own figures; the growth's reference in both orders; the ring against a
# deck written here; every input report_monitor refuses; the committed
# reports (doc/monitor/ from this job, doc/monitor-full/ from the full
# sweep) against the checkout.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe::spec
package require lithe::hash
package require lithe_verify::monitor_report
package require lithe_verify::monitor_plant

set dir [test_dir monitor]
set job [file join $::root tests cases monitor.tcl]
set spec_file [file join $::root tests cases paths.spec]
lassign [run_lithe $dir $job] rc out
set run [file join $dir out monitor]
set mdict [file join $run monitor monitor.dict]
set R [expr {[file readable $mdict] ? [dict get [read_text $mdict] results] : {}}]
set bound [lithe::spec::get figure path_delay bound]
set S [lithe_verify::monitor::read_spec $spec_file]
set ci_temps [lithe::spec::get sweep ci temperatures]

test monitor-job {the monitor's job runs to its end: characterised, written, the monitor reported and passed} -body {
    list $rc [regexp {report_monitor: 20 path delays at 5 temperatures, 20 within 10%} $out] [file readable $mdict]
} -result {0 1 1}

# --- the gate: OpenSTA within path_delay of the transistor level ------------

test monitor-gate {every path and input edge at every CI temperature: OpenSTA's delay from the job's library within path_delay of the transistor-level run, each checked here from the two delays} -body {
    set n 0
    set bad {}
    set seen {}
    foreach i [dict get $R items] {
        incr n
        dict set seen [list [dict get $i path] [dict get $i edge] [dict get $i temp]] 1
        set sp [dict get $i spice]
        set st [dict get $i sta]
        if {$sp eq "" || $st eq "" || abs($st - $sp) > $bound * abs($sp) || ![dict get $i ok]} {
            lappend bad [list [dict get $i path] [dict get $i edge] [dict get $i temp] $sp $st]
        }
    }
    # every path and edge of the spec at every CI temperature, once
    set missing {}
    dict for {p P} [dict get $S paths] {
        foreach edge {rise fall} {
            foreach t $ci_temps {
                if {![dict exists $seen [list $p $edge $t]]} { lappend missing [list $p $edge $t] }
            }
        }
    }
    list $n $bad $missing [dict get $R pass]
} -result {20 {} {} 1}

# OpenSTA's delay recomputed from its report's points: the end's arrival
# less the input port's, in seconds; the transistor level's from the stage
# delays, which add up to it.
test monitor-figures {each item's delays are those of the runs it names: OpenSTA's end arrival less its start, the transistor level's stages adding up to the path} -body {
    set bad {}
    foreach i [dict get $R items] {
        set p [dict get $i path]
        set t [dict get $i temp]
        set e [dict get $i edge]
        set pts [dict get $R sta $p $t $e points]
        set st [expr {([lindex $pts end 2] - [lindex $pts 0 2]) * 1e-9}]
        set sum 0.0
        foreach s [dict get $R spice $p $t $e stages] { set sum [expr {$sum + [dict get $s delay]}] }
        if {abs($st - [dict get $i sta]) > 1e-15 || abs($sum - [dict get $i spice]) > 1e-15
            || [lindex $pts end 0] ne [dict get $S paths $p end]} {
            lappend bad [list $p $e $t]
        }
    }
    set bad
} -result {}

# The CI job cuts the main job's grids to the cells around the paths'
# operating points: each written index a run of consecutive entries of the
# main job's grid (tests/cases/lpflow.tcl's refinement of the kit's
# indices), and every point OpenSTA looked up inside it.
proc main_grid {cell refine} {
    set_kit sky130A -corner tt -vdd 1.80
    define_cell $cell -netlist extracted
    set_grid $cell -from_kit -refine $refine
    return [dict get [lithe::design::cell $cell] grid]
}
proc consecutive {sub full} {
    set a [lsearch -exact -real $full [lindex $sub 0]]
    if {$a < 0} {
        foreach v $full k [lsearch -all $full *] { if {abs($v - [lindex $sub 0]) <= 1e-9 * $v} { set a $k } }
    }
    if {$a < 0} { return 0 }
    foreach v $sub w [lrange $full $a [expr {$a + [llength $sub] - 1}]] {
        if {$w eq "" || abs($v - $w) > 1e-9 * $v} { return 0 }
    }
    return 1
}
test monitor-grids {every arc of the job's libraries on a run of consecutive entries of the main job's grid, and every OpenSTA operating point of both paths, at every temperature, within its arc's grid} -body {
    # the latch: the kit's grid as it stands in the main job
    set refines {sky130_fd_sc_hd__lpflow_inputisolatch_1 {0 0}}
    foreach line [split [read_text [file join $::root tests cases lpflow.tcl]] \n] {
        if {[regexp {^\s+(\w+)\s+(\{.*\})\s*$} $line -> c r]} { dict set refines sky130_fd_sc_hd__lpflow_$c [lindex $r 0] }
    }
    set bad {}
    set checked 0
    set M [lithe_verify::manifest::read $run]
    set full {}
    dict for {file cond} [dict get $M libraries] {
        set info [lithe_verify::libinfo::read [file join $run $file]]
        dict for {c C} [dict get $info cells] {
            foreach a [dict get $C arcs] {
                if {![dict exists $refines $c]} continue
                if {![dict exists $full $c]} { dict set full $c [main_grid $c [dict get $refines $c]] }
                foreach ix {index_1 index_2} {
                    if {![consecutive [dict get $a $ix] [dict get $full $c $ix]]} { lappend bad "$file $c $ix" }
                }
            }
        }
        # OpenSTA's points: each stage's input slew and output load
        set t [dict get $cond temp]
        dict for {p P} [dict get $S paths] {
            foreach e {rise fall} {
                set prev ""
                foreach pt [dict get $R sta $p $t $e points] {
                    lassign $pt pin edge arr slew cap cell
                    if {[string match */* $pin] && $cap ne "" && $prev ne ""} {
                        set arc [lindex [dict get $info cells $cell arcs] 0]
                        incr checked
                        if {$prev < [lindex [dict get $arc index_1] 0] || $prev > [lindex [dict get $arc index_1] end]
                            || $cap < [lindex [dict get $arc index_2] 0] || $cap > [lindex [dict get $arc index_2] end]} {
                            lappend bad "$t $p $e $pin: slew $prev load $cap outside [dict get $arc index_1] / [dict get $arc index_2]"
                        }
                    }
                    set prev $slew
                }
            }
        }
    }
    list $checked $bad
} -result {100 {}}

# --- planted libraries -----------------------------------------------------

# The run again on a planted copy: the transistor-level decks are the
# same (every one from the cache), OpenSTA's figures are the copy's.
proc planted_run {name cell factor} {
    set d [file join $::dir $name]
    file delete -force $d
    lithe_verify::monitor::plant_scaled $::run $d sky130_fd_sc_hd__lpflow_$cell $factor \
        {cell_rise cell_fall rise_transition fall_transition}
    return [lithe_verify::monitor::run $d $::spec_file {}]
}
proc failing {R} {
    set out {}
    foreach i [dict get $R items] {
        if {![dict get $i ok]} {
            lappend out [list [dict get $i path] [dict get $i edge] [dict get $i worst_stage cell]]
        }
    }
    return [lsort -unique $out]
}
test monitor-plant-1.15 {clkbufkapwr_2's delay and transition tables scaled by 1.15 in every library: the path check fails on the clock path's falling input at every temperature, naming the path, the edge and the cell, and nowhere else; no ngspice run} -body {
    set P [planted_run planted_115 clkbufkapwr_2 1.15]
    set n 0
    foreach i [dict get $P items] { if {![dict get $i ok]} { incr n } }
    list [dict get $P pass] [failing $P] $n [dict get $P runs]
} -result {0 {{clk_path fall sky130_fd_sc_hd__lpflow_clkbufkapwr_2}} 5 0}

test monitor-plant-1.05 {the same tables scaled by 1.05: every path delay within the bound} -body {
    set P [planted_run planted_105 clkbufkapwr_2 1.05]
    list [dict get $P pass] [failing $P]
} -result {1 {}}

# --- the gate's edges, one item among many ---------------------------------

# R with one item's OpenSTA delay set to factor times its transistor-level
# delay (the end's arrival moved), judged again.
proc moved {R p t e factor} {
    set sp [dict get $R spice $p $t $e delay]
    set pts [dict get $R sta $p $t $e points]
    set start [lindex $pts 0 2]
    dict set R sta $p $t $e delay [expr {$start + $sp * $factor / [dict get $R time_unit]}]
    return [lithe_verify::monitor::judge $R]
}
proc fails_of {R} {
    lmap i [dict get $R items] { expr {[dict get $i ok] ? [continue] : [list [dict get $i path] [dict get $i edge] [dict get $i temp]]} }
}
test monitor-edges {one item among the run's twenty moved to 10.1% slow or fast fails alone; 9.9% either way passes; on either path, edge and a CI temperature} -body {
    set out {}
    foreach {p t e f} {
        clk_path 25 rise 1.101   iso_path 150 fall 0.899
        clk_path 25 rise 1.099   iso_path 150 fall 0.901
        iso_path -40 rise 1.101  clk_path 125 fall 0.899
    } {
        set J [moved $R $p $t $e $f]
        lappend out [list $f [dict get $J pass] [fails_of $J]]
    }
    set out
} -result {{1.101 0 {{clk_path rise 25}}} {0.899 0 {{iso_path fall 150}}} {1.099 1 {}} {0.901 1 {}} {1.101 0 {{iso_path rise -40}}} {0.899 0 {{clk_path fall 125}}}}

test monitor-coverage {an item without OpenSTA's figure, or without the transistor level's, fails alone: coverage is part of the verdict} -body {
    set A $R
    dict unset A sta iso_path 100 rise
    set A [lithe_verify::monitor::judge $A]
    set B $R
    dict unset B spice clk_path -40
    set B [lithe_verify::monitor::judge $B]
    list [dict get $A pass] [fails_of $A] [dict get $B pass] [fails_of $B]
} -result {0 {{iso_path rise 100}} 0 {{clk_path rise -40} {clk_path fall -40}}}

# --- growth, worst stage, extremes, lookup -----------------------------------

test monitor-growth-ref {growth from the reference temperature whatever the order the values come in; a reference swapped for the other temperature would give -9.09%} -body {
    list [lithe_verify::monitor::growth_of {50 1.0 100 1.1} 50 150 x] \
        [lithe_verify::monitor::growth_of {100 1.1 50 1.0} 50 150 x] \
        [lithe_verify::monitor::growth_of {150 1.3 100 1.1 50 1.0 25 0.9} 50 100 x]
} -match regexp -result {^\{50 0.0 100 0.100000000000000\d*\} \{50 0.0 100 0.100000000000000\d*\} \{50 0.0 100 0.100000000000000\d*\}$}

test monitor-growth-ring {the ring's reported growth is (period(T) - period(50 C)) / period(50 C) of the run's own periods, at every temperature from 50 to 150 C} -body {
    set bad {}
    set p0 [dict get $R ring 50 period]
    set ts {}
    dict for {t v} [dict get $R growth ring] {
        lappend ts $t
        set want [expr {([dict get $R ring $t period] - $p0) / $p0}]
        if {abs($v - $want) > 1e-12} { lappend bad $t }
    }
    list $ts $bad
} -result {{50 100 125 150} {}}

test monitor-growth-noref {a series without the reference temperature is an error naming it} -body {
    catch {lithe_verify::monitor::growth_of {25 1.0 100 1.1} 50 150 "the ring's period"} msg
    set msg
} -result {Error 6875: monitor: the ring's period has no value at 50 C, the growth's reference}

test monitor-worst-stage {the stage named is the one whose error is largest in size, in either order, above or below} -body {
    set sta {points {{a ^ 0.0 0.05 0.001 (in)} {u1/X ^ 0.100 0.05 0.001 c1} {u2/X ^ 0.192 0.05 0.001 c2}}}
    set s1 {{inst u1 cell c1 delay 1.0e-10} {inst u2 cell c2 delay 1.0e-10}}
    set s2 {{inst u1 cell c1 delay 0.9e-10} {inst u2 cell c2 delay 1.0e-10}}
    set r {}
    foreach s [list $s1 $s2] {
        lappend r [dict get [lithe_verify::monitor::worst_stage $s $sta a 1e-9] inst]
    }
    # the same stages in the other order
    set sta2 {points {{a ^ 0.0 0.05 0.001 (in)} {u2/X ^ 0.092 0.05 0.001 c2} {u1/X ^ 0.192 0.05 0.001 c1}}}
    foreach s [list [lreverse $s1] [lreverse $s2]] {
        lappend r [dict get [lithe_verify::monitor::worst_stage $s $sta2 a 1e-9] inst]
    }
    set r
} -result {u2 u1 u2 u1}

test monitor-extremes {the largest over- and under-prediction of the ring, in either order, the reference left out} -body {
    list [lithe_verify::monitor::extremes {50 0.0 100 0.02 125 0.03 150 -0.01 140 -0.004} 50] \
        [lithe_verify::monitor::extremes {150 -0.01 140 -0.004 125 0.03 100 0.02 50 0.0} 50] \
        [lithe_verify::monitor::extremes {50 0.0 100 0.01} 50]
} -result {{{125 0.03} {150 -0.01}} {{125 0.03} {150 -0.01}} {{100 0.01} {}}}

test monitor-lookup {the ring's time windows come from a bilinear lookup: off the grid in both axes, in the last interval, on a table whose corners all differ, and clamped outside} -body {
    set arc {index_1 {0.1 0.2 0.4} index_2 {1.0 2.0 4.0} tables {cell_rise {{1 2 3} {4 5 7} {8 10 15}}}}
    list [lithe_verify::monitor_decks::lookup $arc cell_rise 0.3 3.0] \
        [lithe_verify::monitor_decks::lookup $arc cell_rise 0.15 1.5] \
        [lithe_verify::monitor_decks::lookup $arc cell_rise 0.4 4.0] \
        [lithe_verify::monitor_decks::lookup $arc cell_rise 0.05 0.5]
} -result {9.25 3.0 15.0 1.0}

# --- the ring against a deck written here ------------------------------------

# A 15-stage ring of the job's clkinvkapwr_4 netlist at 150 C, written here
# with another start (one node kicked), step (1 ps) and measurement
# (successive rises of node 8 over three periods; stage 9's own rise and
# fall delays): the run's period within 0.2% and its rise and fall stage
# delays within 1% (at 150 C they are 13% apart: swapped, they miss).
test monitor-ring-independent {the ring's period, rise and fall stage delays at 150 C against a deck written here} -body {
    set M [lithe_verify::manifest::read $run]
    set cell sky130_fd_sc_hd__lpflow_clkinvkapwr_4
    set net [dict get $M cells $cell netlist]
    set kit [lithe::kit::resolve sky130A tt 1.8]
    set models [lithe::kit::model_include $kit [read_text $net]]
    set ports [lithe::extract::subckt_ports $net ${cell}__ext]
    set L [list "* ring written by tests/monitor.test" ".include \"$models\"" ".include \"$net\"" ".temp 150"]
    foreach p {KAPWR VPWR VPB} { lappend L "V$p $p 0 1.8" }
    foreach p {VGND VNB} { lappend L "V$p $p 0 0" }
    for {set k 1} {$k <= 15} {incr k} {
        set in [expr {$k == 1 ? 15 : $k - 1}]
        set nodes [lmap p $ports { expr {$p eq "A" ? "n$in" : $p eq "Y" ? "n$k" : $p} }]
        lappend L "X$k [join $nodes] ${cell}__ext" "C$k n$k 0 2f"
    }
    lappend L ".ic v(n1)=0" ".control" "tran 1p 9n 0 1p" \
        "meas tran per trig v(n8) val=0.9 rise=2 targ v(n8) val=0.9 rise=5" \
        "meas tran tr trig v(n8) val=0.9 fall=3 targ v(n9) val=0.9 rise=3" \
        "meas tran tf trig v(n8) val=0.9 rise=3 targ v(n9) val=0.9 fall=3" ".endc" ".end"
    set deck [write_script $::dir ring_here.sp [join $L \n]\n]
    in_dir $::dir { set o [exec -ignorestderr env OMP_NUM_THREADS=1 ngspice -b ring_here.sp 2>@1] }
    foreach k {per tr tf} {
        if {![regexp -line "^$k\\s+=\\s+(\\S+)" $o -> m($k)]} { return "no $k in ngspice's output" }
    }
    set f [dict get $R ring 150]
    list [expr {abs([dict get $f period] - $m(per) / 3.0) <= 0.002 * $m(per) / 3.0}] \
        [expr {abs([dict get $f rise] - $m(tr)) <= 0.01 * $m(tr)}] \
        [expr {abs([dict get $f fall] - $m(tf)) <= 0.01 * $m(tf)}] \
        [expr {abs($m(tr) - $m(tf)) > 0.02 * $m(tr)}]
} -result {1 1 1 1}

# --- inputs refused ------------------------------------------------------------

proc spec_with {name map} {
    set text [string map $map [read_text $::spec_file]]
    set text [string map [list "verilog paths.v" "verilog [file join $::root tests cases paths.v]"] $text]
    set text [regsub -all {sdc (\w+\.sdc)} $text "sdc [file join $::root tests cases]/\\1"]
    return [write_script $::dir $name $text]
}
proc verilog_with {name map} {
    set v [write_script $::dir $name [string map $map [read_text [file join $::root tests cases paths.v]]]]
    set text [string map [list "verilog paths.v" "verilog $v"] [read_text $::spec_file]]
    set text [regsub -all {sdc (\w+\.sdc)} $text "sdc [file join $::root tests cases]/\\1"]
    return [write_script $::dir $name.spec $text]
}
proc refused {spec} {
    if {![catch {lithe_verify::monitor::run $::run $spec {}} msg]} { return "no error" }
    regexp {^Error (\d+)} $msg -> n
    return [expr {[info exists n] ? $n : $msg}]
}
test monitor-refused {a spec without a path's input transition, with a load that is no number, naming a module the Verilog lacks or an unreadable SDC; a Verilog with a bus, a side input on a net, ties that block the path, an end no chain reaches: each a numbered error before any run} -body {
    list \
        [refused [spec_with a.spec {"input_transition 0.075 " ""}]] \
        [refused [spec_with b.spec {"load {x 0.020}" "load {x twenty}"}]] \
        [refused [spec_with c.spec [list "iso_path \{sdc" "iso_pth \{sdc"]]] \
        [refused [spec_with d.spec {"clk_path.sdc" "missing.sdc"}]] \
        [refused [verilog_with e.v {"input  a;" "input  [1:0] a;"}]] \
        [refused [verilog_with f.v {".SLEEP(1'b0),   .X(n2)" ".SLEEP(n1),   .X(n2)"}]] \
        [refused [verilog_with g.v {".SLEEP(1'b0),   .X(n4)" ".SLEEP(1'b1),   .X(n4)"}]] \
        [refused [verilog_with h.v {".SLEEP_B(sb)" ".SLEEP_B(1'b1)"}]] \
        [refused [file join $::dir none.spec]]
} -result {6866 6869 6870 6859 6805 6834 6835 6833 6860}

test monitor-refused-verilog {a Verilog error names the file and line} -body {
    set v [write_script $::dir bad.v "module m(a);\n  input a;\n  foo bar baz;\nendmodule\n"]
    catch {lithe_verify::verilog::read $v} msg
    regexp {bad\.v line 3: } $msg
} -result 1

# --- the reports --------------------------------------------------------------

test monitor-report {monitor.md: every section, each item's delays as monitor.dict holds them, the plot beside it} -body {
    set md [read_text [file join $run monitor monitor.md]]
    set sections [regexp -all -inline -line {^## .*$} $md]
    set rows 0
    foreach i [dict get $R items] {
        set t [lithe_verify::monitor::tmark $R [dict get $i temp]]
        set want "| $t | [dict get $i path] | [dict get $i edge] | [lithe_verify::monitor::ps [dict get $i spice]] | [lithe_verify::monitor::ps [dict get $i sta]] | [lithe_verify::monitor::pc [dict get $i err]] |"
        if {[string first $want $md] >= 0} { incr rows }
    }
    set png [file join $run monitor growth.png]
    set f [open $png rb]
    set magic [read $f 8]
    close $f
    list $sections $rows [expr {$magic eq "\x89PNG\r\n\x1a\n"}]
} -result {{{## OpenSTA against the transistor-level run} {## The ring} {## Growth from 50 C: the ring against each path} {## Which stages make each path's growth}} 20 1}

test monitor-doc-ci {doc/monitor/monitor.md is this job's report, byte for byte: made from the checkout's lib/ tree, specification and job} -body {
    set doc [file join $::root doc monitor monitor.md]
    set M [made_from [read_text $doc]]
    list [expr {[read_text $doc] eq [read_text [file join $run monitor monitor.md]]}] \
        [expr {[dict get $M lib_tree] eq [lithe::hash::git_tree [file join $::root lib]]}] \
        [file exists [file join $::root doc monitor growth.png]]
} -result {1 1 1}

test monitor-doc-full {doc/monitor-full/monitor.md, the full sweep's: made from the checkout's lib/ tree, specification and the full sweep's job; every library from -40 to 150 C passes; the growth from 50 to 150 C in 5 C steps; its plot beside it} -body {
    set doc [read_text [file join $::root doc monitor-full monitor.md]]
    set M [made_from $doc]
    set verdict [regexp {Verdict: \*\*pass\*\*, 156 of 156 path delays within 10%} $doc]
    set growth_temps {}
    set in 0
    foreach l [split $doc \n] {
        if {[string match "## Growth from*" $l]} { set in 1; continue }
        if {$in && [string match "## *" $l]} { break }
        if {$in && [regexp {^\| (-?\d+)( \(models extrapolated\))? \| [-+]} $l -> t]} { lappend growth_temps $t }
    }
    set want {}
    for {set t 50} {$t <= 150} {incr t 5} { lappend want $t }
    list [dict get $M job] [expr {[dict get $M lib_tree] eq [lithe::hash::git_tree [file join $::root lib]]}] \
        [expr {[dict get $M job_sha256] eq [lithe::hash::file [file join $::root [dict get $M job]]]}] \
        [expr {[dict get $M spec_sha256] eq [lithe::spec::sha256]}] $verdict [expr {$growth_temps eq $want}] \
        [file exists [file join $::root doc monitor-full growth.png]]
} -result {tests/cases/lpflow_full.tcl 1 1 1 1 1 1}

cleanupTests
