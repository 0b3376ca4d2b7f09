// 7-bit PRBS (x^7 + x^6 + 1) stepped three times per clock, so the three low bits are fresh.
`timescale 1ps/1ps

module sear_prbs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       preset,
  input  logic [6:0] preset_state,
  output logic [6:0] state
);

  localparam logic [6:0] SEED = 7'h7F;

  function automatic logic [6:0] advance(input logic [6:0] value);
    return {value[5:0], value[6] ^ value[5]};
  endfunction

  // The all-zero state is the lock-up state of the LFSR, so a zero preset loads the seed.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      state <= SEED;
    else if (preset)
      state <= (preset_state == 7'd0) ? SEED : preset_state;
    else if (enable)
      state <= advance(advance(advance(state)));
  end

endmodule
