# OpenSTA reads every library without a word: exit 0, no Warning or Error
# line, and the sentinel its script prints last (an early error or crash
# cannot pass as a silent, clean read).  With -no_splash and -exit a clean
# read_liberty prints nothing but the sentinel: any other line is one this
# check cannot read, and fails it.
package provide lithe_verify::check::sta_read 0.1
package require lithe::tool
package require lithe::work
package require lithe_verify::registry
package require lithe_verify::tools
package require lithe_verify::fmt

namespace eval lithe_verify::check::sta_read {
    namespace import ::lithe_verify::fmt::*
}

lithe_verify::registry::register sta_read {
    order 20
    title "OpenSTA reads every library"
    judge lithe_verify::check::sta_read::judge
    figures lithe_verify::check::sta_read::figures
    markdown lithe_verify::check::sta_read::markdown
}

proc lithe_verify::check::sta_read::judge {V info D} {
    return [dict create sta [read_lib [dict get $info path]]]
}

# -> dict ok exit messages sentinel log problems; messages: the Warning,
# Error and unparsed lines; problems: what failed the read, each naming sta.
proc lithe_verify::check::sta_read::read_lib {lib} {
    set lib [lithe_verify::tools::check_lib $lib]
    set dir [lithe_verify::tools::run_dir sta $lib]
    set script [file join $dir read.tcl]
    set log [file join $dir sta.log]
    lithe::work::write_atomic $script \
        "read_liberty [list $lib]\nputs \"LITHE_STA_DONE\"\n"
    set code [lithe::tool::run sta [list -no_init -no_splash -exit $script] $log]
    set text [lithe::tool::read_log $log]
    set messages {}
    set problems {}
    set sentinel 0
    foreach line [split [string trimright $text \n] \n] {
        if {[string trim $line] eq "LITHE_STA_DONE"} {
            set sentinel 1
        } elseif {[regexp {^(Warning|Error)} $line]} {
            lappend messages $line
            lappend problems "sta: $line"
        } else {
            lappend messages "unparsed line: $line"
            lappend problems "sta: unparsed line '$line'"
        }
    }
    if {$code != 0} { lappend problems "sta exit $code (log $log)" }
    if {!$sentinel} { lappend problems "sta did not print LITHE_STA_DONE: its script did not reach the end (log $log)" }
    set ok [expr {![llength $problems]}]
    return [dict create ok $ok exit $code messages $messages sentinel $sentinel log $log problems $problems]
}

proc lithe_verify::check::sta_read::figures {R} {
    return [lmap r [dict get $R libs] { list "OpenSTA read [dict get $r name]" [dict get $r sta ok] }]
}

proc lithe_verify::check::sta_read::markdown {R libs} {
    set o "| library | exit | Warning, Error or unparsed lines | sentinel | verdict |\n|---|---|---|---|---|\n"
    foreach r $libs {
        set s [dict get $r sta]
        append o "| [dict get $r name] | [dict get $s exit] | [llength [dict get $s messages]] | [dict get $s sentinel] | [ok [dict get $s ok]] |\n"
    }
    foreach r $libs {
        foreach m [dict get $r sta problems] { append o "- [dict get $r name]: $m\n" }
    }
    return $o
}
