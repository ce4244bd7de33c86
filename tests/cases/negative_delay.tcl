# Negative delays: a slow input (the kit's 1.5 ns row) into a fast cell on
# the kit's netlist as shipped, where the output passes its last trip point
# before the input reaches its delay trip point.  Each transient must run
# on past the input's ramp, so that the delay's trigger is simulated.  At
# 30 C: beside the kit's 25 C, where the three arcs were found, without a
# kit table to compare with (not what this case is about).
set_kit sky130A -corner tt -vdd 1.80
foreach {cell rp pin sense when} {
    inv_1               A     Y negative_unate ""
    nor2_8              B     Y negative_unate "!A"
    lpflow_isobufsrc_8  SLEEP X negative_unate "A"
} {
    set c sky130_fd_sc_hd__$cell
    define_cell $c -netlist plain
    if {$when eq ""} {
        define_arc $c -related_pin $rp -pin $pin -timing_sense $sense
    } else {
        define_arc $c -related_pin $rp -pin $pin -timing_sense $sense -when $when
    }
}
# the kit's 1.5 ns row at the kit's loads of each cell
set_grid sky130_fd_sc_hd__inv_1 -index_1 {1.5} -refine {0 1} \
    -index_2 {0.0005 0.001335165 0.003565333 0.009520618 0.0254232 0.06788835 0.181284}
set_grid sky130_fd_sc_hd__nor2_8 -index_1 {1.5} -refine {0 1} \
    -index_2 {0.0005 0.001543709 0.004766074 0.01471486 0.04543092 0.1402642 0.433054}
set_grid sky130_fd_sc_hd__lpflow_isobufsrc_8 -index_1 {1.5} -refine {0 1} \
    -index_2 {0.0005 0.001535998 0.004718581 0.01449546 0.04453001 0.136796 0.420237}
set_temperature_sweep {30}
characterize
write_liberty -dir out/negative_delay
source [file join [file dirname [info script]] designs.tcl]
verify -dir out/negative_delay -synth_design $iso_wrapper
