// Bang-bang loop filter of SEAR in fine-LSB fixed point with six fractional bits (4096 = 64 LSB).
// A decision moves the integrator by Ki and sets the code to the integrator plus or minus Kp, both
// clamped to 0..64 LSB; a gain is 16 LSB shifted right by its index. In tracking, an integrator
// within 4 LSB of an end hands over to the mid bank: mid steps by one toward that end and the
// integrator moves back by MIDSTEP in the same update. At an end mid code it hands over to the
// band instead: the band steps by one toward that end, mid by five the other way, and the
// integrator moves back by BANDSTEP, the band step less five mid steps.
`timescale 1ps/1ps

module sear_filter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        early_q,
  input  logic        apply,
  input  logic [3:0]  kp_index,
  input  logic [3:0]  ki_index,
  input  logic        handover,
  input  logic [3:0]  coarse,
  input  logic [2:0]  mid,
  input  logic [8:0]  midstep,
  input  logic [8:0]  bandstep,
  input  logic        load,
  input  logic [12:0] load_value,
  output logic [12:0] integ,
  output logic [12:0] code,
  output logic        clipped,
  output logic        mid_up,
  output logic        mid_down,
  output logic        band_up,
  output logic        band_down
);

  localparam logic signed [15:0] FULL_SCALE = 16'sd4096;
  localparam logic signed [15:0] START_VALUE = 16'sd0;
  localparam logic signed [15:0] NEAR_END = 16'sd256;

  function automatic logic signed [15:0] gain(input logic [3:0] index);
    return (index > 4'd10) ? 16'sd0 : $signed({5'd0, 11'd1024 >> index});
  endfunction

  function automatic logic signed [15:0] clamp(input logic signed [15:0] value);
    if (value < 0)
      return 16'sd0;
    else if (value > FULL_SCALE)
      return FULL_SCALE;
    else
      return value;
  endfunction

  // early_q arrives half a reference cycle late, so the update is formed for both decisions and
  // early_q only selects the result.
  logic signed [15:0] mid_offset;
  logic signed [15:0] band_offset;
  logic               mid_top;
  logic               mid_bottom;

  assign mid_offset = $signed({4'd0, midstep, 3'd0});
  assign band_offset = $signed({4'd0, bandstep, 3'd0});
  assign mid_top = mid == 3'd7;
  assign mid_bottom = mid == 3'd0;

  for (genvar d = 0; d < 2; d++) begin : g_decision
    logic signed [15:0] moved;
    logic signed [15:0] held;
    logic signed [15:0] integ_new;
    logic signed [15:0] code_raw;
    logic               up;
    logic               down;
    logic               to_band_up;
    logic               to_band_down;
    logic               clip;
    logic signed [15:0] code_new;

    always_comb begin
      moved = (d == 1) ? $signed({3'd0, integ}) + gain(ki_index)
                       : $signed({3'd0, integ}) - gain(ki_index);
      held = clamp(moved);
      up = handover && held >= FULL_SCALE - NEAR_END && !(mid_top && coarse == 4'd15);
      down = handover && held <= NEAR_END && !(mid_bottom && coarse == 4'd0);
      to_band_up = up && mid_top;
      to_band_down = down && mid_bottom;
      if (up)
        integ_new = clamp(held - (mid_top ? band_offset : mid_offset));
      else if (down)
        integ_new = clamp(held + (mid_bottom ? band_offset : mid_offset));
      else
        integ_new = held;
      code_raw = (d == 1) ? integ_new + gain(kp_index) : integ_new - gain(kp_index);
      clip = code_raw < 0 || code_raw > FULL_SCALE;
      code_new = clamp(code_raw);
    end
  end

  logic [12:0] integ_next;
  logic [12:0] code_next;

  always_comb begin
    integ_next = 13'(early_q ? g_decision[1].integ_new : g_decision[0].integ_new);
    code_next = 13'(early_q ? g_decision[1].code_new : g_decision[0].code_new);
    mid_up = early_q ? g_decision[1].up : g_decision[0].up;
    mid_down = early_q ? g_decision[1].down : g_decision[0].down;
    band_up = early_q ? g_decision[1].to_band_up : g_decision[0].to_band_up;
    band_down = early_q ? g_decision[1].to_band_down : g_decision[0].to_band_down;
    clipped = early_q ? g_decision[1].clip : g_decision[0].clip;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ <= 13'(START_VALUE);
      code <= 13'(START_VALUE);
    end else if (load) begin
      integ <= load_value;
      code <= load_value;
    end else if (apply) begin
      integ <= integ_next;
      code <= code_next;
    end
  end

endmodule
