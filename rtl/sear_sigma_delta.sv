// First-order sigma-delta on the three fractional bits below the fine code.
`timescale 1ps/1ps

module sear_sigma_delta (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       preset,
  input  logic [2:0] preset_acc,
  input  logic [2:0] frac,
  output logic [2:0] acc,
  output logic       carry
);

  logic [3:0] sum;

  // The carry belongs to the code now in the filter register, so it is taken from the sum
  // before the accumulator is updated.
  assign sum = {1'b0, acc} + {1'b0, frac};
  assign carry = sum[3];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      acc <= 3'd0;
    else if (preset)
      acc <= preset_acc;
    else
      acc <= sum[2:0];
  end

endmodule
