# The isolation latch's setup tables at 130 C on a 2x2 grid, holding at
# every load on Q by the rule (every other index_2 of its delay tables and
# the largest, its max_capacitance, refined around the load that rules
# each entry): tests/latch_load.test checks them at every load of the
# delay grid and compares them with tests/cases/latch_load_three.tcl's,
# found at three loads alone.  The D -> Q arc gives the delay tables those
# loads come from: the kit's seven.
set_kit sky130A -corner tt -vdd 1.80
define_cell sky130_fd_sc_hd__lpflow_inputisolatch_1 -netlist extracted
set_grid sky130_fd_sc_hd__lpflow_inputisolatch_1 -index_1 {0.01 1.5} \
    -index_2 {0.0005 0.00131045 0.00343455 0.00900162 0.0235923 0.0618331 0.162058} \
    -constraint_index_1 {0.01 1.5} -constraint_index_2 {0.01 1.5}
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin D -pin Q -timing_sense positive_unate -when "SLEEP_B"
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin D -timing_type setup_falling
set_temperature_sweep {130}
characterize
write_liberty -dir out/latch_load
