# tclsh tests/all.tcl ?-match PATTERN? ?FILE-GLOB ...?
#
# Every LITHE test file (tests/*.test, or those matching the globs, e.g.
# cache.test) in a child tclsh of its own, one after another, its output
# streamed.  The counts come from each file's tcltest summary line; a file
# that exits non-zero, prints no summary or runs no test counts as a failed
# test, and so does a skipped one: nothing may be skipped.  The last counts
# line is tcltest's "all.tcl:\tTotal\tN\tPassed\tN\tSkipped\tN\tFailed\tN";
# the exit is 1 when anything failed, was skipped or did not load, else 0.
#
# Work folder: $LITHE_WORK when set (never deleted), else a fresh
# /tmp/lithe-test-PID, deleted at the end when all passed (kept and named
# otherwise).  The children get LITHE_WORK and TMPDIR=<work>/tmp, so that
# tools' temporary files land in the work folder (a short /tmp/lithe-tmp-PID
# when that path would be 40 characters or more: abc hangs on a long TMPDIR).
# When all passed, an entry of /tmp that was not there at the start is a
# failure too ("left in /tmp").

set here [file dirname [file normalize [info script]]]

proc usage {msg} {
    puts stderr "all.tcl: $msg"
    puts stderr "usage: tclsh tests/all.tcl ?-match PATTERN? ?FILE-GLOB ...?"
    exit 2
}

# Entries of /tmp (hidden ones too).
proc tmp_entries {} {
    set names {}
    foreach n [glob -nocomplain -tails -directory /tmp * .*] {
        if {$n ni {. ..}} { lappend names $n }
    }
    return [lsort -unique $names]
}

set tmp_before [tmp_entries]

# ---- arguments
set match {}
set globs {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -glob -- $a {
        -match {
            if {$i + 1 >= [llength $argv]} { usage "-match needs a pattern" }
            set match [lindex $argv [incr i]]
        }
        -* { usage "unknown option $a" }
        default { lappend globs $a }
    }
}

# ---- test files
set files {}
set unmatched {}
if {![llength $globs]} {
    set files [glob -nocomplain -directory $here -tails *.test]
} else {
    foreach g $globs {
        set g [file tail $g]
        set found [glob -nocomplain -directory $here -tails $g]
        if {![llength $found]} {
            set found [glob -nocomplain -directory $here -tails $g.test]
        }
        set found [lsearch -all -inline -glob $found *.test]
        if {![llength $found]} { lappend unmatched $g }
        lappend files {*}$found
    }
}
set files [lsort -unique $files]

# ---- work folder and TMPDIR for the children
set own_work 0
if {[info exists env(LITHE_WORK)] && $env(LITHE_WORK) ne ""} {
    set work [file normalize $env(LITHE_WORK)]
} else {
    set work /tmp/lithe-test-[pid]
    file delete -force $work
    set own_work 1
}
file mkdir $work
set env(LITHE_WORK) $work
set own_tmp 0
set tmpdir [file join $work tmp]
if {[string length $tmpdir] >= 40} {
    set tmpdir /tmp/lithe-tmp-[pid]
    file delete -force $tmpdir
    set own_tmp 1
}
file mkdir $tmpdir
set env(TMPDIR) $tmpdir
set tcltest_tmp [file join $work tcltest]
file mkdir $tcltest_tmp
puts "LITHE_WORK=$work"
puts "TMPDIR=$tmpdir"
flush stdout

# Options for every child: skipped tests are named ("++++ NAME SKIPPED"),
# tcltest's own scratch files go to the work folder.
set childargs [list -verbose bs -tmpdir $tcltest_tmp]
if {$match ne ""} { lappend childargs -match $match }

# ---- run
set T(Passed) 0; set T(Skipped) 0; set T(Failed) 0
set problems {}          ;# lines for the final list
set bad_files {}

proc problem {file text} {
    global problems bad_files
    lappend problems "$file: $text"
    if {$file ni $bad_files} { lappend bad_files $file }
}

foreach u $unmatched {
    incr T(Failed)
    problem $u "did not load/finish: no test file matches"
    puts "$u: did not load/finish: no test file matches"
}

