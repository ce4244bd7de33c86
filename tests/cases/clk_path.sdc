# LITHE test case: constraints for clk_path of paths.v (OpenSTA).  Every
# value is stated once in paths.spec; tests/spec.test compares them.  Times
# in ns, capacitance in pF (the libraries' units).  No clock: the path is
# timed from its input port's edge to the latch's SLEEP_B
# (report_checks -unconstrained), as a propagated clock's latency would be.
set_input_transition 0.075 [get_ports clk]
set_input_delay 0.0 [get_ports clk]
# wiring capacitance of each net; a net's pins add their own
set_load 0.002 [get_nets c1]
set_load 0.002 [get_nets c2]
set_load 0.002 [get_nets c3]
set_load 0.002 [get_nets c4]
set_load 0.002 [get_nets sb]
set_load 0.005 [get_ports q]

# No derating: the path delay is the library's own.
set_timing_derate -early -cell_delay 1.0
set_timing_derate -late -cell_delay 1.0
set_timing_derate -early -cell_check 1.0
set_timing_derate -late -cell_check 1.0
set_timing_derate -early -net_delay 1.0
set_timing_derate -late -net_delay 1.0
