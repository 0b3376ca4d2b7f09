// Bang-bang loop filter of SEAR in fine-LSB fixed point with six fractional bits.
// Every reference edge moves the integrator by Ki towards the decision and sets the code
// to the integrator plus or minus Kp, both clamped to the fine range 0 to 64 LSB.
// While preset is high the integrator and the code load preset_integ and no decision is applied.
`timescale 1ps/1ps

module sear_filter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        early_q,
  input  logic [3:0]  kp_shift,
  input  logic [3:0]  ki_shift,
  input  logic        preset,
  input  logic [12:0] preset_integ,
  output logic [12:0] integ,
  output logic [12:0] code
);

  localparam logic [12:0] FULL_SCALE = 13'd4096;
  localparam logic [12:0] MID_SCALE = 13'd2048;

  // Shifts above 6 are below the 1/64 LSB resolution and give a gain of zero.
  function automatic logic [12:0] gain(input logic [3:0] shift);
    return (shift > 4'd6) ? 13'd0 : (13'd64 >> shift);
  endfunction

  function automatic logic [12:0] move(input logic [12:0] base, input logic [12:0] size,
                                       input logic up);
    if (up)
      return (base + size > FULL_SCALE) ? FULL_SCALE : base + size;
    else
      return (base < size) ? 13'd0 : base - size;
  endfunction

  logic [12:0] integ_next;
  logic [12:0] preset_clamped;

  assign integ_next = move(integ, gain(ki_shift), early_q);
  assign preset_clamped = (preset_integ > FULL_SCALE) ? FULL_SCALE : preset_integ;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ <= MID_SCALE;
      code <= MID_SCALE;
    end else if (preset) begin
      integ <= preset_clamped;
      code <= preset_clamped;
    end else begin
      integ <= integ_next;
      code <= move(integ_next, gain(kp_shift), early_q);
    end
  end

endmodule
