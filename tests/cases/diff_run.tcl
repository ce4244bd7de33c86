# diff_run's own small run (tests/diff_run.test): the always-on inverter
# clkinvkapwr_4 and the isolation cell inputiso1n_1 (two arcs, each with a
# when) on 3x3 grids of the kit's slews and loads, at 25 C.  The test
# writes its variants from this text: another model library, a simulator
# option, another temperature, a copy of lib/ with a planted bug.
set_kit sky130A -corner tt -vdd 1.80
define_cell sky130_fd_sc_hd__lpflow_clkinvkapwr_4 -netlist extracted
set_grid sky130_fd_sc_hd__lpflow_clkinvkapwr_4 -index_1 {0.01 0.122474 1.5} -index_2 {0.0005 0.01980677 0.2301669}
define_arc sky130_fd_sc_hd__lpflow_clkinvkapwr_4 -related_pin A -pin Y -timing_sense negative_unate
define_cell sky130_fd_sc_hd__lpflow_inputiso1n_1 -netlist extracted
set_grid sky130_fd_sc_hd__lpflow_inputiso1n_1 -index_1 {0.01 0.122474 1.5} -index_2 {0.0005 0.009202785 0.1693825}
define_arc sky130_fd_sc_hd__lpflow_inputiso1n_1 -related_pin A -pin X -timing_sense positive_unate -when "SLEEP_B"
define_arc sky130_fd_sc_hd__lpflow_inputiso1n_1 -related_pin SLEEP_B -pin X -timing_sense negative_unate -when "!A"
set_temperature_sweep {25}
characterize
write_liberty -dir out/base
