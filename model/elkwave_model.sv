// Real-number model of the Elkwave second-order single-bit loop, one update a clock cycle.
`timescale 1ns / 1ps

module elkwave_model #(
  // REFERENCE
  parameter real vref = 0.5,                   // refp - refn, V

  // INTEGRATOR 1
  parameter real int1_gain = 1.0,              // input charge transfer against Cs1/CI1
  parameter real int1_dac_gain = 1.0,          // DAC charge transfer against Cs1/CI1
  parameter real int1_ratio = 1.0 / 3.0,       // Cs1/CI1
  parameter real int1_vg1 = 0.0,               // virtual ground per V of output, 1/A for DC gain A
  parameter real int1_vg3 = 0.0,               // and per V^3 of output, V^-2
  parameter real int1_swing = 1.0e3,           // largest differential output, V
  parameter real int1_tau = 0.0,               // closed-loop time constant, s
  parameter real int1_slew = 0.0,              // differential slew rate, V/s (0 is unlimited)
  parameter real int1_window = 13.4e-9,        // settling time available in phase 2, s
  parameter real int1_offset = 0.0,            // input referred, V
  parameter real int1_input_d2 = 0.0,          // sampled input's second-order term, 1/V
  parameter real int1_input_d3 = 0.0,          // and third-order term, 1/V^2
  parameter real int1_noise = 0.0,             // input referred, V rms a sample

  // INTEGRATOR 2
  parameter real int2_gain = 1.0,              // x1 charge transfer against Cs2a/CI2
  parameter real int2_dac_gain = 1.0,          // DAC charge transfer against Cs2b/CI2
  parameter real int2_ratio = 1.0,             // (Cs2a + Cs2b)/CI2
  parameter real int2_vg1 = 0.0,
  parameter real int2_vg3 = 0.0,
  parameter real int2_swing = 1.0e3,
  parameter real int2_tau = 0.0,
  parameter real int2_slew = 0.0,
  parameter real int2_window = 13.4e-9,
  parameter real int2_offset = 0.0,            // referred to x1, V
  parameter real int2_noise = 0.0,             // referred to x1, V rms a sample

  // COMPARATOR
  parameter real comparator_offset = 0.0,      // x2 at which it trips, V
  parameter real comparator_hysteresis = 0.0,  // V

  parameter integer seed = 1
) (
  input  logic clk,
  input  logic rst,
  input  real  vin,
  output logic dout
);

  // COEFFICIENTS
  localparam real a_i1 = 1.0 / 3.0;
  localparam real a_f1 = -1.0 / 3.0;
  localparam real a_i2 = 3.0 / 5.0;
  localparam real a_f2 = -2.0 / 5.0;

  real x1, x2;           // integrator outputs, differential V
  real v;                // DAC level, +1 or -1
  real u1, u2;           // integrator inputs with offset and noise
  real threshold;
  logic decision;        // R-S latch
  logic preset;          // first phase 2 after reset, latch not fired yet
  integer state;

  // Gaussian sample of unit variance; $dist_normal returns integers, so it draws in micro-units.
  function automatic real gauss();
    return $dist_normal(state, 0, 1000000) / 1.0e6;
  endfunction

  // Linear settling with an initial slew segment, as in the usual behavioural model of an SC
  // integrator: the OTA slews until the remaining step is slew * tau, then settles with tau.
  // With no tau the step is only slew limited.
  function automatic real settle(input real step, input real tau, input real slew, input real window);
    real direction, slew_time;
    direction = (step < 0.0) ? -1.0 : 1.0;
    if (tau <= 0.0)
      return (slew > 0.0 && step * direction > slew * window) ? direction * slew * window : step;
    if (slew <= 0.0 || step * direction <= slew * tau)
      return step * (1.0 - $exp(-window / tau));
    slew_time = step * direction / slew - tau;
    if (slew_time >= window)
      return direction * slew * window;
    return step - direction * slew * tau * $exp(-(window - slew_time) / tau);
  endfunction

  // Charge conservation over phase 2 with the virtual ground at e(x) = vg1 x + vg3 x^3:
  // x' + (1 + c) e(x') = x + e(x) + step. With vg1 = vg3 = 0 it is x' = x + step, and with vg3 = 0
  // the pole is (1 + vg1)/(1 + (1 + c) vg1), the leak of a finite DC gain. Newton's method from
  // the linear solution; the fit keeps e rising over the swing, so the iteration converges.
  function automatic real transfer(input real x, input real step, input real c, input real vg1, input real vg3);
    real rhs, next, f, slope;
    integer i;
    rhs = x + vg1 * x + vg3 * x * x * x + step;
    next = rhs / (1.0 + (1.0 + c) * vg1);
    for (i = 0; i < 6; i = i + 1) begin
      f = next + (1.0 + c) * (vg1 * next + vg3 * next * next * next) - rhs;
      slope = 1.0 + (1.0 + c) * (vg1 + 3.0 * vg3 * next * next);
      next = next - f / slope;
    end
    return next;
  endfunction

  function automatic real clip(input real x, input real limit);
    if (x > limit)
      return limit;
    if (x < -limit)
      return -limit;
    return x;
  endfunction

  initial begin
    state = seed;
    x1 = 0.0;
    x2 = 0.0;
    decision = 1'b0;
    preset = 1'b1;
    dout = 1'b0;
  end

  // LOOP
  // The comparator fires on x2 at the start of phase 1, and both integrators take their
  // step in phase 2 from what they sampled in phase 1. Reset is released in phase 1, so the
  // first phase 2 after it integrates with the preset decision and the latch fires first at
  // the next edge. Ties resolve low.
  always @(posedge clk) begin
    if (rst) begin
      x1 = 0.0;
      x2 = 0.0;
      decision = 1'b0;
      preset = 1'b1;
    end else begin
      if (!preset) begin
        threshold = comparator_offset + (decision ? -0.5 : 0.5) * comparator_hysteresis;
        decision = (x2 > threshold);
      end
      preset = 1'b0;
      v = decision ? 1.0 : -1.0;

      u1 = vin + int1_input_d2 * vin * vin + int1_input_d3 * vin * vin * vin + int1_offset + int1_noise * gauss();
      u2 = x1 + int2_offset + int2_noise * gauss();

      x2 = clip(transfer(x2, settle(int2_gain * a_i2 * u2 + int2_dac_gain * a_f2 * vref * v, int2_tau, int2_slew, int2_window),
                         int2_ratio, int2_vg1, int2_vg3), int2_swing);
      x1 = clip(transfer(x1, settle(int1_gain * a_i1 * u1 + int1_dac_gain * a_f1 * vref * v, int1_tau, int1_slew, int1_window),
                         int1_ratio, int1_vg1, int1_vg3), int1_swing);
    end
    dout <= decision;
  end

endmodule
