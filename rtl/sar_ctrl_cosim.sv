// d_cosim wrapper of the SAR controller

// The shim that vlnggen builds tests bits with an int shift, so every port
// stays narrower than 32 bits. The Makefile checks the port order it found.
module sar_ctrl_cosim (
    input  logic [3:0]  inputs,
    output logic [21:0] drive,
    output logic [10:0] result
);

  sar_ctrl controller (
      .clk     (inputs[0]),
      .rst_n   (inputs[1]),
      .en      (inputs[2]),
      .comp    (inputs[3]),
      .sample  (drive[0]),
      .comp_clk(drive[1]),
      .dac_p   (drive[11:2]),
      .dac_n   (drive[21:12]),
      .dout    (result[9:0]),
      .dvalid  (result[10])
  );

endmodule
