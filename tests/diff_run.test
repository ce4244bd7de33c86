# Regression watch: the run record write_liberty writes beside the
# libraries, and diff_run between two run folders.  On a small run of its
# own (tests/cases/diff_run.tcl: clkinvkapwr_4 and inputiso1n_1, 3x3
# grids, 25 C) and its variants: an unchanged rerun; the same run in a
# fresh work folder (the run-to-run spread the default tolerance stands
# on); a model revision (phighvt_model's vth0 +20 mV in a copy of the model
# files in the test's folder, never in the kit); simulator options (reltol
# 1e-3, 1e-4, tnom 27); a true 125 C run against one made by a copy of
# lib/ with a deliberate bug (the decks at 25 C under a 125 C header,
# tests/cases/wrong_temp.patch), caught by diff_run and by the verifier's
# entries check.  Then the tolerance's edges, one change among thousands,
# the worst point in both orders, `when` as a function, a changed index,
# entries on one side or without a value, and every input diff_run
# refuses.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe::record
package require lithe::recipe
package require lithe::hash
package require lithe::spec
package require lithe_verify::diff_run
package require lithe_verify::diff_report
package require lithe_verify::verify

set dir [test_dir diff_run]
set base_text [read_text [file join $::root tests cases diff_run.tcl]]
set inv sky130_fd_sc_hd__lpflow_clkinvkapwr_4
set iso sky130_fd_sc_hd__lpflow_inputiso1n_1

# The test's own work folder: its runs share their cache with each other
# alone, so that the first run makes every deck (inside CI the shared one
# holds the CI sample's decks, some of them the same pin capacitance decks).
set work1 [file join $dir work1]

# A variant of the job: base_text with each {from to} of map replaced
# (each must be there), written as NAME.tcl and run in dir (in work, by
# default work1); -> {rc out}.
proc variant {name map {work ""} {here ""}} {
    if {$work eq ""} { set work $::work1 }
    set t $::base_text
    foreach {from to} $map {
        if {[string first $from $t] < 0} { error "variant $name: '$from' is not in the job" }
        set t [string map [list $from $to] $t]
    }
    set t [string map [list "out/base" "out/$name"] $t]
    set d [expr {$here eq "" ? $::dir : $here}]
    write_script $d $name.tcl $t
    if {$here ne ""} {
        # a copy of the tool: its own bin/lithe
        set cmd [list env]
        if {$work ne ""} { lappend cmd LITHE_WORK=$work }
        in_dir $d { set rc [catch {exec -ignorestderr {*}$cmd tclsh [file join $here bin lithe] $name.tcl 2>@1} out opts] }
        return [list [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}] $out]
    }
    return [run_lithe $d [file join $d $name.tcl] $work]
}

proc run_dir {name} { file join $::dir out $name }

# The range {start end} of the first group of kind in a Liberty text, from
# the start of its line to its closing brace.
proc group_range {text kind} {
    if {![regexp -indices "\\n\\s*$kind\\s*\\(\[^)\]*\\)\\s*\\\{" $text m]} { error "no $kind group" }
    set depth 0
    for {set i [lindex $m 1]} {$i < [string length $text]} {incr i} {
        switch -- [string index $text $i] {
            "\{" { incr depth }
            "\}" { if {[incr depth -1] == 0} break }
        }
    }
    return [list [expr {[lindex $m 0] + 1}] $i]
}

# diff_run in this process: the result dict (lithe_verify::diff_run).
proc compare {a b {tol ""} {floor ""}} {
    if {$tol eq ""} { set tol $lithe_verify::gates::diff_tolerance }
    if {$floor eq ""} { set floor $lithe_verify::gates::diff_floor }
    lithe_verify::diff_run::compare $a $b $tol $floor $lithe_verify::gates::diff_cap_floor
}

# The tables (quantity, or attribute) with a moved entry: {cell quantity} sorted.
proc moved_tables {R} {
    lsort -unique [lmap m [dict get $R moved] { list [lindex $m 1 0] [lindex $m 1 5] }]
}

# The arcs (cell related_pin pin) with a moved entry in each of the four
# delay tables.
proc arcs_moved_in_every_table {R} {
    set per {}
    foreach m [dict get $R moved] {
        lassign [lindex $m 1] cell pin rp tt wk q
        if {$rp eq ""} continue
        dict set per [list $cell $rp $pin] $q 1
    }
    set out {}
    dict for {a qs} $per {
        if {[lsort [dict keys $qs]] eq {cell_fall cell_rise fall_transition rise_transition}} { lappend out $a }
    }
    return [lsort $out]
}

