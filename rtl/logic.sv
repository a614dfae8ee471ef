// Modulator control logic: clock phases, DAC selects, reset and the output register.
// rst_n low asserts rst at once and holds the generator in p1. Release is synchronised to the
// falling edge of clk, the edge that starts p2, so p2 is always the first phase after reset.
// dout takes q at the same falling edge, when the quantizer's SR latch has held q for half a cycle.
// The quantizer's own reset (rstq) is held until p1 ends after release, so that the decision the
// comparator holds from its equal inputs during reset never reaches q before the first p2.
module \logic (
  input  wire clk,
  input  wire rst_n,
  input  wire q,
  output wire p1, p1b, p1d, p1db,
  output wire p2, p2b, p2d, p2db,
  output wire rp, rpb, rn, rnb,
  output wire rst, rstb, rstq,
  output logic dout
);

  // reset release, two stages on the falling edge
  logic armed, running;
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      armed <= 1'b0;
      running <= 1'b0;
    end else begin
      armed <= 1'b1;
      running <= armed;
    end

  wire hold;
  (* keep *) sky130_fd_sc_hd__clkinv_2 u_hold (.A(running), .Y(hold));
  (* keep *) sky130_fd_sc_hd__clkinv_4 u_rst (.A(running), .Y(rst));
  (* keep *) sky130_fd_sc_hd__clkinv_4 u_rstb (.A(hold), .Y(rstb));

  // quantizer reset: rst, or p1 before the first rising edge after release
  logic started;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) started <= 1'b0;
    else        started <= running;

  wire started_b;
  (* keep *) sky130_fd_sc_hd__clkinv_1 u_started_b (.A(started), .Y(started_b));
  (* keep *) sky130_fd_sc_hd__a21o_2 u_rstq (.A1(p1), .A2(started_b), .B1(rst), .X(rstq));

  // output register
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) dout <= 1'b0;
    else        dout <= q;

  phase_gen u_phases (
    .clk, .hold, .q,
    .p1, .p1b, .p1d, .p1db, .p2, .p2b, .p2d, .p2db,
    .rp, .rpb, .rn, .rnb
  );

endmodule
