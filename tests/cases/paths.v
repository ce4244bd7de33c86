// LITHE test case: the monitor's two timed paths (report_monitor,
// tests/monitor.test), each a chain of five lpflow cells, one net per stage
// (fanout 1).  Every wire capacitance, input transition, load and derate is
// stated once in paths.spec; iso_path.sdc and clk_path.sdc carry them to
// OpenSTA.  Side inputs are tied to the value that lets the path through
// (report_monitor checks each against the cell's function): OpenSTA times a
// pin held by set_case_analysis through its side arcs still, a constant not.

// The isolation path: an isolation boundary's cells in a row, into the
// output port's load.
module iso_path(a, x);
  input  a;
  output x;
  wire   n1, n2, n3, n4;
  sky130_fd_sc_hd__lpflow_inputiso1n_1  u1 (.A(a),  .SLEEP_B(1'b1), .X(n1));
  sky130_fd_sc_hd__lpflow_isobufsrc_1   u2 (.A(n1), .SLEEP(1'b0),   .X(n2));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 u3 (.A(n2), .X(n3));
  sky130_fd_sc_hd__lpflow_inputiso0p_1  u4 (.A(n3), .SLEEP(1'b0),   .X(n4));
  sky130_fd_sc_hd__lpflow_isobufsrc_8   u5 (.A(n4), .SLEEP(1'b0),   .X(x));
endmodule

// The clock path: always-on clock buffers and inverters from the port clk
// to the isolation latch's enable SLEEP_B (the path ends at that pin); the
// latch's D comes from an isolation cell held at its isolated value.
module clk_path(clk, q);
  input  clk;
  output q;
  wire   c1, c2, c3, c4, sb, d;
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2   u1 (.A(clk), .X(c1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_4   u2 (.A(c1),  .Y(c2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_4   u3 (.A(c2),  .Y(c3));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2   u4 (.A(c3),  .X(c4));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_4   u5 (.A(c4),  .Y(sb));
  sky130_fd_sc_hd__lpflow_inputiso1n_1    u_iso (.A(1'b0), .SLEEP_B(1'b0), .X(d));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 u_latch (.D(d), .SLEEP_B(sb), .Q(q));
endmodule