# The kit's model library with phighvt_model's vth0 moved by dv (V) in
# every bin, as a model library of its own in folder d: {lib changed}.
proc revised_models {d dv} {
    set root [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    regexp {\n\.lib tt\n(.*?)\n\.endl tt} [read_text [file join $root sky130.lib.spice]] -> body
    file mkdir $d
    set out ".lib tt\n"
    foreach line [split $body \n] {
        if {[regexp {^\.include (\S+)$} $line -> p]} {
            set line ".include [expr {$p eq "continuous/models_fet.spice" ? [file join $d models_fet.spice] : [file join $root $p]}]"
        }
        append out $line\n
    }
    append out ".endl tt\n"
    write_script $d models.lib.spice $out
    set n 0
    set in 0
    set lines {}
    foreach line [split [read_text [file join $root continuous models_fet.spice]] \n] {
        if {[regexp {^\.model (\S+)} $line -> name]} { set in [string match phighvt_model.* $name] }
        if {$in && [regexp {^(.*\s)vth0 = (\S+)(.*)$} $line -> pre v post]} {
            set line "${pre}vth0 = [expr {$v + $dv}]$post"
            incr n
        }
        lappend lines $line
    }
    write_script $d models_fet.spice [join $lines \n]
    return [list [file join $d models.lib.spice] $n]
}

# --- the runs ------------------------------------------------------------------

lassign [variant base {}] base_rc base_out
lassign [variant rerun {}] rerun_rc rerun_out
# the same run in a work folder of its own: every deck runs again
set work2 [file join $dir work2]
lassign [variant fresh {} $work2] fresh_rc fresh_out
lassign [revised_models [file join $dir rev] 0.02] rev_lib rev_n
lassign [variant rev [list "set_kit sky130A -corner tt -vdd 1.80" "set_kit sky130A -corner tt -vdd 1.80 -models $rev_lib"]] rev_rc rev_out
foreach {name opt} {reltol3 {reltol 1e-3} reltol4 {reltol 1e-4} tnom {tnom 27}} {
    lassign [variant $name [list "set_temperature_sweep" "set_sim_option $opt\nset_temperature_sweep"]] vrc($name) vout($name)
}
set t125 [list "set_temperature_sweep {25}" "set_temperature_sweep {125}"]
lassign [variant t125 $t125] t125_rc t125_out
# a copy of the tool with the deliberate bug of tests/cases/wrong_temp.patch
set planted_tool [file join $dir planted_tool]
file delete -force $planted_tool
file mkdir $planted_tool
foreach d {bin lib spec} { file copy [file join $::root $d] [file join $planted_tool $d] }
set patch_rc [catch {exec patch -p1 -d $planted_tool -i [file join $::root tests cases wrong_temp.patch] 2>@1} patch_out]
lassign [variant planted $t125 $work1 $planted_tool] planted_rc planted_out
set planted_run [file join $planted_tool out planted]

test diff-runs {every run of the test characterises and writes its library and record} -body {
    list $base_rc $rerun_rc $fresh_rc $rev_rc $vrc(reltol3) $vrc(reltol4) $vrc(tnom) $t125_rc $patch_rc $planted_rc \
        [llength [glob -nocomplain [file join [run_dir base] *.lib]]] [file exists [file join [run_dir base] manifest.dict]]
} -result {0 0 0 0 0 0 0 0 0 0 1 1}

# --- the run record --------------------------------------------------------------

set MB [lithe::record::read [run_dir base] test]

test diff-record-fields {the record holds every field, in its format, one key a line} -body {
    set lines [lmap l [split [read_text [file join [run_dir base] manifest.dict]] \n] { expr {[string match #* $l] || $l eq "" ? [continue] : [lindex $l 0]} }]
    list [dict get $MB format] [expr {$lines eq $lithe::record::order}]
} -result {lithe-run-record-2 1}

test diff-record-models {the record's model files: every file the corner's section reads, each with the sha256 of its content; the kit's models_fet.spice among them} -body {
    set bad {}
    set n 0
    dict for {p h} [dict get $MB model_files] {
        incr n
        set real [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $p]
        if {[lithe::hash::file $real] ne $h} { lappend bad $p }
    }
    list [expr {$n >= 10}] $bad [dict exists $MB model_files {$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice}]
} -result {1 {} 1}

test diff-record-netlists {each cell's netlist by its sha256, and its grid as set} -body {
    set out {}
    foreach c [list $inv $iso] {
        set cm [dict get $MB cells $c]
        lappend out [expr {[lithe::hash::file [dict get $cm netlist]] eq [dict get $cm netlist_sha256]}] \
            [dict get $cm grid index_1]
    }
    set out
} -result {1 {0.01 0.122474 1.5} 1 {0.01 0.122474 1.5}}

test diff-record-recipe {the record's recipe holds every declared constant at the value of the variable that defines it} -body {
    set R [dict get $MB recipe]
    set live [lithe::recipe::values]
    list [expr {[dict size $R] >= 30}] [expr {$R eq $live}] [dict get $R lithe::deck::t0_ns] [dict get $R lithe::bisect::iterations]
} -result {1 1 0.02 12}

# Every numeric constant a namespace of lib/lithe defines at its top (a
# variable set to a number or to a value of the specification) is in the
# recipe, but for the counters and settings that shape no deck.
test diff-recipe-complete {every constant of lib/lithe that could shape a deck or a criterion is declared in the recipe} -body {
    set not_recipe {lithe::latchsearch::planned lithe::latchsearch::rounds_run lithe::runner::jobs}
    set missing {}
    set files [concat [glob -directory [file join $::root lib lithe] *.tcl] [glob -directory [file join $::root lib lithe procedures] *.tcl]]
    set R [dict get $MB recipe]
    foreach f $files {
        set ns ""
        foreach line [split [read_text $f] \n] {
            if {[regexp {^namespace eval (\S+) \{} $line -> ns]} continue
            if {$line eq "\}"} { set ns ""; continue }
            if {$ns ne "" && [regexp {^    variable (\w+) ([-0-9.e]+|\[lithe::spec::get .*\]|\[expr .*\])$} $line -> v val]
                && [string is double -strict [set ::${ns}::$v]]} {
                set name ${ns}::$v
                if {$name ni $not_recipe && ![dict exists $R $name]} { lappend missing $name }
            }
        }
    }
    set missing
} -result {}

test diff-record-decks {every table's decks by cache key, each key's entry in the cache; the first run ran every deck} -body {
    set n 0
    set hits 0
    set absent {}
    dict for {cell per} [dict get $MB decks] {
        dict for {ck procs} $per {
            dict for {p ds} $procs {
                foreach d $ds {
                    lassign $d id key hit
                    incr n
                    incr hits $hit
                    if {![file exists [file join $::work1 cache [string range $key 0 1] $key.out]]} { lappend absent $id }
                }
            }
        }
    }
    list [lsort [dict keys [dict get $MB decks]]] [expr {$n >= 12}] $absent [char_counts $base_out] [expr {$hits == [lindex [char_counts $base_out] 1]}]
} -result [list [lsort [list $inv $iso]] 1 {} [list 12 0 12] 1]

# --- 1. an unchanged rerun ---------------------------------------------------------

test diff-rerun {an unchanged rerun: every deck from the cache, zero diffs, and diff_run says both} -body {
    write_script $dir d_rerun.tcl "diff_run out/base out/rerun -out out/rerun.tsv\n"
    lassign [run_lithe $dir [file join $dir d_rerun.tcl]] rc o
    list $rc [char_counts $rerun_out] \
        [regexp {run records: 0 difference\(s\)} $o] \
        [regexp {decks: A 12 \(0 from the cache\), B 12 \(12 from the cache\); B's deck keys also A's: 12 of 12; every deck of B from the cache} $o] \
        [regexp {diff_run: (\d+) entries compared at 1 condition\(s\), 0 libraries on one side only: 0 moved, 0 on one side only, 0 without a value, 0 table\(s\) with a changed index} $o -> n] \
        [expr {$n > 100}] [regexp {largest change of the \d+ entries compared: none, every one the same} $o] \
        [llength [split [string trim [read_text [file join $dir out rerun.tsv]]] \n]]
} -result {0 {12 12 0} 1 1 1 1 1 1}

# The default tolerance (spec/bounds.tcl, audit diff_run) stands on this:
# the same decks run again from nothing give the same values, to the last
# digit written.
test diff-spread {the run-to-run spread of an identical deck is zero: the same run in a fresh work folder runs every deck again and every value is the same, at tolerance 0 and floor 0} -body {
    set R [compare [run_dir base] [run_dir fresh] 0 0]
    set la [read_text [lindex [glob [file join [run_dir base] *.lib]] 0]]
    set lb [read_text [lindex [glob [file join [run_dir fresh] *.lib]] 0]]
    list [char_counts $fresh_out] [llength [dict get $R moved]] [dict exists $R largest] [expr {$la eq $lb}] \
        [dict get $R decks shared] $lithe_verify::gates::diff_tolerance
} -result {{12 0 12} 0 0 1 12 0}

# --- 2. a model revision -------------------------------------------------------------

set Rrev [compare [run_dir base] [run_dir rev] 0.01 1e-12]

test diff-models-cache {a model revision: the copy changes vth0 in every bin of phighvt_model; every deck misses the cache, no key shared} -body {
    list $rev_n [char_counts $rev_out] [dict get $Rrev decks shared]
} -result {48 {12 0 12} 0}

test diff-models-record {diff_run names what changed first: the model library and models_fet.spice by hash} -body {
    set what [lmap d [dict get $Rrev record] { lindex $d 0 }]
    list [expr {"kit models_sha256" in $what}] [expr {"model file models_fet.spice" in $what}] \
        [lsearch -all -inline -glob $what option*] [lsearch -all -inline -glob $what cell*]
} -result {1 1 {} {}}

# Measured at 1% and 1 ps (the pfet's |vth0| 20 mV lower, a stronger
# pull-up): every table whose output rises through a pull-up moves, 2 to
# 8% (every cell_rise and rise_transition, and so inputiso1n_1's X
# max_transition, its largest rise_transition); cell_fall moves where a
# pfet is in its path too: inputiso1n_1's (its first stage, a NAND, rises
# through one), and clkinvkapwr_4's only where the input is slow and the
# load light, where the pfet still conducts while the pull-down switches
# (+33% at 1.5 ns and 0.5 fF, +7.1 ps); no fall_transition (the output
# stage's nfet alone) and no pin capacitance (within 0.6%) moves.
test diff-models-flagged {with 1% and 1 ps: every table through a pull-up is flagged, no fall_transition and no pin capacitance} -body {
    set flagged [moved_tables $Rrev]
    list [lmap t $flagged { expr {[lindex $t 0] eq $inv ? [lindex $t 1] : [continue]} }] \
        [lmap t $flagged { expr {[lindex $t 0] eq $iso ? [lindex $t 1] : [continue]} }]
} -result {{cell_fall cell_rise rise_transition} {cell_fall cell_rise max_transition rise_transition}}

test diff-models-arcs {with 1% and 1 ps: each of inputiso1n_1's arcs is flagged in cell_rise, rise_transition and cell_fall} -body {
    set per {}
    foreach m [dict get $Rrev moved] {
        lassign [lindex $m 1] cell pin rp tt wk q
        if {$cell eq $iso && $rp ne ""} { dict set per $rp $q 1 }
    }
    lmap rp [lsort [dict keys $per]] { list $rp [lsort [dict keys [dict get $per $rp]]] }
} -result {{A {cell_fall cell_rise rise_transition}} {SLEEP_B {cell_fall cell_rise rise_transition}}}

test diff-models-cell-fall {clkinvkapwr_4's cell_fall moves beyond 1 ps and 1% only at its slowest input} -body {
    set at {}
    foreach m [dict get $Rrev moved] {
        lassign [lindex $m 1] cell pin rp tt wk q i j
        if {$cell eq $inv && $q eq "cell_fall"} { lappend at $i }
    }
    list [llength $at] [lsort -unique $at]
} -result {2 2}

# --- 3. simulator options ----------------------------------------------------------

test diff-options-reltol3 {reltol 1e-3, ngspice's own default: every deck misses the cache, the option is named, and no value moves at all} -body {
    set R [compare [run_dir base] [run_dir reltol3]]
    list [char_counts $vout(reltol3)] [dict get $R decks shared] [lindex [dict get $R record] 0] \
        [llength [dict get $R moved]] [dict exists $R largest]
} -result {{12 0 12} 0 {option_line noinit {noinit reltol=1e-3}} 0 0}

test diff-options-reltol4 {reltol 1e-4: every deck misses the cache; no delay or transition moves past the 0.01 ps floor, the largest change stated; the capacitances, whose floor is zero, are flagged} -body {
    set R [compare [run_dir base] [run_dir reltol4]]
    lassign [dict get $R largest] cond key a b kind
    set kinds [lsort -unique [lmap m [dict get $R moved] { lindex $m 4 }]]
    list [char_counts $vout(reltol4)] [dict get $R decks shared] $kinds \
        [expr {$kind eq "time" && abs($b - $a) < 1e-14 && $b != $a}]
} -result {{12 0 12} 0 cap 1}

test diff-options-tnom {.option tnom=27: every deck misses the cache, and nothing moves: the model cards set their own tnom (30), which the option does not override} -body {
    set R [compare [run_dir base] [run_dir tnom]]
    set cards [regexp -all -line {^\+\s*tnom = 30\M} [read_text [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]]]
    list [char_counts $vout(tnom)] [dict get $R decks shared] [llength [dict get $R moved]] [dict exists $R largest] [expr {$cards > 100}]
} -result {{12 0 12} 0 0 0 1}

# --- 5. a deck at the wrong temperature ----------------------------------------------

set Rt [compare [run_dir t125] $planted_run]

test diff-temp-diff {decks at 25 C under a 125 C header: diff_run against a true 125 C run flags every arc, in each of its four tables} -body {
    list [lindex [dict get $Rt record] 0] [arcs_moved_in_every_table $Rt]
} -result [list {} [lsort [list [list $inv A Y] [list $iso A X] [list $iso SLEEP_B X]]]]

test diff-temp-header {the planted library's header says 125 C} -body {
    regexp {temperature : 125(\.0*)?;} [read_text [lindex [glob [file join $planted_run *.lib]] 0]]
} -result 1

# The verifier's entries check on both 125 C runs, from the files alone.
proc entry_fails {run} {
    lassign [lithe_verify::verify::setup $run] V infos
    set res [lithe_verify::rounds::run $V $infos {entries} "verify (entries)"]
    set r [dict get $res results [dict get [lindex $infos 0] path]]
    set out {}
    dict for {cell per} [dict get $r entries] {
        dict for {ai m} $per {
            set qs [lsort -unique [lmap f [dict get $m fails] { lindex $f 0 }]]
            lappend out [list $cell [dict get $m arc] [llength $qs] [dict get $m entries]]
        }
    }
    return $out
}

test diff-temp-verify {the verifier's direct runs at the header's temperature fail every arc of the planted library in all four tables, and no entry of the true one} -body {
    set p [entry_fails $planted_run]
    set t [entry_fails [run_dir t125]]
    list [lsort -unique [lmap x $p { lindex $x 2 }]] [llength $p] [lsort -unique [lmap x $t { lindex $x 2 }]] [llength $t]
} -result {4 3 0 3}

# --- 6. the tolerance's edges ------------------------------------------------------------

test diff-gate-pct {the percentage: 1.01% past 1% is moved, 0.99% is not, each side} -body {
    lmap b {1.0101 1.0099 0.9899 0.9901} { lithe_verify::gates::moved 1.0 $b 0.01 1e-6 }
} -result {1 0 1 0}

test diff-gate-floor {the floor rules where it is the larger: 1.01 ps past 1 ps is moved, 0.99 ps is not, each side} -body {
    lmap b {1.01e-12 0.99e-12 -1.01e-12 -0.99e-12} { lithe_verify::gates::moved 0.0 $b 0.01 1e-12 }
} -result {1 0 1 0}

test diff-gate-zero-sign {against A's value: a change from zero, and a change of sign} -body {
    list [lithe_verify::gates::moved 0.0 0.0 0 0] [lithe_verify::gates::change 0.0 1.0] [lithe_verify::gates::change 0.0 0.0] \
        [lithe_verify::gates::change -2.0 2.0] [lithe_verify::gates::moved -2.0 2.0 1.5 0] [lithe_verify::gates::moved -2.0 2.0 2.5 0]
} -result {0 {} 0.0 2.0 1 0}

# A run of thousands of entries: the committed sample library (every cell
# of the main job at 150 C) with the base run's record, made to list it.
proc sample_run {name {fn {}}} {
    set d [file join $::dir samples $name]
    file delete -force $d
    file mkdir $d
    set lib lithe_sky130_fd_sc_hd__tt_150C_1v80.lib
    set text [read_text [file join $::root tests cases $lib]]
    if {$fn ne {}} { set text [{*}$fn $text] }
    write_script $d $lib $text
    set M $::MB
    dict set M libraries [list $lib {corner tt vdd 1.8 temp 150}]
    dict set M cells {}
    dict set M decks {}
    write_script $d manifest.dict [lithe::record::text $M]
    return $d
}

# Where the first cell_rise table's values are in a text: {start end} of
# `values(...)`, the closing parenthesis included.
proc values_range {text} {
    regexp -indices {cell_rise\s*\(} $text at
    regexp -start [lindex $at 0] -indices {values\s*\(} $text vs
    set ve [string first ")" $text [lindex $vs 1]]
    return [list [lindex $vs 0] $ve]
}

# The first cell_rise table's entry [i,j] of a text, set to value (ns).
proc set_entry {i j value text} {
    lassign [values_range $text] vs ve
    set rows [regexp -all -inline {"[^"]*"} [string range $text $vs $ve]]
    set row [split [string trim [lindex $rows $i] {"}] ","]
    lset row $j [format %.10g $value]
    lset rows $i "\"[join [lmap x $row { string trim $x }] {, }]\""
    return "[string range $text 0 [expr {$vs - 1}]]values([join $rows ", \\\n"])[string range $text [expr {$ve + 1}] end]"
}

proc entry_of {text i j} {
    lassign [values_range $text] vs ve
    set rows [regexp -all -inline {"[^"]*"} [string range $text $vs $ve]]
    return [string trim [lindex [split [string trim [lindex $rows $i] {"}] ","] $j]]
}

set sample_text [read_text [file join $::root tests cases lithe_sky130_fd_sc_hd__tt_150C_1v80.lib]]
set a0 [entry_of $sample_text 2 3]
set S [sample_run self]

test diff-self {a run compared with itself: thousands of entries, none moved} -body {
    set R [compare $S $S 0 0]
    list [dict get $R compared] [llength [dict get $R moved]] [llength [dict get $R one_side]] [llength [dict get $R no_value]]
} -result {7760 0 0 0}

test diff-one-among-thousands {one entry planted 1% off among thousands: it alone is moved, named with both values} -body {
    set P [sample_run one [list set_entry 2 3 [expr {$a0 * 1.01}]]]
    set R [compare $S $P 0.005 1e-14]
    lassign [lindex [dict get $R moved] 0] cond key a b
    list [llength [dict get $R moved]] [lrange $key 5 7] [expr {abs($a * 1e9 - $a0) < 1e-9}] [expr {abs($b / $a - 1.01) < 1e-6}]
} -result {1 {cell_rise 2 3} 1 1}

# each just past and just inside, above and below, for the percentage (5%
# against a 0.01 ps floor) and for the floor (1 ps against a 0.1% share)
test diff-edges {a change just past the tolerance is flagged and one just inside is not, each side, for the percentage and for the floor} -body {
    set out {}
    foreach {tol floor f} [list 0.05 1e-14 {1.0502 1.0498 0.9498 0.9502} 0.001 1e-12 \
            [list [expr {1 + 1.01e-3 / $a0}] [expr {1 + 0.99e-3 / $a0}] [expr {1 - 1.01e-3 / $a0}] [expr {1 - 0.99e-3 / $a0}]]] {
        foreach x $f {
            set P [sample_run edge [list set_entry 2 3 [expr {$a0 * $x}]]]
            lappend out [llength [dict get [compare $S $P $tol $floor] moved]]
        }
    }
    set out
} -result {1 0 1 0 1 0 1 0}

test diff-defaults {at diff_run's defaults (the specification's: 0%, 0.01 ps): an entry 0.0101 ps off is moved, one 0.0099 ps off is not, each side} -body {
    set out [list [lithe::spec::get audit diff_run tolerance] $lithe_verify::gates::diff_tolerance \
        [lithe::spec::get audit diff_run floor] $lithe_verify::gates::diff_floor]
    foreach d {1.01e-14 0.99e-14 -1.01e-14 -0.99e-14} {
        set P [sample_run def [list set_entry 2 3 [expr {$a0 + $d * 1e9}]]]
        lappend out [llength [dict get [compare $S $P] moved]]
    }
    set out
} -result {0 0 1e-14 1e-14 1 0 1 0}

test diff-edges-floor-rules {the floor case is the floor's: at 1 ps the share (0.1% of A) is the smaller} -body {
    expr {0.001 * $a0 * 1e-9 < 1e-12}
} -result 1

# --- the worst point, in both orders ---------------------------------------------------

test diff-worst-orders {the worst of a table's moved entries is the largest relative change, not the largest absolute one, in either order} -body {
    set m1 [list c {x Y A combinational {} cell_rise 0 0} 1.0 1.1 time]
    set m2 [list c {x Y A combinational {} cell_rise 0 1} 10.0 10.5 time]
    list [lindex [lithe_verify::diff_report::worst [list $m1 $m2]] 1 7] [lindex [lithe_verify::diff_report::worst [list $m2 $m1]] 1 7] \
        [lithe_verify::diff_run::larger $m1 $m2] [lithe_verify::diff_run::larger $m2 $m1]
} -result {0 0 1 0}

test diff-worst-zero {a change from zero is larger than any relative one; between two equal relative changes the larger absolute one, in either order} -body {
    set z [list c {x Y A combinational {} cell_rise 0 0} 0.0 1e-3 time]
    set m [list c {x Y A combinational {} cell_rise 0 1} 1.0 3.0 time]
    set s1 [list c {x Y A combinational {} cell_rise 1 0} 1.0 1.5 time]
    set s2 [list c {x Y A combinational {} cell_rise 1 1} 2.0 3.0 time]
    list [lithe_verify::diff_run::larger $z $m] [lithe_verify::diff_run::larger $m $z] \
        [lindex [lithe_verify::diff_report::worst [list $s1 $s2]] 1 7] [lindex [lithe_verify::diff_report::worst [list $s2 $s1]] 1 7]
} -result {1 0 1 1}

# --- keys ------------------------------------------------------------------------------

test diff-when-function {when is keyed as a Boolean function: the same function written otherwise is one key, another function another} -body {
    set k [lithe_verify::diff_entries::when_key "A&!B"]
    list [expr {[lithe_verify::diff_entries::when_key "!B&A"] eq $k}] \
        [expr {[lithe_verify::diff_entries::when_key "(A&!B)|(A&!B&C)"] eq $k}] \
        [expr {[lithe_verify::diff_entries::when_key "A&B"] eq $k}] [lithe_verify::diff_entries::when_key ""]
} -result {1 1 0 {}}

test diff-when-rewritten {a library whose when is written otherwise (!A as !(A)) matches its arc, nothing on one side} -body {
    set P [sample_run when [list string map [list {when : "!SLEEP";} {when : "!(SLEEP)";}]]]
    set R [compare $S $P 0 0]
    list [expr {[string first {when : "!SLEEP";} $sample_text] >= 0}] [llength [dict get $R moved]] [llength [dict get $R one_side]]
} -result {1 0 0}

test diff-index {a table whose index_2 changed is reported as such, its points not compared or called moved} -body {
    regexp -indices {cell_rise\s*\(} $sample_text at
    regexp -start [lindex $at 0] -indices {index_2\s*\("[^"]*"} $sample_text i2
    set old [string range $sample_text {*}$i2]
    set new [regsub {0\.0005} $old 0.0006]
    # this table's alone: the arc's other tables keep the index
    set P [sample_run index [list apply {{a b new t} { string replace $t $a $b $new }} {*}$i2 $new]]
    set R [compare $S $P 0 0]
    list [expr {$old ne $new}] [llength [dict get $R index]] [llength [dict get $R moved]] [lindex [dict get $R index] 0 1 5]
} -result {1 1 0 cell_rise}

# Entries missing: one the other record declares (no value), one it does
# not (one side only); on the base run, whose record declares its tables.
test diff-one-side-no-value {a table its record declares gone from B's library: no value in B, 9 entries; a pin attribute gone: on A's side only} -body {
    set d [run_dir base_cut]
    file delete -force $d
    file copy [run_dir base] $d
    set lib [lindex [glob [file join $d *.lib]] 0]
    set t [read_text $lib]
    lassign [group_range $t cell_fall] s e
    set t "[string range $t 0 [expr {$s - 1}]][string range $t [expr {$e + 1}] end]"
    set t [regsub {\n\s*max_transition : [0-9.]+;} $t ""]
    write_script $d [file tail $lib] $t
    set R [compare [run_dir base] $d]
    list [llength [dict get $R no_value]] [lsort -unique [lmap x [dict get $R no_value] { list [lindex $x 0] [lindex $x 2 5] }]] \
        [lmap x [dict get $R one_side] { list [lindex $x 0] [lindex $x 2 5] }] [llength [dict get $R moved]]
} -result {9 {{b cell_fall}} {{a max_transition}} 0}

test diff-readme {the README's example is this run's: its moved tables, largest change and counts, line for line} -body {
    set readme [read_text [file join $::root README.md]]
    set at [string first "diff_run out/base out/rev -tolerance 1 -floor 1" $readme]
    set block [string range $readme $at [string first "```" $readme $at]]
    set want [lmap l [split $block \n] { expr {[regexp {^(  25 C |largest change|diff_run: \d+ entries)} $l] ? $l : [continue]} }]
    set got [lmap l [lithe_verify::diff_report::lines $Rrev] { expr {[regexp {^(  25 C |largest change|diff_run: \d+ entries)} $l] ? $l : [continue]} }]
    list [llength $want] [expr {$want eq $got}]
} -result {12 1}

test diff-tsv {the TSV holds every entry that differs, one row each, with both values and the change} -body {
    set R $Rrev
    set rows [lrange [split [string trim [lithe_verify::diff_report::tsv $R]] \n] 1 end]
    set first [split [lindex $rows 0] \t]
    list [expr {[llength $rows] == [llength [dict get $R moved]]}] [lindex $first 0] [llength $first]
} -result {1 moved 20}

test diff-report-order {the report prints the records' differences first, then the decks, the moved tables and the counts} -body {
    set L [lithe_verify::diff_report::lines $Rrev]
    set i_rec [lsearch -glob $L "run records:*"]
    set i_dk [lsearch -glob $L "decks:*"]
    set i_mv [lsearch -glob $L "moved beyond*"]
    set i_sum [lsearch -glob $L "diff_run: * entries compared*"]
    list [expr {0 < $i_rec && $i_rec < $i_dk && $i_dk < $i_mv && $i_mv < $i_sum}] [expr {$i_sum == [llength $L] - 1}]
} -result {1 1}

# --- 7. bad input ----------------------------------------------------------------------

proc diff_error {a b} {
    if {[catch {compare $a $b} msg]} { return $msg }
    return "no error"
}

test diff-bad-folder {a run folder that is not there: Error 6903 naming it} -body {
    diff_error [run_dir base] [run_dir nowhere]
} -match glob -result "Error 6903: diff_run: run folder *nowhere does not exist"

test diff-bad-format {a record of another format version: Error 6024 naming the file and both formats} -body {
    set d [run_dir base_v1]
    file delete -force $d
    file copy [run_dir base] $d
    set p [file join $d manifest.dict]
    write_script $d manifest.dict [string map {"format lithe-run-record-2" "format lithe-manifest-1"} [read_text $p]]
    diff_error [run_dir base] $d
} -match glob -result "Error 6024: diff_run: manifest *base_v1/manifest.dict is of format 'lithe-manifest-1', not lithe-run-record-2"

test diff-bad-library-missing {a record whose library is missing: Error 6904 naming the library and the folder} -body {
    set d [run_dir base_nolib]
    file delete -force $d
    file copy [run_dir base] $d
    file delete [lindex [glob [file join $d *.lib]] 0]
    diff_error [run_dir base] $d
} -match glob -result "Error 6904: diff_run: the run record of *base_nolib lists lithe_sky130_fd_sc_hd__tt_025C_1v80.lib, which is not in *base_nolib"

test diff-bad-library-cut {a library cut in the middle: the Liberty reader's Error 5007 naming the file, never "no diffs"} -body {
    set d [run_dir base_cut2]
    file delete -force $d
    file copy [run_dir base] $d
    set lib [lindex [glob [file join $d *.lib]] 0]
    set t [read_text $lib]
    write_script $d [file tail $lib] [string range $t 0 [expr {[string length $t] / 2}]]
    diff_error [run_dir base] $d
} -match glob -result "Error 5007: Liberty *base_cut2/lithe_sky130_fd_sc_hd__tt_025C_1v80.lib: unexpected end of file*"

test diff-bad-record-cut {a record cut in the middle of a line: Error 6022 naming the file and the line} -body {
    set d [run_dir base_rcut]
    file delete -force $d
    file copy [run_dir base] $d
    set t [read_text [file join $d manifest.dict]]
    write_script $d manifest.dict [string range $t 0 [expr {[string length $t] - 200}]]
    diff_error [run_dir base] $d
} -match glob -result "Error 6022: diff_run: manifest *base_rcut/manifest.dict line 11: 'decks *' is not a key and a value"

test diff-bad-condition {a library whose header names another temperature than its record: Error 6905 naming the library and both} -body {
    set d [run_dir base_temp]
    file delete -force $d
    file copy [run_dir base] $d
    set p [file join $d manifest.dict]
    write_script $d manifest.dict [string map {"temp 25\}" "temp 30\}"} [read_text $p]]
    # paired with itself: the conditions agree, the header does not
    diff_error $d $d
} -match glob -result "Error 6905: diff_run: library *base_temp/lithe_sky130_fd_sc_hd__tt_025C_1v80.lib: its operating condition gives temp '25*', its run record 30"

test diff-bad-two-libraries {a record listing two libraries at one condition: Error 6907 naming both, never a silent choice} -body {
    set d [run_dir base_two]
    file delete -force $d
    file copy [run_dir base] $d
    set lib [lindex [glob [file join $d *.lib]] 0]
    file copy $lib [file join $d copy.lib]
    set M [lithe::record::read $d test]
    dict set M libraries [list [file tail $lib] {corner tt vdd 1.8 temp 25} copy.lib {corner tt vdd 1.8 temp 25}]
    write_script $d manifest.dict [lithe::record::text $M]
    diff_error [run_dir base] $d
} -match glob -result "Error 6907: diff_run: the run record of *base_two lists lithe_sky130_fd_sc_hd__tt_025C_1v80.lib and copy.lib at one condition (tt 1.8 25): which to compare is not known"

test diff-libraries-one-side {a run at 25 and 125 C against one at 25 C: the 125 C library named on one side only and counted, the 25 C one compared} -body {
    set d [run_dir base_plus]
    file delete -force $d
    file copy [run_dir base] $d
    set M [lithe::record::read $d test]
    set t125 [lindex [glob [file join [run_dir t125] *.lib]] 0]
    file copy $t125 $d
    dict set M libraries [concat [dict get $M libraries] [list [file tail $t125] {corner tt vdd 1.8 temp 125}]]
    write_script $d manifest.dict [lithe::record::text $M]
    set R [compare [run_dir base] $d]
    list [lmap o [dict get $R only_libs] { list [lindex $o 0] [dict get [lindex $o 2] temp] }] [llength [dict get $R pairs]] [llength [dict get $R moved]] \
        [string match "*, 1 library on one side only: 0 moved*" [lithe_verify::diff_report::summary $R]]
} -result {{{b 125}} 1 0 1}

test diff-bad-duplicate {two tables under one key (a timing group given twice): Error 6901 naming the library, the cell and the table} -body {
    set d [run_dir base_dup]
    file delete -force $d
    file copy [run_dir base] $d
    set lib [lindex [glob [file join $d *.lib]] 0]
    set t [read_text $lib]
    lassign [group_range $t timing] s e
    set g [string range $t $s $e]
    write_script $d [file tail $lib] "[string range $t 0 $e]\n$g[string range $t [expr {$e + 1}] end]"
    diff_error [run_dir base] $d
} -match glob -result "Error 6901: diff_run: library *base_dup/*.lib: cell * holds two * tables of *: one key, two values"

test diff-bad-number {a value that is not a number: Error 6902 naming the library, the cell and the table} -body {
    set d [run_dir base_nan]
    file delete -force $d
    file copy [run_dir base] $d
    set lib [lindex [glob [file join $d *.lib]] 0]
    set t [read_text $lib]
    lassign [values_range $t] vs
    regexp -start $vs -indices {[0-9][0-9.e-]*} $t num
    set t "[string range $t 0 [expr {[lindex $num 0] - 1}]]x.x[string range $t [expr {[lindex $num 1] + 1}] end]"
    write_script $d [file tail $lib] $t
    diff_error [run_dir base] $d
} -match glob -result "Error 6902: diff_run: library *base_nan/*.lib: cell * cell_rise: 'x.x' is not a number"

test diff-bad-args {diff_run's arguments: a tolerance that is no number (1961), one run only (1003)} -body {
    write_script $dir d_bad1.tcl "diff_run out/base out/rerun -tolerance x\n"
    write_script $dir d_bad2.tcl "diff_run out/base\n"
    list [lindex [run_lithe $dir [file join $dir d_bad1.tcl]] 1] [lindex [run_lithe $dir [file join $dir d_bad2.tcl]] 1]
} -match glob -result {*d_bad1.tcl:1: Error 1961: diff_run -tolerance 'x': give a number >= 0 (percent)* *d_bad2.tcl:1: Error 1003: diff_run takes 2 positional argument(s), got 1*}

test diff-help {diff_run -help: its usage and defaults, and nothing compared} -body {
    write_script $dir d_help.tcl "diff_run -help\n"
    lassign [run_lithe $dir [file join $dir d_help.tcl]] rc o
    list $rc [string match "usage: diff_run run_a run_b \\\[-tolerance pct\\\] \\\[-floor ps\\\] \\\[-out file\\\] \\\[-help\\\]*" $o] \
        [regexp {default 0% and 0.01 ps} $o] [regexp {entries compared} $o]
} -result {0 1 1 0}

file delete -force $planted_tool
cleanupTests
