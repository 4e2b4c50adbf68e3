// DC inputs through the converter model

`timescale 1ns / 1ps

module model_dc;

  localparam realtime PERIOD = 625.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b1;
  real vinp = 0.45;
  real vinn = 0.45;
  logic [9:0] dout;
  logic dvalid;
  real inputs[$];
  real vcm;
  int file;
  int codes;

  eurysar_model converter (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Read the differential inputs in volts, one a line
  initial begin
    string path;
    real input_v;
    if (!$value$plusargs("inputs=%s", path)) path = "inputs.txt";
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_dc: cannot read %s", path);
    while ($fscanf(file, "%f", input_v) == 1) inputs.push_back(input_v);
    $fclose(file);
    if (inputs.size() == 0) $fatal(1, "model_dc: %s has no inputs", path);
    vcm = 0.45;
    #(1.5 * PERIOD) rst_n = 1'b1;
  end

  // Set each input after a valid code, so that the next conversion samples it, and write its code
  initial begin
    file = $fopen("model_codes.txt", "w");
    do @(posedge clk); while (!dvalid);
    foreach (inputs[index]) begin
      @(negedge clk);
      vinp = vcm + inputs[index] / 2;
      vinn = vcm - inputs[index] / 2;
      do @(posedge clk); while (!dvalid);
      $fdisplay(file, "code %0d", dout);
    end
    $fclose(file);
    $display("model_dc: %0d inputs converted", inputs.size());
    $finish;
  end

endmodule
