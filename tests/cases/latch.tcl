# The isolation latch alone at 25 C: the sequential arcs and constraints of
# inputisolatch_1 on the kit's grid (tests/latch*.test and the verifier's
# helpers read what it writes).
set_kit sky130A -corner tt -vdd 1.80
define_cell sky130_fd_sc_hd__lpflow_inputisolatch_1 -netlist extracted
set_grid sky130_fd_sc_hd__lpflow_inputisolatch_1 -from_kit
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin D -pin Q -timing_sense positive_unate -when "SLEEP_B"
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin Q -timing_type rising_edge
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin D -timing_type setup_falling
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin D -timing_type hold_falling
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin SLEEP_B -timing_type min_pulse_width
set_temperature_sweep {25}
characterize
write_liberty -dir out/latch
