# The rc netlist (the layout's capacitance and its wiring's resistance) of
# isobufsrc_1 and clkinvkapwr_4 (the inverter Yosys maps with) through the
# whole sign-off, on the kit's loads (refined) at two of its fast input
# transitions, at a temperature the kit ships no table for.
set_kit sky130A -corner tt -vdd 1.80
foreach c {isobufsrc_1 clkinvkapwr_4} {
    define_cell sky130_fd_sc_hd__lpflow_$c -netlist rc
}
set_grid sky130_fd_sc_hd__lpflow_isobufsrc_1 -index_1 {0.0230506 0.0531329} -refine {1 1} \
    -index_2 {0.0005 0.00117076 0.00274138 0.00641901 0.0150303 0.0351939 0.082407}
set_grid sky130_fd_sc_hd__lpflow_clkinvkapwr_4 -index_1 {0.0230506 0.0531329} -refine {1 1} \
    -index_2 {0.0005 0.00170445 0.00581031 0.0198068 0.0675194 0.230167 0.784617}
define_arc sky130_fd_sc_hd__lpflow_isobufsrc_1 -related_pin A     -pin X -timing_sense positive_unate -when "!SLEEP"
define_arc sky130_fd_sc_hd__lpflow_isobufsrc_1 -related_pin SLEEP -pin X -timing_sense negative_unate -when "A"
define_arc sky130_fd_sc_hd__lpflow_clkinvkapwr_4 -related_pin A -pin Y -timing_sense negative_unate
set_temperature_sweep {30}
characterize
write_liberty -dir out/rc
source [file join [file dirname [info script]] designs.tcl]
verify -dir out/rc -synth_design $iso_wrapper
