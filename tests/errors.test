# Bad input: a clear, numbered error naming the file, line or object.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe_verify::libinfo

set dir [test_dir errors]
set cell sky130_fd_sc_hd__lpflow_clkinvkapwr_4

proc script_error {name text {envs {}}} {
    global dir
    set s [write_script $dir $name $text]
    set cmd [list env {*}$envs tclsh [file join $::root bin lithe] $s]
    in_dir $dir { set rc [catch {exec {*}$cmd 2>@1} out] }
    return [list $rc $out]
}

test errors-1 {an unknown kit name says nokit and where it looked} -body {
    script_error nokit1.tcl "set_kit nokit -corner tt -vdd 1.8\n"
} -match regexp -result {^1 .*Error 2001: nokit: .*nokit.*looked in /.*/nokit}

test errors-2 {a kit that is not installed says nokit and the path} -body {
    set empty [test_dir empty_pdk]
    script_error nokit2.tcl "set_kit sky130A -corner tt -vdd 1.8\n" [list PDK_ROOT=$empty]
} -match regexp -result "^1 .*Error 2005: nokit: .*[file join $dir .. empty_pdk]|^1 .*Error 2005: nokit: .*empty_pdk/sky130A"

test errors-3 {a corner the model library lacks} -body {
    script_error corner.tcl "set_kit sky130A -corner qq -vdd 1.8\n"
} -match glob -result {1 *Error 2002*qq*sky130.lib.spice*}

test errors-4 {an unknown option names the command, the script line and the usage} -body {
    script_error opt.tcl "set_kit sky130A -corner tt -vdd 1.8\nset_temperature_sweep {25} -bogus 3\n"
} -match glob -result {1 *opt.tcl:2: Error 1002: set_temperature_sweep: unknown option -bogus*usage: set_temperature_sweep*}

test errors-5 {an arc on a pin the cell lacks names the cell and the pin} -body {
    script_error pin.tcl "set_kit sky130A -corner tt -vdd 1.8\ndefine_cell $cell -netlist plain\ndefine_arc $cell -related_pin B -pin Y -timing_sense negative_unate\n"
} -match glob -result "1 *pin.tcl:3: Error 1302: define_arc $cell -related_pin B*no input pin B*"

test errors-6 {a cell the kit does not have} -body {
    script_error cell.tcl "set_kit sky130A -corner tt -vdd 1.8\ndefine_cell sky130_fd_sc_hd__nosuch_1\n"
} -match glob -result {1 *Error 1103: cell sky130_fd_sc_hd__nosuch_1 is not in the kit's Liberty*}

test errors-7 {a grid that does not increase} -body {
    script_error grid.tcl "set_kit sky130A -corner tt -vdd 1.8\ndefine_cell $cell -netlist plain\nset_grid $cell -index_1 {0.1 0.05} -index_2 {0.01}\n"
} -match glob -result {1 *Error 1403: set_grid * -index_1: indices must be positive and increasing*}

# A failed measure is an error naming cell, arc, edge, point and
# temperature, never a default value: at 0.1 V the output cannot reach its
# trip point within the transient.
test errors-8 {a failed measure names cell, arc, edge, point and temperature} -body {
    script_error lowv.tcl "set_kit sky130A -corner tt -vdd 0.1
define_cell $cell -netlist plain
define_arc $cell -related_pin A -pin Y -timing_sense negative_unate
set_grid $cell -index_1 {0.05} -index_2 {0.5}
set_temperature_sweep {-40}
characterize
write_liberty -dir out/lowv
"
} -match glob -result "1 *Error 4201: measure * failed: cell $cell, arc A->Y (negative_unate), edge output *, point (0,0) slew 0.05 ns load 0.5 pF, -40 C*"

test errors-8.1 {and writes no library} -body {
    file exists [file join $dir out lowv]
} -result 0

test errors-9 {verify on a folder whose manifest lists a library that is not there names both} -body {
    file mkdir [file join $dir emptyout]
    set f [open [file join $dir emptyout manifest.dict] w]
    puts -nonewline $f [lithe::record::text [dict create format $lithe::record::format \
        kit [list name sky130A corner tt vdd 1.8 models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] models_sha256 x] \
        options {} model_files {} simulator ngspice-45 option_line noinit recipe {} \
        libraries {lithe_x.lib {corner tt vdd 1.8 temp 25}} cells {} decks {}]]
    close $f
    script_error v.tcl "set_kit sky130A -corner tt -vdd 1.8\nverify -dir emptyout\n"
} -match glob -result {1 *v.tcl:2: Error 6020: verify: the manifest lists lithe_x.lib, which is not in emptyout*}

