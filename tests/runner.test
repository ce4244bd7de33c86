# tests/all.tcl's leftover checks, on copies of tests/all.tcl and
# tests/testlib.tcl that run small test files written here: a green run
# leaves nothing; a file left inside a folder that was there at the start
# of /tmp, in /var/tmp, in /dev/shm, in HOME or in the checkout fails the
# run with a line naming it; a file another process writes into /tmp while
# the copy runs does not; and a run with no private mount namespace fails,
# saying why.  The copies run nested in this run's own mount namespace.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

set rdir [test_dir runner]
set counts_re "^all\\.tcl:\tTotal\t"

# The planted test files.  Each test asserts a real value.
set head {source [file join [file dirname [file normalize [info script]]] testlib.tcl]
}
set planted(green.test) [string cat $head {
test green-1 {a file in the work folder and one in TMPDIR are the run's own} -body {
    foreach d [list $::env(LITHE_WORK) $::env(TMPDIR)] {
        set f [open [file join $d green.txt] w]
        puts -nonewline $f green
        close $f
    }
    list [file size [file join $::env(LITHE_WORK) green.txt]] [file size [file join $::env(TMPDIR) green.txt]]
} -result {5 5}
cleanupTests
}]
# Left in the folder above the work folder, there before the run.
set planted(tmp.test) [string cat $head {
test tmp-1 {a file inside a folder of /tmp} -body {
    set f [open [file join [file dirname $::env(LITHE_WORK)] left.txt] w]
    puts -nonewline $f left
    close $f
    file size [file join [file dirname $::env(LITHE_WORK)] left.txt]
} -result 4
cleanupTests
}]
set planted(vartmp.test) [string cat $head {
test vartmp-1 {a file in a new folder of /var/tmp} -body {
    file mkdir /var/tmp/lithe-planted
    set f [open /var/tmp/lithe-planted/left.txt w]
    puts -nonewline $f left
    close $f
    file size /var/tmp/lithe-planted/left.txt
} -result 4
cleanupTests
}]
set planted(shm.test) [string cat $head {
test shm-1 {a file in /dev/shm} -body {
    set f [open /dev/shm/lithe-planted w]
    puts -nonewline $f left
    close $f
    file size /dev/shm/lithe-planted
} -result 4
cleanupTests
}]
set planted(home.test) [string cat $head {
test home-1 {a file in a new folder of HOME} -body {
    file mkdir [file join $::env(HOME) .lithe-planted]
    set f [open [file join $::env(HOME) .lithe-planted note.txt] w]
    puts -nonewline $f left
    close $f
    file size [file join $::env(HOME) .lithe-planted note.txt]
} -result 4
cleanupTests
}]
# data.txt is in the checkout before the run.
set planted(checkout.test) [string cat $head {
test checkout-1 {a new file in the checkout and a changed one} -body {
    set f [open [file join $::root left.txt] w]
    puts -nonewline $f left
    close $f
    set f [open [file join $::root data.txt] a]
    puts -nonewline $f more
    close $f
    list [file size [file join $::root left.txt]] [file size [file join $::root data.txt]]
} -result {4 8}
cleanupTests
}]
# Runs while a process of the outer run writes new files into /tmp.
set planted(other.test) [string cat $head {
test other-1 {the files another process writes into /tmp are not seen} -body {
    after 600
    glob -nocomplain -directory /tmp lithe-other-*
} -result {}
cleanupTests
}]

# A copy named name whose tests/ holds all.tcl, testlib.tcl and the planted
# files, with lib/ and spec/ (testlib.tcl loads the lithe package, which
# reads the specification; this checkout's own may lie in a /tmp the copy
# does not see) and data.txt; a Git work tree when git is 1.
proc make_copy {name files git} {
    set d [file join $::rdir $name]
    file delete -force $d
    file mkdir [file join $d tests]
    foreach p {lib spec} {
        file copy [file join $::root $p] [file join $d $p]
    }
    foreach f {all.tcl testlib.tcl} {
        file copy [file join $::root tests $f] [file join $d tests $f]
    }
    foreach f $files {
        write_script [file join $d tests] $f $::planted($f)
    }
    write_script $d data.txt data
    if {$git} { exec git init -q $d }
    return $d
}

# Run the copy's all.tcl with envs (NAME=VALUE words) and without the outer
# run's LITHE_WORK and TMPDIR.
# -> dict rc, out, lines (all.tcl's leftover lines), counts (its counts
# line), work (the work folder it named), kept (still there after).  A kept
# work folder in /tmp is removed here.
proc run_copy {d {envs {}}} {
    set cmd [list env -u LITHE_WORK -u TMPDIR {*}$envs [info nameofexecutable] [file join $d tests all.tcl]]
    set rc [catch {exec {*}$cmd < /dev/null 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error "$cmd: $out" }
        set rc [lindex $ec 2]
    }
    set lines [split $out \n]
    set work {}
    set tmpdir {}
    regexp -line {^LITHE_WORK=(.*)$} $out -> work
    regexp -line {^TMPDIR=(.*)$} $out -> tmpdir
    set kept [expr {$work ne "" && [file isdirectory $work]}]
    foreach k [list $work $tmpdir] {
        if {[string match /tmp/lithe-test-* $k] || [string match /tmp/lithe-tmp-* $k]} {
            file delete -force $k
        }
    }
    dict create rc $rc out $out work $work kept $kept \
        lines [lsearch -all -inline -regexp $lines {^all\.tcl: (left in|changed in|removed from) }] \
        counts [lsearch -inline -regexp $lines $::counts_re]
}

proc counts {total passed failed} {
    return "all.tcl:\tTotal\t$total\tPassed\t$passed\tSkipped\t0\tFailed\t$failed"
}

