# .ci/run and tests/all.tcl themselves, on throwaway copies of the working
# tree's .ci/, tests/all.tcl, tests/testlib.tcl, tests/unmet.tsv, lib/ and
# bin/, whose tests/ holds only small test files written here (no ngspice).
# Each copy is run as CI runs it: `bash .ci/run`, without LITHE_WORK (so the
# inner all.tcl makes its own /tmp work folder) and with an empty HOME.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

set cidir [test_dir ci]

# The inner test files.  Each test asserts a real value.
set inner(green.test) {package require tcltest 2.5
namespace import ::tcltest::*
test green-1 {arithmetic} -body {
    expr {2 + 2}
} -result 4
test green-2 {all.tcl exports its /tmp work folder and a TMPDIR inside it} -body {
    list [string match /tmp/lithe-test-* $::env(LITHE_WORK)] \
        [expr {$::env(TMPDIR) eq [file join $::env(LITHE_WORK) tmp]}] \
        [file isdirectory $::env(TMPDIR)]
} -result {1 1 1}
cleanupTests
}
set inner(planted.test) {package require tcltest 2.5
namespace import ::tcltest::*
test planted-1 {a planted wrong result} -body {
    expr {2 + 2}
} -result 5
cleanupTests
}
set inner(broken.test) {package require tcltest 2.5
namespace import ::tcltest::*
error boom
test broken-1 {never reached} -body {
    expr {2 + 2}
} -result 4
cleanupTests
}
# The body of its one test lacks its close-brace.
set inner(unbalanced.test) [string map [list "\n} -result 4" "\n -result 4"] {package require tcltest 2.5
namespace import ::tcltest::*
test unbalanced-1 {a missing close-brace} -body {
    expr {2 + 2}
} -result 4
cleanupTests
}]
set inner(skipped.test) {package require tcltest 2.5
namespace import ::tcltest::*
test skipped-1 {a constraint that does not hold} -constraints lithe_no_such_constraint -body {
    expr {2 + 2}
} -result 4
cleanupTests
}

# A fresh copy named name whose tests/ holds the given inner files.
proc make_copy {name files} {
    set d [file join $::cidir $name]
    file delete -force $d
    file mkdir [file join $d tests]
    foreach p {.ci lib bin} {
        file copy [file join $::root $p] [file join $d $p]
    }
    # the reference deck's stand-in: a fraction of a second, no kit
    file copy -force [file join $::root tests cases ci_cost_small.sp] [file join $d .ci cost.sp]
    foreach f {all.tcl testlib.tcl unmet.tsv} {
        file copy [file join $::root tests $f] [file join $d tests $f]
    }
    foreach f $files {
        write_script [file join $d tests] $f $::inner($f)
    }
    return $d
}

proc tmp_entries {} {
    set names {}
    foreach n [glob -nocomplain -tails -directory /tmp * .*] {
        if {$n ni {. ..}} { lappend names $n }
    }
    return [lsort -unique $names]
}

proc last_line {text} {
    lindex [split [string trimright $text \n] \n] end
}

proc all_line {text} {
    set l {}
    foreach x [split $text \n] {
        if {[string match "all.tcl:\tTotal\t*" $x]} { set l $x }
    }
    return $l
}

# Run cmd in copy dir with no LITHE_WORK or TMPDIR and an empty HOME.
# Returns a dict: rc, out, last, new (entries of /tmp that appeared),
# work (the work folder all.tcl named), kept (it was still there).  A failed
# run keeps its /tmp folders for inspection: they are removed here.
proc run_in {dir tag cmd} {
    set home [file join $::cidir home-$tag]
    file delete -force $home
    file mkdir $home
    set log [file join $::cidir $tag.log]
    set before [tmp_entries]
    in_dir $dir {
        set rc [catch {
            exec env -u LITHE_WORK -u TMPDIR HOME=$home {*}$cmd < /dev/null >& $log
        } msg opts]
    }
    set after [tmp_entries]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error "$cmd: $msg" }
        set rc [lindex $ec 2]
    }
    set out [read_text $log]
    set work {}
    set tmpdir {}
    regexp -line {^LITHE_WORK=(.*)$} $out -> work
    regexp -line {^TMPDIR=(.*)$} $out -> tmpdir
    set kept [expr {$work ne "" && [file exists $work]}]
    foreach d [list $work $tmpdir] {
        if {[string match /tmp/lithe-test-* $d] || [string match /tmp/lithe-tmp-* $d]} {
            file delete -force $d
        }
    }
    set new {}
    foreach n $after {
        if {$n ni $before} { lappend new $n }
    }
    return [dict create rc $rc out $out last [last_line $out] new $new work $work kept $kept]
}

