# The monitor's CI job: the cells of the monitor's circuits
# (tests/cases/paths.spec: a ring of clkinvkapwr_4, the isolation path and
# the clock path of paths.v), each arc the paths time on the main job's
# grid (tests/cases/lpflow.tcl) cut to the cells that hold the paths'
# operating points at every temperature (set_grid -span: OpenSTA
# interpolates in the same grid cells as on the main job's libraries;
# tests/monitor.test holds every point inside), at the CI temperatures;
# then report_monitor, whose transistor-level runs add 50 C, the growth's
# reference (OpenSTA's growth needs a library there: the long form's).  The long form runs
# report_monitor on the full sweep (doc/monitor-full/).
set_kit sky130A -corner tt -vdd 1.80
# cell, the main job's refinement, the span of input slews and loads its
# path arcs see (ns, pF: OpenSTA's operating points over -40..150 C on the
# full sweep's libraries, widened by about 10%), the arc
foreach {c refine span arc} {
    inputiso1n_1  {{0 0 0 0 1 1} 0}                     {{0.068 0.083} {0.0031 0.0039}} {A X positive_unate SLEEP_B}
    isobufsrc_1   {1 1}                                 {{0.045 0.066} {0.0036 0.0047}} {A X positive_unate !SLEEP}
    clkbufkapwr_2 {1 1}                                 {{0.0137 0.153} {0.0032 0.014}} {A X positive_unate ""}
    clkinvkapwr_4 {{0 0 1 1 1 1} {0 0 1 1 1 1}}         {{0.029 0.088} {0.0032 0.014}}  {A Y negative_unate ""}
    inputiso0p_1  {1 1}                                 {{0.023 0.039} {0.0056 0.0075}} {A X positive_unate !SLEEP}
    isobufsrc_8   {{0 1 1 1 1 1} {0 0 1 1 1 1}}         {{0.041 0.102} {0.018 0.022}}   {A X positive_unate !SLEEP}
} {
    define_cell sky130_fd_sc_hd__lpflow_$c -netlist extracted
    set_grid sky130_fd_sc_hd__lpflow_$c -from_kit -refine $refine -span $span
    lassign $arc rp pin sense when
    if {$when eq ""} {
        define_arc sky130_fd_sc_hd__lpflow_$c -related_pin $rp -pin $pin -timing_sense $sense
    } else {
        define_arc sky130_fd_sc_hd__lpflow_$c -related_pin $rp -pin $pin -timing_sense $sense -when $when
    }
}
# the clock path ends at the latch's SLEEP_B, the edge that opens it: its
# pin capacitances and that arc, on the kit's grid cut to the slews the
# clock path gives SLEEP_B and Q's load (clk_path.sdc)
define_cell sky130_fd_sc_hd__lpflow_inputisolatch_1 -netlist extracted
set_grid sky130_fd_sc_hd__lpflow_inputisolatch_1 -from_kit -span {{0.015 0.03} {0.0045 0.0055}}
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin Q -timing_type rising_edge
set_temperature_sweep {-40 25 100 125 150}
characterize
write_liberty -dir out/monitor
report_monitor -dir out/monitor -paths [file join [file dirname [info script]] paths.spec]