test errors-9.1 {verify's designs: not a key-value list, a key missing, a file that cannot be read; each refused before any check starts, naming the option} -body {
    list [script_error v1.tcl "verify -dir emptyout -synth_design {verilog}\n"] \
        [script_error v2.tcl "verify -dir emptyout -latch_path {verilog x.v sdc x.sdc top t port_top p}\n"] \
        [script_error v3.tcl "verify -dir emptyout -synth_design {verilog nowhere.v top t functions A}\n"]
} -match glob -result {{1 *v1.tcl:1: Error 1803: verify: -synth_design 'verilog' is not a list of keys and values*} {1 *v2.tcl:1: Error 1804: verify: -latch_path lacks 'instance' (it needs verilog, sdc, top, port_top, instance)*} {1 *v3.tcl:1: Error 1805: verify: -synth_design verilog nowhere.v cannot be read*}}

test errors-10 {a malformed Liberty names the file and line} -body {
    set bad [file join $dir bad.lib]
    set f [open $bad w]
    puts $f "library (x) \{\n  time_unit : \"1ns\" ;\n  cell (y) \{ area : 1 ; \n  pin (A) \{ ) \n\}\n"
    close $f
    list [catch {lithe::liberty::read_file $bad} msg] $msg
} -match glob -result "1 {Error 5004: Liberty */bad.lib line 4: *}"

# --- Bad input and faults: each a numbered error, or the right result.

# Counts of the Error lines in text (each message once).
proc count_of {pattern text} { return [regexp -all -- $pattern $text] }

test errors-11 {PDK_ROOT unset: nokit, saying PDK_ROOT is not set, no built-in path} -body {
    lassign [script_error nopdk.tcl "set_kit sky130A -corner tt -vdd 1.8\n" [list -u PDK_ROOT]] rc out
    list $rc [regexp {nopdk.tcl:1: Error 2006: nokit: PDK_ROOT is not set} $out] \
        [expr {[string first [file normalize $::env(PDK_ROOT)] $out] >= 0}]
} -result {1 1 0}

test errors-12 {characterize before any define_cell: numbered error, not "0 deck(s)"} -body {
    lassign [script_error early.tcl "set_kit sky130A -corner tt -vdd 1.8\nset_temperature_sweep {25}\ncharacterize\n"] rc out
    list $rc [regexp {early.tcl:3: Error 4307: characterize: no cell is defined} $out] [regexp {deck\(s\)} $out]
} -result {1 1 0}

test errors-13 {temperatures {25 25.0}: the repeat is refused, naming both} -body {
    script_error rep.tcl "set_kit sky130A -corner tt -vdd 1.8\nset_temperature_sweep {25 25.0}\n"
} -match glob -result {1 *rep.tcl:2: Error 1505: set_temperature_sweep: temperature 25.0 repeats 25*}

test errors-14 {temperatures whose library names would collide are refused, not overwritten} -body {
    script_error coll.tcl "set_kit sky130A -corner tt -vdd 1.8\nset_temperature_sweep {25 25.00001}\n"
} -match glob -result {1 *coll.tcl:2: Error 1506: set_temperature_sweep: 25 C and 25.00001 C would both be written as the library for 025C*}

