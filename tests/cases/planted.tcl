# The isolation latch alone at 25 C (the planted faults' library) on a 2x2
# constraint grid, its setup, hold and pulse width holding at every load
# on Q by the rule: tests/planted.test verifies it with its planted faults
# and every deck handed to the runner recorded.  The D -> Q arc gives the
# delay tables those loads come from: the kit's lightest, a middle one and
# Q's max_capacitance, so that an entry's second round has a neighbour on
# each side of a middle load; the enable's arc makes it a latch to OpenSTA.
# Grids this coarse miss at their midpoints (the unseen points of the delay
# arcs and of setup and hold): those are the library's own failures, apart
# from which each fault's are judged.
set_kit sky130A -corner tt -vdd 1.80
define_cell sky130_fd_sc_hd__lpflow_inputisolatch_1 -netlist extracted
set_grid sky130_fd_sc_hd__lpflow_inputisolatch_1 -index_1 {0.01 1.5} \
    -index_2 {0.0005 0.00900162 0.162058} \
    -constraint_index_1 {0.01 1.5} -constraint_index_2 {0.01 1.5}
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin D -pin Q -timing_sense positive_unate -when "SLEEP_B"
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin Q -timing_type rising_edge
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin D -timing_type setup_falling
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin D -timing_type hold_falling
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin SLEEP_B -timing_type min_pulse_width
set_temperature_sweep {25}
characterize
write_liberty -dir out/planted
