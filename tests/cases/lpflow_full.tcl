# The full sweep: the main job (tests/cases/lpflow.tcl), its cells, arcs
# and grids as they stand there, at every 5 C from -40 to 150 C (39
# libraries, those at or above 125 C extrapolating the models), verified
# in full.  Long form, outside CI: doc/lpflow-full-report.md.
set_kit sky130A -corner tt -vdd 1.80
# the kit's indices with a geometric point inserted where a cell's tables
# bend (doc/grid-refinement.md, per-cell grids): one count per kit
# interval, or one for every interval; the cells without a per-interval
# study keep a point in every interval
foreach {c refine} {
    isobufsrc_1   {1 1}
    isobufsrc_8   {{0 1 1 1 1 1} {0 0 1 1 1 1}}
    inputiso0p_1  {1 1}
    inputiso1n_1  {{0 0 0 0 1 1} 0}
    clkbufkapwr_2 {1 1}
    clkinvkapwr_4 {{0 0 1 1 1 1} {0 0 1 1 1 1}}
} {
    define_cell sky130_fd_sc_hd__lpflow_$c -netlist extracted
    set_grid sky130_fd_sc_hd__lpflow_$c -from_kit -refine $refine
}
define_arc sky130_fd_sc_hd__lpflow_isobufsrc_1  -related_pin A     -pin X -timing_sense positive_unate -when "!SLEEP"
define_arc sky130_fd_sc_hd__lpflow_isobufsrc_1  -related_pin SLEEP -pin X -timing_sense negative_unate -when "A"
define_arc sky130_fd_sc_hd__lpflow_isobufsrc_8  -related_pin A     -pin X -timing_sense positive_unate -when "!SLEEP"
define_arc sky130_fd_sc_hd__lpflow_isobufsrc_8  -related_pin SLEEP -pin X -timing_sense negative_unate -when "A"
define_arc sky130_fd_sc_hd__lpflow_inputiso0p_1 -related_pin A     -pin X -timing_sense positive_unate -when "!SLEEP"
define_arc sky130_fd_sc_hd__lpflow_inputiso0p_1 -related_pin SLEEP -pin X -timing_sense negative_unate -when "A"
define_arc sky130_fd_sc_hd__lpflow_inputiso1n_1 -related_pin A     -pin X -timing_sense positive_unate -when "SLEEP_B"
define_arc sky130_fd_sc_hd__lpflow_inputiso1n_1 -related_pin SLEEP_B -pin X -timing_sense negative_unate -when "!A"
define_arc sky130_fd_sc_hd__lpflow_clkbufkapwr_2 -related_pin A -pin X -timing_sense positive_unate
define_arc sky130_fd_sc_hd__lpflow_clkinvkapwr_4 -related_pin A -pin Y -timing_sense negative_unate
# the isolation latch: transparent while SLEEP_B is high, closes on its fall
define_cell sky130_fd_sc_hd__lpflow_inputisolatch_1 -netlist extracted
set_grid sky130_fd_sc_hd__lpflow_inputisolatch_1 -from_kit \
    -constraint_index_1 {0.01 0.13 0.25 0.5 0.75 1.0 1.5} -constraint_index_2 {0.01 0.13 0.25 0.5 0.75 1.0 1.5}
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin D -pin Q -timing_sense positive_unate -when "SLEEP_B"
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin Q -timing_type rising_edge
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin D -timing_type setup_falling
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin D -timing_type hold_falling
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin SLEEP_B -timing_type min_pulse_width
set_temperature_sweep -from -40 -to 150 -step 5
characterize
write_liberty -dir out/lpflow_full
source [file join [file dirname [info script]] designs.tcl]
verify -dir out/lpflow_full -synth_design $iso_wrapper -latch_path $latch_path
# the interpolation audit of the verified libraries: the line through the
# kit's corners (25 and 100 C) against every other temperature's entries
report_interpolation -dir out/lpflow_full
# the monitor against the timed paths (tests/cases/paths.spec) on the
# sweep's libraries: the growth from 50 to 150 C in 5 C steps
report_monitor -dir out/lpflow_full -paths [file join [file dirname [info script]] paths.spec]
