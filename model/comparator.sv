// Comparator with SR latch

`timescale 1ns / 1ps

module comparator_model (
    input  logic clk,
    input  logic sample,
    input  real  inp,
    input  real  inn,
    output logic comp
);
  import model_parameters::*;

  real offset[2];
  real kick[2][2];
  real noise;
  real charge;
  int seed;

  // Load the clocked threshold and the kick, both by the latch's previous decision, and the
  // input noise, an estimate from .noise. Each kick is the differential step that a decision
  // leaves on the held top plates, indexed by the previous decision and then this one.
  initial begin
    offset[1] = value("comparator_offset_after_high", 0.0);
    offset[0] = value("comparator_offset_after_low", 0.0);
    kick[1][1] = value("comparator_kick_high_high", 0.0);
    kick[1][0] = value("comparator_kick_high_low", 0.0);
    kick[0][1] = value("comparator_kick_low_high", 0.0);
    kick[0][0] = value("comparator_kick_low_low", 0.0);
    noise = value("comparator_noise", 0.0);
    seed = 2 * $rtoi(value("seed", 1.0)) + 1000001;
    charge = 0.0;
    comp = 1'b0;
  end

  // Clear the charge of the decisions while the samplers track, because they overwrite it
  always @(posedge sample) charge = 0.0;

  // Decide 1 ns after the edge, so that the sampler has brought its held level up to date.
  // A high comp means the P top plate is above the N one by more than the offset.
  always @(posedge clk) begin
    logic decision;
    #1;
    decision = inp - inn + charge - offset[comp] + noise * $dist_normal(seed, 0, NORMAL_SCALE) / NORMAL_SCALE > 0.0;
    charge = charge + kick[comp][decision];
    comp = decision;
  end

endmodule