# Each scenario is run once; the tests read its results.
proc ci_run {tag files {cmd {bash .ci/run}}} {
    global runs
    if {![info exists runs($tag)]} {
        set runs($tag) [run_in [make_copy $tag $files] $tag $cmd]
    }
    return $runs($tag)
}

test ci-1 {all green, 2 tests in 1 file: .ci/run exits 0 and ends "2 passed, 0 failed"} -body {
    set r [ci_run green {green.test}]
    list [dict get $r rc] [dict get $r last]
} -result {0 {2 passed, 0 failed}}

test ci-2 {a planted wrong result: .ci/run exits non-zero and counts it} -body {
    set r [ci_run planted {green.test planted.test}]
    list [expr {[dict get $r rc] != 0}] [dict get $r last]
} -result {1 {2 passed, 1 failed}}

test ci-3 {a file with an error at top level: one failed test, named as not loaded} -body {
    set r [ci_run broken {green.test broken.test}]
    list [expr {[dict get $r rc] != 0}] [dict get $r last] \
        [regexp -line {^broken\.test: did not load/finish: } [dict get $r out]]
} -result {1 {2 passed, 1 failed} 1}

test ci-4 {a file with an unbalanced brace: one failed test, named as not loaded} -body {
    set r [ci_run unbalanced {green.test unbalanced.test}]
    list [expr {[dict get $r rc] != 0}] [dict get $r last] \
        [regexp -line {^unbalanced\.test: did not load/finish: } [dict get $r out]]
} -result {1 {2 passed, 1 failed} 1}

test ci-5 {a skipped test: .ci/run exits non-zero and counts it failed} -body {
    set r [ci_run skipped {green.test skipped.test}]
    list [expr {[dict get $r rc] != 0}] [dict get $r last]
} -result {1 {2 passed, 1 failed}}

test ci-6 {tclsh tests/all.tcl with a failing test exits non-zero, with tcltest's counts} -body {
    set r [ci_run direct {green.test planted.test} {tclsh tests/all.tcl}]
    list [expr {[dict get $r rc] != 0}] [all_line [dict get $r out]]
} -result [list 1 "all.tcl:\tTotal\t3\tPassed\t2\tSkipped\t0\tFailed\t1"]

test ci-7 {the green run leaves no new entry in /tmp} -body {
    dict get [ci_run green {green.test}] new
} -result {}

test ci-8 {the green run's own /tmp/lithe-test-* work folder is gone} -body {
    set r [ci_run green {green.test}]
    list [string match /tmp/lithe-test-* [dict get $r work]] [dict get $r kept]
} -result {1 0}

test ci-9 {a failed run keeps its work folder and names it} -body {
    set r [ci_run planted {green.test planted.test}]
    list [dict get $r kept] \
        [regexp -line "^Work folder kept: [dict get $r work]\$" [dict get $r out]]
} -result {1 1}

test ci-10 {all.tcl -match runs the matching tests only, and the rest are not counted skipped} -body {
    set r [ci_run match {green.test planted.test} {tclsh tests/all.tcl -match green-1}]
    list [dict get $r rc] [all_line [dict get $r out]]
} -result [list 0 "all.tcl:\tTotal\t1\tPassed\t1\tSkipped\t0\tFailed\t0"]

test ci-11 {all.tcl FILE selects a test file} -body {
    set r [ci_run select {green.test planted.test} {tclsh tests/all.tcl green.test}]
    list [dict get $r rc] [all_line [dict get $r out]]
} -result [list 0 "all.tcl:\tTotal\t2\tPassed\t2\tSkipped\t0\tFailed\t0"]

