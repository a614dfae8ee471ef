// Modulator control logic: clock phases, DAC selects, reset and the output register.
// rst_n low or pd high asserts rst at once and holds the generator in p1. Release is synchronised
// to the falling edge of clk, the edge that starts p2, so p2 is always the first phase after reset.
// After pd falls, and after every change of lp, reset is kept for a fixed count of cycles while
// the bias restarts. The quantizer's own reset (rstq) is held until p1 ends after release, so
// that the decision the comparator holds from its equal inputs during reset never reaches q
// before the first p2.
module \logic (
  input  wire clk,
  input  wire rst_n,
  input  wire pd,
  input  wire lp,
  input  wire q,
  output wire p1, p1b, p1d, p1db,
  output wire p2, p2b, p2d, p2db,
  output wire rp, rpb, rn, rnb,
  output wire rst, rstb, rstq,
  output logic dout
);

  // Wake-up count in clk cycles from pd falling to the release. It is sized at 4.096 MHz
  // (2.9 us), because the logic cannot tell that rate from 2.048 MHz.
  localparam int WAKE_CYCLES = 12;

  // armed and synced take the first two falling edges of the count and running the last one
  localparam int WAKE_LAST = WAKE_CYCLES - 3;
  localparam int COUNT_BITS = $clog2(WAKE_CYCLES);

  // An lp change becomes a one-cycle internal power-down (renew), so it passes through the
  // same reset and count as pd.
  logic renew;
  wire clear_n, sleep_n;
  (* keep *) sky130_fd_sc_hd__nor3b_1 u_clear (.A(pd), .B(renew), .C_N(rst_n), .Y(clear_n));
  (* keep *) sky130_fd_sc_hd__o21ai_1 u_sleep (.A1(pd), .A2(renew), .B1(rst_n), .Y(sleep_n));

  // reset release on the falling edge
  logic armed, synced, running;
  wire asleep, awake;
  logic [COUNT_BITS-1:0] elapsed;
  wire wake_done = elapsed == WAKE_LAST;

  always_ff @(negedge clk or negedge clear_n)
    if (!clear_n) begin
      armed <= 1'b0;
      synced <= 1'b0;
      running <= 1'b0;
    end else begin
      armed <= 1'b1;
      synced <= armed;
      running <= armed && (awake || wake_done);
    end

  // wake-up count, enabled by the second synchroniser stage
  always_ff @(negedge clk or negedge clear_n)
    if (!clear_n)                elapsed <= '0;
    else if (synced && asleep)   elapsed <= elapsed + 1'b1;

  // Set by pd or renew and cleared by rst_n, which wins. The two controls are never low
  // together, because sleep_n is high whenever rst_n is low.
  wire asleep_next = asleep && !wake_done;
  (* keep *) sky130_fd_sc_hd__dfbbn_1 u_asleep (
    .CLK_N(clk), .D(asleep_next), .SET_B(sleep_n), .RESET_B(rst_n), .Q(asleep), .Q_N(awake)
  );

  wire hold;
  (* keep *) sky130_fd_sc_hd__clkinv_2 u_hold (.A(running), .Y(hold));
  (* keep *) sky130_fd_sc_hd__clkinv_4 u_rst (.A(running), .Y(rst));
  (* keep *) sky130_fd_sc_hd__clkinv_4 u_rstb (.A(hold), .Y(rstb));

  // Low-power mode, synchronised on the falling edge. The mode follows the synchronised value
  // until the first cycle after a release by rst_n (primed), so that lp already high at that
  // release is no change.
  logic lp_meta, lp_sync, lp_mode, primed;
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      lp_meta <= 1'b0;
      lp_sync <= 1'b0;
      lp_mode <= 1'b0;
      primed <= 1'b0;
    end else begin
      lp_meta <= lp;
      lp_sync <= lp_meta;
      if (!primed || renew) lp_mode <= lp_sync;
      primed <= primed || running;
    end

  // Taken at the rising edge, while clk already holds the generator in p1, so that the reset
  // it asserts cannot clip a phase.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) renew <= 1'b0;
    else        renew <= primed && lp_sync != lp_mode;

  // Quantizer reset: rst, or p1 before the first rising edge after release. started is cleared by
  // rstb, so that rstq always rises after rst, and so that renew, which is released just after a
  // rising edge, never has to meet a removal time at this rising-edge flop.
  logic started;
  always_ff @(posedge clk or negedge rstb)
    if (!rstb) started <= 1'b0;
    else       started <= running;

  wire started_b;
  (* keep *) sky130_fd_sc_hd__clkinv_1 u_started_b (.A(started), .Y(started_b));
  (* keep *) sky130_fd_sc_hd__a21o_2 u_rstq (.A1(p1), .A2(started_b), .B1(rst), .X(rstq));

  // output register, taken when the quantizer's SR latch has held q for half a cycle
  always_ff @(negedge clk or negedge clear_n)
    if (!clear_n) dout <= 1'b0;
    else          dout <= q;

  phase_gen u_phases (
    .clk, .hold, .q,
    .p1, .p1b, .p1d, .p1db, .p2, .p2b, .p2d, .p2db,
    .rp, .rpb, .rn, .rnb
  );

endmodule