# Limits checked before any simulator starts: no progress line, no deck.
proc limit_script {name grid} {
    return "set_kit sky130A -corner tt -vdd 1.8
define_cell sky130_fd_sc_hd__lpflow_clkinvkapwr_4 -netlist plain
define_arc sky130_fd_sc_hd__lpflow_clkinvkapwr_4 -related_pin A -pin Y -timing_sense negative_unate
set_grid sky130_fd_sc_hd__lpflow_clkinvkapwr_4 $grid
set_temperature_sweep {25}
characterize
"
}
test errors-15 {a 5000 pF load is refused with its value and the cell's limit before any simulator starts} -body {
    set work [test_dir errors_limit_work]
    lassign [script_error bigload.tcl [limit_script bigload.tcl {-index_1 {0.05} -index_2 {0.01 5000}}] [list LITHE_WORK=$work]] rc out
    list $rc [regexp {bigload.tcl:6: Error 4314: cell sky130_fd_sc_hd__lpflow_clkinvkapwr_4 arc A->Y point \(0,1\): load 5000 pF is beyond the cell's max_capacitance 0.784617 pF} $out] \
        [regexp {decks done} $out] [llength [glob -nocomplain -directory [file join $work cache] */*.out]]
} -result {1 1 0 0}

test errors-16 {an input transition beyond max_transition is refused with its value} -body {
    lassign [script_error bigslew.tcl [limit_script bigslew.tcl {-index_1 {0.05 3.0} -index_2 {0.01}}]] rc out
    list $rc [regexp {bigslew.tcl:6: Error 4313: cell \S+ arc A->Y point \(1,0\): input transition 3.0 ns is beyond the cell's max_transition 1.5 ns} $out] [regexp {decks done} $out]
} -result {1 1 0}

test errors-17 {a grid over the cap is refused naming the cell} -body {
    set i1 [lmap k [lrange {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17} 0 16] {expr {0.01 * $k}}]
    set i2 [lmap k [lrange {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} 0 15] {expr {0.001 * $k}}]
    lassign [script_error biggrid.tcl [limit_script biggrid.tcl [list -index_1 $i1 -index_2 $i2]]] rc out
    list $rc [regexp {biggrid.tcl:6: Error 4312: cell sky130_fd_sc_hd__lpflow_clkinvkapwr_4: a grid of 17 x 16 = 272 points per table is more than the cap of 256} $out]
} -result {1 1}

# write_liberty under a regular file: a numbered error naming the folder;
# nothing computed is lost: the rerun into a good folder is all cache.
test errors-18 {write_liberty -dir under a regular file: numbered error, no trace; the rerun comes from the cache} -body {
    set work [test_dir errors_write_work]
    set f [open [file join $dir afile] w]; puts $f x; close $f
    set body "set_kit sky130A -corner tt -vdd 1.8
define_cell $cell -netlist plain
define_arc $cell -related_pin A -pin Y -timing_sense negative_unate
set_grid $cell -index_1 {0.05} -index_2 {0.01}
set_temperature_sweep {25}
characterize
"
    lassign [script_error wr1.tcl "${body}write_liberty -dir afile/out\n" [list LITHE_WORK=$work]] rc1 out1
    lassign [script_error wr2.tcl "${body}write_liberty -dir out/wr2\n" [list LITHE_WORK=$work]] rc2 out2
    list $rc1 [count_of {wr1.tcl:7: Error 5103: write_liberty -dir afile/out: cannot make the output folder} $out1] \
        [regexp {while executing|invoked from} $out1] \
        $rc2 [char_counts $out2] [file exists [file join $dir out wr2 lithe_sky130_fd_sc_hd__tt_025C_1v80.lib]]
} -result {1 1 0 0 {2 2 0} 1}

# {25.5 26}: two libraries, each with its own temperature.
test errors-19 {temperatures {25.5 26}: two libraries, neither overwritten, each with its temperature} -body {
    lassign [script_error half.tcl "set_kit sky130A -corner tt -vdd 1.8
define_cell $cell -netlist plain
define_arc $cell -related_pin A -pin Y -timing_sense negative_unate
set_grid $cell -index_1 {0.05} -index_2 {0.01}
set_temperature_sweep {25.5 26}
characterize
write_liberty -dir out/half
"] rc out
    set libs [lsort [glob -nocomplain -tails -directory [file join $dir out half] *.lib]]
    list $rc $libs [lmap l $libs {
        expr {[dict get [lithe_verify::libinfo::read [file join $dir out half $l]] temp]}
    }]
} -result {0 {lithe_sky130_fd_sc_hd__tt_025p5C_1v80.lib lithe_sky130_fd_sc_hd__tt_026C_1v80.lib} {25.5 26.0}}

# --- Arcs checked against the cell's function (Boolean difference).
set iso sky130_fd_sc_hd__lpflow_isobufsrc_1
proc arc_script {name arc} {
    global iso
    return "set_kit sky130A -corner tt -vdd 1.8\ndefine_cell $iso -netlist plain\n$arc\n"
}
test errors-20 {a -when under which the arc is masked names cell and arc} -body {
    script_error mask.tcl [arc_script mask.tcl "define_arc $iso -related_pin A -pin X -timing_sense positive_unate -when \"SLEEP\""]
} -match glob -result "1 *mask.tcl:3: Error 1306: define_arc $iso A->X -when \"SLEEP\": the arc is masked*"

test errors-21 {a -timing_sense the function contradicts names cell, arc and the sense found} -body {
    script_error sense.tcl [arc_script sense.tcl "define_arc $iso -related_pin A -pin X -timing_sense negative_unate -when \"!SLEEP\""]
} -match glob -result "1 *sense.tcl:3: Error 1307: define_arc $iso A->X -timing_sense negative_unate: the function X = (A&!SLEEP) is positive_unate in A with !SLEEP*"

test errors-22 {a -when naming a pin that is not a side input} -body {
    script_error side.tcl [arc_script side.tcl "define_arc $iso -related_pin A -pin X -when \"A&!SLEEP\""]
} -match glob -result "1 *side.tcl:3: Error 1305: define_arc $iso A->X -when \"A&!SLEEP\": A is not a side input of the arc*"

test errors-23 {without -when and -timing_sense both come from the function: SLEEP->X is negative_unate with A high} -body {
    lithe::design::reset
    set_kit sky130A -corner tt -vdd 1.8
    define_cell $iso -netlist plain
    define_arc $iso -related_pin SLEEP -pin X
    define_arc $iso -related_pin A -pin X -when "!SLEEP"
    lmap a [dict get [lithe::design::cell $iso] arcs] { list [dict get $a timing_sense] [dict get $a side] [dict get $a when] }
} -result {{negative_unate {A 1} {}} {positive_unate {SLEEP 0} !SLEEP}}

test errors-24 {-refine takes two counts} -body {
    script_error refine.tcl "set_kit sky130A -corner tt -vdd 1.8\ndefine_cell $iso -netlist plain\nset_grid $iso -from_kit -refine {1}\n"
} -match glob -result "1 *refine.tcl:3: Error 1405: set_grid $iso -refine '1': give two counts*"

test errors-24.2 {-refine's counts per interval: a list of the wrong length or with a non-count is error 1407 naming the index; a count per interval runs} -body {
    list [script_error refine2.tcl "set_kit sky130A -corner tt -vdd 1.8\ndefine_cell $iso -netlist plain\nset_grid $iso -from_kit -refine {{1 1 1} 1}\n"] \
        [script_error refine3.tcl "set_kit sky130A -corner tt -vdd 1.8\ndefine_cell $iso -netlist plain\nset_grid $iso -from_kit -refine {1 {0 0 0 1 1 x}}\n"] \
        [lindex [script_error refine4.tcl "set_kit sky130A -corner tt -vdd 1.8\ndefine_cell $iso -netlist plain\nset_grid $iso -from_kit -refine {{0 0 0 0 1 1} 0}\n"] 0]
} -match glob -result "{1 {*refine2.tcl:3: Error 1407: set_grid $iso -refine '{1 1 1} 1': index_1 has 7 indices: give it one count >= 0, or 6 counts >= 0, one per interval*}} {1 {*refine3.tcl:3: Error 1407: set_grid $iso -refine '1 {0 0 0 1 1 x}': index_2 has 7 indices*}} 0"

test errors-24.1 {-constraint_refine takes two counts} -body {
    script_error crefine.tcl "set_kit sky130A -corner tt -vdd 1.8\ndefine_cell $iso -netlist plain\nset_grid $iso -from_kit -constraint_refine {1 -1}\n"
} -match glob -result "1 *crefine.tcl:3: Error 1405: set_grid $iso -constraint_refine '1 -1': give two counts*"

test errors-24.3 {-constraint_loads: a load just past the largest index_2 (the output's max_capacitance) is error 1408 naming it, the largest itself runs; loads out of order are 1403} -body {
    set latch sky130_fd_sc_hd__lpflow_inputisolatch_1
    set head "set_kit sky130A -corner tt -vdd 1.8\ndefine_cell $latch -netlist plain\n"
    list [script_error cload1.tcl "${head}set_grid $latch -index_1 {0.01} -index_2 {0.0005 0.162058} -constraint_loads {0.0005 0.1621}\n"] \
        [lindex [script_error cload2.tcl "${head}set_grid $latch -index_1 {0.01} -index_2 {0.0005 0.162058} -constraint_loads {0.0005 0.162058}\n"] 0] \
        [script_error cload3.tcl "${head}set_grid $latch -index_1 {0.01} -index_2 {0.0005 0.162058} -constraint_loads {0.01 0.005}\n"]
} -match glob -result "{1 {*cload1.tcl:3: Error 1408: set_grid sky130_fd_sc_hd__lpflow_inputisolatch_1 -constraint_loads: load 0.1621 pF is beyond the largest index_2 (0.162058 pF), the output's max_capacitance*}} 0 {1 {*cload3.tcl:3: Error 1403: set_grid sky130_fd_sc_hd__lpflow_inputisolatch_1 -constraint_loads: indices must be positive and increasing (0.01 0.005)*}}"

test errors-24.4 {-span keeps the entries that bracket each span: inside, on an index, in the last interval, at the last index; a span that is no pair of pairs is error 1409, one just past the last index 1410} -body {
    set out {}
    foreach span {
        {{0.025 0.03} {0.0025 0.0035}}
        {{0.02 0.04} {0.002 0.002}}
        {{0.05 0.07} {0.001 0.004}}
        {{0.08 0.08} {0.004 0.004}}
    } {
        lithe::design::reset
        set_kit sky130A -corner tt -vdd 1.8
        define_cell $iso -netlist plain
        set_grid $iso -index_1 {0.01 0.02 0.04 0.08} -index_2 {0.001 0.002 0.004} -span $span
        set g [dict get [lithe::design::cell $iso] grid]
        lappend out [list [dict get $g index_1] [dict get $g index_2]]
    }
    set head "set_kit sky130A -corner tt -vdd 1.8\ndefine_cell $iso -netlist plain\n"
    lappend out [script_error span1.tcl "${head}set_grid $iso -index_1 {0.01 0.02} -index_2 {0.001 0.002} -span {0.01 0.02}\n"] \
        [script_error span2.tcl "${head}set_grid $iso -index_1 {0.01 0.02} -index_2 {0.001 0.002} -span {{0.01 0.02} {0.001 0.002001}}\n"]
} -match glob -result "{{0.02 0.04} {0.002 0.004}} {{0.02 0.04} {0.002 0.004}} {{0.04 0.08} {0.001 0.002 0.004}} {{0.04 0.08} {0.002 0.004}} {1 {*span1.tcl:3: Error 1409: set_grid $iso -span '0.01 0.02': give*}} {1 {*span2.tcl:3: Error 1410: set_grid $iso -span: index_2's span 0.001..0.002001 is not within its indices 0.001..0.002*}}"

# One condition record per sweep point: -from 0 -to 1 -step 0.25 gives five
# temperatures and five library names.
test errors-25 {-from 0 -to 1 -step 0.25: five conditions, five library names} -body {
    lithe::design::reset
    set_kit sky130A -corner tt -vdd 1.8
    set_temperature_sweep -from 0 -to 1 -step 0.25
    set k [lithe::design::kit]
    lmap c [lithe::design::conditions] { lithe::libwrite::library_name $k $c }
} -result {lithe_sky130_fd_sc_hd__tt_000C_1v80 lithe_sky130_fd_sc_hd__tt_000p25C_1v80 lithe_sky130_fd_sc_hd__tt_000p5C_1v80 lithe_sky130_fd_sc_hd__tt_000p75C_1v80 lithe_sky130_fd_sc_hd__tt_001C_1v80}

# write_liberty writes exactly the conditions of the current sweep: a
# second sweep after characterize is an error for the new temperatures, and
# the old ones are never written again.
test errors-26 {a sweep changed after characterize: write_liberty refuses the new temperature, writes only the current ones} -body {
    set work [test_dir errors_sweep_work]
    set body "set_kit sky130A -corner tt -vdd 1.8
define_cell $cell -netlist plain
define_arc $cell -related_pin A -pin Y -timing_sense negative_unate
set_grid $cell -index_1 {0.05} -index_2 {0.01}
set_temperature_sweep {25 60}
characterize
"
    lassign [script_error sw1.tcl "${body}set_temperature_sweep {25 70}\nwrite_liberty -dir out/sw1\n" [list LITHE_WORK=$work]] rc1 out1
    lassign [script_error sw2.tcl "${body}set_temperature_sweep {60}\nwrite_liberty -dir out/sw2\n" [list LITHE_WORK=$work]] rc2 out2
    list $rc1 [regexp {sw1.tcl:8: Error 5105: write_liberty: cell \S+ has no tables for tt/1.8V/70C} $out1] \
        [file exists [file join $dir out sw1]] \
        $rc2 [lsort [glob -nocomplain -tails -directory [file join $dir out sw2] *.lib]]
} -result {1 1 0 0 lithe_sky130_fd_sc_hd__tt_060C_1v80.lib}

test errors-27 {verify on a folder whose manifest is missing names the folder} -body {
    file mkdir [file join $dir nomanifest]
    file copy -force [file join $::root tests cases lithe_sky130_fd_sc_hd__tt_150C_1v80.lib] [file join $dir nomanifest]
    script_error nm.tcl "set_kit sky130A -corner tt -vdd 1.8\nverify -dir nomanifest\n"
} -match glob -result {1 *nm.tcl:2: Error 6021: verify: no manifest in nomanifest*}

# --- The latch's arcs, checked against the kit's latch group.
set latch sky130_fd_sc_hd__lpflow_inputisolatch_1
proc latch_script {arc} {
    global latch
    return "set_kit sky130A -corner tt -vdd 1.8\ndefine_cell $latch -netlist plain\n$arc\n"
}
test errors-28 {a setup on the enable's opening edge names the latch and the arc type it closes on} -body {
    script_error seq1.tcl [latch_script "define_arc $latch -related_pin SLEEP_B -pin D -timing_type setup_rising"]
} -match glob -result "1 *seq1.tcl:3: Error 1310: define_arc $latch SLEEP_B->D -timing_type setup_rising: the latch (data_in D, enable SLEEP_B, output Q) opens on the enable's rising edge and closes on its falling edge; this arc type is -related_pin SLEEP_B -pin D -timing_type setup_falling*"

test errors-29 {an edge arc from the data pin is refused: it belongs to the enable} -body {
    script_error seq2.tcl [latch_script "define_arc $latch -related_pin D -pin Q -timing_type rising_edge"]
} -match glob -result "1 *seq2.tcl:3: Error 1310: define_arc $latch D->Q -timing_type rising_edge: *this arc type is -related_pin SLEEP_B -pin Q -timing_type rising_edge*"

test errors-30 {a sequential arc on a combinational cell names the cell} -body {
    script_error seq3.tcl [arc_script seq3.tcl "define_arc $iso -related_pin SLEEP -pin A -timing_type setup_falling"]
} -match glob -result "1 *seq3.tcl:3: Error 1309: define_arc $iso SLEEP->A -timing_type setup_falling: the kit's Liberty gives the cell no latch group*"

test errors-31 {-when on a sequential arc is refused} -body {
    script_error seq4.tcl [latch_script "define_arc $latch -related_pin SLEEP_B -pin Q -timing_type rising_edge -when D"]
} -match glob -result "1 *seq4.tcl:3: Error 1311: define_arc $latch SLEEP_B->Q -timing_type rising_edge: -timing_sense and -when belong to combinational arcs*"

test errors-32 {the transparent path D->Q is an arc of the latch's function: masked when the latch is closed} -body {
    script_error seq5.tcl [latch_script "define_arc $latch -related_pin D -pin Q -when \"!SLEEP_B\""]
} -match glob -result "1 *seq5.tcl:3: Error 1306: define_arc $latch D->Q -when \"!SLEEP_B\": the arc is masked: Q = ((SLEEP_B)&(D)) does not depend on D when !SLEEP_B*"

test errors-33 {a latch's arcs: D->Q positive_unate with SLEEP_B high; the sequential arcs carry the latch's pins} -body {
    lithe::design::reset
    set_kit sky130A -corner tt -vdd 1.8
    define_cell $latch -netlist plain
    define_arc $latch -related_pin D -pin Q
    define_arc $latch -related_pin SLEEP_B -pin Q -timing_type rising_edge
    define_arc $latch -related_pin SLEEP_B -pin D -timing_type hold_falling
    define_arc $latch -related_pin SLEEP_B -pin SLEEP_B -timing_type min_pulse_width
    lmap a [dict get [lithe::design::cell $latch] arcs] {
        list [dict get $a timing_type] [dict get $a timing_sense] [dict get $a side] \
            [expr {[dict exists $a latch] ? [dict get $a latch] : {}}] }
} -result {{combinational positive_unate {SLEEP_B 1} {}} {rising_edge non_unate {} {data_in D enable SLEEP_B active 1 output Q}} {hold_falling {} {} {data_in D enable SLEEP_B active 1 output Q}} {min_pulse_width {} {} {data_in D enable SLEEP_B active 1 output Q}}}

# A bisection whose ends do not bracket is an error naming what the
# caller passes: cell, arc, point and temperature.
test errors-34 {a bisection whose relaxed end fails, or whose failing end passes, is an error naming its point} -body {
    package require lithe::bisect
    set b [lithe::bisect::new -0.5 1.25]
    set w "cell C arc SLEEP_B->D (setup_falling, data rise) point (1,2) at 150 C"
    list [catch {lithe::bisect::bracket $b 0 0 $w} m1] $m1 [catch {lithe::bisect::bracket $b 1 1 $w} m2] $m2 \
        [lithe::bisect::bracket $b 1 0 $w]
} -result {1 {Error 4320: cell C arc SLEEP_B->D (setup_falling, data rise) point (1,2) at 150 C: the relaxed end (1.25 ns) fails the criterion; the bisection does not bracket} 1 {Error 4321: cell C arc SLEEP_B->D (setup_falling, data rise) point (1,2) at 150 C: the failing end (-0.5 ns) passes the criterion; the bisection does not bracket} {lo -0.5 hi 1.25 iter 0 full {-0.5 1.25} res 0.00042724609375}}

test errors-35 {a bisection halves its bracket once per round, by count, and keeps the passing end} -body {
    set b [lithe::bisect::new 0.0 4.096]
    set rounds 0
    # the threshold at 1.0 ns: above passes
    while {![lithe::bisect::done $b]} {
        set b [lithe::bisect::narrow $b [expr {[lithe::bisect::mid $b] >= 1.0}]]
        incr rounds
    }
    list $rounds [expr {[lithe::bisect::result $b] >= 1.0 && [lithe::bisect::result $b] - 1.0 <= 4.096 / 4096}]
} -result {12 1}

cleanupTests
