# The cache: keyed by each deck's text and the content of every file it
# includes, so an unchanged rerun replays everything and a change of corner,
# model file or simulator option replays nothing.  A killed run resumes.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

set dir [test_dir cache]
set work [file join $dir work]
set cell sky130_fd_sc_hd__lpflow_clkinvkapwr_4
# A 2x2 grid at one temperature: two decks per run.
proc small_script {name kit_line {extra ""}} {
    global dir cell
    write_script $dir $name [subst {$kit_line
define_cell $cell -netlist plain
define_arc $cell -related_pin A -pin Y -timing_sense negative_unate
set_grid $cell -index_1 {0.05 0.2} -index_2 {0.005 0.05}
set_temperature_sweep {25}
$extra
characterize
write_liberty -dir out/$name
}]
}

# A model library that is the kit's tt section plus one more parameter: a
# new model revision, made at run time outside the repository.
set revised [file join $dir revised.lib.spice]
set f [open $revised w]
puts $f "* test model revision: the kit's tt models and one more parameter"
puts $f ".lib tt"
puts $f ".lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt"
puts $f ".param lithe_test_revision=2"
puts $f ".endl tt"
close $f

set base [small_script base.tcl {set_kit sky130A -corner tt -vdd 1.80}]
lassign [run_lithe $dir $base $work] rc0 out0
lassign [run_lithe $dir $base $work] rc1 out1

test cache-1 {first run simulates every deck: two delay rows and one pin capacitance deck} -body {
    list $rc0 [char_counts $out0]
} -result {0 {3 0 3}}

test cache-2 {an unchanged rerun is all from the cache, zero ngspice runs, same Liberty} -body {
    list $rc1 [char_counts $out1]
} -result {0 {3 3 0}}

test cache-3 {another corner misses} -body {
    lassign [run_lithe $dir [small_script ss.tcl {set_kit sky130A -corner ss -vdd 1.80}] $work] rc out
    list $rc [char_counts $out]
} -result {0 {3 0 3}}

test cache-4 {another model file (a new revision) misses} -body {
    lassign [run_lithe $dir [small_script rev.tcl "set_kit sky130A -corner tt -vdd 1.80 -models $revised"] $work] rc out
    list $rc [char_counts $out]
} -result {0 {3 0 3}}

test cache-5 {another simulator option misses} -body {
    lassign [run_lithe $dir [small_script opt.tcl {set_kit sky130A -corner tt -vdd 1.80} {set_sim_option reltol 1e-4}] $work] rc out
    list $rc [char_counts $out]
} -result {0 {3 0 3}}

test cache-6 {a revision changed only in a comment still misses: the include records every source file's hash} -body {
    set f [open $revised a]
    puts $f "* a comment"
    close $f
    lassign [run_lithe $dir [small_script rev2.tcl "set_kit sky130A -corner tt -vdd 1.80 -models $revised"] $work] rc out
    list $rc [char_counts $out]
} -result {0 {3 0 3}}

