// Loop logic of SEAR. On every clk_ref edge the bang-bang filter turns early_q into a fine code
// with three fractional bits, a first-order sigma-delta turns the fraction into the dither bit,
// and a PRBS picks the reference copy that will clock the DCO code registers (RSS).
// The output bank registers the code and the selection on upd_clk, after the last RSS pulse.
`timescale 1ps/1ps

module sear_ctrl (
  input  logic        clk_ref,
  input  logic        upd_clk,
  input  logic        rst_n,
  input  logic        early_q,
  input  logic        rss_en,
  input  logic [3:0]  kp_shift,
  input  logic [3:0]  ki_shift,
  input  logic        preset,
  input  logic [3:0]  preset_coarse,
  input  logic [2:0]  preset_mid,
  input  logic [12:0] preset_integ,
  input  logic [2:0]  preset_sd,
  input  logic [6:0]  preset_prbs,
  output logic [3:0]  coarse,
  output logic [2:0]  mid,
  output logic [7:0]  row,
  output logic [6:0]  col,
  output logic        dither,
  output logic [7:0]  sel,
  output logic [6:0]  fine,
  output logic [12:0] integ,
  output logic [2:0]  sd_state,
  output logic [6:0]  prbs_state
);

  localparam logic [3:0] RESET_COARSE = 4'd8;
  localparam logic [2:0] RESET_MID = 3'd4;
  localparam logic [6:0] RESET_FINE = 7'd32;

  // Thermometer decode, F = 8 rows + columns
  function automatic logic [7:0] rows_of(input logic [3:0] count);
    for (int r = 0; r < 8; r++)
      rows_of[r] = (r < count);
  endfunction

  function automatic logic [6:0] cols_of(input logic [2:0] count);
    for (int c = 0; c < 7; c++)
      cols_of[c] = (c < count);
  endfunction

  // Reset synchroniser
  logic [1:0] reset_sync;
  logic       rst_ref_n;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_ref_n = reset_sync[1];

  // Held band and mid codes
  logic [3:0] coarse_ref;
  logic [2:0] mid_ref;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      coarse_ref <= RESET_COARSE;
      mid_ref <= RESET_MID;
    end else if (preset) begin
      coarse_ref <= preset_coarse;
      mid_ref <= preset_mid;
    end
  end

  // Loop filter and dither
  // The three lowest code bits lie below the sigma-delta and are dropped.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [12:0] code;
  /* verilator lint_on UNUSEDSIGNAL */
  logic        dither_ref;

  sear_filter filter (
    .clk(clk_ref), .rst_n(rst_ref_n), .early_q, .kp_shift, .ki_shift,
    .preset, .preset_integ, .integ, .code
  );

  sear_sigma_delta sigma_delta (
    .clk(clk_ref), .rst_n(rst_ref_n), .preset, .preset_acc(preset_sd),
    .frac(code[5:3]), .acc(sd_state), .carry(dither_ref)
  );

  assign fine = code[12:6];

  // Copy selection
  logic       rss_on;
  logic [7:0] sel_ref;

  sear_prbs prbs (
    .clk(clk_ref), .rst_n(rst_ref_n), .enable(rss_en), .preset,
    .preset_state(preset_prbs), .state(prbs_state)
  );

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n)
      rss_on <= 1'b0;
    else
      rss_on <= rss_en;
  end

  assign sel_ref = rss_on ? 8'd1 << prbs_state[2:0] : 8'd1;

  // Output bank
  // upd_clk comes from the DCO and is absent until the ring runs, so the bank is cleared
  // asynchronously. The reset release is launched by clk_ref, about 2 ns clear of upd_clk.
  always_ff @(posedge upd_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      coarse <= RESET_COARSE;
      mid <= RESET_MID;
      row <= rows_of(RESET_FINE[6:3]);
      col <= cols_of(RESET_FINE[2:0]);
      dither <= 1'b0;
      sel <= 8'd1;
    end else begin
      coarse <= coarse_ref;
      mid <= mid_ref;
      row <= rows_of(fine[6:3]);
      col <= cols_of(fine[2:0]);
      dither <= dither_ref;
      sel <= sel_ref;
    end
  end

endmodule
