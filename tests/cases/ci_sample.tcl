# The CI sample: the main job (tests/cases/lpflow.tcl) cut to the four cells
# that between them hold every kind of arc and supply, on the main job's
# grids at its five temperatures, verified in full.
#   clkinvkapwr_4    the always-on supply (KAPWR), an inverting clock arc
#   inputiso1n_1     SLEEP_B isolation: arcs with when and sdf_cond
#   isobufsrc_8      SLEEP->X alone: the worst grid point of the refinement
#                    study, negative and near-zero delays at slow input
#                    slews, the kit's tables on the slower side (its A->X
#                    arc is the main job's: CI's hour does not hold it)
#   inputisolatch_1  latch arcs, setup, hold and minimum pulse width
set_kit sky130A -corner tt -vdd 1.80
# the main job's per-cell grids (doc/grid-refinement.md)
foreach {c refine} {
    clkinvkapwr_4 {{0 0 1 1 1 1} {0 0 1 1 1 1}}
    inputiso1n_1  {{0 0 0 0 1 1} 0}
    isobufsrc_8   {{0 1 1 1 1 1} {0 0 1 1 1 1}}
} {
    define_cell sky130_fd_sc_hd__lpflow_$c -netlist extracted
    set_grid sky130_fd_sc_hd__lpflow_$c -from_kit -refine $refine
}
define_arc sky130_fd_sc_hd__lpflow_clkinvkapwr_4 -related_pin A -pin Y -timing_sense negative_unate
define_arc sky130_fd_sc_hd__lpflow_inputiso1n_1 -related_pin A     -pin X -timing_sense positive_unate -when "SLEEP_B"
define_arc sky130_fd_sc_hd__lpflow_inputiso1n_1 -related_pin SLEEP_B -pin X -timing_sense negative_unate -when "!A"
define_arc sky130_fd_sc_hd__lpflow_isobufsrc_8  -related_pin SLEEP -pin X -timing_sense negative_unate -when "A"
# the isolation latch: transparent while SLEEP_B is high, closes on its fall
define_cell sky130_fd_sc_hd__lpflow_inputisolatch_1 -netlist extracted
set_grid sky130_fd_sc_hd__lpflow_inputisolatch_1 -from_kit \
    -constraint_index_1 {0.01 0.13 0.25 0.5 0.75 1.0 1.5} -constraint_index_2 {0.01 0.13 0.25 0.5 0.75 1.0 1.5}
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin D -pin Q -timing_sense positive_unate -when "SLEEP_B"
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin Q -timing_type rising_edge
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin D -timing_type setup_falling
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin D -timing_type hold_falling
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin SLEEP_B -timing_type min_pulse_width
set_temperature_sweep {-40 25 100 125 150}
characterize
write_liberty -dir out/ci_sample
source [file join [file dirname [info script]] designs.tcl]
verify -dir out/ci_sample -synth_design $iso_wrapper -latch_path $latch_path
# the interpolation audit of the verified libraries: the line through the
# kit's corners (25 and 100 C) against every other temperature's entries
report_interpolation -dir out/ci_sample
