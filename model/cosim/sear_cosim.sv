// ngspice d_cosim wrapper of sear_ctrl (Icarus, ivlng); one input vector, one output vector.
//
// d_cosim lists vector elements from the left index, so with [0:N] ranges list position k is
// element k of the vector.
//   in[0:5]    clk_ref rst_n upd_clk early_q rss_en preset
//   out[0:30]  coarse0..3 (0..3) mid0..2 (4..6) row0..7 (7..14) col0..6 (15..21) dither (22)
//              sel0..7 (23..30)
// Bits 0..22 follow the code_reg bit order.
//
// Build: iverilog -g2012 -o build/cosim/sear_cosim.vvp -s sear_cosim model/cosim/sear_cosim.sv rtl/*.sv
//
// Preset file (default sear_preset.txt, or +preset_file+NAME), one "name value" pair a line,
// decimal, every name required: coarse mid integ sd prbs kp_shift ki_shift (integ in 1/64 LSB).
// Lines starting with # are comments.
// State file (default sear_state.txt, or +state_file+NAME), one line 1 ps after every clk_ref
// edge: integ sd prbs coarse mid fine dither decisions time_ps.
`timescale 1ps/1ps

module sear_cosim (
  input  wire [0:5]  in,
  output wire [0:30] out
);

  wire clk_ref = in[0];
  wire rst_n = in[1];
  wire upd_clk = in[2];
  wire early_q = in[3];
  wire rss_en = in[4];
  wire preset = in[5];

  reg [3:0]  kp_shift;
  reg [3:0]  ki_shift;
  reg [3:0]  preset_coarse;
  reg [2:0]  preset_mid;
  reg [12:0] preset_integ;
  reg [2:0]  preset_sd;
  reg [6:0]  preset_prbs;

  wire [3:0]  coarse;
  wire [2:0]  mid;
  wire [7:0]  row;
  wire [6:0]  col;
  wire        dither;
  wire [7:0]  sel;
  wire [6:0]  fine;
  wire [12:0] integ;
  wire [2:0]  sd_state;
  wire [6:0]  prbs_state;

  sear_ctrl dut (
    .clk_ref, .upd_clk, .rst_n, .early_q, .rss_en, .kp_shift, .ki_shift,
    .preset, .preset_coarse, .preset_mid, .preset_integ, .preset_sd, .preset_prbs,
    .coarse, .mid, .row, .col, .dither, .sel, .fine, .integ, .sd_state, .prbs_state
  );

  // Output vector
  wire [0:30] bank;

  genvar k;
  generate
    for (k = 0; k < 4; k = k + 1) begin : g_coarse
      assign bank[k] = coarse[k];
    end
    for (k = 0; k < 3; k = k + 1) begin : g_mid
      assign bank[4 + k] = mid[k];
    end
    for (k = 0; k < 8; k = k + 1) begin : g_row
      assign bank[7 + k] = row[k];
    end
    for (k = 0; k < 7; k = k + 1) begin : g_col
      assign bank[15 + k] = col[k];
    end
    for (k = 0; k < 8; k = k + 1) begin : g_sel
      assign bank[23 + k] = sel[k];
    end
  endgenerate
  assign bank[22] = dither;

  // Preset file
  reg [8*256-1:0] preset_name;
  reg [8*256-1:0] state_name;
  reg [8*256-1:0] line;
  reg [8*64-1:0]  key;
  integer         preset_fd;
  integer         state_fd;
  integer         value;
  integer         fields;
  reg [8:0]       seen;
  integer         start = 0;
  reg             broken = 1'b0;
  reg [0:30]      out_value;

  assign out = out_value;

  always @* if (!broken) out_value = bank;

  // The unknown value is set 1 ps late, because a net that starts unknown and stays so makes
  // no change for d_cosim to pass on.
  always @(posedge broken) begin
    out_value = 31'd0;
    #1 out_value = {31{1'bx}};
  end

  // $fgets and %s fill a vector from the right, so the first character is the highest
  // nonzero byte.
  function [7:0] first_char(input [8*256-1:0] text);
    integer i;
    begin
      first_char = 8'd0;
      for (i = 0; i < 256; i = i + 1)
        if (text[8*i +: 8] > 8'd32)
          first_char = text[8*i +: 8];
    end
  endfunction

  function integer index_of(input [8*64-1:0] name);
    case (name)
      "coarse": index_of = 0;
      "mid": index_of = 1;
      "integ": index_of = 2;
      "sd": index_of = 3;
      "prbs": index_of = 4;
      "kp_shift": index_of = 5;
      "ki_shift": index_of = 6;
      "start": index_of = 7;
      default: index_of = 8;
    endcase
  endfunction

  function integer limit(input [8*64-1:0] name);
    case (name)
      "coarse", "kp_shift", "ki_shift": limit = 15;
      "mid", "sd": limit = 7;
      "start": limit = 1;
      "integ": limit = 4096;
      default: limit = 127;
    endcase
  endfunction

  // ngspice keeps running when the Verilog side stops, so a bad preset drives every output
  // unknown for the rest of the run and leaves the reason in the log and the state file.
  task fail(input [8*64-1:0] reason, input [8*256-1:0] name);
    begin
      $display("sear_cosim: ERROR: %0s %0s", reason, name);
      if (state_fd != 0) begin
        $fdisplay(state_fd, "ERROR %0s %0s", reason, name);
        $fflush(state_fd);
      end
      broken = 1'b1;
    end
  endtask

  initial begin : load_preset
    if (!$value$plusargs("preset_file+%s", preset_name))
      preset_name = "sear_preset.txt";
    if (!$value$plusargs("state_file+%s", state_name))
      state_name = "sear_state.txt";

    state_fd = $fopen(state_name, "w");
    if (state_fd == 0) begin
      fail("cannot write state file", state_name);
      disable load_preset;
    end

    preset_fd = $fopen(preset_name, "r");
    if (preset_fd == 0) begin
      fail("cannot open preset file", preset_name);
      disable load_preset;
    end

    seen = 9'd0;
    while (!$feof(preset_fd)) begin
      line = 0;
      if ($fgets(line, preset_fd) != 0 && first_char(line) != "#" && first_char(line) != 0) begin
        key = 0;
        fields = $sscanf(line, "%s %d", key, value);
        if (fields != 2) begin
          fail("unparsed line in", preset_name);
          disable load_preset;
        end
        if (seen[index_of(key)]) begin
          fail("repeated name in", preset_name);
          disable load_preset;
        end
        case (key)
          "coarse":   begin preset_coarse = value; seen[0] = 1'b1; end
          "mid":      begin preset_mid = value; seen[1] = 1'b1; end
          "integ":    begin preset_integ = value; seen[2] = 1'b1; end
          "sd":       begin preset_sd = value; seen[3] = 1'b1; end
          "prbs":     begin preset_prbs = value; seen[4] = 1'b1; end
          "kp_shift": begin kp_shift = value; seen[5] = 1'b1; end
          "ki_shift": begin ki_shift = value; seen[6] = 1'b1; end
          "start":    begin start = value; seen[7] = 1'b1; end
          default: begin
            fail("unknown name in", preset_name);
            disable load_preset;
          end
        endcase
        if (value < 0 || value > limit(key) || (key == "prbs" && value == 0)) begin
          fail("value out of range in", preset_name);
          disable load_preset;
        end
      end
    end
    $fclose(preset_fd);
    if (seen[6:0] != 7'h7F) begin
      fail("missing names in", preset_name);
      disable load_preset;
    end

    $display("sear_cosim: %0s coarse %0d mid %0d integ %0d sd %0d prbs %0d kp_shift %0d ki_shift %0d",
             preset_name, preset_coarse, preset_mid, preset_integ, preset_sd, preset_prbs,
             kp_shift, ki_shift);
    $fdisplay(state_fd, "# integ sd prbs coarse mid fine dither decisions time_ps");
    $fflush(state_fd);

    // A run that starts from a handed-over state gets it deposited in every register, the
    // output bank included, after the bridges have settled at 2 ps.
    if (start == 1) begin
      #2;
      dut.reset_sync = 2'b11;
      dut.coarse_ref = preset_coarse;
      dut.mid_ref = preset_mid;
      dut.filter.integ = preset_integ;
      dut.filter.code = preset_integ;
      dut.sigma_delta.acc = preset_sd;
      dut.prbs.state = preset_prbs;
      dut.rss_on = rss_en;
      #1;
      dut.coarse = dut.coarse_ref;
      dut.mid = dut.mid_ref;
      dut.row = thermometer_rows(fine[6:3]);
      dut.col = thermometer_columns(fine[2:0]);
      dut.dither = dut.dither_ref;
      dut.sel = dut.sel_ref;
      $display("sear_cosim: started from the preset state, fine %0d dither %0d sel %b",
               fine, dut.dither_ref, dut.sel_ref);
    end
  end

  function [7:0] thermometer_rows(input [3:0] count);
    integer r;
    for (r = 0; r < 8; r = r + 1)
      thermometer_rows[r] = (r < count);
  endfunction

  function [6:0] thermometer_columns(input [2:0] count);
    integer c;
    for (c = 0; c < 7; c = c + 1)
      thermometer_columns[c] = (c < count);
  endfunction

  // State file
  integer decisions = 0;

  always @(posedge clk_ref) if (!broken) begin
    if (dut.rst_ref_n && !preset)
      decisions = decisions + 1;
    #1;
    $fdisplay(state_fd, "%0d %0d %0d %0d %0d %0d %0d %0d %0t", integ, sd_state, prbs_state,
              dut.coarse_ref, dut.mid_ref, fine, dut.dither_ref, decisions, $time);
    $fflush(state_fd);
  end

endmodule
