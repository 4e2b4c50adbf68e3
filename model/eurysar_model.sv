// Converter model

`timescale 1ns / 1ps

module eurysar_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  real        vinp,
    input  real        vinn,
    output logic [9:0] dout,
    output logic       dvalid
);

  logic       sample;
  logic       comp_clk;
  logic       comp;
  logic [9:0] dac_p;
  logic [9:0] dac_n;
  real        shift_p;
  real        shift_n;
  real        top_p;
  real        top_n;

  sar_ctrl controller (
      .clk,
      .rst_n,
      .en,
      .comp,
      .sample,
      .comp_clk,
      .dac_p,
      .dac_n,
      .dout,
      .dvalid
  );

  sampler_model #(.SIDE("p")) sampler_p (
      .clk,
      .sample,
      .vin  (vinp),
      .shift(shift_p),
      .top  (top_p)
  );

  sampler_model #(.SIDE("n")) sampler_n (
      .clk,
      .sample,
      .vin  (vinn),
      .shift(shift_n),
      .top  (top_n)
  );

  split_dac_model #(.SIDE("p"), .MID(10'b10_0000_0000)) dac_p_array (
      .bits (dac_p),
      .shift(shift_p)
  );

  split_dac_model #(.SIDE("n"), .MID(10'b01_1111_1111)) dac_n_array (
      .bits (dac_n),
      .shift(shift_n)
  );

  comparator_model comparator (
      .clk (comp_clk),
      .sample,
      .inp (top_p),
      .inn (top_n),
      .comp
  );

endmodule
