// Split capacitor DAC

`timescale 1ns / 1ps

module split_dac_model #(
    parameter string      SIDE = "p",
    parameter logic [9:0] MID  = 10'b10_0000_0000
) (
    input  logic [9:0] bits,
    output real        shift
);
  import model_parameters::*;

  real vref;
  real weight[10];
  logic loaded = 1'b0;

  // Load each bit's weight, the top-plate step per volt of bottom-plate step, parasitic included
  initial begin
    vref = value("vref", 0.9);
    foreach (weight[i]) weight[i] = value($sformatf("dac_%s_weight_%0d", SIDE, i), 2.0 ** (i - 10));
    loaded = 1'b1;
  end

  // Move the top plate by every bit that differs from the mid-code
  always @(bits or loaded) begin
    shift = 0.0;
    for (int i = 0; i < 10; i++) shift = shift + weight[i] * (real'(bits[i]) - real'(MID[i]));
    shift = shift * vref;
  end

endmodule