# A killed run keeps every finished deck: kill after the cache holds two
# results (by count), rerun, and only the rest is simulated.
test cache-7 {a killed run resumes from the decks it finished} -body {
    set kwork [file join $dir killwork]
    set s [write_script $dir kill.tcl [subst {set_kit sky130A -corner tt -vdd 1.80
define_cell $cell -netlist plain
define_arc $cell -related_pin A -pin Y -timing_sense negative_unate
set_grid $cell -from_kit
set_temperature_sweep {60}
characterize
}]]
    set pid [in_dir $dir {
        exec env LITHE_WORK=$kwork LITHE_JOBS=1 setsid tclsh [file join $::root bin lithe] $s > [file join $dir kill.out] 2>@1 &
    }]
    set done 0
    for {set i 0} {$i < 100000 && $done < 2} {incr i} {
        set done [llength [glob -nocomplain -directory [file join $kwork cache] */*.out]]
        after 50
    }
    # kill the whole process group (tclsh and its ngspice)
    catch {exec kill -TERM -$pid}
    after 200
    set cached [llength [glob -nocomplain -directory [file join $kwork cache] */*.out]]
    lassign [run_lithe $dir $s $kwork] rc out
    lassign [char_counts $out] decks hits runs
    list $rc $decks [expr {$cached >= 2 && $cached < 8}] [expr {$hits == $cached}] [expr {$runs == 8 - $cached}]
} -result {0 8 1 1 1}

# --- Entries that prove themselves -----------------------------------------
# A clean run in a work folder of its own (two decks), then each kind of
# damage to the entry of one deck: the next run names the entry and its
# deck (error 4104), moves it aside (kept), reruns that deck alone and writes
# the same Liberty; the run after that is clean.
set iwork [file join $dir intwork]
set ibase [small_script integ.tcl {set_kit sky130A -corner tt -vdd 1.80}]
lassign [run_lithe $dir $ibase $iwork] irc iout
set ilib [file join $dir out integ.tcl lithe_sky130_fd_sc_hd__tt_025C_1v80.lib]
set iref [read_text $ilib]

# The cache entry (path) of the deck whose id ends in row$n.
proc entry_of {work n} {
    foreach p [glob -nocomplain -directory [file join $work cache] ??/*.out] {
        set d [read_text $p]
        if {[string match */row$n [dict get $d deck]]} { return $p }
    }
    return ""
}
proc write_raw {path text} {
    set f [open $path w]
    fconfigure $f -translation binary
    puts -nonewline $f $text
    close $f
}
proc sha {text} { return [lindex [exec sha256sum << $text] 0] }

test cache-8 {a run shows one progress line per batch on stderr, and every entry records key, deck, measures and hash} -body {
    set e [read_text [entry_of $iwork 0]]
    list $irc [regexp {lithe: characterize: 3/3 decks done \(0 from cache, 0 failed\), [0-9.]+ s} $iout] \
        [lsort [dict keys $e]] [llength [dict get $e measures]] \
        [expr {[sha [dict get $e output]] eq [dict get $e sha256]}] \
        [expr {[file rootname [file tail [entry_of $iwork 0]]] eq [dict get $e key]}]
} -result {0 1 {deck format key measures output sha256} 8 1 1}

set good [read_text [entry_of $iwork 0]]
set other [read_text [entry_of $iwork 1]]
set gd [dict create {*}$good]
# name -> {damaged entry text, the reason the run must give}
set damage [dict create \
    one_digit [list [string map {e-11 e-12} $good] {its content does not match its recorded sha256}] \
    last_value_cut [list [dict replace $gd output [string range [dict get $gd output] 0 end-40]] {its content does not match its recorded sha256}] \
    truncated [list [string range $good 0 [expr {[string length $good] / 2}]] {not a LITHE cache entry}] \
    random_bytes [list [binary format c* [lmap i [lrange [lsearch -all [lrepeat 300 x] x] 0 299] {expr {($i * 73 + 41) % 256 - 128}}]] {not a LITHE cache entry}] \
    non_numeric [list [dict replace $gd output [regsub {(cr_0_0\s+=\s+)\S+} [dict get $gd output] {\1nan(x)}] \
        sha256 [sha [regsub {(cr_0_0\s+=\s+)\S+} [dict get $gd output] {\1nan(x)}]]] {measure cr_0_0 is not a number}] \
    missing_measure [list [dict replace $gd output [regsub -line {^cr_0_0 .*$} [dict get $gd output] {}] \
        sha256 [sha [regsub -line {^cr_0_0 .*$} [dict get $gd output] {}]]] {measure cr_0_0 is missing}] \
    other_key [list $other {it belongs to key}] \
    old_format [list [dict get $gd output] {not a LITHE cache entry}]]

