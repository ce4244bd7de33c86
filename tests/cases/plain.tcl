set_kit sky130A -corner tt -vdd 1.80
define_cell sky130_fd_sc_hd__lpflow_clkinvkapwr_4 -netlist plain
define_arc sky130_fd_sc_hd__lpflow_clkinvkapwr_4 -related_pin A -pin Y -timing_sense negative_unate
set_grid sky130_fd_sc_hd__lpflow_clkinvkapwr_4 -from_kit -refine {1 1}
set_temperature_sweep {-40 25 100 125 150}
characterize
write_liberty -dir out/plain
source [file join [file dirname [info script]] designs.tcl]
verify -dir out/plain -synth_design $iso_wrapper
