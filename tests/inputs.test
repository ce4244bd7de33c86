# Each input of verify missing and truncated: a library, the manifest, the
# kit's reference Liberty, the kit's netlist, the latch path's SDC and the
# designs' Verilog.  Each gives a FAIL naming the input or a numbered error
# naming its file (and its line where the code knows it), never a pass or a
# silent skip.  The cut copies are made here from the real files.  Last, a
# latch-path design on a library without the latch cell fails, naming it.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe_verify::verify
package require lithe::extract

set dir [test_dir inputs]
set cases [file join $::root tests cases]
set sample [file join $cases lithe_sky130_fd_sc_hd__tt_150C_1v80.lib]
# the designs the job scripts give verify: $iso_wrapper, $latch_path
source [file join $cases designs.tcl]
set kit [lithe::kit::resolve sky130A tt 1.8]
set inv sky130_fd_sc_hd__lpflow_clkinvkapwr_4
set latch sky130_fd_sc_hd__lpflow_inputisolatch_1
lithe::work::set_root [file join $dir work]

proc write_text {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# The line number of character i of text.
proc line_at {text i} {
    return [expr {[regexp -all {\n} [string range $text 0 [expr {$i - 1}]]] + 1}]
}

# The index just past the first line ending in ';' at or after i: a cut
# there ends the file between two statements.
proc after_statement {text i} {
    regexp -start $i -indices {;[ \t]*\n} $text m
    return [expr {[lindex $m 1] + 1}]
}

proc error_of {body} {
    if {[catch {uplevel 1 $body} msg]} { return $msg }
    return "no error: [string range $msg 0 200]"
}

# --- a quick run: one cell, a 2 x 2 grid, one temperature -------------------

set quick [write_script $dir quick.tcl "set_kit sky130A -corner tt -vdd 1.80
define_cell $inv -netlist plain
define_arc $inv -related_pin A -pin Y -timing_sense negative_unate
set_grid $inv -index_1 {0.05 0.2} -index_2 {0.005 0.05}
set_temperature_sweep {25}
characterize
write_liberty -dir out/quick
"]
lassign [run_lithe $dir $quick] qrc qout
set qdir [file join $dir out quick]
set qlib lithe_sky130_fd_sc_hd__tt_025C_1v80.lib

test inputs-0 {the quick run writes its library and manifest} -body {
    list $qrc [file exists [file join $qdir $qlib]] [file exists [file join $qdir manifest.dict]]
} -result {0 1 1}

# A copy of the quick run's folder as out/NAME with files replaced:
# {file text ...}, text "" deleting the file.
proc variant {name edits} {
    global dir qdir
    set d [file join $dir out $name]
    file delete -force $d
    file copy $qdir $d
    foreach {f text} $edits {
        if {$text eq ""} { file delete [file join $d $f] } else { write_text [file join $d $f] $text }
    }
    return $d
}

# verify as a user runs it, on out/NAME: {exit output}.
proc verify_on {name {opts ""}} {
    global dir
    run_lithe $dir [write_script $dir verify_$name.tcl "source [list [file join $::cases designs.tcl]]\nverify -dir out/$name $opts\n"]
}

# --- a library ---------------------------------------------------------------

test inputs-lib-missing {the manifest lists the library, which is gone: Error 6020 naming it and the folder} -body {
    variant lib_missing [list $qlib ""]
    lassign [verify_on lib_missing] rc out
    list $rc [regexp "verify_lib_missing.tcl:2: Error 6020: verify: the manifest lists [regsub -all {\W} $qlib {\\&}], which is not in out/lib_missing" $out]
} -result {1 1}

# Cut between two statements in the middle of its cell group.
set qtext [read_text [file join $qdir $qlib]]
lassign [drop_group $qtext cell $inv] cs ce
set qcut [after_statement $qtext [expr {($cs + $ce) / 2}]]
set cell_line [line_at $qtext [string first cell $qtext $cs]]

test inputs-lib-cut {the library cut in the middle of its cell group: Error 5007 naming the file and the groups it ends inside, the cell with its line} -body {
    variant lib_cut [list $qlib [string range $qtext 0 [expr {$qcut - 1}]]]
    lassign [verify_on lib_cut] rc out
    list $rc [string match "*Error 5007: Liberty out/lib_cut/$qlib: unexpected end of file inside library (*) of line * > cell ($inv) of line $cell_line*" $out]
} -result {1 1}

test inputs-lib-cut-tools {the cut library: OpenSTA's read fails on its line, the lint cannot parse it} -body {
    set p [file join $dir out lib_cut $qlib]
    set s [lithe_verify::check::sta_read::read_lib $p]
    set l [lithe_verify::check::lint::lint $p]
    list [dict get $s ok] [expr {[lsearch -glob [dict get $s problems] "sta: Error*$p line *"] >= 0}] \
        [string match "cannot parse: Error 5007: Liberty $p: *cell ($inv) of line $cell_line*" [lindex [dict get $l problems] 0]]
} -result {0 1 1}

# --- the manifest --------------------------------------------------------------

set mtext [read_text [file join $qdir manifest.dict]]
set mlines [split $mtext \n]

test inputs-manifest-missing {no manifest: Error 6021 naming the folder and the file} -body {
    variant manifest_missing [list manifest.dict ""]
    lassign [verify_on manifest_missing] rc out
    list $rc [regexp {Error 6021: verify: no manifest in out/manifest_missing \(out/manifest_missing/manifest.dict\)} $out]
} -result {1 1}

test inputs-manifest-head {the manifest cut after its first three lines (comment, format, kit): Error 6023 naming the file and the first key it lacks} -body {
    variant manifest_head [list manifest.dict "[join [lrange $mlines 0 2] \n]\n"]
    lassign [verify_on manifest_head] rc out
    list $rc [lmap l [lrange $mlines 1 2] { lindex $l 0 }] [regexp {Error 6023: verify: manifest out/manifest_head/manifest.dict lacks 'options'} $out]
} -result {1 {format kit} 1}

# Cut in the middle of its last line (the decks behind every cell's tables).
set mcut [expr {[string length $mtext] - [string length [lindex $mlines end-1]] / 2}]
test inputs-manifest-cut {the manifest cut in the middle of a line: Error 6022 naming the file and the line} -body {
    variant manifest_cut [list manifest.dict [string range $mtext 0 $mcut]]
    lassign [verify_on manifest_cut] rc out
    list $rc [regexp "Error 6022: verify: manifest out/manifest_cut/manifest.dict line [llength [lrange $mlines 0 end-1]]: 'decks .*' is not a key and a value" $out]
} -result {1 1}

# Every line parses, but a record is not what the verifier reads: the
# libraries an odd list, a library without its condition, a cell without
# its netlist's hash.
test inputs-manifest-records {a manifest whose records are malformed: Errors 6026, 6027 and 6028 naming the file and the record} -body {
    set out {}
    foreach {name key value} {m_libs libraries {a.lib}  m_cond libraries {a.lib {corner tt}}  m_cell cells {c {netlist_mode plain}}} {
        set lines [lmap l $mlines { expr {[lindex $l 0] eq $key ? [list $key $value] : $l} }]
        variant $name [list manifest.dict "[join $lines \n]\n"]
        lassign [verify_on $name] rc o
        regexp {Error (\d+): verify: manifest out/[a-z_]+/manifest.dict: (\S+ \S+)} $o -> n what
        lappend out $rc $n $what
    }
    set out
} -result {1 6026 {'libraries' is} 1 6027 {library a.lib} 1 6028 {cell c}}

# --- the kit's reference Liberty, as the code that reads the kit's cells reads it

set kitlib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set ktext [read_text $kitlib]
lassign [drop_group $ktext cell $latch] ks ke
set kcut [file join $dir kit_cut.lib]
write_text $kcut [string range $ktext 0 [expr {($ks + $ke) / 2}]]
set klatch_line [line_at $ktext [string first cell $ktext $ks]]
unset ktext
# a cell after the latch in the kit's file, gone from the cut copy
set after sky130_fd_sc_hd__xor2_1

test inputs-kit-cut-0 {the cut copy holds the cells before the cut whole: clkinvkapwr_4's grid as in the kit's file} -body {
    set real [lithe_verify::kitref::grid [dict create kit $kit] $inv]
    set cut [lithe_verify::kitref::grid [dict create kit [dict replace $kit header_lib $kcut]] $inv]
    list [llength [lindex $real 0]] [expr {$cut eq $real}]
} -result {7 1}

test inputs-kit-cut-cell {read_cell of the cell the kit's Liberty is cut inside: Error 5012 naming the file, the cell and its line} -body {
    error_of { lithe::liberty::read_cell $kcut $latch }
} -result "Error 5012: Liberty $kcut line $klatch_line: cell $latch is cut: the file ends before the group's closing brace"

test inputs-kit-cut-after {read_cell of a cell past the cut: Error 5013, the file cut, not a cell the kit lacks} -body {
    error_of { lithe::liberty::read_cell $kcut $after }
} -match glob -result "Error 5013: Liberty $kcut: no cell $after, and the file is cut: it ends inside a group (* '\{', * '\}')"

test inputs-kit-cut-kitref {the verifier's kit reference reads the cut file: the cut cell 5012, a cell past the cut 5013} -body {
    set V [dict create kit [dict replace $kit header_lib $kcut]]
    list [string range [error_of { lithe_verify::kitref::grid $V $latch }] 0 10] \
        [string range [error_of { lithe_verify::kitref::grid $V $after }] 0 10]
} -result {{Error 5012:} {Error 5013:}}

test inputs-kit-whole {a cell absent from the whole kit file is no error: read_cell gives nothing} -body {
    lithe::liberty::read_cell $kitlib sky130_fd_sc_hd__nosuch_1
} -result {}

test inputs-kit-missing {the kit's Liberty missing: Error 5009 naming it} -body {
    error_of { lithe_verify::kitref::grid [dict create kit [dict replace $kit header_lib [file join $dir nowhere.lib]]] $inv }
} -result "Error 5009: Liberty: cannot read [file join $dir nowhere.lib]"

# --- the kit's netlist, as lithe::extract reads it ---------------------------
# A kit root of its own per case, its netlist the case's, its layouts the kit's.
set spice [lithe::extract::kit_netlist $kit]
set stext [read_text $spice]
set sstart [string first "\n.subckt $inv " $stext]
set send [string first "\n.ends" $stext $sstart]
set sline [line_at $stext [expr {$sstart + 1}]]

proc netlist_kit {name text} {
    global dir kit spice
    set root [file join $dir kit_$name]
    set std [file join $root libs.ref [dict get $kit stdlib]]
    file mkdir [file join $std spice]
    if {![file exists [file join $std mag]]} {
        file link -symbolic [file join $std mag] [file join [lithe::kit::stdlib_dir $kit] mag]
    }
    if {$text ne ""} { write_text [file join $std spice [file tail $spice]] $text }
    return [dict replace $kit root $root]
}

# lithe::extract::netlist in a work folder of its own (extraction reuses
# its outputs by a stamp there): its error, or "LVS: " and the LVS verdict.
proc netlist_in {name k mode} {
    global dir inv
    lithe::work::set_root [file join $dir nwork_$name]
    try {
        if {[catch { lithe::extract::netlist $k $inv $mode } r]} { return $r }
        return "LVS: [dict get $r lvs]"
    } finally {
        lithe::work::set_root [file join $dir work]
    }
}

test inputs-netlist-0 {the kit's own netlist: plain and extracted both made} -body {
    list [netlist_in real_plain $kit plain] [netlist_in real_ext $kit extracted]
} -result {{LVS: } {LVS: Circuits match uniquely.}}

test inputs-netlist-missing {the kit's netlist missing: Error 3010 naming it, plain and extracted} -body {
    set k [netlist_kit missing ""]
    set want "Error 3010: the kit netlist [lithe::extract::kit_netlist $k] cannot be read"
    list [expr {[netlist_in missing_plain $k plain] eq $want}] [expr {[netlist_in missing_ext $k extracted] eq $want}]
} -result {1 1}

test inputs-netlist-nosubckt {the kit's netlist without the cell's subckt: Error 3006 naming the cell and the file} -body {
    set k [netlist_kit nosubckt "[string range $stext 0 $sstart][string range $stext [expr {$send + 7}] end]"]
    netlist_in nosubckt $k plain
} -result "Error 3006: cell $inv has no subckt in the kit netlist [file join $dir kit_nosubckt libs.ref sky130_fd_sc_hd spice [file tail $spice]]"

test inputs-netlist-cut {the kit's netlist cut inside the cell's subckt: Error 3011 naming the file and the subckt's line, plain and extracted} -body {
    set k [netlist_kit cut [string range $stext 0 [expr {$send - 20}]]]
    set want "Error 3011: kit netlist [lithe::extract::kit_netlist $k] line $sline: subckt $inv has no .ends: the file is cut inside it"
    list [expr {[netlist_in cut_plain $k plain] eq $want}] [expr {[netlist_in cut_ext $k extracted] eq $want}]
} -result {1 1}

# --- the latch path's SDC ------------------------------------------------------

set sdc [read_text [dict get $latch_path sdc]]

test inputs-sdc-missing-verify {verify -latch_path with an SDC that is not there: Error 1805 naming it, before any check} -body {
    lassign [verify_on quick "-latch_path \[dict replace \$latch_path sdc nowhere.sdc\]"] rc out
    list $rc [regexp {Error 1805: verify: -latch_path sdc nowhere.sdc cannot be read} $out]
} -result {1 1}

test inputs-sdc-missing {the latch path with an SDC that is not there: Error 6112 naming it} -body {
    error_of { lithe_verify::check::latch_path::latch_path [dict replace $latch_path sdc [file join $dir nowhere.sdc]] $sample }
} -result "Error 6112: verify -latch_path: the design's sdc [file join $dir nowhere.sdc] cannot be read"

test inputs-sdc-cut {the SDC cut in the middle of a command: FAIL, OpenSTA's error naming the file and line} -body {
    set i [string first {[get_ports clk_sb]} $sdc [string first set_input_transition $sdc]]
    set p [write_text [file join $dir cut.sdc] [string range $sdc 0 [expr {$i + 5}]]]
    set r [lithe_verify::check::latch_path::latch_path [dict replace $latch_path sdc $p] $sample]
    list [dict get $r ok] [lsearch -inline -glob [dict get $r problems] "sta: Error*"] [lsearch -inline -glob [dict get $r problems] "sta exit*"]
} -match glob -result {0 {sta: Error 341: cut.sdc line *, incomplete command at end of file.} {sta exit 1}}

# --- the designs' Verilog ------------------------------------------------------

test inputs-verilog-missing-verify {verify -synth_design and -latch_path with a Verilog that is not there: Error 1805 naming it} -body {
    lassign [verify_on quick "-synth_design \[dict replace \$iso_wrapper verilog nowhere.v\]"] rc1 out1
    lassign [verify_on quick "-latch_path \[dict replace \$latch_path verilog nowhere.v\]"] rc2 out2
    list $rc1 [regexp {Error 1805: verify: -synth_design verilog nowhere.v cannot be read} $out1] \
        $rc2 [regexp {Error 1805: verify: -latch_path verilog nowhere.v cannot be read} $out2]
} -result {1 1 1 1}

test inputs-verilog-missing-synth {Yosys on a design whose Verilog is not there: FAIL, Yosys's error naming the file} -body {
    set r [lithe_verify::check::synth::yosys_map $sample [dict replace $iso_wrapper verilog [file join $dir nowhere.v]]]
    list [dict get $r ok] [lindex [dict get $r checks problems] 0]
} -result [list 0 "yosys exit 1: ERROR: File `[file join $dir nowhere.v]' not found or is a directory"]

set vtext [read_text [dict get $iso_wrapper verilog]]
test inputs-verilog-cut-synth {Yosys on the design's Verilog cut in the middle of a module: FAIL, Yosys's syntax error naming the file} -body {
    set i [string first "module iso_wrapper(" $vtext]
    set p [write_text [file join $dir iso_cut.v] [string range $vtext 0 [expr {$i + 200}]]]
    set r [lithe_verify::check::synth::yosys_map $sample [dict replace $iso_wrapper verilog $p]]
    list [dict get $r ok] [string match "yosys exit 1: $p:*: ERROR: syntax error*" [lindex [dict get $r checks problems] 0]]
} -result {0 1}

test inputs-verilog-missing-latch {the latch path with a Verilog that is not there: Error 6112 naming it} -body {
    error_of { lithe_verify::check::latch_path::latch_path [dict replace $latch_path verilog [file join $dir nowhere.v]] $sample }
} -result "Error 6112: verify -latch_path: the design's verilog [file join $dir nowhere.v] cannot be read"

set ltext [read_text [dict get $latch_path verilog]]
test inputs-verilog-cut-latch-top {the latch path's Verilog cut inside its top, before the latch: Error 6111 naming the file, the instance and the module} -body {
    set p [write_text [file join $dir latch_top_cut.v] [string range $ltext 0 [string first u_iso $ltext]]]
    error_of { lithe_verify::check::latch_path::latch_path [dict replace $latch_path verilog $p] $sample }
} -result "Error 6111: verify -latch_path: [file join $dir latch_top_cut.v] has no instance u_latch in module latch_path"

test inputs-verilog-cut-latch {the latch path's Verilog cut in its second module: FAIL, OpenSTA's syntax error naming the file and line} -body {
    set i [string first "module latch_path_port" $ltext]
    set p [write_text [file join $dir latch_cut.v] [string range $ltext 0 [expr {$i + 60}]]]
    set r [lithe_verify::check::latch_path::latch_path [dict replace $latch_path verilog $p] $sample]
    list [dict get $r ok] [lsearch -inline -glob [dict get $r problems] "sta: Error*"] [lsearch -inline -glob [dict get $r problems] "sta exit*"]
} -match glob -result [list 0 "sta: Error: * [file join $dir latch_cut.v] line *, syntax error" {sta exit 1}]

# --- a latch-path design on a library without the latch cell -----------------

# The sample without its latch cell's group.
set stext_lib [read_text $sample]
lassign [drop_group $stext_lib cell $latch] ls le
set nolatch [write_text [file join $dir lithe_nolatch.lib] "[string range $stext_lib 0 [expr {$ls - 1}]][string range $stext_lib [expr {$le + 1}] end]"]
set V [dict create designs [dict create synth {} latch_path $latch_path]]

test inputs-latch-cell-0 {the library with the latch: the judge step times it and passes} -body {
    set r [lithe_verify::check::latch_path::judge $V [dict create path $sample name sample] {}]
    list [dict get $r latch ok] [dict get $r latch problems]
} -result {1 {}}

test inputs-latch-cell {a library without the design's latch cell: a latch record, FAIL, its problem naming the cell; the figure and the report show it} -body {
    set d [lithe_verify::check::latch_path::judge $V [dict create path $nolatch name lithe_nolatch] {}]
    set R [dict create libs [list [dict merge [dict create name lithe_nolatch temp 150] $d]]]
    set md [lithe_verify::check::latch_path::markdown $R [dict get $R libs]]
    list [dict get $d latch ok] [dict get $d latch problems] \
        [lithe_verify::check::latch_path::figures $R] \
        [regexp "\\| lithe_nolatch \\| latch_path \\| no cell $latch \\| \\*\\*FAIL\\*\\* \\|" $md] \
        [regexp "\n- lithe_nolatch: the library has no cell $latch" $md]
} -result [list 0 [list "the library has no cell $latch, the design's latch instance u_latch ([dict get $latch_path verilog])"] \
    {{{OpenSTA latch setup/hold lithe_nolatch} 0}} 1 1]

test inputs-latch-cell-none {no latch-path design: the check gives no record, the library has nothing to time} -body {
    lithe_verify::check::latch_path::judge [dict create designs [dict create synth {} latch_path {}]] [dict create path $nolatch name lithe_nolatch] {}
} -result {}

cleanupTests
