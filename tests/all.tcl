# tclsh tests/all.tcl ?-match PATTERN? ?FILE-GLOB ...?
#
# Every LITHE test file (tests/*.test, or those matching the globs, e.g.
# cache.test) in a child tclsh of its own, side by side over the cores
# (LITHE_JOBS, else nproc: each file's LITHE_JOBS is its share of them, so
# that no more ngspice processes run at once than there are cores; the CI
# sample first, with most of them, and the files that read its run after
# it: "side by side" below).  Each file's output is shown whole, in the
# files' order: the next file's as it comes, the others' kept until it is
# their turn.  The counts come from each file's tcltest summary line; a file
# that exits non-zero, prints no summary or runs no test counts as a failed
# test, and so does a skipped one: nothing may be skipped.  The last counts
# line is tcltest's "all.tcl:\tTotal\tN\tPassed\tN\tSkipped\tN\tFailed\tN";
# the exit is 1 when anything failed, was skipped or did not load, else 0.
# After each file a line "all.tcl: FILE took N s", its wall time: where
# CI's time goes.
#
# Work folder: $LITHE_WORK when set (never deleted), else a fresh
# /tmp/lithe-test-PID, deleted at the end when all passed (kept and named
# otherwise).  The children get LITHE_WORK and TMPDIR=<work>/tmp, so that
# tools' temporary files land in the work folder (a short /tmp/lithe-tmp-PID
# when that path would be 40 characters or more: abc hangs on a long TMPDIR),
# and HOME=<work>/home, made empty.
#
# Leftovers: the test files run in a private mount namespace (unshare; as
# root a plain one, else one in a user namespace) whose /tmp, /var/tmp and
# /dev/shm are fresh empty tmpfs mounts, so that whatever is in them was made
# by the run and nothing of another process is seen.  The work folder, the
# short TMPDIR, the checkout and $PDK_ROOT are made on the real file system
# and bound into them at their own paths (so the work folder survives a
# failed run).  When all passed, each thing left in those three folders (the
# bound ones and the folders above them excepted), in the children's HOME, or
# added, changed or removed in the checkout (git status, or a listing of the
# tree when it is no Git work tree) is a failed test with a line naming it
# ("left in /tmp: PATH").  No private namespace: the run fails, saying why.

set here [file dirname [file normalize [info script]]]
set self [file join $here [file tail [info script]]]

# The folders that are private to the run.
set roots {/tmp /var/tmp /dev/shm}

# The inner run reads its state from this variable; the outer one sets it.
set inner_var LITHE_ALL_NAMESPACE

proc usage {msg} {
    puts stderr "all.tcl: $msg"
    puts stderr "usage: tclsh tests/all.tcl ?-match PATTERN? ?FILE-GLOB ...?"
    exit 2
}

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

set T(Passed) 0; set T(Skipped) 0; set T(Failed) 0
set problems {}          ;# lines for the final list
set bad_files {}

proc problem {file text} {
    global problems bad_files
    lappend problems "$file: $text"
    if {$file ni $bad_files} { lappend bad_files $file }
}

# A failure of the run itself: counted, printed and listed.
proc run_failure {text} {
    incr ::T(Failed)
    problem all.tcl $text
    puts "all.tcl: $text"
    flush stdout
}

# The counts line, the list of problems, the kept folders; then exit.
proc finish {ok} {
    global T bad_files problems work tmpdir own_tmp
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
}

# The exit code of a closed command pipeline, or a text saying how it ended.
proc close_code {ch} {
    if {![catch {close $ch} msg opts]} { return 0 }
    set ec [dict get $opts -errorcode]
    switch -- [lindex $ec 0] {
        CHILDSTATUS { return [lindex $ec 2] }
        CHILDKILLED { return "killed by [lindex $ec 2]" }
        default     { return "error: $msg" }
    }
}

# What a failed command said, on one line.
proc failure_text {msg} {
    regsub {\s*child process exited abnormally$} $msg {} msg
    return [join [split [string trim $msg] \n] { }]
}

