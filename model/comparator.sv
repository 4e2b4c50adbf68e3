// Comparator with SR latch

`timescale 1ns / 1ps

module comparator_model (
    input  logic clk,
    input  real  inp,
    input  real  inn,
    output logic comp
);
  import model_parameters::*;

  real offset;
  real noise;
  int seed;

  // Load the offset and the input noise, an estimate from .noise
  initial begin
    offset = value("comparator_offset", 0.0);
    noise = value("comparator_noise", 0.0);
    seed = 2 * $rtoi(value("seed", 1.0)) + 1000001;
    comp = 1'b0;
  end

  // Decide 1 ns after the edge, so that the sampler has brought its held level up to date.
  // A high comp means the P top plate is above the N one by more than the offset.
  always @(posedge clk) begin
    #1;
    comp = inp - inn - offset + noise * $dist_normal(seed, 0, NORMAL_SCALE) / NORMAL_SCALE > 0.0;
  end

endmodule
