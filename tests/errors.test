# Bad input: a clear, numbered error naming the file, line or object.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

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
    script_error nokit1.tcl "set_kit sky999Z -corner tt -vdd 1.8\n"
} -match regexp -result {^1 .*Error 2001: nokit: .*sky999Z.*looked in /.*/sky999Z}

test errors-2 {a kit that is not installed says nokit and the path} -body {
    set empty [test_dir empty_pdk]
    script_error nokit2.tcl "set_kit sky130A -corner tt -vdd 1.8\n" [list PDK_ROOT=$empty]
} -match regexp -result "^1 .*Error 2001: nokit: .*[file join $dir .. empty_pdk]|^1 .*Error 2001: nokit: .*empty_pdk/sky130A"

test errors-3 {a corner the model library lacks} -body {
    script_error corner.tcl "set_kit sky130A -corner qq -vdd 1.8\n"
} -match glob -result {1 *Error 2002*qq*sky130.lib.spice*}

test errors-4 {an unknown option names the command, the script line and the usage} -body {
    script_error opt.tcl "set_kit sky130A -corner tt -vdd 1.8\nset_temperature_sweep {25} -bogus 3\n"
} -match glob -result {1 *opt.tcl line 2*Error 1002: set_temperature_sweep: unknown option -bogus*usage: set_temperature_sweep*}

test errors-5 {an arc on a pin the cell lacks names the cell and the pin} -body {
    script_error pin.tcl "set_kit sky130A -corner tt -vdd 1.8\ndefine_cell $cell -netlist plain\ndefine_arc $cell -related_pin B -pin Y -timing_sense negative_unate\n"
} -match glob -result "1 *pin.tcl line 3*Error 1302: define_arc $cell -related_pin B*no input pin B*"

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

test errors-9 {verify on a folder with no Liberty names the folder} -body {
    file mkdir [file join $dir emptyout]
    script_error v.tcl "set_kit sky130A -corner tt -vdd 1.8\nverify -dir emptyout\n"
} -match glob -result {1 *Error 6020: verify: no Liberty (*.lib) in emptyout*}

test errors-10 {a malformed Liberty names the file and line} -body {
    set bad [file join $dir bad.lib]
    set f [open $bad w]
    puts $f "library (x) \{\n  time_unit : \"1ns\" ;\n  cell (y) \{ area : 1 ; \n  pin (A) \{ ) \n\}\n"
    close $f
    list [catch {lithe::liberty::read_file $bad} msg] $msg
} -match glob -result "1 {Error 5004: Liberty */bad.lib line 4: *}"

cleanupTests
