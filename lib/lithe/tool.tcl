# The one runner for the EDA tools called synchronously (Magic, Netgen,
# OpenSTA, Yosys): find the executable, run it with stdin from /dev/null,
# stdout and stderr into a log, an environment of its own, and no time
# limit (runs are bounded by their inputs).  ngspice runs through the deck
# runner's backends instead (lithe::runner).
package provide lithe::tool 0.1
package require lithe::cmdargs

namespace eval lithe::tool {
    namespace import ::lithe::cmdargs::lithe_error
    # Executables by tool name, overridable (tests point them elsewhere).
    variable exe
    array set exe {magic magic netgen netgen sta sta yosys yosys}
}

# The path of a tool's executable; error 6102 when it is not on PATH.
proc lithe::tool::find {name} {
    variable exe
    set cmd [expr {[info exists exe($name)] ? $exe($name) : $name}]
    set path [auto_execok $cmd]
    if {$path eq ""} {
        lithe_error 6102 "$name ($cmd) is not on PATH"
    }
    return $path
}

# run NAME ARGS LOG ?ENV? -> exit status (128+signal when it crashed; OpenSTA
# segfaults on some malformed Liberty).  ENV: name value ... set for the
# child only.  Never raises for a failing child; error 6104 when it cannot
# start at all.
proc lithe::tool::run {name args log {envset {}}} {
    set cmd [list {*}[find $name] {*}$args]
    # exec has no per-command environment; set and restore ::env around it.
    set saved {}
    foreach {k v} $envset {
        dict set saved $k [expr {[info exists ::env($k)] ? [list 1 $::env($k)] : {0 {}}}]
        set ::env($k) $v
    }
    try {
        exec {*}$cmd < /dev/null >& $log
        set code 0
    } trap CHILDSTATUS {msg opts} {
        set code [lindex [dict get $opts -errorcode] 2]
    } trap CHILDKILLED {msg opts} {
        set sig [lindex [dict get $opts -errorcode] 2]
        set num {SIGHUP 1 SIGINT 2 SIGQUIT 3 SIGILL 4 SIGTRAP 5 SIGABRT 6 SIGBUS 7
            SIGFPE 8 SIGKILL 9 SIGSEGV 11 SIGPIPE 13 SIGALRM 14 SIGTERM 15}
        set code [expr {[dict exists $num $sig] ? 128 + [dict get $num $sig] : 255}]
    } trap {POSIX} {msg} {
        lithe_error 6104 "cannot run $name ([lindex $cmd 0]): $msg"
    } finally {
        dict for {k sv} $saved {
            lassign $sv had v
            if {$had} { set ::env($k) $v } else { unset -nocomplain ::env($k) }
        }
    }
    return $code
}

# Text of a tool log, tolerant of binary junk from a crashing tool.
proc lithe::tool::read_log {log} {
    if {![file exists $log]} { return "" }
    set f [open $log r]
    fconfigure $f -encoding iso8859-1
    set t [read $f]
    close $f
    return $t
}