# ======== outer run: the work folder, then this script again in a private
# mount namespace; it deletes the work folder after a green run, from outside
# the namespace, where it is not a mount point.
if {![info exists env($inner_var)]} {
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
    puts "LITHE_WORK=$work"
    puts "TMPDIR=$tmpdir"
    flush stdout

    # A plain mount namespace needs root; a user namespace gives one without.
    set unshare {}
    set why {}
    foreach u {
        {unshare --mount --propagation private}
        {unshare --user --map-root-user --mount --propagation private}
    } {
        if {![catch {exec {*}$u -- true < /dev/null 2>@1} msg]} {
            set unshare $u
            break
        }
        lappend why "[join $u]: [failure_text $msg]"
    }
    if {$unshare eq ""} {
        run_failure "no private mount namespace for the leftover checks: [join $why {; }]"
        finish 0
    }

    set env($inner_var) [dict create work $work tmpdir $tmpdir own_tmp $own_tmp]
    set cmd [list {*}$unshare -- [info nameofexecutable] $self {*}$argv < /dev/null 2>@1]
    if {[catch {open |$cmd r} ch]} {
        run_failure "cannot start the run in a private mount namespace: $ch"
        finish 0
    }
    set counted 0
    while {[gets $ch line] >= 0} {
        puts $line
        flush stdout
        if {[string match "all.tcl:\tTotal\t*" $line]} { set counted 1 }
    }
    set code [close_code $ch]
    if {!$counted} {
        run_failure "the run in the private mount namespace ended with no counts line (exit $code)"
        finish 0
    }
    if {$code eq "0"} {
        if {$own_tmp} { file delete -force $tmpdir }
        if {$own_work} { file delete -force $work }
    }
    exit [expr {$code eq "0" ? 0 : 1}]
}

# ======== inner run, in the private mount namespace
set state $env($inner_var)
unset env($inner_var)
set work [dict get $state work]
set tmpdir [dict get $state tmpdir]
set own_tmp [dict get $state own_tmp]

# ---- the checkout: a Git work tree's status, else a listing of the tree
set checkout [file dirname $here]
set git_top {}
if {[auto_execok git] ne ""
        && ![catch {exec -ignorestderr git -C $checkout rev-parse --show-toplevel 2>/dev/null} top]} {
    set git_top [file normalize $top]
    set checkout $git_top
}

# What a path holds: file size and checksum, link target, or "directory".
proc path_sig {p} {
    if {[catch {file lstat $p st}]} { return absent }
    switch -- $st(type) {
        file {
            set f [open $p rb]
            set crc [zlib crc32 [read $f]]
            close $f
            return [list file $st(size) $crc]
        }
        link { return [list link [file readlink $p]] }
        default { return $st(type) }
    }
}

# Whether path p lies inside folder d (a plain prefix: names may hold glob
# characters).
proc inside {p d} {
    string equal -length [string length $d/] $d/ $p
}

# Whether p is one of the folders in dirs or inside one.
proc under_any {p dirs} {
    foreach d $dirs {
        if {$p eq $d || [inside $p $d]} { return 1 }
    }
    return 0
}

# The checkout's state: path -> signature, for the paths git status names
# (with their status code), or for every path of the tree.
proc checkout_state {} {
    global checkout git_top work tmpdir
    set st {}
    if {$git_top ne ""} {
        set raw [exec -ignorestderr git --no-optional-locks -C $git_top status --porcelain --untracked-files=all -z]
        set fields [split $raw \0]
        for {set i 0} {$i < [llength $fields]} {incr i} {
            set e [lindex $fields $i]
            if {$e eq ""} continue
            set xy [string range $e 0 1]
            set p $git_top/[string trimright [string range $e 3 end] /]
            # A rename or copy is followed by its source path.
            if {[string match {*[RC]*} $xy]} { incr i }
            if {[under_any $p [list $work $tmpdir]]} continue
            dict set st $p [list $xy [path_sig $p]]
        }
    } else {
        tree_state $checkout st
    }
    return $st
}
proc tree_state {dir stvar} {
    upvar 1 $stvar st
    global work tmpdir
    foreach n [glob -nocomplain -tails -directory $dir * .*] {
        if {$n in {. ..}} continue
        set p $dir/$n
        if {[under_any $p [list $work $tmpdir]]} continue
        set sig [path_sig $p]
        dict set st $p $sig
        if {$sig eq "directory"} { tree_state $p st }
    }
}

