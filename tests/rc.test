# The rc netlist: Magic's extraction with the wiring's resistance
# (extresist), the devices' own diffusion and contact resistance and the
# wells' left to the models and the tap cells.  Its LVS view matches the
# kit's netlist, its capacitors are the C-only netlist's, the manifest
# records it, and a library made from it passes the whole sign-off.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

set dir [test_dir rc]
lassign [run_lithe $dir [file join $::root tests cases rc.tcl]] rc out
set outdir [file join $dir out rc]
set res {}
if {[file exists [file join $outdir results.dict]]} {
    set res [read_text [file join $outdir results.dict]]
}
set R [expr {[dict exists $res results] ? [dict get $res results] : {}}]
set M {}
if {[file exists [file join $outdir manifest.dict]]} {
    foreach line [split [read_text [file join $outdir manifest.dict]] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        dict set M [lindex $line 0] [lindex $line 1]
    }
}
set cells {sky130_fd_sc_hd__lpflow_isobufsrc_1 sky130_fd_sc_hd__lpflow_clkinvkapwr_4}

# The element lines of a netlist by their first letter: {R C X} lists.
proc elements {path} {
    set out {R {} C {} X {}}
    foreach l [split [read_text $path] \n] {
        set k [string toupper [string index $l 0]]
        if {$k in {R C X}} { dict lappend out $k [lrange $l 1 end] }
    }
    return $out
}

test rc-1 {bin/lithe characterises and verifies the rc netlists: every figure within its bound, every cell signed off} -body {
    set failing [lmap f [dict get $res figures] { expr {[lindex $f 1] ? [continue] : [lindex $f 0]} }]
    list $rc [regexp {Verdict: every figure within its bound\.} $out] $failing [signoff_audit $outdir $R rc.tcl]
} -result {0 1 {} {}}

test rc-2 {the manifest records the rc netlist of each cell by mode and sha256; LVS matched} -body {
    lmap c $cells {
        set m [dict get $M cells $c]
        list [dict get $m netlist_mode] \
            [expr {[lithe::hash::file [dict get $m netlist]] eq [dict get $m netlist_sha256]}] \
            [lindex [dict get $R lvs $c] 2] [lindex [dict get $R netlists $c] 2]
    }
} -result {{rc 1 1 1} {rc 1 1 1}}

set kit [lithe::kit::resolve sky130A tt 1.80]
test rc-3 {the rc netlist: resistors in it, none on a well; its capacitors exactly the C-only netlist's, its devices the same but for their nodes} -body {
    lmap c $cells {
        set e [elements [dict get $M cells $c netlist]]
        set f [elements [dict get [lithe::extract::netlist $kit $c extracted] netlist]]
        set wells [lmap r [dict get $e R] { expr {[lindex $r 0] in {VPB VNB} || [lindex $r 1] in {VPB VNB} ? $r : [continue]} }]
        list [expr {[llength [dict get $e R]] > 10}] [llength $wells] \
            [expr {[lsort [dict get $e C]] eq [lsort [dict get $f C]]}] \
            [expr {[llength [dict get $e X]] >= [llength [dict get $f X]]}]
    }
} -result {{1 0 1 1} {1 0 1 1}}

test rc-4 {the rc extraction's tech file: the kit's, with the diffusion and diffusion-contact resistances (ten lines in each of its three resistance corners) at 1 mOhm and nothing else changed} -body {
    set tech [lithe::extract::wire_tech $kit]
    set a [split [read_text [dict get $kit magictech]] \n]
    set b [lrange [split [read_text $tech] \n] 2 end]
    set changed {}
    foreach x $a y $b {
        if {$x ne $y} { lappend changed [list [lindex $x 0] [lindex $x end] [lindex $y end]] }
    }
    list [expr {[llength $a] == [llength $b]}] [llength $changed] \
        [lsort -unique [lmap c $changed { lindex $c 0 }]] [lsort -unique [lmap c $changed { lindex $c 2 }]]
} -result {1 30 {contact resist} 1}

cleanupTests
