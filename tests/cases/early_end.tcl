# The isolation latch's setup, hold and pulse-width tables on a 2x2 grid at
# 25 C, at one load on Q (no refinement): tests/early_end.test runs it
# twice, as it is and with every probe's run held to its settled end, and
# compares.
set_kit sky130A -corner tt -vdd 1.80
define_cell sky130_fd_sc_hd__lpflow_inputisolatch_1 -netlist extracted
set_grid sky130_fd_sc_hd__lpflow_inputisolatch_1 -from_kit \
    -constraint_index_1 {0.01 1.5} -constraint_index_2 {0.01 1.5} -constraint_loads {0.0005}
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin D -timing_type setup_falling
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin D -timing_type hold_falling
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin SLEEP_B -timing_type min_pulse_width
set_temperature_sweep {25}
characterize
write_liberty -dir out/early_end