# ---- the private /tmp, /var/tmp and /dev/shm
# Each root -> the folder it is (the one it names when it is a link).
set private {}
foreach r $roots {
    set real [file dirname [file normalize $r/x]]
    if {$real ni [dict values $private]} { dict set private $r $real }
}
# Folders bound from the real file system: each lies in one of the roots.
set bound {}
set wanted [list $work $tmpdir $checkout]
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    lappend wanted [file normalize $env(PDK_ROOT)]
}
foreach p [lsort -unique $wanted] {
    if {[under_any $p [dict values $private]] && ![under_any $p $bound]} {
        set bound [lmap b $bound { expr {[inside $b $p] ? [continue] : $b} }]
        lappend bound $p
    }
}

# Each root gets a fresh tmpfs, first mounted on a folder of the work folder
# (the root itself would hide the folders to bind), then moved onto the root.
proc private_roots {} {
    global private bound work
    set stage [file join $work .namespace-[pid]]
    file mkdir $stage
    foreach real [dict values $private] {
        exec mount -t tmpfs -o mode=1777 lithe $stage 2>@1
        foreach b $bound {
            if {![inside $b $real]} continue
            set at $stage/[string range $b [string length $real/] end]
            file mkdir $at
            exec mount --bind $b $at 2>@1
        }
        exec mount --move $stage $real 2>@1
    }
    file delete $stage
}
if {[catch private_roots msg]} {
    run_failure "no private /tmp, /var/tmp and /dev/shm for the leftover checks: [failure_text $msg]"
    finish 0
}
if {[catch {cd [pwd]}]} { cd $checkout }

