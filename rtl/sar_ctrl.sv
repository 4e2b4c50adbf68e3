// SAR controller

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       comp,
    output logic       sample,
    output logic       comp_clk,
    output logic [9:0] dac_p,
    output logic [9:0] dac_n,
    output logic [9:0] dout,
    output logic       dvalid
);

  localparam logic [9:0] MID_CODE = 10'b10_0000_0000;
  localparam logic [7:0] SETTLE_LAST = 8'd127;  // 128 cycles, 80 us

  logic [1:0] en_sync;
  logic       enabled;
  logic [3:0] step;
  logic [3:0] step_next;
  logic       compare;
  logic [7:0] settle_count;
  logic       settled;
  logic [9:0] code;

  assign enabled   = en_sync[1];
  assign step_next = enabled ? step + 4'd1 : 4'd0;

  // Gate the comparator clock with an enable that moves only while clk is low
  assign comp_clk = clk & compare;

  assign dac_p = code;
  assign dac_n = ~code;

  // Synchronise EN
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) en_sync <= 2'b00;
    else        en_sync <= {en_sync[0], en};
  end

  // Step through the 16 cycles of a conversion
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step    <= 4'd0;
      sample  <= 1'b1;
      compare <= 1'b0;
    end else begin
      step    <= step_next;
      sample  <= step_next < 4'd4;
      compare <= step_next >= 4'd4 && step_next <= 4'd13;
    end
  end

  // Hold DVALID off until the well has settled after enable
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      settle_count <= 8'd0;
      settled      <= 1'b0;
    end else if (!enabled) begin
      settle_count <= 8'd0;
      settled      <= 1'b0;
    end else if (settle_count == SETTLE_LAST) begin
      settled <= 1'b1;
    end else begin
      settle_count <= settle_count + 8'd1;
    end
  end

  // Register each decision and set the next trial bit.
  // A high comp means the P top plate is above the N one, so the P code is too large.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code   <= MID_CODE;
      dout   <= 10'd0;
      dvalid <= 1'b0;
    end else begin
      dvalid <= 1'b0;
      if (compare) begin
        code[13 - step] <= ~comp;
        if (step != 4'd13) code[12 - step] <= 1'b1;
      end else if (step == 4'd14) begin
        dout   <= ~code;
        dvalid <= settled;
        code   <= MID_CODE;
      end else if (!enabled) begin
        code <= MID_CODE;
      end
    end
  end

endmodule
