// Real-number model of the modulator's analog part: two delaying switched-capacitor
// integrators and the 1-bit quantizer, driven by the logic's phases and DAC selects.
// Each integrator moves once a cycle, at the end of p2, by its charge-transfer equation
// (the input on B1, the DAC on A1) with finite gain, incomplete settling, reset-switch leakage and clipping; the quantizer
// decides at the rising edge of p1. Parameters come from params.svh, written per corner
// from block simulations (model/characterise.py) or the ideal set in model/ideal.
module dsm_model (
  input  real  vinp, vinn,
  input  real  vrefp, vrefn,
  input  wire  p1, p2,
  input  wire  rp, rn,
  input  wire  rst,
  input  wire  rstq,
  output logic q
);

  `include "params.svh"

  // state, differential volts
  real v1 = V1_RESET;
  real v2 = V2_RESET;
  real u_sampled = 0.0;
  real v1_sampled = 0.0;
  real v1_next;
  logic dac_fault = 1'b0;
  integer rises_p = 0;
  integer rises_n = 0;
  integer seed = NOISE_SEED;

  // open-loop gain, linear in dB between the points of the gain sweep
  function automatic real gain1(input real out);
    int k;
    if (out <= GAIN1_V[0]) return 10.0 ** (GAIN1_DB[0] / 20.0);
    for (k = 1; k < GAIN_POINTS; k++)
      if (out <= GAIN1_V[k])
        return 10.0 ** ((GAIN1_DB[k - 1] + (GAIN1_DB[k] - GAIN1_DB[k - 1]) * (out - GAIN1_V[k - 1])
                         / (GAIN1_V[k] - GAIN1_V[k - 1])) / 20.0);
    return 10.0 ** (GAIN1_DB[GAIN_POINTS - 1] / 20.0);
  endfunction

  function automatic real gain2(input real out);
    int k;
    if (out <= GAIN2_V[0]) return 10.0 ** (GAIN2_DB[0] / 20.0);
    for (k = 1; k < GAIN_POINTS; k++)
      if (out <= GAIN2_V[k])
        return 10.0 ** ((GAIN2_DB[k - 1] + (GAIN2_DB[k] - GAIN2_DB[k - 1]) * (out - GAIN2_V[k - 1])
                         / (GAIN2_V[k] - GAIN2_V[k - 1])) / 20.0);
    return 10.0 ** (GAIN2_DB[GAIN_POINTS - 1] / 20.0);
  endfunction

  // error left at the end of the window after a step: slewing, then a single pole
  function automatic real settling_error(input real step, input real tau, input real slew, input real window);
    real linear_limit, slewing;
    linear_limit = slew * tau;
    if (step > linear_limit || step < -linear_limit) begin
      slewing = ((step > 0.0 ? step : -step) - linear_limit) / slew;
      if (slewing >= window) return step - (step > 0.0 ? 1.0 : -1.0) * slew * window;
      return (step > 0.0 ? 1.0 : -1.0) * linear_limit * $exp(-(window - slewing) / tau);
    end
    return step * $exp(-window / tau);
  endfunction

  function automatic real clip(input real value, input real limit);
    if (value > limit) return limit;
    if (value < -limit) return -limit;
    return value;
  endfunction

  // Gaussian sample from the seeded generator, unit variance
  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // quantizer: decides v2 at the rising edge of p1, its SR latch set to 0 by rstq
  always @(posedge p1 or posedge rstq)
    if (rstq)
      q <= 1'b0;
    else if (dac_fault)
      q <= 1'bx;
    else
      q <= v2 > QUANT_OFFSET + (q === 1'b1 ? -QUANT_HYSTERESIS : QUANT_HYSTERESIS) / 2.0;

  // sampling at the end of p1: Cs1 takes the input with its noise, Cs2 takes v1
  always @(negedge p1) begin
    u_sampled = vinp - vinn + INPUT_NOISE * gaussian();
    v1_sampled = v1;
  end

  // DAC selects: exactly one of rp and rn must pulse in each p2. Their rising edges are counted,
  // because at the end of p2 the selects fall in the same time step as p2 in a zero-delay netlist.
  always @(posedge rp) rises_p = rises_p + 1;
  always @(posedge rn) rises_n = rises_n + 1;

  // charge transfer at the end of p2
  always @(negedge p2) begin
    real y, gain, g, pole, target;
    dac_fault = rises_p + rises_n != 1;
    y = rises_p == 1 ? vrefp - vrefn : -(vrefp - vrefn);
    rises_p = 0;
    rises_n = 0;
    if (!rst) begin

      gain = gain1(v1);
      g = 1.0 / (1.0 + (1.0 + A1 + AP1) / gain);
      pole = (1.0 + (1.0 + AP1) / gain) * g;
      target = pole * v1 + g * (B1 * u_sampled - A1 * y);
      target = target - settling_error(target - v1, TAU1, SLEW1, WINDOW);
      target = target - (LEAK1_I0 + LEAK1_G * v1) * PERIOD / CI1;
      v1_next = clip(target, CLIP1);

      gain = gain2(v2);
      g = 1.0 / (1.0 + (1.0 + A2 + B2 + AP2) / gain);
      pole = (1.0 + (1.0 + AP2) / gain) * g;
      target = pole * v2 + g * (A2 * v1_sampled - B2 * y);
      target = target - settling_error(target - v2, TAU2, SLEW2, WINDOW);
      target = target - (LEAK2_I0 + LEAK2_G * v2) * PERIOD / CI2;
      v2 = clip(target, CLIP2);
      v1 = v1_next;
    end
  end

  // reset switches closed: both integrators at their reset state
  always @(posedge rst) begin
    v1 = V1_RESET;
    v2 = V2_RESET;
    dac_fault = 1'b0;
  end

endmodule