# Each path left under dir, recursively: files, links and empty folders
# (a trailing /); the bound folders and those above them are not counted.
proc leftovers {dir} {
    global bound
    set out {}
    foreach n [lsort [glob -nocomplain -tails -directory $dir * .*]] {
        if {$n in {. ..}} continue
        set p $dir/$n
        if {$p in $bound || [catch {file lstat $p st}]} continue
        set above 0
        foreach b $bound {
            if {[inside $b $p]} { set above 1 }
        }
        if {$st(type) eq "directory"} {
            set sub [leftovers $p]
            if {[llength $sub] || $above} {
                lappend out {*}$sub
            } else {
                lappend out $p/
            }
        } else {
            lappend out $p
        }
    }
    return $out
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

# ---- the children's environment
set checkout_error {}
if {[catch checkout_state checkout_before]} {
    set checkout_error $checkout_before
}
# HOME's own folders follow HOME, so that what tools write there is seen.
set home [file join $work home]
file delete -force $home
file mkdir $home
set home_vars {HOME XDG_CONFIG_HOME XDG_CACHE_HOME XDG_DATA_HOME XDG_STATE_HOME}
set caller_env [array get env]
foreach v $home_vars { unset -nocomplain env($v) }
set env(HOME) $home
set tcltest_tmp [file join $work tcltest]
file mkdir $tcltest_tmp

# Options for every child: skipped tests are named ("++++ NAME SKIPPED"),
# tcltest's own scratch files go to the work folder.
set childargs [list -verbose bs -tmpdir $tcltest_tmp]
if {$match ne ""} { lappend childargs -match $match }

# ---- side by side
# The files run at once, each in a child tclsh of its own, over the cores
# all.tcl has (LITHE_JOBS, else nproc): each child gets LITHE_JOBS, its
# share of them, and the shares of the files running at once never add up
# to more than the cores, so that no more ngspice processes run at once
# than there are cores.  At most as many files run at once as there are
# cores.
proc core_count {} {
    global env
    if {[info exists env(LITHE_JOBS)] && [string is integer -strict $env(LITHE_JOBS)] && $env(LITHE_JOBS) > 0} {
        return $env(LITHE_JOBS)
    }
    if {![catch {exec nproc} n] && [string is integer -strict $n] && $n > 0} { return $n }
    return 1
}
set cores [core_count]

# The file that reads the CI sample's run starts after ci_sample.test has
# ended: signoff_latch.test reads its run folder ($LITHE_WORK/ci_sample).
# The sample runs in a work folder of its own, so that its first run is
# cold however the other files' decks come and go in the shared cache.
set waits_for {signoff_latch.test ci_sample.test}

# The ngspice processes a file starts at once, at the least: none for the
# files that run no simulator (their LITHE_JOBS is 1 all the same), two
# for cache.test (two jobs at once in one work folder), one for the rest.
set no_simulator {coverage.test extract.test fullsweep.test func.test gates.test interp.test
    liberty.test longform.test messages.test paths.test progress.test runner.test script.test
    sidebyside.test spec.test structure.test summary.test verify_loops.test}
set least {cache.test 2}

# The order the files start in: the CI sample first (by far the longest),
# then the files waiting for it (they start as soon as it ends), then the
# longest of the others, so that the run ends on short files; the rest by
# name.
set first {ci_sample.test signoff_latch.test monitor.test latch_load.test plain.test
    kit_evidence.test diff_run.test cache.test rc.test negative_delay.test}

proc need {f} {
    global no_simulator least cores
    if {$f in $no_simulator} { return 0 }
    return [expr {min($cores, [dict exists $least $f] ? [dict get $least $f] : 1)}]
}

# A file's share of the free cores when it starts.  The CI sample's: every
# core up to 3 (its rounds leave cores idle only between them, where the
# files that run no simulator fit), from 4 cores a quarter of them left to
# the other files.  Another file's: its least, or more where few files are
# left to share the free cores.
proc share {f} {
    global cores free pending
    if {$f eq "ci_sample.test"} { return [expr {min($free, max(1, $cores - $cores / 4))}] }
    set n [need $f]
    if {!$n} { return 0 }
    set others [llength [lmap p $pending { expr {$p ne $f && [need $p] ? $p : [continue]} }]]
    return [expr {min($free, max($n, $free / ($others + 1)))}]
}

# Start every file that can: what it waits for ended, its least free,
# fewer files running than cores.
proc schedule {} {
    global pending running free cores waits_for files code
    foreach f $pending {
        if {$running >= $cores} break
        if {[dict exists $waits_for $f]} {
            set p [dict get $waits_for $f]
            if {$p in $files && ![info exists code($p)]} continue
        }
        if {[need $f] > $free} continue
        start $f [share $f]
    }
}

# A child: its output kept (and shown as it comes while it is the next
# file to show), its share of the cores taken until it ends.
proc start {f n} {
    global here childargs env pending running free lines code t0 t1 jobs_of
    set pending [lsearch -all -inline -not -exact $pending $f]
    set lines($f) {}
    set t0($f) [clock milliseconds]
    set saved [expr {[info exists env(LITHE_JOBS)] ? [list $env(LITHE_JOBS)] : {}}]
    set env(LITHE_JOBS) [expr {max(1, $n)}]
    set cmd [list [info nameofexecutable] [file join $here $f] {*}$childargs < /dev/null 2>@1]
    set failed [catch {open |$cmd r} ch]
    if {[llength $saved]} { set env(LITHE_JOBS) [lindex $saved 0] } else { unset env(LITHE_JOBS) }
    if {$failed} {
        set code($f) "cannot start tclsh: $ch"
        set t1($f) [clock milliseconds]
        return
    }
    incr running
    incr free -$n
    set jobs_of($f) $n
    fconfigure $ch -blocking 0
    fileevent $ch readable [list child_output $f $ch]
}

proc child_output {f ch} {
    global lines shown printed running free code t1 jobs_of ended
    while {[gets $ch line] >= 0} {
        lappend lines($f) $line
        if {[info exists printed($f)]} {
            puts $line
            flush stdout
        }
    }
    if {$f eq $shown} show
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set code($f) [close_code $ch]
    set t1($f) [clock milliseconds]
    incr running -1
    incr free $jobs_of($f)
    schedule
    show
    incr ended
}

# Each file's output whole, in the files' order: that of the next file to
# show as it comes, the others' kept until every file before them is
# shown; after it the file's time and what it counts.
proc show {} {
    global files shown lines code printed
    while {$shown ne "" && [info exists lines($shown)]} {
        if {![info exists printed($shown)]} {
            foreach line $lines($shown) { puts $line }
            flush stdout
            set printed($shown) 1
        }
        if {![info exists code($shown)]} return
        count $shown
        set shown [lindex $files [expr {[lsearch -exact $files $shown] + 1}]]
    }
}

# The counts of a file from its tcltest summary line, as the file ends.
proc count {f} {
    global T match lines t0 t1
    set code [set ::code($f)]
    if {[string match "cannot start tclsh: *" $code]} {
        incr T(Failed)
        problem $f "did not load/finish: $code"
        puts "$f: did not load/finish: $code"
        return
    }
    set summary {}
    set block 0
    set because {}       ;# constraint -> count, from "Number of tests skipped"
    set failed_names {}
    set skipped_names {}
    foreach line $lines($f) {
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
    # where CI's time goes: each file's wall time, a report and never a gate
    puts [format "all.tcl: %s took %.0f s" $f [expr {($t1($f) - $t0($f)) / 1000.0}]]
    flush stdout
    if {$summary eq ""} {
        set why [expr {$code eq "0" ? "no summary line" : "exit $code, no summary line"}]
        incr T(Failed)
        problem $f "did not load/finish: $why"
        puts "$f: did not load/finish: $why"
        return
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

# ---- run
foreach u $unmatched {
    incr T(Failed)
    problem $u "did not load/finish: no test file matches"
    puts "$u: did not load/finish: no test file matches"
}

set pending [concat [lmap f $first { expr {$f in $files ? $f : [continue]} }] \
    [lmap f $files { expr {$f in $first ? [continue] : $f} }]]
set running 0
set free $cores
set ended 0
set shown [lindex $files 0]
schedule
while 1 {
    # a file that could not start has ended already
    show
    if {[llength [array names code]] == [llength $files]} break
    if {!$running} {
        run_failure "no test file can start: [join $pending {, }]"
        break
    }
    vwait ended
}
if {$T(Passed) + $T(Skipped) + $T(Failed) == 0} {
    incr T(Failed)
    problem all.tcl "no test ran"
}

# ---- leftovers, when all passed
set ok [expr {$T(Failed) == 0 && $T(Skipped) == 0}]
if {$ok} {
    dict for {r real} $private {
        foreach p [leftovers $real] {
            run_failure "left in $r: $p"
        }
    }
    foreach p [leftovers $home] {
        run_failure "left in HOME: $p"
    }
    # git reads the caller's configuration, not the children's HOME.
    foreach v $home_vars {
        unset -nocomplain env($v)
        if {[dict exists $caller_env $v]} { set env($v) [dict get $caller_env $v] }
    }
    if {$checkout_error eq "" && [catch checkout_state checkout_after]} {
        set checkout_error $checkout_after
    }
    if {$checkout_error ne ""} {
        run_failure "checkout not checked: $checkout_error"
    } else {
        foreach p [lsort [dict keys [dict merge $checkout_before $checkout_after]]] {
            set was [expr {[dict exists $checkout_before $p] ? [dict get $checkout_before $p] : "clean"}]
            set now [expr {[dict exists $checkout_after $p] ? [dict get $checkout_after $p] : "clean"}]
            if {$was eq $now} continue
            if {[catch {file lstat $p _}]} {
                run_failure "removed from the checkout: $p"
            } elseif {$was eq "clean" && ($git_top eq "" || [lindex $now 0] eq "??")} {
                run_failure "left in the checkout: $p"
            } else {
                run_failure "changed in the checkout: $p"
            }
        }
    }
    set ok [expr {$T(Failed) == 0}]
}

finish $ok
