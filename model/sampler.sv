// Sampler and held top plate

`timescale 1ns / 1ps

module sampler_model #(
    parameter string SIDE = "p"
) (
    input  logic clk,
    input  logic sample,
    input  real  vin,
    input  real  shift,
    output real  top
);
  import model_parameters::*;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam realtime RAMP_SPAN = 1000.0;

  real vref;
  real vcm;
  real residual;
  real lag;
  real slope;
  real last_vin;
  realtime last_change;
  real capacitance;
  real temperature;
  real kt_c;
  real gain[4];
  real droop[3];
  real span;
  real held;
  real start;
  realtime last;
  int seed;

  // Load the block run's figures
  initial begin
    vref = value("vref", 0.9);
    vcm = vref / 2;
    residual = value({"sampler_", SIDE, "_residual"}, 0.0);
    lag = value({"sampler_", SIDE, "_lag"}, 0.0);
    capacitance = value({"sampler_", SIDE, "_capacitance"}, 1.6e-12);
    temperature = value("temperature_k", 0.0);
    kt_c = $sqrt(BOLTZMANN * temperature / capacitance);
    foreach (gain[k]) gain[k] = value($sformatf("sampler_%s_gain_%0d", SIDE, k), k == 1 ? 1.0 : 0.0);
    foreach (droop[k]) droop[k] = value($sformatf("sampler_%s_droop_%0d", SIDE, k), 0.0);
    span = value({"sampler_", SIDE, "_droop_span"}, vcm);
    seed = 2 * $rtoi(value("seed", 1.0)) + (SIDE == "p" ? 0 : 1);
    held = vcm;
    start = vcm;
    last = 0;
    slope = 0.0;
    last_vin = vcm;
    last_change = 0;
  end

  // Track the input while SAMPLE is high, over the mid-code bottom plates
  assign top = (sample ? vin : held) + shift;

  always @(posedge sample) start = held + shift;

  // Take the input as a ramp between its last two updates, when both lie within RAMP_SPAN.
  // A testbench moves the input at clock edges, and a step long before the window is no ramp.
  always @(vin) begin
    if ($realtime > last_change && $realtime - last_change < RAMP_SPAN)
      slope = (vin - last_vin) / (($realtime - last_change) * 1.0e-9);
    else
      slope = 0.0;
    last_vin = vin;
    last_change = $realtime;
  end

  // Sample: the input as it was one lag before SAMPLE fell, the settling left from the last
  // held level, the switch's transfer and kT/C
  always @(negedge sample) begin
    real x;
    real rate;
    rate = $realtime - last_change < RAMP_SPAN ? slope : 0.0;
    x = vin - lag * rate + residual * (start - vin) - vcm;
    held = vcm + gain[0] + gain[1] * x + gain[2] * x * x + gain[3] * x * x * x;
    held = held + kt_c * $dist_normal(seed, 0, NORMAL_SCALE) / NORMAL_SCALE;
    last = $realtime;
  end

  // Droop: the leakage rate follows the top plate's level against the common mode.
  // The level is held to the span of the block run, because the fit is not extrapolated.
  always @(clk) begin
    if (!sample) begin
      real x;
      x = held + shift - vcm;
      x = x > span ? span : x < -span ? -span : x;
      held = held + (droop[0] + droop[1] * x + droop[2] * x * x) * ($realtime - last) * 1.0e-9;
      last = $realtime;
    end
  end

endmodule
