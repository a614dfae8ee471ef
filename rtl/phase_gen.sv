// Non-overlapping two-phase clock from kit cells.
// Two cross-coupled NOR gates each feed a delay chain: the first chain sets the dead time and
// gives the early phase, the second gives the delayed (bottom-plate) phase, which in turn gates
// the other NOR, so a phase can only rise after the other's delayed copy has fallen. While hold is
// high the generator sits in p1. Every cell is a kit cell, kept as drawn.
module phase_gen (
  input  wire clk,
  input  wire hold,
  input  wire q,
  output wire p1, p1b, p1d, p1db,
  output wire p2, p2b, p2d, p2db,
  output wire rp, rpb, rn, rnb
);

  localparam int DEAD_STAGES = 8;
  localparam int LAG_STAGES = 5;

  wire clk_low, hold_gated;
  wire n1, n2;
  wire a1, a1b, a2, a2b;
  wire b1, b1b, b2, b2b;

  // Hold is asynchronous (rst_n, pd), so it is let into the generator only while clk is high or p2
  // is fully open, and the gate's own output then keeps it there until hold falls. Taken while
  // the generator passes from p1 to p2, it would cut the rising p2 into a runt that overlaps the
  // returning p1.
  (* keep *) sky130_fd_sc_hd__o31a_1 u_hold_latch (.A1(clk), .A2(p2d), .A3(hold_gated), .B1(hold), .X(hold_gated));

  // cross-coupled NOR latch, gated by the delayed phases
  (* keep *) sky130_fd_sc_hd__nor2_2 u_clk_low (.A(clk), .B(hold_gated), .Y(clk_low));
  (* keep *) sky130_fd_sc_hd__nor2_2 u_n1 (.A(clk_low), .B(p2d), .Y(n1));
  (* keep *) sky130_fd_sc_hd__nor3_2 u_n2 (.A(clk), .B(hold_gated), .C(p1d), .Y(n2));

  // dead time and bottom-plate lag
  delay_chain #(.STAGES(DEAD_STAGES)) u_dead1 (.in(n1), .out(a1));
  delay_chain #(.STAGES(DEAD_STAGES)) u_dead2 (.in(n2), .out(a2));
  delay_chain #(.STAGES(LAG_STAGES)) u_lag1 (.in(a1), .out(b1));
  delay_chain #(.STAGES(LAG_STAGES)) u_lag2 (.in(a2), .out(b2));

  // Phase drivers, true and complement each one inverter from a common node. The heaviest line
  // (p2b) carries about 0.1 pF of switch gates and wiring, well within a clkinv_4's reach.
  (* keep *) sky130_fd_sc_hd__clkinv_4 u_a1b (.A(a1), .Y(a1b));
  (* keep *) sky130_fd_sc_hd__clkinv_4 u_p1 (.A(a1b), .Y(p1));
  (* keep *) sky130_fd_sc_hd__clkinv_4 u_p1b (.A(a1), .Y(p1b));
  (* keep *) sky130_fd_sc_hd__clkinv_4 u_a2b (.A(a2), .Y(a2b));
  (* keep *) sky130_fd_sc_hd__clkinv_4 u_p2 (.A(a2b), .Y(p2));
  (* keep *) sky130_fd_sc_hd__clkinv_4 u_p2b (.A(a2), .Y(p2b));
  (* keep *) sky130_fd_sc_hd__clkinv_4 u_b1b (.A(b1), .Y(b1b));
  (* keep *) sky130_fd_sc_hd__clkinv_4 u_p1d (.A(b1b), .Y(p1d));
  (* keep *) sky130_fd_sc_hd__clkinv_4 u_p1db (.A(b1), .Y(p1db));
  (* keep *) sky130_fd_sc_hd__clkinv_4 u_b2b (.A(b2), .Y(b2b));
  (* keep *) sky130_fd_sc_hd__clkinv_4 u_p2d (.A(b2b), .Y(p2d));
  (* keep *) sky130_fd_sc_hd__clkinv_4 u_p2db (.A(b2), .Y(p2db));

  // DAC selects; q moves only at the rising edge of p1, while p2d is low
  wire qb, rp_n, rn_n, rp_p, rn_p;
  (* keep *) sky130_fd_sc_hd__clkinv_1 u_qb (.A(q), .Y(qb));
  (* keep *) sky130_fd_sc_hd__nand2_2 u_rp_n (.A(b2), .B(q), .Y(rp_n));
  (* keep *) sky130_fd_sc_hd__nand2_2 u_rn_n (.A(b2), .B(qb), .Y(rn_n));
  (* keep *) sky130_fd_sc_hd__clkinv_2 u_rp_p (.A(rp_n), .Y(rp_p));
  (* keep *) sky130_fd_sc_hd__clkinv_2 u_rn_p (.A(rn_n), .Y(rn_p));
  (* keep *) sky130_fd_sc_hd__clkinv_4 u_rp (.A(rp_n), .Y(rp));
  (* keep *) sky130_fd_sc_hd__clkinv_4 u_rpb (.A(rp_p), .Y(rpb));
  (* keep *) sky130_fd_sc_hd__clkinv_4 u_rn (.A(rn_n), .Y(rn));
  (* keep *) sky130_fd_sc_hd__clkinv_4 u_rnb (.A(rn_p), .Y(rnb));

endmodule

// Chain of kit delay gates ending in a buffer that drives the phase drivers.
// clkdlybuf4s50_1 has about the delay of dlygate4sd3_1 (0.3 to 0.4 ns a cell). dlygate4sd3_1 moves
// less over the corners, but its 0.42 um by 0.5 um hvt pfets leak 0.9 uA a cell in the kit's ss
// models at 125 C, 23 uA for the 26 cells in power-down.
module delay_chain #(
  parameter int STAGES = 4
) (
  input  wire in,
  output wire out
);

  wire [STAGES:0] tap;
  assign tap[0] = in;

  for (genvar stage = 0; stage < STAGES; stage++) begin : g_stage
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 u_delay (.A(tap[stage]), .X(tap[stage + 1]));
  end

  (* keep *) sky130_fd_sc_hd__buf_4 u_drive (.A(tap[STAGES]), .X(out));

endmodule