foreach f $files {
    set path [file join $here $f]
    set cmd [list [info nameofexecutable] $path {*}$childargs < /dev/null 2>@1]
    set summary {}
    set block 0
    set because {}       ;# constraint -> count, from "Number of tests skipped"
    set failed_names {}
    set skipped_names {}
    if {[catch {open |$cmd r} ch]} {
        incr T(Failed)
        problem $f "did not load/finish: cannot start tclsh: $ch"
        puts "$f: did not load/finish: cannot start tclsh: $ch"
        continue
    }
    while {[gets $ch line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {^(.+):\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $line -> name t p s x]
                && $name eq $f} {
            set summary [list $t $p $s $x]
            set because {}
            set block 0
        } elseif {$line eq "Number of tests skipped for each constraint:"} {
            set block 1
        } elseif {$block && [regexp {^\t(\d+)\t(.*)$} $line -> n c]} {
            dict incr because $c $n
        } else {
            set block 0
            if {[regexp {^==== (\S+) FAILED$} $line -> n]} { lappend failed_names $n }
            if {[regexp {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $line -> n c]} { lappend skipped_names "$n ($c)" }
        }
    }
    set code 0
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS { set code [lindex $ec 2] }
            CHILDKILLED { set code "killed by [lindex $ec 2]" }
            default     { set code "error: $msg" }
        }
    }
    if {$summary eq ""} {
        set why [expr {$code eq "0" ? "no summary line" : "exit $code, no summary line"}]
        incr T(Failed)
        problem $f "did not load/finish: $why"
        puts "$f: did not load/finish: $why"
        continue
    }
    lassign $summary t p s x
    # Tests left out by -match are counted skipped by tcltest: not ours.
    if {$match ne ""} {
        set real 0
        dict for {c n} $because {
            if {$c ni {userSpecifiedNonMatch userSpecifiedSkip}} { incr real $n }
        }
        set s [expr {min($s, $real)}]
    }
    incr T(Passed) $p
    incr T(Skipped) $s
    incr T(Failed) $x
    if {$x > 0} {
        problem $f "failed: [expr {[llength $failed_names] ? [join [lsort -unique $failed_names]] : "$x test(s)"}]"
    }
    if {$s > 0} {
        problem $f "skipped: [expr {[llength $skipped_names] ? [join $skipped_names {, }] : "$s test(s)"}]"
    }
    if {$code ne "0"} {
        incr T(Failed)
        problem $f "did not load/finish: exit $code after its summary"
        puts "$f: did not load/finish: exit $code after its summary"
    } elseif {$match eq "" && $p + $s + $x == 0} {
        incr T(Failed)
        problem $f "did not load/finish: ran no test"
        puts "$f: did not load/finish: ran no test"
    }
}

if {$T(Passed) + $T(Skipped) + $T(Failed) == 0} {
    incr T(Failed)
    problem all.tcl "no test ran"
}

# ---- cleanup and leftovers
set ok [expr {$T(Failed) == 0 && $T(Skipped) == 0}]
if {$ok} {
    if {$own_tmp} { file delete -force $tmpdir }
    if {$own_work} { file delete -force $work }
    set new {}
    foreach n [tmp_entries] {
        if {$n ni $tmp_before && [file join /tmp $n] ne $work} { lappend new $n }
    }
    if {[llength $new]} {
        incr T(Failed)
        set ok 0
        problem all.tcl "left in /tmp: [join [lmap n $new {file join /tmp $n}]]"
        puts "all.tcl: left in /tmp: [join [lmap n $new {file join /tmp $n}]]"
    }
}

# ---- totals
set total [expr {$T(Passed) + $T(Skipped) + $T(Failed)}]
puts ""
puts "all.tcl:\tTotal\t$total\tPassed\t$T(Passed)\tSkipped\t$T(Skipped)\tFailed\t$T(Failed)"
if {[llength $bad_files]} {
    puts "Files with failing tests: [join $bad_files]"
    foreach l $problems { puts "  $l" }
}
if {!$ok} {
    if {[file exists $work]} { puts "Work folder kept: $work" }
    if {$own_tmp && [file exists $tmpdir]} { puts "TMPDIR kept: $tmpdir" }
}
flush stdout
exit [expr {$ok ? 0 : 1}]
