// Self-checking testbench of the control logic, closed through the modulator model.
`timescale 1ns / 1ps

module logic_tb;

  localparam real VCM = 0.9;
  localparam real FULL_SCALE = 0.8;        // differential, V
  localparam real INPUT = 0.3;             // DC input, share of full scale
  localparam int CYCLES = 150;             // run after each release
  localparam int RATES = 3;
  localparam int EPISODES = 11;            // releases at each clock rate
  localparam int RESETS = RATES * EPISODES;
  localparam int WAKE_CYCLES = 12;
  localparam int FIRST = 16;               // decisions compared after each release
  localparam real DENSITY_TOLERANCE = 0.05;
  localparam int SHOWN = 5;                // messages printed for each kind of failure

  // Time allowed for a response to a clock or reset edge, and between a line and its
  // complement. With the typical kit delays the slowest responses (the phases settling into p1
  // after RST_N falls in p2, and p2d opening after the release) take about 14 ns.
  localparam real SETTLE = 25.0;
  localparam real SKEW = 1.0;

  // pd is asserted this long after a delayed phase falls, inside the dead time that follows
  localparam real DEAD_DELAY = 1.0;

  // clock periods in ns: 2.048 MHz (normal), 4.096 MHz (high resolution), 1.024 MHz (low power)
  localparam real PERIOD_NORMAL = 488.28125;
  localparam real PERIOD_HIGH = 244.140625;
  localparam real PERIOD_LOW = 976.5625;

  // stimulus regions
  localparam int IN_P1 = 0;
  localparam int IN_P2 = 1;
  localparam int DEAD_P1_P2 = 2;
  localparam int DEAD_P2_P1 = 3;

  // causes of a reset
  localparam int BY_RST_N = 0;
  localparam int BY_PD = 1;
  localparam int BY_LP = 2;

  // kinds of check
  localparam int ORDER = 0;
  localparam int OVERLAP = 1;
  localparam int COMPLEMENT = 2;
  localparam int SELECT = 3;
  localparam int REGISTER = 4;
  localparam int RESET = 5;
  localparam int DECISION = 6;
  localparam int UNKNOWN = 7;
  localparam int POWER_DOWN = 8;
  localparam int LOW_POWER = 9;
  localparam int COVERAGE = 10;
  localparam int KINDS = 11;

  logic clk = 1'b1;
  logic rst_n = 1'b1;
  logic pd = 1'b0;
  logic lp = 1'b0;
  real period = PERIOD_NORMAL;
  real vinp = VCM;
  real vinn = VCM;
  real vrefp = 1.3;
  real vrefn = 0.5;
  real input_now = 0.0;

  wire q;
  wire p1, p1b, p1d, p1db, p2, p2b, p2d, p2db;
  wire rp, rpb, rn, rnb, rst, rstb, rstq, dout;

  \logic dut (
    .clk, .rst_n, .pd, .lp, .q,
    .p1, .p1b, .p1d, .p1db, .p2, .p2b, .p2d, .p2db,
    .rp, .rpb, .rn, .rnb, .rst, .rstb, .rstq, .dout
  );

  dsm_model u_model (
    .vinp, .vinn, .vrefp, .vrefn,
    .p1, .p2, .rp, .rn, .rst, .rstq, .q
  );

  // The kit models have no delays of their own. The bench command writes cell_delays.svh, which
  // annotates every kit cell with its delays from the typical Liberty.
`ifdef CELL_DELAYS
  `include "cell_delays.svh"
`endif

  always #(period / 2) clk = ~clk;

  // failure count

  int failed [KINDS];
  int checked [KINDS];
  logic watching = 1'b0;

  function automatic string kind_name(input int kind);
    case (kind)
      ORDER:      return "phase order";
      OVERLAP:    return "non-overlap";
      COMPLEMENT: return "complements";
      SELECT:     return "DAC selects";
      REGISTER:   return "DOUT register";
      RESET:      return "reset";
      DECISION:   return "decisions";
      UNKNOWN:    return "unknowns";
      POWER_DOWN: return "power-down";
      LOW_POWER:  return "low power";
      default:    return "coverage";
    endcase
  endfunction

  task automatic fail(input int kind, input string message);
    failed[kind]++;
    if (failed[kind] <= SHOWN)
      $display("  %12.3f ns  %s: %s", $realtime, kind_name(kind), message);
  endtask

  task automatic check(input int kind, input logic good, input string message);
    checked[kind]++;
    if (!good) fail(kind, message);
  endtask

  // observed lines

  wire [16:0] observed = {p1, p1b, p1d, p1db, p2, p2b, p2d, p2db, rp, rpb, rn, rnb, rst, rstb, rstq, dout, q};

  function automatic string observed_name(input int bit_index);
    case (bit_index)
      16: return "p1";
      15: return "p1b";
      14: return "p1d";
      13: return "p1db";
      12: return "p2";
      11: return "p2b";
      10: return "p2d";
      9:  return "p2db";
      8:  return "rp";
      7:  return "rpb";
      6:  return "rn";
      5:  return "rnb";
      4:  return "rst";
      3:  return "rstb";
      2:  return "rstq";
      1:  return "dout";
      default: return "q";
    endcase
  endfunction

  function automatic string names_of(input logic [16:0] bits);
    string text;
    text = "";
    for (int index = 16; index >= 0; index--)
      if (bits[index]) text = {text, text == "" ? "" : " ", observed_name(index)};
    return text;
  endfunction

  function automatic logic [16:0] changed_bits(input logic [16:0] value, input logic [16:0] earlier);
    logic [16:0] bits;
    for (int index = 0; index <= 16; index++) bits[index] = value[index] !== earlier[index];
    return bits;
  endfunction

  function automatic logic [16:0] unknown_bits(input logic [16:0] value);
    logic [16:0] bits;
    for (int index = 0; index <= 16; index++) bits[index] = $isunknown(value[index]);
    return bits;
  endfunction

  // edge times

  realtime clk_rose = 0.0, clk_fell = 0.0;
  realtime p1_rose = -1.0, p1_fell = -1.0, p1d_rose = -1.0, p1d_fell = -1.0;
  realtime p2_rose = -1.0, p2_fell = -1.0, p2d_rose = -1.0, p2d_fell = -1.0;
  realtime reset_fell = -1.0, released_at = -1.0;
  realtime dead_p1_p2_offset = 8.0, dead_p2_p1_offset = 8.0;
  realtime least_dead = 1.0e9, least_lag = 1.0e9;

  int p1_rises = 0, p1d_rises = 0, p2_rises = 0, p2d_rises = 0;
  int rp_rises = 0, rn_rises = 0;

  // stimulus

  logic lp_pending = 1'b0;
  int falls_since_lp = 0;

  task automatic set_input(input real share);
    input_now = share;
    vinp = VCM + share * FULL_SCALE / 2.0;
    vinn = VCM - share * FULL_SCALE / 2.0;
  endtask

  // Waits for a region of the running phases, or for the same place in the clock cycle while
  // the phases are held.
  task automatic wait_region(input int region);
    case (region)
      IN_P1: begin
        @(posedge clk);
        #(0.25 * period);
      end
      IN_P2: begin
        @(negedge clk);
        #(0.25 * period);
      end
      DEAD_P1_P2:
        if (rst === 1'b1) begin
          @(negedge clk);
          #(dead_p1_p2_offset);
        end else begin
          @(negedge p1d);
          #(DEAD_DELAY);
        end
      default:
        if (rst === 1'b1) begin
          @(posedge clk);
          #(dead_p2_p1_offset);
        end else begin
          @(negedge p2d);
          #(DEAD_DELAY);
        end
    endcase
  endtask

  task automatic power_down(input int assert_region, input int release_region, input real share);
    wait_region(assert_region);
    if (assert_region == DEAD_P1_P2 || assert_region == DEAD_P2_P1)
      check(POWER_DOWN, p1 === 1'b0 && p1d === 1'b0 && p2 === 1'b0 && p2d === 1'b0,
            "pd not asserted inside a dead time");
    pd = 1'b1;
    set_input(share);
    repeat (3) @(posedge clk);
    wait_region(release_region);
    pd = 1'b0;
    repeat (CYCLES + WAKE_CYCLES) @(posedge clk);
  endtask

  // The input moves once the reset for the mode change is asserted, so that every decision
  // after a release sees one input.
  task automatic change_mode(input logic value, input real share);
    @(posedge clk);
    #(0.37 * period);
    lp = value;
    lp_pending = 1'b1;
    falls_since_lp = 0;
    @(posedge rst);
    set_input(share);
    repeat (CYCLES + WAKE_CYCLES) @(posedge clk);
  endtask

  // At each clock rate: reset pulses, long ones from the start and with the input stepped, short
  // ones (0.2 and 0.25 of a period) inside p2 and inside p1; power-down asserted and released in
  // each phase and dead time; lp raised, a reset pulse with lp high, and lp lowered. Every RST_N
  // edge is a tenth of a period or more from the nearest CLK edge, and the rate changes inside
  // the first reset pulse.
  initial begin
    for (int rate = 0; rate < RATES; rate++) begin
      #(0.3 * period) rst_n = 1'b0;
      set_input(INPUT);
      period = rate == 0 ? PERIOD_NORMAL : (rate == 1 ? PERIOD_HIGH : PERIOD_LOW);
      repeat (4) @(posedge clk);
      #(0.6 * period) rst_n = 1'b1;
      repeat (CYCLES) @(posedge clk);

      #(0.6 * period) rst_n = 1'b0;
      #(0.2 * period) rst_n = 1'b1;
      repeat (CYCLES) @(posedge clk);

      #(0.2 * period) rst_n = 1'b0;
      set_input(-INPUT);
      #(3.1 * period) rst_n = 1'b1;
      repeat (CYCLES) @(posedge clk);

      #(0.1 * period) rst_n = 1'b0;
      #(0.25 * period) rst_n = 1'b1;
      repeat (CYCLES) @(posedge clk);

      power_down(IN_P1, IN_P2, INPUT);
      power_down(IN_P2, DEAD_P2_P1, -INPUT);
      power_down(DEAD_P1_P2, IN_P1, INPUT);
      power_down(DEAD_P2_P1, DEAD_P1_P2, -INPUT);

      change_mode(1'b1, INPUT);
      #(0.6 * period) rst_n = 1'b0;
      #(2.3 * period) rst_n = 1'b1;
      repeat (CYCLES) @(posedge clk);
      change_mode(1'b0, -INPUT);
    end

    summary();
    $finish;
  end

  // unknowns from shortly after RST_N first falls

  always @(observed)
    if (watching)
      check(UNKNOWN, !$isunknown(observed), {"unknown on ", names_of(unknown_bits(observed))});

  // phase order, one half period of CLK at a time

  function automatic logic window_valid(input realtime window_start);
    return rst_n === 1'b1 && rst === 1'b0 && reset_fell < window_start && released_at <= window_start + SKEW;
  endfunction

  always @(posedge clk) begin
    realtime start;
    start = clk_fell;
    clk_rose = $realtime;
    if (watching && window_valid(start)) begin
      check(ORDER, p1 === 1'b0 && p1d === 1'b0 && p2 === 1'b1 && p2d === 1'b1,
            "phases at the rising CLK edge are not those of p2");
      check(ORDER, p2_rises == 1 && p2d_rises == 1 && p1_rises == 0 && p1d_rises == 0,
            $sformatf("CLK low held %0d p2, %0d p2d, %0d p1 and %0d p1d rises, not one p2 pulse",
                      p2_rises, p2d_rises, p1_rises, p1d_rises));
    end
    p1_rises = 0;
    p1d_rises = 0;
    p2_rises = 0;
    p2d_rises = 0;
    #(SETTLE);
    if (watching && window_valid(clk_rose))
      check(ORDER, p1 === 1'b1 && p1d === 1'b1 && p2 === 1'b0 && p2d === 1'b0,
            "p1 and p1d not open, or p2 and p2d not closed, after the rising CLK edge");
  end

  always @(negedge clk) begin
    realtime start;
    start = clk_rose;
    clk_fell = $realtime;
    if (watching && window_valid(start)) begin
      check(ORDER, p1 === 1'b1 && p1d === 1'b1 && p2 === 1'b0 && p2d === 1'b0,
            "phases at the falling CLK edge are not those of p1");
      check(ORDER, p1_rises == 1 && p1d_rises == 1 && p2_rises == 0 && p2d_rises == 0,
            $sformatf("CLK high held %0d p1, %0d p1d, %0d p2 and %0d p2d rises, not one p1 pulse",
                      p1_rises, p1d_rises, p2_rises, p2d_rises));
    end
    p1_rises = 0;
    p1d_rises = 0;
    p2_rises = 0;
    p2d_rises = 0;
    #(SETTLE);
    if (watching && window_valid(clk_fell))
      check(ORDER, p1 === 1'b0 && p1d === 1'b0 && p2 === 1'b1 && p2d === 1'b1,
            "p2 and p2d not open, or p1 and p1d not closed, after the falling CLK edge");
  end

  // Non-overlap and bottom-plate order. A phase may rise only once both lines of the other
  // phase are low, and in a later time step than the other's delayed copy fell, so that a
  // netlist without delays fails here rather than passing on the order of its events.

  logic first_phase_pending = 1'b0;
  logic p1_counts = 1'b0;
  logic rstq_pending = 1'b0;
  int decisions = 0;
  int release_index = -1;

  always @(posedge p1) begin
    if (watching) begin
      check(OVERLAP, p2 === 1'b0 && p2d === 1'b0 && p2d_fell < $realtime, "p1 rose before p2 and p2d had fallen");
      check(OVERLAP, p1d === 1'b0, "p1 rose with p1d still high");
      check(SELECT, rp === 1'b0 && rn === 1'b0, "p1 rose with a DAC select high");
      if (rst === 1'b0) begin
        check(RESET, rstq === 1'b0, "p1 rose after the release with rstq still high");
      end
      if (p2d_fell >= 0.0 && $realtime - p2d_fell < least_dead) least_dead = $realtime - p2d_fell;
    end
    if (rst === 1'b0 && clk === 1'b1) dead_p2_p1_offset = (p2d_fell + $realtime) / 2.0 - clk_rose;
    p1_counts = rst === 1'b0;
    p1_rose = $realtime;
    p1_rises++;
  end

  always @(posedge p2) begin
    if (watching) begin
      check(OVERLAP, p1 === 1'b0 && p1d === 1'b0 && p1d_fell < $realtime, "p2 rose before p1 and p1d had fallen");
      check(OVERLAP, p2d === 1'b0, "p2 rose with p2d still high");
      if (p1d_fell >= 0.0 && $realtime - p1d_fell < least_dead) least_dead = $realtime - p1d_fell;
    end
    if (rst === 1'b0 && clk === 1'b0) dead_p1_p2_offset = (p1d_fell + $realtime) / 2.0 - clk_fell;
    rp_rises = 0;
    rn_rises = 0;
    p2_rose = $realtime;
    p2_rises++;
  end

  always @(posedge p1d) begin
    if (watching) begin
      check(OVERLAP, p2 === 1'b0 && p2d === 1'b0, "p1d rose with p2 or p2d high");
      check(OVERLAP, p1 === 1'b1 && p1_rose < $realtime, "p1d rose before p1");
      check(SELECT, rp === 1'b0 && rn === 1'b0, "p1d rose with a DAC select high");
      if ($realtime - p1_rose < least_lag) least_lag = $realtime - p1_rose;
    end
    p1d_rose = $realtime;
    p1d_rises++;
  end

  always @(posedge p2d) begin
    if (watching) begin
      check(OVERLAP, p1 === 1'b0 && p1d === 1'b0, "p2d rose with p1 or p1d high");
      check(OVERLAP, p2 === 1'b1 && p2_rose < $realtime, "p2d rose before p2");
      if ($realtime - p2_rose < least_lag) least_lag = $realtime - p2_rose;
    end
    p2d_rose = $realtime;
    p2d_rises++;
  end

  always @(negedge p1d) begin
    if (watching) check(OVERLAP, p1 === 1'b0 && p1_fell < $realtime, "p1d fell before p1");
    p1d_fell = $realtime;
  end

  always @(negedge p2d) begin
    if (watching) check(OVERLAP, p2 === 1'b0 && p2_fell < $realtime, "p2d fell before p2");
    p2d_fell = $realtime;
  end

  always @(negedge p2) p2_fell = $realtime;

  // decisions: q as held at the end of each p1 that opened after a release

  logic [FIRST-1:0] first_bits [RESETS];
  real release_input [RESETS];
  int ones [RESETS];
  int counted [RESETS];

  always @(negedge p1) begin
    if (watching && p1_counts && release_index >= 0 && release_index < RESETS) begin
      if (decisions == 0) check(DECISION, q === 1'b1, "first decision after the release is not 1");
      if (decisions < FIRST) first_bits[release_index][decisions] = q;
      if (q === 1'b1) ones[release_index]++;
      counted[release_index]++;
      decisions++;
    end
    p1_counts = 1'b0;
    p1_fell = $realtime;
  end

  // DAC selects, and the lines with their complements. A mismatch may last SKEW at most.

  wire select_wrong = p2d === 1'b1 ? !(rp === q && rn === !q)
                                   : (p2 === 1'b0 ? !(rp === 1'b0 && rn === 1'b0) : 1'b0);
  wire [7:0] wrong = {p1b !== !p1, p1db !== !p1d, p2b !== !p2, p2db !== !p2d,
                      rpb !== !rp, rnb !== !rn, rstb !== !rst, select_wrong};
  realtime wrong_since [8];

  function automatic string wrong_name(input int index);
    case (index)
      7: return "p1b is not the complement of p1";
      6: return "p1db is not the complement of p1d";
      5: return "p2b is not the complement of p2";
      4: return "p2db is not the complement of p2d";
      3: return "rpb is not the complement of rp";
      2: return "rnb is not the complement of rn";
      1: return "rstb is not the complement of rst";
      default: return "rp and rn do not follow q in p2, or are high outside it";
    endcase
  endfunction

  for (genvar index = 0; index < 8; index++) begin : g_lasting
    initial wrong_since[index] = 0.0;
    always @(wrong[index])
      if (wrong[index])
        wrong_since[index] = $realtime;
      else if (watching)
        check(index == 0 ? SELECT : COMPLEMENT, $realtime - wrong_since[index] <= SKEW,
              $sformatf("%s for %.3f ns", wrong_name(index), $realtime - wrong_since[index]));
  end

  always @(posedge rp) begin
    if (watching) check(SELECT, p2 === 1'b1 && p1 === 1'b0 && p1d === 1'b0, "rp rose outside p2");
    rp_rises++;
  end

  always @(posedge rn) begin
    if (watching) check(SELECT, p2 === 1'b1 && p1 === 1'b0 && p1d === 1'b0, "rn rose outside p2");
    rn_rises++;
  end

  // The model integrates at the end of p2 with the select that pulsed, so every p2 after the
  // release must hold exactly one select pulse.
  always @(negedge p2)
    if (watching && rst === 1'b0)
      check(SELECT, rp_rises + rn_rises == 1,
            $sformatf("p2 held %0d rp and %0d rn pulses, not one", rp_rises, rn_rises));

  // DOUT register

  always @(negedge clk) begin
    logic held;
    realtime edge_time;
    held = q;
    edge_time = $realtime;
    #(SETTLE);
    if (watching && rst_n === 1'b1 && pd === 1'b0 && reset_fell < edge_time)
      check(REGISTER, dout === held, $sformatf("dout is %b after the falling CLK edge, q was %b", dout, held));
  end

  // The reset for an lp change clears dout just after a rising edge.
  always @(dout)
    if (watching)
      check(REGISTER, rst_n === 1'b0 || pd === 1'b1 || $realtime - clk_fell <= SKEW
                      || (dout === 1'b0 && (lp_pending || rst === 1'b1) && $realtime - clk_rose <= SETTLE),
            "dout moved away from a falling CLK edge");

  // reset entry: the reset lines, q and dout within SETTLE, then nothing moves until release

  logic holding = 1'b0;
  logic [16:0] held_lines;
  int resets_seen = 0;
  int cause = BY_RST_N;
  int falls_since_request = 0;
  int falls_since_wake = 0;

  function automatic string cause_name(input int why);
    case (why)
      BY_RST_N: return "RST_N fell";
      BY_PD:    return "PD rose";
      default:  return "LP changed";
    endcase
  endfunction

  function automatic int cause_kind(input int why);
    case (why)
      BY_RST_N: return RESET;
      BY_PD:    return POWER_DOWN;
      default:  return LOW_POWER;
    endcase
  endfunction

  function automatic logic requested(input int why);
    case (why)
      BY_RST_N: return rst_n === 1'b0;
      BY_PD:    return pd === 1'b1;
      default:  return rst === 1'b1;
    endcase
  endfunction

  task automatic enter_reset(input int why);
    int kind;
    string after;
    kind = cause_kind(why);
    after = {" after ", cause_name(why)};
    cause = why;
    reset_fell = $realtime;
    resets_seen++;
    #(SETTLE);
    if (requested(why)) begin
      watching = 1'b1;
      check(UNKNOWN, !$isunknown(observed), {"unknown on ", names_of(unknown_bits(observed))});
      check(kind, rst === 1'b1 && rstb === 1'b0, {"rst not asserted", after});
      check(kind, rstq === 1'b1, {"rstq not asserted", after});
      check(kind, q === 1'b0, {"q not 0", after});
      check(kind, dout === 1'b0, {"dout not cleared", after});
      check(kind, p1 === 1'b1 && p1d === 1'b1 && p2 === 1'b0 && p2d === 1'b0, {"generator not held in p1", after});
      check(kind, rp === 1'b0 && rn === 1'b0, {"a DAC select high", after});
      held_lines = observed;
      holding = 1'b1;
    end
  endtask

  always @(negedge rst_n) enter_reset(BY_RST_N);

  always @(posedge pd) enter_reset(BY_PD);

  // An lp change asserts reset at the rising CLK edge after two falling edges have taken it.
  always @(posedge rst)
    if (watching && lp_pending && rst_n === 1'b1 && pd === 1'b0) begin
      check(LOW_POWER, clk === 1'b1 && $realtime - clk_rose <= SETTLE,
            "reset for the LP change asserted away from a rising CLK edge");
      check(LOW_POWER, falls_since_lp == 2,
            $sformatf("reset for the LP change asserted %0d falling CLK edges after LP changed, not 2", falls_since_lp));
      lp_pending = 1'b0;
      falls_since_wake = 0;
      enter_reset(BY_LP);
    end

  always @(posedge rst)
    if (watching)
      check(RESET, rst_n === 1'b0 || pd === 1'b1 || lp_pending, "rst rose with no reset, power-down or LP change");

  // a p1 that was open when reset came is no decision
  always @(posedge rst) p1_counts = 1'b0;

  // The release itself ends the hold, and rst moves first in it.
  always @(observed)
    if (holding) begin
      if (rst !== 1'b1 || rstb !== 1'b0) begin
        holding = 1'b0;
      end else begin
        fail(cause_kind(cause), {"moved in the reset after ", cause_name(cause), ": ",
                                 names_of(changed_bits(observed, held_lines))});
        held_lines = observed;
      end
    end

  // release: rst falls at a falling CLK edge, p2 opens first, rstq falls when the held p1 ends

  always @(posedge rst_n) falls_since_request = 0;

  always @(negedge pd) falls_since_wake = 0;

  always @(negedge clk) begin
    if (rst_n === 1'b1 && rst === 1'b1) falls_since_request++;
    if (pd === 1'b0 && rst === 1'b1) falls_since_wake++;
    if (lp_pending) falls_since_lp++;
  end

  // After pd falls the release comes at the twelfth falling edge. An lp change holds reset for
  // one cycle before its count, so there the release comes at the thirteenth.
  always @(negedge rst)
    if (watching) begin
      check(RESET, rst_n === 1'b1, "rst released while RST_N was low");
      check(POWER_DOWN, pd === 1'b0, "rst released while PD was high");
      check(RESET, clk === 1'b0 && $realtime - clk_fell <= SKEW, "rst released away from a falling CLK edge");
      case (cause)
        BY_RST_N:
          check(RESET, falls_since_request == 2,
                $sformatf("rst released at falling CLK edge %0d after RST_N rose, not 2", falls_since_request));
        BY_PD:
          check(POWER_DOWN, falls_since_wake == WAKE_CYCLES,
                $sformatf("rst released at falling CLK edge %0d after PD fell, not %0d", falls_since_wake, WAKE_CYCLES));
        default:
          check(LOW_POWER, falls_since_wake == WAKE_CYCLES + 1,
                $sformatf("rst released at falling CLK edge %0d after the reset for the LP change, not %0d",
                          falls_since_wake, WAKE_CYCLES + 1));
      endcase
      released_at = $realtime;
      first_phase_pending = 1'b1;
      rstq_pending = 1'b1;
      decisions = 0;
      release_index++;
      if (release_index < RESETS) release_input[release_index] = input_now;
    end

  always @(posedge p1 or posedge p2)
    if (watching && first_phase_pending) begin
      check(RESET, p2 === 1'b1 && p1 === 1'b0, "p1 opened first after the release");
      first_phase_pending = 1'b0;
    end

  always @(posedge rstq)
    if (watching) check(RESET, rst === 1'b1, "rstq rose with rst released");

  always @(negedge rstq)
    if (watching) begin
      check(RESET, rst === 1'b0, "rstq fell while rst was asserted");
      if (!rstq_pending)
        fail(RESET, "rstq fell again after the release");
      else
        check(RESET, p1 === 1'b0 && p1_fell >= released_at && p1_fell < $realtime && p1_rose < released_at,
              "rstq fell before the p1 held through reset had ended");
      rstq_pending = 1'b0;
    end

  // results

  task automatic summary();
    int total, reference;
    real density, expected;

    for (int index = 0; index < 8; index++)
      if (wrong[index] && $realtime - wrong_since[index] > SKEW)
        fail(index == 0 ? SELECT : COMPLEMENT, $sformatf("%s until the end", wrong_name(index)));

    for (int release_run = 0; release_run < RESETS && release_run <= release_index; release_run++) begin
      reference = release_run;
      for (int earlier = release_run - 1; earlier >= 0; earlier--)
        if (release_input[earlier] == release_input[release_run]) reference = earlier;
      if (reference != release_run)
        check(DECISION, first_bits[release_run] === first_bits[reference],
              $sformatf("first %0d decisions after release %0d are %b, after release %0d they were %b",
                        FIRST, release_run + 1, first_bits[release_run], reference + 1, first_bits[reference]));
      if (counted[release_run] > 0) begin
        density = 1.0 * ones[release_run] / counted[release_run];
        expected = 0.5 + 0.375 * release_input[release_run];
        check(DECISION, density >= expected - DENSITY_TOLERANCE && density <= expected + DENSITY_TOLERANCE,
              $sformatf("ones density %.3f after release %0d, input %.2f of full scale", density,
                        release_run + 1, release_input[release_run]));
      end
    end

    // A run that could not make its checks fails.
    check(COVERAGE, resets_seen == RESETS, $sformatf("%0d reset pulses seen", resets_seen));
    check(COVERAGE, release_index + 1 == RESETS, $sformatf("%0d releases seen", release_index + 1));
    for (int release_run = 0; release_run < RESETS; release_run++)
      check(COVERAGE, counted[release_run] >= CYCLES - 4,
            $sformatf("%0d decisions after release %0d", counted[release_run], release_run + 1));
    for (int kind = 0; kind < COVERAGE; kind++)
      check(COVERAGE, checked[kind] > 0, {"no ", kind_name(kind), " checks made"});
    check(COVERAGE, checked[ORDER] >= 4 * RESETS * (CYCLES - 4), $sformatf("%0d phase order checks", checked[ORDER]));

    total = 0;
    for (int kind = 0; kind < KINDS; kind++) total += failed[kind];
    $display("failures = %0d", total);
    for (int kind = 0; kind < KINDS; kind++)
      $display("  %-14s %0d failed of %0d", kind_name(kind), failed[kind], checked[kind]);
    $display("  least dead time %.3f ns, least bottom-plate lag %.3f ns", least_dead, least_lag);
  endtask

endmodule
