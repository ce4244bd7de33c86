# No committed file holds a path of the machine that made it: the value of
# $PDK_ROOT, of $HOME, the checkout's own folder, the test run's work and
# temporary folders, or a temporary folder's name as the tools make them.
# Reports name the kit's files from $PDK_ROOT ($PDK_ROOT/sky130A/...).  No
# simulator runs here.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe::kit

set dir [test_dir paths]

# The committed files: Git's list where the checkout is a Git work tree,
# else every file under the root but .git.
proc committed_files {} {
    if {[auto_execok git] ne "" && ![catch {exec git -C $::root ls-files -z} out]} {
        return [lmap f [split [string trimright $out \0] \0] { file join $::root $f }]
    }
    set out {}
    set todo [list $::root]
    while {[llength $todo]} {
        set d [lindex $todo 0]
        set todo [lrange $todo 1 end]
        foreach f [glob -nocomplain -directory $d * .*] {
            set t [file tail $f]
            if {$t in {. .. .git}} continue
            if {[file isdirectory $f]} { lappend todo $f } else { lappend out $f }
        }
    }
    return $out
}

# The paths of this machine a committed file must not hold: {name value}.
proc machine_paths {} {
    set out {}
    foreach {name v} [list PDK_ROOT [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}] \
                          HOME [expr {[info exists ::env(HOME)] ? $::env(HOME) : ""}] \
                          checkout $::root LITHE_WORK $::env(LITHE_WORK) \
                          TMPDIR [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : ""}]] {
        if {$v eq ""} continue
        set v [file normalize $v]
        # a root or a one-level folder such as /tmp names no machine
        if {[llength [file split $v]] < 3 && $name ne "HOME"} continue
        if {$v eq "/"} continue
        lappend out $name $v
    }
    return $out
}

# Temporary folders as mktemp and the test runner name them.
set tmp_re {/tmp/(?:tmp\.[A-Za-z0-9]{6,}|lithe-(?:test|tmp|yosys)-[0-9]+)}

# The files of a list that hold a machine path or a temporary folder's
# name: {file what} each.
proc path_hits {files paths} {
    set hits {}
    foreach f $files {
        if {![file isfile $f]} continue
        set fh [open $f rb]
        set text [read $fh]
        close $fh
        foreach {name v} $paths {
            # a path, not a longer name that starts with it
            if {[regexp -- "[regsub -all {\W} $v {\\&}](?:/|\[^A-Za-z0-9_.-\]|$)" $text]} {
                lappend hits [list [string range $f [string length $::root/] end] $name]
            }
        }
        if {[regexp -- $::tmp_re $text m]} {
            lappend hits [list [string range $f [string length $::root/] end] $m]
        }
    }
    return $hits
}

test paths-1 {no committed file holds $PDK_ROOT's value, $HOME's, the checkout's folder, the test run's folders or a temporary folder's name} -body {
    set files [committed_files]
    list [expr {[llength $files] > 50}] [path_hits $files [machine_paths]]
} -result {1 {}}

# made here, so that this file does not hold it
set planted [join {/tmp lithe-test-12345} /]
test paths-2 {a planted copy of a committed report holding the kit's path, and one holding a temporary folder, are found, each alone} -body {
    set text [read_text [file join $::root doc lpflow-report.md]]
    set a [write_script $dir a.md "$text\nModels: [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\n"]
    set b [write_script $dir b.md "$text\nkept in $planted\n"]
    set c [write_script $dir c.md $text]
    expr {[lmap h [path_hits [list $a $b $c] [machine_paths]] { lindex $h 1 }] eq [list PDK_ROOT $planted]}
} -result 1

test paths-3 {reports name a kit file from $PDK_ROOT} -body {
    list [lithe::kit::shown_path [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]] \
        [lithe::kit::shown_path nokit/models.spice]
} -result {{$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice} nokit/models.spice}

cleanupTests
