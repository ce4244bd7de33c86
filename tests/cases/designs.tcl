# The designs verify maps and times on the libraries of a job, sourced by
# the job scripts of this folder:
#   iso_wrapper  Yosys and ABC map iso_wrapper.v (the always-on/isolation
#                boundary; iso_wrapper_latch with the isolation latch) onto
#                a library holding a buffer, an inverter and the two
#                isolation functions
#   latch_path   OpenSTA's setup and hold through the isolation latch
#                (latch_path.v and latch_path.sdc); only for a job whose
#                libraries hold the latch: verify fails a library that
#                lacks the cell of the design's latch instance
set cases_dir [file dirname [file normalize [info script]]]
set iso_wrapper [list verilog [file join $cases_dir iso_wrapper.v] \
    top iso_wrapper latch_top iso_wrapper_latch functions {A !A A&!B A|!B}]
set latch_path [list verilog [file join $cases_dir latch_path.v] sdc [file join $cases_dir latch_path.sdc] \
    top latch_path port_top latch_path_port instance u_latch]
