# The isolation latch alone at 25 C, defined as the main job defines it
# (tests/cases/lpflow.tcl), so that after the main job every deck comes
# from the cache: tests/signoff_latch.test reads what it writes.
set_kit sky130A -corner tt -vdd 1.80
define_cell sky130_fd_sc_hd__lpflow_inputisolatch_1 -netlist extracted
set_grid sky130_fd_sc_hd__lpflow_inputisolatch_1 -from_kit \
    -constraint_index_1 {0.01 0.13 0.25 0.5 0.75 1.0 1.5} -constraint_index_2 {0.01 0.13 0.25 0.5 0.75 1.0 1.5}
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin D -pin Q -timing_sense positive_unate -when "SLEEP_B"
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin Q -timing_type rising_edge
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin D -timing_type setup_falling
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin D -timing_type hold_falling
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin SLEEP_B -timing_type min_pulse_width
set_temperature_sweep {25}
characterize
write_liberty -dir out/latch
