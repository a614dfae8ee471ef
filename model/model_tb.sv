// Model testbench: the control logic and the model of the analog part from reset, with a DC
// or sine input, writing DOUT once a cycle as a line of 0 and 1.
`timescale 1ns / 1ps

module model_tb;

  localparam real PERIOD_NS = 488.28125;
  localparam real FULL_SCALE = 0.8;

  // stimulus and record, from plusargs
  real dc = 0.0;
  real amplitude = 0.0;
  integer tone_cycles = 0;
  integer record = 256;
  real first_read_ns = 17944.265625;
  string bits_file = "bits.txt";

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real vinp, vinn;
  real vrefp = 1.3;
  real vrefn = 0.5;
  wire q;
  wire p1, p1b, p1d, p1db, p2, p2b, p2d, p2db;
  wire rp, rpb, rn, rnb, rst, rstb, rstq, dout;

  \logic u_logic (
    .clk, .rst_n, .pd(1'b0), .lp(1'b0), .q,
    .p1, .p1b, .p1d, .p1db, .p2, .p2b, .p2d, .p2db,
    .rp, .rpb, .rn, .rnb, .rst, .rstb, .rstq, .dout
  );

  dsm_model u_model (
    .vinp, .vinn, .vrefp, .vrefn,
    .p1, .p2, .rp, .rn, .rst, .rstq, .q
  );

`ifdef CELL_DELAYS
  `include "cell_delays.svh"
`endif

  // clock high first, as in the transistor bench
  always begin
    clk = 1'b1;
    #(PERIOD_NS / 2);
    clk = 1'b0;
    #(PERIOD_NS / 2);
  end

  // Input pins around VCM. The model samples them at the end of p1, which follows the falling
  // clock edge, so they are evaluated at that edge and at the rising one instead of continuously.
  task automatic drive_input();
    real differential;
    differential = FULL_SCALE * (dc + amplitude * $sin(2.0 * 3.141592653589793 * tone_cycles * $realtime
                                                      / (record * PERIOD_NS)));
    vinp = 0.9 + differential / 2.0;
    vinn = 0.9 - differential / 2.0;
  endtask

  always @(clk) drive_input();

  integer handle, index;
  initial begin
    void'($value$plusargs("dc=%f", dc));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("tone=%d", tone_cycles));
    void'($value$plusargs("record=%d", record));
    void'($value$plusargs("first=%f", first_read_ns));
    void'($value$plusargs("bits=%s", bits_file));

    // reset released at 2.25 periods
    #(2.25 * PERIOD_NS) rst_n = 1'b1;

    handle = $fopen(bits_file, "w");
    if (handle == 0) $fatal(1, "cannot write %s", bits_file);
    #(first_read_ns - 2.25 * PERIOD_NS);
    for (index = 0; index < record; index++) begin
      if ($isunknown(dout)) $fatal(1, "dout unknown at %t", $realtime);
      $fwrite(handle, "%0d", dout);
      #(PERIOD_NS);
    end
    $fwrite(handle, "\n");
    $fclose(handle);
    $finish;
  end

endmodule
