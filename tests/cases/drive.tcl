# The drive per micron of an output pull-up: the slope of rise_transition
# between the kit's two heaviest loads at its fastest input, times the
# pull-up's width, on the kit's netlists as shipped.  One pfet_01v8_hvt
# finger of 1 um (inv_1, nand2_1, or2_1, inputiso0p_1), the clock cells'
# parallel fingers of the same device, and two-high stacks of one finger
# and of eight (isobufsrc_1, isobufsrc_8).
set_kit sky130A -corner tt -vdd 1.80
foreach {cell rp pin sense when loads} {
    inv_1                A Y negative_unate ""        {0.0678883 0.181284}
    nand2_1              A Y negative_unate "B"       {0.0632852 0.166636}
    or2_1                A X positive_unate "!B"      {0.0627052 0.164805}
    lpflow_inputiso0p_1  A X positive_unate "!SLEEP"  {0.0641533 0.169383}
    lpflow_clkbufkapwr_2 A X positive_unate ""        {0.0981054 0.281992}
    lpflow_clkinvkapwr_4 A Y negative_unate ""        {0.230167 0.784617}
    lpflow_isobufsrc_1   A X positive_unate "!SLEEP"  {0.0351939 0.082407}
    lpflow_isobufsrc_8   A X positive_unate "!SLEEP"  {0.136796 0.420237}
} {
    set c sky130_fd_sc_hd__$cell
    define_cell $c -netlist plain
    if {$when eq ""} {
        define_arc $c -related_pin $rp -pin $pin -timing_sense $sense
    } else {
        define_arc $c -related_pin $rp -pin $pin -timing_sense $sense -when $when
    }
    set_grid $c -index_1 {0.01} -index_2 $loads
}
set_temperature_sweep {25}
characterize
write_liberty -dir out/drive
source [file join [file dirname [info script]] designs.tcl]
verify -dir out/drive -synth_design $iso_wrapper
