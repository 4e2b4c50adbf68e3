// Coherent sine through the converter model

`timescale 1ns / 1ps

module model_sine;

  localparam realtime PERIOD = 625.0;
  localparam real PI = 3.14159265358979;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b1;
  real vinp;
  real vinn;
  logic [9:0] dout;
  logic dvalid;
  int samples;
  int cycles;
  real amplitude;
  real vcm;
  real rate;
  int file;
  int count;

  eurysar_model converter (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Read the stimulus
  initial begin
    if (!$value$plusargs("samples=%d", samples)) samples = 4096;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 409;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.9 * 10.0 ** (-0.5 / 20);
    vcm = 0.45;
    rate = 1.0e9 / (16 * PERIOD);
    file = $fopen("codes.txt", "w");
    count = 0;
    #(1.5 * PERIOD) rst_n = 1'b1;
  end

  // Move the input on every falling clock edge, so that SAMPLE falls on the value of its own instant
  always @(negedge clk) begin
    real phase;
    phase = 2 * PI * cycles * rate * $realtime * 1.0e-9 / samples + 0.3;
    vinp = vcm + amplitude / 2 * $sin(phase);
    vinn = vcm - amplitude / 2 * $sin(phase);
  end

  // Write each valid code
  always @(posedge clk) begin
    if (dvalid) begin
      $fdisplay(file, "code %0d", dout);
      count = count + 1;
      if (count == samples) begin
        $fclose(file);
        $display("model_sine: %0d codes, %0d cycles, amplitude %.6f V", count, cycles, amplitude);
        $finish;
      end
    end
  end

endmodule
