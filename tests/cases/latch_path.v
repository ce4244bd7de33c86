// LITHE test case: a path into the isolation latch, for OpenSTA's setup and
// hold checks at its D (lithe::signoff::latch_path, tests/signoff_latch.test).
// The latch's enable SLEEP_B comes straight from the clock port clk_sb
// (latch_path.sdc: a propagated clock, so that the slew at SLEEP_B is the
// port's input transition); D comes from an inputiso1n, launched from the
// input ports a and iso_sb, so that D's slew is a cell's output transition.
// Q drives the output port q.
module latch_path(clk_sb, a, iso_sb, q);
  input  clk_sb;  // the latch's enable: transparent while high
  input  a;       // switched-domain data
  input  iso_sb;  // the isolation enable of the launching cell
  output q;
  wire   d;
  sky130_fd_sc_hd__lpflow_inputiso1n_1 u_iso (.A(a), .SLEEP_B(iso_sb), .X(d));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 u_latch (.D(d), .SLEEP_B(clk_sb), .Q(q));
endmodule

// The same checks for a library that holds the latch but no inputiso1n: D
// straight from the port a (its slew is then the port's input transition).
// iso_sb is kept, unconnected, so that latch_path.sdc applies unchanged.
module latch_path_port(clk_sb, a, iso_sb, q);
  input  clk_sb;
  input  a;
  input  iso_sb;
  output q;
  sky130_fd_sc_hd__lpflow_inputisolatch_1 u_latch (.D(a), .SLEEP_B(clk_sb), .Q(q));
endmodule