# The last mount of each folder in /proc/self/mountinfo: {type source}.
proc mounted {dir} {
    set m {}
    foreach l [split [read_text /proc/self/mountinfo] \n] {
        set sep [lsearch -exact $l -]
        if {$sep > 0 && [lindex $l 4] eq $dir} { set m [lrange $l $sep+1 $sep+2] }
    }
    return $m
}

test runner-1 {this file runs with fresh tmpfs mounts of the run on /tmp, /var/tmp and /dev/shm} -body {
    lmap d {/tmp /var/tmp /dev/shm} { mounted $d }
} -result {{tmpfs lithe} {tmpfs lithe} {tmpfs lithe}}

test runner-2 {a green run: exit 0, no leftover line, its work folder deleted} -body {
    set r [run_copy [make_copy green {green.test} 1]]
    list [dict get $r rc] [dict get $r lines] [dict get $r counts] \
        [string match /tmp/lithe-test-* [dict get $r work]] [dict get $r kept]
} -result [list 0 {} [counts 1 1 0] 1 0]

test runner-3 {a file inside a folder of /tmp that was there at the start fails the run, named} -body {
    set top /tmp/lithe-runner-[pid]
    file delete -force $top
    set r [run_copy [make_copy tmp {tmp.test} 1] [list LITHE_WORK=$top/work]]
    set kept [file isdirectory $top/work]
    file delete -force $top
    list [dict get $r rc] [dict get $r lines] [dict get $r counts] $kept
} -result [list 1 [list "all.tcl: left in /tmp: /tmp/lithe-runner-[pid]/left.txt"] [counts 2 1 1] 1]

test runner-4 {a file in /var/tmp fails the run, named; the work folder is kept and named} -body {
    set r [run_copy [make_copy vartmp {vartmp.test} 1]]
    list [dict get $r rc] [dict get $r lines] [dict get $r counts] [dict get $r kept] \
        [regexp -line "^Work folder kept: [dict get $r work]\$" [dict get $r out]]
} -result [list 1 {{all.tcl: left in /var/tmp: /var/tmp/lithe-planted/left.txt}} [counts 2 1 1] 1 1]

test runner-5 {a file in /dev/shm fails the run, named} -body {
    set r [run_copy [make_copy shm {shm.test} 1]]
    list [dict get $r rc] [dict get $r lines] [dict get $r counts]
} -result [list 1 {{all.tcl: left in /dev/shm: /dev/shm/lithe-planted}} [counts 2 1 1]]

test runner-6 {a file in the children's HOME, a folder of the work folder, fails the run, named} -body {
    set r [run_copy [make_copy home {home.test} 1]]
    list [dict get $r rc] [string map [list [dict get $r work] WORK] [dict get $r lines]] [dict get $r counts]
} -result [list 1 {{all.tcl: left in HOME: WORK/home/.lithe-planted/note.txt}} [counts 2 1 1]]

test runner-7 {a Git checkout: a new file and a changed one fail the run, each named} -body {
    set d [make_copy checkout {checkout.test} 1]
    set r [run_copy $d]
    list [dict get $r rc] [dict get $r lines] [dict get $r counts]
} -result [list 1 [list "all.tcl: changed in the checkout: [file join $rdir checkout data.txt]" \
                        "all.tcl: left in the checkout: [file join $rdir checkout left.txt]"] [counts 3 1 2]]

test runner-8 {a checkout that is no Git work tree: the listing names the new file and the changed one} -body {
    set d [make_copy listing {checkout.test} 0]
    set r [run_copy $d [list GIT_CEILING_DIRECTORIES=$rdir]]
    list [dict get $r rc] [dict get $r lines] [dict get $r counts]
} -result [list 1 [list "all.tcl: changed in the checkout: [file join $rdir listing data.txt]" \
                        "all.tcl: left in the checkout: [file join $rdir listing left.txt]"] [counts 3 1 2]]

test runner-9 {another process writing new files into /tmp while the copy runs: the run stays green} -body {
    set pat lithe-other-[pid]-*
    set writer [exec sh -c {i=0; while :; do i=$((i+1)); : > /tmp/lithe-other-$PPID-$i; sleep 0.02; done} > /dev/null 2> /dev/null &]
    try {
        while {![llength [glob -nocomplain -directory /tmp $pat]]} { after 10 }
        set before [llength [glob -nocomplain -directory /tmp $pat]]
        set r [run_copy [make_copy other {other.test} 1]]
        set after [llength [glob -nocomplain -directory /tmp $pat]]
    } finally {
        exec kill $writer
        after 100
        file delete {*}[glob -nocomplain -directory /tmp $pat]
    }
    list [dict get $r rc] [dict get $r lines] [dict get $r counts] [expr {$after > $before}]
} -result [list 0 {} [counts 1 1 0] 1]

test runner-10 {no private mount namespace: the run fails with a line saying why, and runs nothing} -body {
    set bin [file join $rdir fakebin]
    file mkdir $bin
    set u [write_script $bin unshare "#!/bin/sh\necho 'unshare: unshare failed: Operation not permitted' >&2\nexit 1\n"]
    file attributes $u -permissions 0755
    set r [run_copy [make_copy nons {green.test} 1] [list PATH=$bin:$::env(PATH)]]
    list [dict get $r rc] [dict get $r counts] \
        [regexp -line {^all\.tcl: no private mount namespace for the leftover checks: unshare --mount --propagation private: unshare: unshare failed: Operation not permitted; } [dict get $r out]] \
        [regexp -line {^green\.test:} [dict get $r out]]
} -result [list 1 [counts 1 0 1] 1 0]

cleanupTests
