// ngspice d_cosim wrapper of sear_ctrl (Icarus, ivlng); one input vector, one output vector.
//
// d_cosim lists vector elements from the left index, so with [0:N] ranges list position k is
// element k of the vector. The Icarus shim keeps a port's value in one 32-bit word, so the output
// vector is split into out[0:31] and out_tail[32:40]; the ports follow each other in the list, so
// list position k is still output element k.
//   in[0:5]    clk_ref rst_n upd_clk early_q clk_cnt preset
//   out[0:40]  pvt0..2 (0..2) coarse0..3 (3..6) mid0..2 (7..9) row0..7 (10..17) col0..6 (18..24)
//              dither (25) sel0..7 (26..33) dco_en (34) div_restart (35) div_p4 (36) div_s0 (37)
//              div_s1 (38) lock (39) cal_fail (40)
// Bits 0..25 follow the code_reg bit order.
//
// Start file (+preset_file+NAME, default sear_preset.txt): first line `mode reset` or `mode state`,
// then one "name value" pair a line in decimal, # starting a comment. The wrapper writes the
// registers through the register port on the clk_ref edges at which preset is high, once the
// reset synchroniser has released. State file (+state_file+NAME, default sear_state.txt): one line
// 1 ps after every clk_ref edge, integ sd prbs coarse mid fine dither decisions time_ps pvt lock
// cal_fail state kp_shift ki_shift.
`timescale 1ps/1ps

module sear_cosim (
  input  wire [0:5]   in,
  output wire [0:31]  out,
  output wire [32:40] out_tail
);

  wire clk_ref = in[0];
  wire rst_n = in[1];
  wire upd_clk = in[2];
  wire early_q = in[3];
  wire clk_cnt = in[4];
  wire preset = in[5];

  localparam [2:0] CTRL = 3'd0;
  localparam [2:0] NDIV = 3'd1;
  localparam [2:0] GEAR = 3'd2;
  localparam [2:0] CODE = 3'd3;
  localparam [2:0] STATE = 3'd4;
  localparam [2:0] MIDSTEP = 3'd5;
  localparam [2:0] STATUS = 3'd6;
  localparam [2:0] BANDSTEP = 3'd7;

  // Register port
  wire [2:0]  reg_addr;
  wire [23:0] reg_wdata;
  wire        reg_we;
  wire [23:0] reg_rdata;

  wire [2:0] pvt;
  wire [3:0] coarse;
  wire [2:0] mid;
  wire [7:0] row;
  wire [6:0] col;
  wire       dither;
  wire [7:0] sel;
  wire       dco_en;
  wire       div_restart;
  wire       div_p4;
  wire [1:0] div_s;
  wire       lock;
  wire       cal_fail;

  sear_ctrl dut (
    .clk_ref, .clk_cnt, .upd_clk, .rst_n, .early_q, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .pvt, .coarse, .mid, .row, .col, .dither, .sel, .dco_en, .div_restart, .div_p4, .div_s, .lock,
    .cal_fail
  );

  function [0:40] vector_of(input [2:0] p, input [3:0] b, input [2:0] m, input [7:0] r,
                            input [6:0] c, input d, input [7:0] s, input en, input hold,
                            input p4, input [1:0] sd, input lk, input fail);
    integer k;
    begin
      for (k = 0; k < 3; k = k + 1) vector_of[k] = p[k];
      for (k = 0; k < 4; k = k + 1) vector_of[3 + k] = b[k];
      for (k = 0; k < 3; k = k + 1) vector_of[7 + k] = m[k];
      for (k = 0; k < 8; k = k + 1) vector_of[10 + k] = r[k];
      for (k = 0; k < 7; k = k + 1) vector_of[18 + k] = c[k];
      vector_of[25] = d;
      for (k = 0; k < 8; k = k + 1) vector_of[26 + k] = s[k];
      vector_of[34] = en;
      vector_of[35] = hold;
      vector_of[36] = p4;
      vector_of[37] = sd[0];
      vector_of[38] = sd[1];
      vector_of[39] = lk;
      vector_of[40] = fail;
    end
  endfunction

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

  // Start file parsing
  reg [8*256-1:0] preset_name;
  reg [8*256-1:0] state_name;
  reg [8*256-1:0] line;
  reg [8*64-1:0]  key;
  reg [8*64-1:0]  text;
  reg [8*64-1:0]  extra;
  integer         preset_fd;
  integer         state_fd = 0;
  integer         value;
  integer         fields;
  integer         lines_read;
  reg [12:0]      seen;
  reg [12:0]      required;

  // Start file values
  integer mode_state = 0;
  integer ndiv = 16;
  integer rss_en = 1;
  integer kp_final = 3;
  integer ki_final = 6;
  integer midstep = 260;
  integer bandstep = 194;
  integer start_pvt = 0;
  integer start_coarse = 0;
  integer start_mid = 0;
  integer start_integ = 0;
  integer start_sd = 0;
  integer start_prbs = 1;

  // Writes
  reg [2:0]  write_address [0:6];
  reg [23:0] write_data [0:6];
  integer    write_count = 0;
  integer    write_index = 0;
  reg        loaded = 1'b0;
  reg        broken = 1'b0;
  reg        handed = 1'b0;

  wire writing = loaded && !broken && preset === 1'b1 && dut.rst_ref_n === 1'b1
                 && write_index < write_count;

  assign reg_we = writing;
  assign reg_addr = writing ? write_address[write_index] : STATUS;
  assign reg_wdata = writing ? write_data[write_index] : 24'd0;

  // In mode state the last write (STATE) repeats while preset stays high, which holds the loop
  // at the handed-over state with the sigma-delta and PRBS reloaded on every edge.
  always @(posedge clk_ref) if (writing && !(mode_state && write_index == write_count - 1))
    write_index <= write_index + 1;

  reg writes_done = 1'b0;

  always @(posedge clk_ref) #1
    if (loaded && write_index >= write_count - (mode_state ? 1 : 0)
        && (mode_state == 0 || dut.state == 4'd8))
      writes_done = 1'b1;

  always @(posedge clk_ref) if (loaded && !broken && preset === 1'b0 && write_index > 0
                                && !writes_done)
    fail("preset fell before the register writes were done in", preset_name);

  // The hand-over to the logic's own outputs waits for the output bank to take the loaded state
  // on upd_clk, so the code never steps back to the one held before the load.
  always @(posedge upd_clk) if (writes_done && preset === 1'b0) #1 handed = 1'b1;

  // Output vector
  // Until a handed-over state has been loaded and preset has fallen, the outputs hold that state
  // as the code registers of a run started in lock already do.
  wire [0:40] held_vector = vector_of(start_pvt[2:0], start_coarse[3:0], start_mid[2:0],
    thermometer_rows(start_integ[12:9]), thermometer_columns(start_integ[8:6]),
    ({1'b0, start_sd[2:0]} + {1'b0, start_integ[5:3]}) >= 4'd8,
    rss_en ? (8'd1 << start_prbs[2:0]) : 8'd1, 1'b1, 1'b0, ndiv >= 16,
    (ndiv >= 16) ? ndiv - 16 : ndiv - 12, 1'b0, 1'b0);

  wire [0:40] live_vector = vector_of(pvt, coarse, mid, row, col, dither, sel, dco_en, div_restart,
                                      div_p4, div_s, lock, cal_fail);

  reg [0:40] out_value;

  assign out = out_value[0:31];
  assign out_tail = out_value[32:40];

  always @* if (!broken) out_value = (mode_state && !handed) ? held_vector : live_vector;

  // The unknown value is set 1 ps late, because a net that starts unknown and stays so makes
  // no change for d_cosim to pass on.
  always @(posedge broken) begin
    out_value = 41'd0;
    #1 out_value = {41{1'bx}};
  end

  // ngspice keeps running when the Verilog side stops, so a bad start file drives every output
  // unknown for the rest of the run and leaves the reason in the log and the state file.
  task fail(input [8*64-1:0] reason, input [8*256-1:0] name);
    begin
      if (!broken) begin
        $display("sear_cosim: ERROR: %0s %0s", reason, name);
        if (state_fd != 0) begin
          $fdisplay(state_fd, "ERROR %0s %0s", reason, name);
          $fflush(state_fd);
        end
      end
      broken = 1'b1;
    end
  endtask

  // $fgets and %s fill a vector from the right, so the first character is the highest nonzero
  // byte. A comment starts at the first # and runs to the end of the line.
  function [8*256-1:0] without_comment(input [8*256-1:0] source);
    integer i;
    reg cut;
    begin
      without_comment = source;
      cut = 1'b0;
      for (i = 255; i >= 0; i = i - 1) begin
        if (source[8*i +: 8] == "#")
          cut = 1'b1;
        if (cut)
          without_comment[8*i +: 8] = 8'd0;
      end
    end
  endfunction

  // Decimal digits only, at most six; -1 for anything else (12abc, 1.5e3, -3, an empty field)
  function integer decimal(input [8*64-1:0] field);
    integer i;
    integer digits;
    reg bad;
    reg [7:0] character;
    begin
      decimal = 0;
      digits = 0;
      bad = 1'b0;
      for (i = 63; i >= 0; i = i - 1) begin
        character = field[8*i +: 8];
        if (character != 8'd0) begin
          if (character < "0" || character > "9" || digits == 6)
            bad = 1'b1;
          else
            decimal = decimal * 10 + (character - "0");
          digits = digits + 1;
        end
      end
      if (digits == 0 || bad)
        decimal = -1;
    end
  endfunction

  function integer index_of(input [8*64-1:0] name);
    case (name)
      "ndiv": index_of = 0;
      "rss_en": index_of = 1;
      "kp_final": index_of = 2;
      "ki_final": index_of = 3;
      "midstep": index_of = 4;
      "pvt": index_of = 5;
      "coarse": index_of = 6;
      "mid": index_of = 7;
      "integ": index_of = 8;
      "sd": index_of = 9;
      "prbs": index_of = 10;
      "kp_shift": index_of = 2;
      "ki_shift": index_of = 3;
      "bandstep": index_of = 11;
      default: index_of = 12;
    endcase
  endfunction

  function integer lowest(input integer index);
    case (index)
      0: lowest = 14;
      10: lowest = 1;
      default: lowest = 0;
    endcase
  endfunction

  function integer highest(input integer index);
    case (index)
      0: highest = 18;
      1: highest = 1;
      2, 3: highest = 6;
      4, 11: highest = 511;
      5, 7, 9: highest = 7;
      6: highest = 15;
      8: highest = 4096;
      default: highest = 127;
    endcase
  endfunction

  initial begin : load_start_file
    integer index;
    if (!$value$plusargs("preset_file+%s", preset_name))
      preset_name = "sear_preset.txt";
    if (!$value$plusargs("state_file+%s", state_name))
      state_name = "sear_state.txt";

    state_fd = $fopen(state_name, "w");
    if (state_fd == 0) begin
      fail("cannot write state file", state_name);
      disable load_start_file;
    end

    preset_fd = $fopen(preset_name, "r");
    if (preset_fd == 0) begin
      fail("cannot open start file", preset_name);
      disable load_start_file;
    end

    seen = '0;
    lines_read = 0;
    while (!$feof(preset_fd)) begin
      line = 0;
      if ($fgets(line, preset_fd) != 0) begin
        key = 0;
        text = 0;
        extra = 0;
        line = without_comment(line);
        fields = $sscanf(line, "%s %s %s", key, text, extra);
        if (fields > 0) begin
          value = decimal(text);
          if (fields != 2) begin
            fail("unparsed line in", preset_name);
            disable load_start_file;
          end
          if (lines_read == 0) begin
            if (key != "mode" || (text != "reset" && text != "state")) begin
              fail("no mode line at the top of", preset_name);
              disable load_start_file;
            end
            mode_state = (text == "state");
            required = mode_state ? 13'b0_0111_1110_1111 : 13'b0_0000_0000_0011;
          end else begin
            index = index_of(key);
            if (index == 12 || (mode_state ? (key == "kp_final" || key == "ki_final")
                                           : ((index >= 5 && index != 11) || key == "kp_shift"
                                              || key == "ki_shift"))) begin
              fail("unknown name in", preset_name);
              disable load_start_file;
            end
            if (seen[index]) begin
              fail("repeated name in", preset_name);
              disable load_start_file;
            end
            seen[index] = 1'b1;
            if (value < 0) begin
              fail("garbled value in", preset_name);
              disable load_start_file;
            end
            if (value < lowest(index) || value > highest(index)) begin
              fail("value out of range in", preset_name);
              disable load_start_file;
            end
            case (index)
              0: ndiv = value;
              1: rss_en = value;
              2: kp_final = value;
              3: ki_final = value;
              4: midstep = value;
              5: start_pvt = value;
              6: start_coarse = value;
              7: start_mid = value;
              8: start_integ = value;
              9: start_sd = value;
              10: start_prbs = value;
              default: bandstep = value;
            endcase
          end
          lines_read = lines_read + 1;
        end
      end
    end
    $fclose(preset_fd);
    if (lines_read == 0) begin
      fail("no mode line at the top of", preset_name);
      disable load_start_file;
    end
    if ((seen & required) != required) begin
      fail("missing names in", preset_name);
      disable load_start_file;
    end

    // Register writes
    if (mode_state) begin
      write_address[0] = CTRL;    write_data[0] = {21'd0, 1'b1, rss_en[0], 1'b1};
      write_address[1] = NDIV;    write_data[1] = ndiv;
      write_address[2] = GEAR;    write_data[2] = {16'd0, ki_final[3:0], kp_final[3:0]};
      write_address[3] = MIDSTEP; write_data[3] = midstep;
      write_address[4] = BANDSTEP; write_data[4] = bandstep;
      write_address[5] = CODE;    write_data[5] = {4'd0, start_pvt[2:0], start_coarse[3:0],
                                                   start_mid[2:0], start_integ[12:3]};
      write_address[6] = STATE;   write_data[6] = {11'd0, start_integ[2:0], start_prbs[6:0],
                                                   start_sd[2:0]};
      write_count = 7;
      $display("sear_cosim: %0s mode state ndiv %0d pvt %0d coarse %0d mid %0d integ %0d sd %0d prbs %0d kp_shift %0d ki_shift %0d rss_en %0d midstep %0d bandstep %0d",
               preset_name, ndiv, start_pvt, start_coarse, start_mid, start_integ, start_sd,
               start_prbs, kp_final, ki_final, rss_en, midstep, bandstep);
    end else begin
      write_address[0] = CTRL;    write_data[0] = {21'd0, 1'b0, rss_en[0], 1'b1};
      write_address[1] = GEAR;    write_data[1] = {16'd0, ki_final[3:0], kp_final[3:0]};
      write_address[2] = MIDSTEP; write_data[2] = midstep;
      write_address[3] = BANDSTEP; write_data[3] = bandstep;
      write_address[4] = NDIV;    write_data[4] = ndiv;
      write_count = 5;
      $display("sear_cosim: %0s mode reset ndiv %0d rss_en %0d kp_final %0d ki_final %0d midstep %0d bandstep %0d",
               preset_name, ndiv, rss_en, kp_final, ki_final, midstep, bandstep);
    end
    $fdisplay(state_fd, "# integ sd prbs coarse mid fine dither decisions time_ps pvt lock cal_fail state kp_shift ki_shift");
    $fflush(state_fd);
    loaded = 1'b1;
  end

  // State file
  // decisions counts the edges at which a decision was applied with early_q = 1.
  integer decisions = 0;

  always @(posedge clk_ref) if (!broken && state_fd != 0) begin
    if (dut.apply === 1'b1 && early_q === 1'b1)
      decisions = decisions + 1;
    #1;
    if (!broken) $fdisplay(state_fd, "%0d %0d %0d %0d %0d %0d %0d %0d %0t %0d %0d %0d %0d %0d %0d", dut.integ,
              dut.sd_state, dut.prbs_state, dut.coarse_code, dut.mid_code, dut.fine,
              dut.dither_ref, decisions, $time, dut.pvt_code, lock, cal_fail, dut.state,
              $signed({1'b0, dut.kp_index}) - 4, $signed({1'b0, dut.ki_index}) - 4);
    $fflush(state_fd);
  end

endmodule