dict for {name dw} $damage {
    lassign $dw text why
    test cache-9-$name "a cache entry with $name is named with its deck, moved aside, rerun; same Liberty" -body {
        set p [entry_of $iwork 0]
        if {$p eq ""} { set p [file join $iwork cache [string range [dict get $gd key] 0 1] [dict get $gd key].out] }
        write_raw $p $text
        set before [llength [glob -nocomplain -directory [file join $iwork cache quarantine] *]]
        lassign [run_lithe $dir $ibase $iwork] rc out
        set after [llength [glob -nocomplain -directory [file join $iwork cache quarantine] *]]
        lassign [run_lithe $dir $ibase $iwork] rc2 out2
        list $rc [regexp -all {Error 4104} $out] \
            [string match "*Error 4104: cache entry */[dict get $gd key].out (deck */row0): $why*moved aside to */quarantine/[dict get $gd key].*.out, the deck reruns*" $out] \
            [char_counts $out] [expr {$after - $before}] [expr {[read_text $ilib] eq $iref}] \
            $rc2 [regexp {Error 4104} $out2] [char_counts $out2]
    } -result {0 1 1 {3 2 1} 1 1 0 0 {3 3 0}}
}

# A simulator that exits 0 and prints garbage (but gives the real version,
# so its decks have the real keys): nothing is cached, the run fails naming
# a measure, and the real simulator then runs with no manual deletion.
proc fake_ngspice {name body} {
    global dir
    set bin [file join $dir $name]
    file mkdir $bin
    set real [auto_execok ngspice]
    write_raw [file join $bin ngspice] "#!/bin/sh\nif \[ \"\$1\" = \"-v\" \]; then exec $real -v; fi\n$body\n"
    file attributes [file join $bin ngspice] -permissions 0755
    return $bin
}
proc run_with_path {bin script work} {
    global dir
    in_dir $dir {
        set rc [catch {exec env PATH=$bin:$::env(PATH) LITHE_WORK=$work tclsh [file join $::root bin lithe] $script 2>@1} out]
    }
    return [list $rc $out]
}

test cache-10 {a fake ngspice that exits 0 with garbage: nothing cached, error 4201; the real one then recovers} -body {
    set work [file join $dir fakework]
    set bin [fake_ngspice fake1 {echo "Segmentation garbage %%% 42"; exit 0}]
    lassign [run_with_path $bin $ibase $work] rc out
    set cached [llength [glob -nocomplain -directory [file join $work cache] ??/*.out]]
    lassign [run_lithe $dir $ibase $work] rc2 out2
    list $rc [regexp {Error 4201: measure \S+ failed} $out] $cached $rc2 [char_counts $out2] [expr {[read_text $ilib] eq $iref}]
} -result {1 1 0 0 {3 0 3} 1}

test cache-11 {an output lacking one declared measure is never cached; the deck that had all is} -body {
    set work [file join $dir fakework2]
    set bin [fake_ngspice fake2 "[auto_execok ngspice] \"\$@\" | grep -v 'cr_0_1 '"]
    lassign [run_with_path $bin $ibase $work] rc out
    set cached [lmap p [glob -nocomplain -directory [file join $work cache] ??/*.out] { dict get [read_text $p] deck }]
    lassign [run_lithe $dir $ibase $work] rc2 out2
    list $rc [regexp {Error 4201: measure cr_0_1 failed} $out] [llength $cached] \
        [llength [lsearch -all $cached */row0]] [llength [lsearch -all $cached */row1]] $rc2 [char_counts $out2]
} -result {1 1 2 0 1 0 {3 2 1}}

# Keys and entry checks are hashed in batches, one sha256sum process for
# many texts: the same hashes as one at a time, in order.
test cache-12 {batch hashing gives each text the hash it has alone: empty, one line, non-ASCII, large, repeated} -body {
    set texts [list "" "tran 1p 2n\n" "µ (SLEEP_B) ≥ 1.8 V" [string repeat "abc\n" 20000] "tran 1p 2n\n" "x"]
    set batch [lithe::hash::texts $texts [file join $dir hashbatch]]
    list [llength $batch] [expr {$batch eq [lmap t $texts { lithe::hash::text $t }]}] \
        [llength [lsort -unique $batch]] [file exists [file join $dir hashbatch]]
} -result {6 1 5 0}

