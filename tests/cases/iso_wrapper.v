// LITHE test case: a small always-on / isolation boundary for the sky130
// lpflow isolation and always-on cells (Yosys + ABC sign-off of a library
// holding only isobufsrc, inputiso0p, inputiso1n, clkbufkapwr, clkinvkapwr).
// Two tops: iso_wrapper (combinational), and iso_wrapper_latch, the same
// boundary plus an isolation latch, for a library that also holds a D latch
// transparent while its enable is high (inputisolatch).

// Clock buffer to the always-on domain.  A plain `assign y = a` is only a
// wire to Yosys: at top level it would vanish.  In a kept module it survives
// synth as a port-to-port connection; the recipe's `insbuf iso_clkbuf` puts
// a $_BUF_ on it, ABC maps that to the library buffer (clkbufkapwr), and the
// module is flattened after mapping.
(* keep_hierarchy *)
module iso_clkbuf(input a, output y);
  assign y = a;
endmodule

// Clock inverter, kept like the buffer so that each clock cell stays its own
// instance: opt cannot merge it with other logic or fold ~~clk if a later
// edit chains the two clock cells.
(* keep_hierarchy *)
module iso_clkinv(input a, output y);
  assign y = ~a;
endmodule

module iso_wrapper(
  input        clk,      // switched-domain clock
  input        sleep,    // active-high isolation enable (clamp to 0)
  input        sleep_b,  // active-low isolation enable (clamp to 1)
  input  [3:0] d0,       // bits clamped to 0 while sleep = 1
  input  [3:0] d1,       // bits clamped to 1 while sleep_b = 0
  output [3:0] q0,
  output [3:0] q1,
  output       clk_buf,  // buffered clock for the always-on domain
  output       clk_n     // inverted clock for the always-on domain
);
  // Isolation, clamp to 0: X = A & !SLEEP (isobufsrc / inputiso0p).
  assign q0 = d0 & ~{4{sleep}};
  // Isolation, clamp to 1: X = A | !SLEEP_B (inputiso1n).
  assign q1 = d1 | ~{4{sleep_b}};
  // Clock distribution: one buffer and one inverter, each in its own kept
  // module so that synth can neither remove the buffer nor merge the two.
  iso_clkbuf u_clkbuf (.a(clk), .y(clk_buf));
  iso_clkinv u_clkinv (.a(clk), .y(clk_n));
endmodule

// The boundary with an isolation latch: ql follows dl while sleep_b is high
// and holds its last value while the domain sleeps (sleep_b low).  Yosys
// infers a $_DLATCH_P_, which dfflibmap maps onto the library's latch
// (inputisolatch: D, enable SLEEP_B, Q); the rest is left to ABC.
module iso_wrapper_latch(
  input        clk,
  input        sleep,
  input        sleep_b,  // also the latch enable: transparent while high
  input  [3:0] d0,
  input  [3:0] d1,
  input        dl,       // switched-domain bit to hold while asleep
  output [3:0] q0,
  output [3:0] q1,
  output       clk_buf,
  output       clk_n,
  output reg   ql
);
  iso_wrapper u_iso (.clk(clk), .sleep(sleep), .sleep_b(sleep_b), .d0(d0),
                     .d1(d1), .q0(q0), .q1(q1), .clk_buf(clk_buf), .clk_n(clk_n));
  always @* if (sleep_b) ql <= dl;
endmodule
