# LITHE test case: constraints for latch_path.v (OpenSTA).  Every value is
# stated once in latch_path.spec; tests/signoff_latch.test compares them.
# Times in ns, capacitance in pF (the library's units).

# SLEEP_B high from 0 to 5 ns (transparent), closing at 5 ns.
create_clock -name clk_sb -period 10.0 -waveform {0.0 5.0} [get_ports clk_sb]
# The slew at SLEEP_B is the port's transition, not an ideal clock's zero.
set_propagated_clock [get_clocks clk_sb]
# Unequal edges: setup_falling and hold_falling must read the falling one.
set_input_transition -rise 0.15 [get_ports clk_sb]
set_input_transition -fall 0.3 [get_ports clk_sb]

# Data launched 1 ns after SLEEP_B rises reaches D while the latch is open:
# OpenSTA then reports the setup check at the closing edge (time borrowing)
# and the hold check of the next cycle's data against it.
set_input_delay 1.0 -clock clk_sb [get_ports {a iso_sb}]
set_input_transition 0.2 [get_ports {a iso_sb}]
set_load 0.005 [get_ports q]

# No derating: the check must use the library's own setup and hold times.
set_timing_derate -early -cell_delay 1.0
set_timing_derate -late -cell_delay 1.0
set_timing_derate -early -cell_check 1.0
set_timing_derate -late -cell_check 1.0
set_timing_derate -early -net_delay 1.0
set_timing_derate -late -net_delay 1.0