test cache-13 {a deck's key is the same from the batch as alone, and changes with an included file's content} -body {
    set inc [file join $dir keyinc.spice]
    write_script $dir keyinc.spice "* one\n"
    set deck ".include \"$inc\"\ntran 1p 1n\n"
    set k1 [lindex [lithe::cache::keys [list $deck] salt] 0]
    set k1s [lithe::cache::key $deck salt]
    after 1100
    write_script $dir keyinc.spice "* two\n"
    set k2 [lindex [lithe::cache::keys [list $deck $deck] salt] 1]
    list [expr {$k1 eq $k1s}] [expr {$k1 ne $k2}] [expr {$k2 eq [lithe::cache::key $deck salt]}]
} -result {1 1 1}

# Two jobs at once in one work folder: each runs its own decks in folders
# of its own, and each writes what it writes alone.
test cache-14 {two jobs started together in one work folder: neither fails, each library is byte-identical to the same job run alone} -body {
    set w2 [file join $dir conc_work]
    set a [small_script conc_a.tcl {set_kit sky130A -corner tt -vdd 1.80} {set_sim_option reltol 1e-4}]
    set b [small_script conc_b.tcl {set_kit sky130A -corner tt -vdd 1.80} {set_sim_option reltol 2e-4}]
    # the two share this file's ngspice processes (tests/all.tcl gives it two)
    set cmd [list env LITHE_WORK=$w2 LITHE_JOBS=[expr {max(1, [lithe::runner::jobs] / 2)}] tclsh [file join $::root bin lithe]]
    in_dir $dir {
        set pa [open "|$cmd $a 2>@1" r]
        set pb [open "|$cmd $b 2>@1" r]
        set oa [read $pa]; set ra [catch {close $pa}]
        set ob [read $pb]; set rb [catch {close $pb}]
    }
    set la [read_text [file join $dir out conc_a.tcl lithe_sky130_fd_sc_hd__tt_025C_1v80.lib]]
    set lb [read_text [file join $dir out conc_b.tcl lithe_sky130_fd_sc_hd__tt_025C_1v80.lib]]
    # the same jobs alone, each in a fresh work folder
    lassign [run_lithe $dir $a [file join $dir alone_a]] - -
    set la1 [read_text [file join $dir out conc_a.tcl lithe_sky130_fd_sc_hd__tt_025C_1v80.lib]]
    lassign [run_lithe $dir $b [file join $dir alone_b]] - -
    set lb1 [read_text [file join $dir out conc_b.tcl lithe_sky130_fd_sc_hd__tt_025C_1v80.lib]]
    list $ra $rb [expr {$la eq $la1}] [expr {$lb eq $lb1}] [expr {$la ne $lb}] \
        [llength [glob -nocomplain -directory [file join $w2 run ngspice] *]]
} -result {0 0 1 1 1 0}

# A model library as a kit ships it: sections opened by `.lib NAME`, a
# section of another library by `.lib PATH NAME`, and a file included by a
# path relative to the library's own folder.
test cache-15 {a deck that loads a model library by sections and relative includes has a key, which follows the relatively included file} -body {
    package require lithe::cache
    set d [file join $dir modlib]
    file mkdir [file join $d sub]
    set inner [file join $d sub params.spice]
    set fh [open $inner w]; puts $fh ".param p1=1"; close $fh
    set fh [open [file join $d sub other.lib.spice] w]; puts $fh ".lib ff\n.param p2=2\n.endl ff"; close $fh
    set lib [file join $d models.lib.spice]
    set fh [open $lib w]
    puts $fh ".lib tt\n.include \"sub/params.spice\"\n.lib sub/other.lib.spice ff\n.endl tt"
    close $fh
    set deck "* deck\n.lib \"$lib\" tt\n.end\n"
    set k1 [lithe::cache::key $deck salt]
    after 1100
    set fh [open $inner w]; puts $fh ".param p1=2"; close $fh
    set k2 [lithe::cache::key $deck salt]
    list [string length $k1] [expr {$k1 ne $k2}]
} -result {64 1}

cleanupTests
