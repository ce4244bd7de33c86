# tests/cases/latch_load.tcl with its setup tables the largest over three
# loads on Q alone (0.5 fF, 9.0 fF and 0.162 pF: the smallest, the middle
# and the largest index_2 of the delay grid), as LITHE found every
# constraint before its loads were refined around the peak.
set_kit sky130A -corner tt -vdd 1.80
define_cell sky130_fd_sc_hd__lpflow_inputisolatch_1 -netlist extracted
set_grid sky130_fd_sc_hd__lpflow_inputisolatch_1 -index_1 {0.01 1.5} \
    -index_2 {0.0005 0.00131045 0.00343455 0.00900162 0.0235923 0.0618331 0.162058} \
    -constraint_index_1 {0.01 1.5} -constraint_index_2 {0.01 1.5} -constraint_loads {0.0005 0.00900162 0.162058}
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin D -pin Q -timing_sense positive_unate -when "SLEEP_B"
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin D -timing_type setup_falling
set_temperature_sweep {130}
characterize
write_liberty -dir out/latch_load_three
