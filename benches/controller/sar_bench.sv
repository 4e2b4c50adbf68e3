// Controller testbench around the converter model

`timescale 1ns / 1ps

module sar_bench;

  localparam realtime PERIOD = 625.0;
  localparam real VREF = 0.9;
  localparam real LSB = 2 * VREF / 1024;
  localparam int SETTLE_CYCLES = 128;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  real vinp = 0.45;
  real vinn = 0.45;
  logic [9:0] dout;
  logic dvalid;

  // The model is ideal here, so every code must be the ideal one
  real tolerance_lsb;
  int failures = 0;
  int checked = 0;
  real sampled = 0.0;
  logic [9:0] last_dout = 10'd0;
  logic dvalid_before = 1'b0;
  logic published = 1'b0;
  longint disabled_at = 0;
  longint cycle = 0;
  longint enabled_at = 0;
  longint reset_at = 0;
  int seed = 7;

  eurysar_model converter (.*);

  always #(PERIOD / 2) clk = ~clk;
  always @(posedge clk) cycle <= cycle + 1;

  function automatic int ideal_code(real input_v);
    real code;
    code = $floor(512 + input_v / LSB);
    return code < 0 ? 0 : code > 1023 ? 1023 : $rtoi(code);
  endfunction

  task automatic fail(string text);
    failures++;
    $display("FAIL at %0t ns, cycle %0d: %s", $realtime, cycle, text);
  endtask

  task automatic set_input(real input_v);
    vinp = 0.45 + input_v / 2;
    vinn = 0.45 - input_v / 2;
  endtask

  // Note the input that each conversion samples
  always @(negedge converter.sample) sampled = vinp - vinn;

  // Check every published code against the ideal code of the input that it sampled
  always @(posedge clk) begin
    if (dvalid) begin
      int expected;
      expected = ideal_code(sampled);
      checked++;
      if (dout > expected + tolerance_lsb || dout + tolerance_lsb < expected)
        fail($sformatf("input %.6f V gave code %0d, not %0d", sampled, dout, expected));
      if (cycle - enabled_at < SETTLE_CYCLES)
        fail($sformatf("DVALID %0d cycles after EN rose", cycle - enabled_at));
      if (cycle - reset_at < SETTLE_CYCLES)
        fail($sformatf("DVALID %0d cycles after reset", cycle - reset_at));
      if (!rst_n) fail("DVALID while RST_N is low");
      if (!en && cycle - disabled_at > 2) fail($sformatf("DVALID %0d cycles after EN fell", cycle - disabled_at));
    end
  end

  // DVALID lasts one cycle, and once it has come DOUT moves only with it.
  // DOUT does follow the conversions without DVALID while the well settles.
  always @(posedge clk) begin
    if (dvalid && dvalid_before) fail("DVALID high for two cycles");
    if (published && rst_n && dout !== last_dout && !dvalid) fail("DOUT moved without DVALID");
    if (dvalid) published = 1'b1;
    if (!rst_n || !en) published = 1'b0;
    dvalid_before = dvalid;
    last_dout = dout;
  end

  // Wait for the next published code
  task automatic next_code;
    do @(posedge clk); while (!dvalid);
  endtask

  // Hold each input for one conversion: set it after a code, so that the next conversion samples it
  task automatic convert(real input_v);
    @(negedge clk);
    set_input(input_v);
    next_code();
  endtask

  task automatic enable;
    @(negedge clk);
    en = 1'b1;
    enabled_at = cycle;
  endtask

  // First code after EN rises comes after the settling wait, within one more conversion
  task automatic check_first_code(string after);
    longint start;
    start = cycle;
    next_code();
    if (cycle - start < SETTLE_CYCLES || cycle - start > SETTLE_CYCLES + 2 * 16 + 3)
      fail($sformatf("first code %0d cycles after %s", cycle - start, after));
  endtask

  initial begin
    real input_v;
    if (!$value$plusargs("tolerance=%f", tolerance_lsb)) tolerance_lsb = 0.0;
    set_input(LSB / 2);

    // Reset, then enable
    $display("sar_bench: reset and enable");
    #(2.5 * PERIOD) rst_n = 1'b1;
    reset_at = cycle;
    repeat (3) @(posedge clk);
    enable();
    check_first_code("EN rose");

    // Ramp through every code at the middle of its bin
    $display("sar_bench: ramp through all 1024 codes");
    for (int code = 0; code < 1024; code++) begin
      convert((code - 511.5) * LSB);
    end

    // Random inputs inside the range, away from code edges
    $display("sar_bench: random inputs");
    repeat (200) begin
      real fraction;
      input_v = ($random(seed) % 1000000) / 1.0e6 * VREF;
      fraction = input_v / LSB - $floor(input_v / LSB) - 0.5;
      if (fraction > 0.45 || fraction < -0.45) input_v = input_v + LSB / 2;
      convert(input_v);
    end

    // Beyond full scale the codes stop at 0 and 1023
    $display("sar_bench: inputs beyond full scale");
    convert(VREF * 1.001);
    if (dout != 1023) fail($sformatf("input above full scale gave %0d", dout));
    convert(VREF * 1.8);
    if (dout != 1023) fail($sformatf("input far above full scale gave %0d", dout));
    convert(-VREF * 1.001);
    if (dout != 0) fail($sformatf("input below full scale gave %0d", dout));
    convert(-VREF * 1.8);
    if (dout != 0) fail($sformatf("input far below full scale gave %0d", dout));

    // EN dropped in the middle of a conversion, then raised again
    $display("sar_bench: EN dropped mid-conversion");
    for (int phase = 5; phase <= 13; phase += 4) begin
      convert(0.3);
      repeat (phase) @(posedge clk);
      @(negedge clk);
      en = 1'b0;
      disabled_at = cycle;
      set_input(-0.3);
      repeat (40) @(posedge clk);
      if (converter.dac_p !== 10'b10_0000_0000) fail($sformatf("DAC at %b while disabled", converter.dac_p));
      enable();
      check_first_code("EN rose again");
    end

    // Reset in the middle of a conversion
    $display("sar_bench: reset mid-conversion");
    convert(-0.5);
    repeat (9) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b0;
    #(PERIOD / 5);
    if (dvalid !== 1'b0 || dout !== 10'd0 || converter.sample !== 1'b1 || converter.dac_p !== 10'b10_0000_0000)
      fail("outputs not at their reset values while RST_N is low");
    set_input(0.6);
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    reset_at = cycle;
    enabled_at = cycle;
    check_first_code("reset");
    convert(0.61);

    $display("sar_bench: %0d codes checked", checked);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #(PERIOD * 16 * 2000);
    fail("the run did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
