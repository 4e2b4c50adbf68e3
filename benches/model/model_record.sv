// Record of the converter model under the converter deck's stimulus

`timescale 1ns / 1ps

module model_record;

  localparam realtime PERIOD = 625.0;
  localparam real PI = 3.14159265358979;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  real vinp = 0.45;
  real vinn = 0.45;
  logic [9:0] dout;
  logic dvalid;
  int conversions;
  real frequency;
  real amplitude;
  real start;
  real vcm;
  real sampled;
  int file;
  int count;

  eurysar_model converter (.*);

  // Clock, reset and enable at the deck's mid-edges, which its 200 ps ramps place 0.1 ns late
  initial begin
    #0.1;
    forever begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  initial begin
    #950.1 rst_n = 1'b1;
    #50.0 en = 1'b1;
  end

  // Read the stimulus
  initial begin
    if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "model_record: no +conversions");
    if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "model_record: no +frequency");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "model_record: no +amplitude");
    if (!$value$plusargs("start=%f", start)) $fatal(1, "model_record: no +start");
    vcm = 0.45;
    file = $fopen("model_record.txt", "w");
    count = 0;
  end

  // Move the input on every clock edge, so that SAMPLE falls on the value of its own instant
  always @(clk) begin
    real phase;
    phase = $realtime * 1.0e-9 < start ? 0.0 : 2 * PI * frequency * ($realtime * 1.0e-9 - start);
    vinp = vcm + amplitude / 2 * $sin(phase);
    vinn = vcm - amplitude / 2 * $sin(phase);
  end

  always @(negedge converter.sample) sampled = vinp - vinn;

  // Write each valid code with the input that its conversion sampled
  always @(posedge dvalid) begin
    count = count + 1;
    $fdisplay(file, "conversion %0d valid_ns %.3f input_mv %.6f code %0d", count, $realtime, 1000 * sampled, dout);
    if (count == conversions) begin
      $fclose(file);
      $display("model_record: %0d conversions", count);
      $finish;
    end
  end

endmodule
