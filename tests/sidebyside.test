# tests/all.tcl's files side by side, on copies of tests/all.tcl whose
# tests/ holds only small test files written here (no simulator): each
# file's output shown whole and in the files' order, followed by its time;
# the counts line, the failures and the exit as they are when the files
# run one after another; the file that reads the CI sample's run started
# only once ci_sample.test has ended; the LITHE_JOBS given to the files
# running at once never more than the cores all.tcl has, the CI sample's
# share most of them, the files that run no simulator beside it.  Each
# file writes when it starts and ends, and its LITHE_JOBS, into a timeline
# in the work folder given to the copy.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

set sdir [test_dir sidebyside]

# A small test file: marks its start and end, prints lines of its own
# around a pause of ms milliseconds, then its tests (body: tcltest code).
proc inner {name ms body} {
    return [string map [list @NAME@ $name @MS@ $ms @BODY@ $body] {package require tcltest 2.5
namespace import ::tcltest::*
proc mark {what} {
    set f [open [file join $::env(LITHE_WORK) timeline.txt] a]
    puts $f [list @NAME@ $what [clock milliseconds] $::env(LITHE_JOBS)]
    close $f
}
mark start
puts "@NAME@: first line"
after @MS@
puts "@NAME@: second line"
@BODY@
mark end
cleanupTests
}]
}
set pass {test t-1 {arithmetic} -body { expr {2 + 2} } -result 4}
# the CI sample and the files that wait for it; a file that runs no
# simulator (interp.test), others that do, a planted failure, a skipped
# test, a file that exits non-zero after its summary and one that runs no
# test
set files [dict create \
    ci_sample.test [inner ci_sample.test 3000 $pass] \
    signoff_latch.test [inner signoff_latch.test 200 $pass] \
    monitor.test [inner monitor.test 200 $pass] \
    interp.test [inner interp.test 400 $pass] \
    aaa.test [inner aaa.test 300 "$pass\ntest t-2 {more} -body { expr {3 * 3} } -result 9"] \
    planted.test [inner planted.test 100 {test p-1 {a planted wrong result} -body { expr {2 + 2} } -result 5}] \
    skipped.test [inner skipped.test 100 {test s-1 {a constraint that does not hold} -constraints lithe_no_such_constraint -body { expr {2 + 2} } -result 4}] \
    exits.test [inner exits.test 100 "$pass\nrename cleanupTests summary\nproc cleanupTests {} { summary; exit 3 }"] \
    none.test [inner none.test 100 {}]]

# A copy of tests/all.tcl with the given inner files, run with LITHE_JOBS
# cores and a work folder of its own.  -> dict rc out work timeline
# (lists {name start|end ms jobs}).
proc run_side {tag names cores} {
    set d [file join $::sdir $tag]
    file delete -force $d
    file mkdir [file join $d tests]
    file copy [file join $::root tests all.tcl] [file join $d tests all.tcl]
    foreach n $names { write_script [file join $d tests] $n [dict get $::files $n] }
    set work [file join $d work]
    file mkdir $work
    set rc [catch {exec env -u TMPDIR LITHE_WORK=$work LITHE_JOBS=$cores [info nameofexecutable] \
        [file join $d tests all.tcl] < /dev/null 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error "all.tcl: $out" }
        set rc [lindex $ec 2]
    }
    # a failed run keeps its short TMPDIR in /tmp: removed here
    if {[regexp -line {^TMPDIR=(/tmp/lithe-tmp-\d+)$} $out -> tmpdir]} { file delete -force $tmpdir }
    set tl [file join $work timeline.txt]
    set timeline [expr {[file exists $tl] ? [split [string trim [read_text $tl]] \n] : {}}]
    return [dict create rc $rc out $out timeline $timeline]
}

# Each scenario is run once; the tests read its results.
proc side {tag} {
    global runs files
    if {![info exists runs($tag)]} {
        switch -- $tag {
            green { set names {aaa.test ci_sample.test interp.test monitor.test signoff_latch.test} ; set cores 4 }
            mixed { set names [dict keys $files] ; set cores 4 }
            two { set names {aaa.test ci_sample.test interp.test monitor.test signoff_latch.test} ; set cores 2 }
        }
        set runs($tag) [run_side $tag $names $cores]
    }
    return $runs($tag)
}

# The files whose lines the output shows, in the order it shows them, a
# file named again wherever its lines are interrupted by another's or by
# a time line; each time line as "took NAME".
proc blocks {out} {
    set seq {}
    foreach l [split $out \n] {
        if {[regexp {^([a-z_]+\.test): (first|second) line$} $l -> n]} {
            if {[lindex $seq end] ne $n} { lappend seq $n }
        } elseif {[regexp {^all\.tcl: (\S+) took \d+ s$} $l -> n]} {
            lappend seq "took $n"
        }
    }
    return $seq
}

