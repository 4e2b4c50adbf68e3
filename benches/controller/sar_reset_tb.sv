// SAR controller reset testbench

`timescale 1ns / 1ps

module sar_reset_tb;

  localparam real HALF_PERIOD = 312.5;
  localparam real CHECK_STEP = 5.0;
  localparam real UNKNOWN_END = 2000.0;
  localparam real RELEASE_TIME = 5123.4;
  localparam real REASSERT_TIME = 180177.0;
  localparam real REASSERT_LENGTH = 3333.0;
  localparam real END_TIME = 400000.0;
  localparam int OUTPUTS = 6;

  logic       clk;
  logic       rst_n;
  logic       en;
  logic       comp;
  logic       sample;
  logic       comp_clk;
  logic [9:0] dac_p;
  logic [9:0] dac_n;
  logic [9:0] dout;
  logic       dvalid;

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

  integer seed = 20250101;
  logic   checking = 1'b0;
  logic   found[OUTPUTS];
  integer checks = 0;
  integer conversions = 0;
  integer valid_words = 0;

  // Assert reset at time zero. The nonblocking update lands after every
  // always block waits on its edge, so the fall from x is seen.
  initial begin
    rst_n <= 1'b0;
    en = 1'bx;
    comp = 1'bx;
  end

  // Run the clock from time zero
  initial begin
    clk = 1'b1;
    forever #(HALF_PERIOD) clk = ~clk;
  end

  // Toggle the comparator decision at times unrelated to the clock
  initial begin
    #(UNKNOWN_END);
    forever begin
      comp = $random(seed);
      #(37.0 + ($unsigned($random(seed)) % 400));
    end
  end

  // Toggle EN in short bursts, then hold it high past the settling count
  initial begin
    #(UNKNOWN_END + 11.0);
    while ($realtime < 60000.0) begin
      en = $random(seed);
      #(100.0 + ($unsigned($random(seed)) % 3000));
    end
    en = 1'b1;
    #(150000.0);
    while ($realtime < 260000.0) begin
      en = $random(seed);
      #(100.0 + ($unsigned($random(seed)) % 3000));
    end
    en = 1'b1;
  end

  // Release reset between clock edges, then assert it again mid-conversion
  initial begin
    #(RELEASE_TIME);
    $display("sar_reset: reset released at %0.1f ns", $realtime);
    rst_n = 1'b1;
    #(REASSERT_TIME - RELEASE_TIME);
    $display("sar_reset: reset asserted again at %0.1f ns, clk = %b, step = %0d", $realtime, clk, dut.step);
    rst_n = 1'b0;
    #(REASSERT_LENGTH);
    $display("sar_reset: reset released at %0.1f ns", $realtime);
    rst_n = 1'b1;
  end

  // Record each output that is unknown for the first time
  task automatic check_outputs();
    logic unknown[OUTPUTS];
    unknown[0] = $isunknown(sample);
    unknown[1] = $isunknown(comp_clk);
    unknown[2] = $isunknown(dac_p);
    unknown[3] = $isunknown(dac_n);
    unknown[4] = $isunknown(dout);
    unknown[5] = $isunknown(dvalid);
    for (int index = 0; index < OUTPUTS; index++) begin
      if (unknown[index] && !found[index]) begin
        found[index] = 1'b1;
        $display("sar_reset: output %0d unknown at %0.1f ns (sample %b, comp_clk %b, dac_p %b, dac_n %b, dout %b, dvalid %b)",
                 index, $realtime, sample, comp_clk, dac_p, dac_n, dout, dvalid);
      end
    end
    checks++;
  endtask

  // Check every output on a fine grid from 1 ns after reset
  initial begin
    for (int index = 0; index < OUTPUTS; index++) found[index] = 1'b0;
    #1.0;
    checking = 1'b1;
    while ($realtime < END_TIME) begin
      check_outputs();
      #(CHECK_STEP);
    end
    checking = 1'b0;
  end

  // Check again on every output change
  always @(sample or comp_clk or dac_p or dac_n or dout or dvalid) begin
    if (checking) begin
      #0.001;
      check_outputs();
    end
  end

  // Count activity, so that a stuck controller shows in the log
  always @(negedge clk) begin
    if (rst_n === 1'b1 && dut.step == 4'd14) conversions++;
    if (dvalid === 1'b1) valid_words++;
  end

  // Report
  initial begin
    int unknown_outputs;
    #(END_TIME + 1.0);
    unknown_outputs = 0;
    for (int index = 0; index < OUTPUTS; index++) if (found[index]) unknown_outputs++;
    $display("sar_reset: %0d checks, %0d conversions, %0d valid words", checks, conversions, valid_words);
    if (conversions == 0 || valid_words == 0) begin
      $display("sar_reset: the controller never converted or never raised dvalid");
      $fatal(1);
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