test ci-12 {.ci/run with no all.tcl counts line says 0 passed, 1 failed and exits non-zero} -body {
    set d [make_copy nocounts {green.test}]
    write_script [file join $d tests] all.tcl "exit 0\n"
    set r [run_in $d nocounts {bash .ci/run}]
    list [expr {[dict get $r rc] != 0}] [dict get $r last]
} -result {1 {0 passed, 1 failed}}

proc second_last {text} {
    lindex [split [string trimright $text \n] \n] end-1
}

# The rows of an unmet list, counted here: lines neither blank nor comments.
proc unmet_rows {path} {
    llength [lsearch -all -inline -not -regexp [split [read_text $path] \n] {^\s*(#|$)}]
}

test ci-13 {.ci/run prints every row of tests/unmet.tsv and, above its last line, "unmet: N rows"} -body {
    set r [ci_run green {green.test}]
    set n [unmet_rows [file join $::root tests unmet.tsv]]
    set printed 1
    foreach line [split [read_text [file join $::root tests unmet.tsv]] \n] {
        if {$line ne "" && [string first $line [dict get $r out]] < 0} { set printed 0 }
    }
    list [expr {$n > 0}] [second_last [dict get $r out]] $printed [dict get $r last]
} -result [list 1 "unmet: [unmet_rows [file join $::root tests unmet.tsv]] rows" 1 {2 passed, 0 failed}]

test ci-14 {a list of two rows and a comment: "unmet: 2 rows"} -body {
    set d [make_copy unmet2 {green.test}]
    write_script [file join $d tests] unmet.tsv "# figure\tbound\tmeasured\twhy\nrow one\t1%\t2%\twhy\n\nrow two\t1%\t3%\twhy\n"
    set r [run_in $d unmet2 {bash .ci/run}]
    list [second_last [dict get $r out]] [dict get $r last]
} -result {{unmet: 2 rows} {2 passed, 0 failed}}

# The cost line, third from last: the wall time in seconds and minutes, the
# cores, the reference deck's time and the wall time over it, each figure
# the others' to its printed precision; each test file's own time above.
proc cost_fields {out} {
    set lines [split [string trimright $out \n] \n]
    set l [lindex $lines end-2]
    if {![regexp {^cost: (\d+) s wall \(([0-9.]+) min\) on (\d+) cores; the reference deck \(\.ci/cost\.sp\) ([0-9.]+) s; wall / deck (\d+)$} $l -> w m n r x]} {
        return [list unparsed $l]
    }
    list $w $m $n $r $x
}
test ci-15 {the green run's cost line: wall time, minutes, the cores it had, the reference deck's time and their ratio, consistent; the test file's own time above it} -body {
    set r [ci_run green {green.test}]
    lassign [cost_fields [dict get $r out]] w m n r_s x
    list [expr {$w > 0 && abs($m - $w / 60.0) <= 0.051}] [expr {$n == [exec nproc]}] \
        [expr {$r_s > 0 && abs($x - $w / $r_s) <= 0.5 + (0.5 + 0.005 * $w / $r_s) / $r_s}] \
        [regexp -line {^all\.tcl: green\.test took \d+ s$} [dict get $r out]]
} -result {1 1 1 1}

test ci-16 {a reference deck that measures no period: .ci/run says so and exits non-zero, "0 passed, 1 failed", no test run} -body {
    set d [make_copy costless {green.test}]
    set f [file join $d .ci cost.sp]
    set text [read_text $f]
    regsub -line {^meas tran period .*$} $text {} text
    write_script [file join $d .ci] cost.sp $text
    set r [run_in $d costless {bash .ci/run}]
    list [expr {[dict get $r rc] != 0}] [dict get $r last] \
        [regexp {the reference deck \.ci/cost\.sp failed \(ngspice exit 0, no period measured\)} [dict get $r out]] \
        [regexp -line {^== tests$} [dict get $r out]]
} -result {1 {0 passed, 1 failed} 1 0}

cleanupTests
