// Controller switching activity for power

`timescale 1ns / 1ps

module activity_tb;

  localparam real HALF_PERIOD = 312.5;
  localparam int SETTLE_CYCLES = 140;
  localparam int RECORD_CYCLES = 160;

  logic       clk = 1'b1;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       comp = 1'b0;
  logic [9:0] dout;
  logic       dvalid;
  logic       sample;
  logic       comp_clk;
  logic [9:0] dac_p;
  logic [9:0] dac_n;
  logic [15:0] lfsr = 16'hace1;
  string      vcd;

  sar_ctrl dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .en      (en),
      .comp    (comp),
      .sample  (sample),
      .comp_clk(comp_clk),
      .dac_p   (dac_p),
      .dac_n   (dac_n),
      .dout    (dout),
      .dvalid  (dvalid)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // Give each decision a pseudo-random sign 100 ns after the comparator clock rises
  always @(posedge comp_clk) begin
    #100.0;
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    comp = lfsr[0];
  end

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) begin
      $display("activity: no +vcd=FILE given");
      $fatal(1);
    end

    // Reset, enable and wait past the settling count
    #(3 * HALF_PERIOD);
    rst_n = 1'b1;
    #(2 * HALF_PERIOD);
    en = 1'b1;
    repeat (SETTLE_CYCLES) @(negedge clk);

    // Record ten whole conversions
    $dumpfile(vcd);
    $dumpvars(0, dut);
    repeat (RECORD_CYCLES) @(negedge clk);
    $dumpoff;
    $display("activity: %0d cycles recorded, last code %0d", RECORD_CYCLES, dout);
    $finish;
  end

endmodule