# {start end jobs} of a file in a timeline.
proc span {timeline name} {
    set s ""; set e ""; set j ""
    foreach r $timeline {
        lassign $r n what ms jobs
        if {$n ne $name} continue
        if {$what eq "start"} { set s $ms; set j $jobs } else { set e $ms }
    }
    return [list $s $e $j]
}

# The most files running at once, and the most LITHE_JOBS given at once to
# the files that run a simulator (all but interp.test here).
proc at_once {timeline} {
    set ev {}
    foreach r $timeline {
        lassign $r n what ms jobs
        set sign [expr {$what eq "start" ? 1 : -1}]
        set sim [expr {$n ne "interp.test"}]
        # an end before a start at the same millisecond
        lappend ev [list $ms [expr {$sign > 0}] $sign [expr {$sign * $sim * $jobs}]]
    }
    set files 0; set jobs 0; set mf 0; set mj 0
    foreach e [lsort -integer -index 0 [lsort -integer -index 1 $ev]] {
        incr files [lindex $e 2]
        incr jobs [lindex $e 3]
        set mf [expr {max($mf, $files)}]
        set mj [expr {max($mj, $jobs)}]
    }
    return [list $mf $mj]
}

test side-1 {each file's output whole and in the files' order, each followed by its time line, whatever order the files ran in} -body {
    set r [side mixed]
    set want {}
    foreach n [lsort [dict keys $files]] { lappend want $n "took $n" }
    list [expr {[blocks [dict get $r out]] eq $want}] [llength [dict get $r timeline]]
} -result {1 18}

test side-2 {the counts line, the failures named, the exit: as when the files ran one after another} -body {
    set r [side mixed]
    set out [dict get $r out]
    list [dict get $r rc] [lsearch -inline -regexp [split $out \n] "^all\\.tcl:\tTotal\t"] \
        [regexp -line {^exits\.test: did not load/finish: exit 3 after its summary$} $out] \
        [regexp -line {^none\.test: did not load/finish: ran no test$} $out] \
        [regexp -line {^  planted\.test: failed: p-1$} $out] \
        [regexp -line {^  skipped\.test: skipped: s-1 \(lithe_no_such_constraint\)$} $out]
} -result [list 1 "all.tcl:\tTotal\t11\tPassed\t7\tSkipped\t1\tFailed\t3" 1 1 1 1]

test side-3 {all green: exit 0, every test counted passed} -body {
    set r [side green]
    list [dict get $r rc] [lsearch -inline -regexp [split [dict get $r out] \n] "^all\\.tcl:\tTotal\t"]
} -result [list 0 "all.tcl:\tTotal\t6\tPassed\t6\tSkipped\t0\tFailed\t0"]

test side-4 {signoff_latch.test starts after ci_sample.test has ended (ms between its end and its start >= 0), on 4 cores and on 2; monitor.test, which reads nothing of the sample's, starts before it ends on 4} -body {
    set r {}
    foreach tag {mixed two} {
        set tl [dict get [side $tag] timeline]
        set end [lindex [span $tl ci_sample.test] 1]
        lappend r [expr {[lindex [span $tl signoff_latch.test] 0] - $end >= 0}]
        if {$tag eq "mixed"} { lappend r [expr {[lindex [span $tl monitor.test] 0] < $end}] }
    }
    set r
} -result {1 1 1}

test side-5 {the files run side by side: the most running at once at least 2 and at most the cores; the LITHE_JOBS of those that run a simulator never more than the cores at once} -body {
    set r {}
    foreach {tag cores} {mixed 4 two 2} {
        lassign [at_once [dict get [side $tag] timeline]] mf mj
        lappend r [expr {$mf >= 2 && $mf <= $cores}] [expr {$mj <= $cores}]
    }
    set r
} -result {1 1 1 1}

test side-6 {the CI sample's share: 3 of 4 cores, 2 of 2; a file that runs a simulator beside it 1, one that runs none (interp.test) beside it on 2 cores} -body {
    set m [dict get [side mixed] timeline]
    set t [dict get [side two] timeline]
    lassign [span $t ci_sample.test] s2 e2
    lassign [span $t interp.test] si
    list [lindex [span $m ci_sample.test] 2] [lindex [span $m aaa.test] 2] [lindex [span $t ci_sample.test] 2] \
        [expr {$si < $e2}]
} -result {3 1 2 1}

test side-7 {one file at a time on 1 core: never two running at once, the files in the order they start (the CI sample first)} -body {
    set r [run_side one {aaa.test ci_sample.test interp.test} 1]
    set tl [dict get $r timeline]
    list [dict get $r rc] [lindex [at_once $tl] 0] [lmap x [lsearch -all -inline -index 1 $tl start] { lindex $x 0 }]
} -result {0 1 {ci_sample.test aaa.test interp.test}}

cleanupTests
