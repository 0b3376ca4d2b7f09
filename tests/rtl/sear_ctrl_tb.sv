// Self-checking testbench of sear_ctrl; prints every failure and ends with a count.
`timescale 1ps/1ps

module sear_ctrl_tb;

  logic        clk_ref = 1'b0;
  logic        upd_clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        early_q = 1'bx;
  logic        rss_en = 1'b0;
  logic [3:0]  kp_shift = 4'd3;
  logic [3:0]  ki_shift = 4'd6;
  logic        preset = 1'b0;
  logic [3:0]  preset_coarse = 4'd0;
  logic [2:0]  preset_mid = 3'd0;
  logic [12:0] preset_integ = 13'd0;
  logic [2:0]  preset_sd = 3'd0;
  logic [6:0]  preset_prbs = 7'd0;

  logic [3:0]  coarse;
  logic [2:0]  mid;
  logic [7:0]  row;
  logic [6:0]  col;
  logic        dither;
  logic [7:0]  sel;
  logic [6:0]  fine;
  logic [12:0] integ;
  logic [2:0]  sd_state;
  logic [6:0]  prbs_state;

  sear_ctrl dut (.*);

  // Clocks
  // upd_clk rises 2.3 ns after clk_ref, as c9 does at N = 16.
  always #2000 clk_ref = ~clk_ref;

  always @(posedge clk_ref) begin
    #2300 upd_clk = 1'b1;
    #1500 upd_clk = 1'b0;
  end

  // Checking
  int checks = 0;
  int failures = 0;

  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // Unknown outputs fail at every upd_clk edge once reset has been applied
  // The reduction XOR is used because $isunknown of a concatenation reports 1 on known values
  // in Icarus 13.
  always @(negedge upd_clk)
    check((^{coarse, mid, row, col, dither, sel, fine, integ, sd_state, prbs_state}) !== 1'bx,
          $sformatf("output unknown: %b %b %b %b %b %b %b %b %b %b", coarse, mid, row, col, dither,
                    sel, fine, integ, sd_state, prbs_state));

  // One reference cycle; returns after upd_clk, when the bank holds the result of the edge
  task automatic step(input int count = 1);
    repeat (count) begin
      @(posedge clk_ref);
      #3500;
    end
  endtask

  task automatic load(input logic [12:0] integ_value, input logic [2:0] sd_value = 3'd0,
                      input logic [6:0] prbs_value = 7'h7F);
    preset = 1'b1;
    preset_integ = integ_value;
    preset_sd = sd_value;
    preset_prbs = prbs_value;
    step();
    preset = 1'b0;
  endtask

  function automatic int onehot_index(input logic [7:0] value);
    onehot_index = -1;
    for (int i = 0; i < 8; i++)
      if (value == (8'd1 << i))
        onehot_index = i;
  endfunction

  int expected;
  int ones;
  int start_state;
  int period;
  int index;
  int previous_index;
  logic [63:0] pairs;
  logic [7:0] row_expected [0:6];
  logic [6:0] col_expected [0:6];
  int fine_values [0:6];

  initial begin
    // Reset, with early_q unknown
    #100 rst_n = 1'b0;
    #900;
    check(coarse == 4'd8 && mid == 3'd4 && row == 8'h0F && col == 7'h00 && dither == 1'b0
          && sel == 8'h01, "bank reset values without upd_clk");
    check(integ == 13'd2048 && fine == 7'd32 && prbs_state == 7'h7F && sd_state == 3'd0,
          "filter and PRBS reset values");
    step(3);
    check(integ == 13'd2048, "integrator held in reset");
    #100 rst_n = 1'b1;
    early_q = 1'b1;
    step(2);
    check(integ == 13'd2048, "no decision on the two synchroniser edges");
    step(1);
    check(integ == 13'd2049, "first decision on the third edge after release");

    // Filter steps, Ki = 1/64 and Kp = 1/8
    kp_shift = 4'd3;
    ki_shift = 4'd6;
    load(13'd2048);
    for (int n = 1; n <= 10; n++) begin
      step();
      check(integ == 2048 + n, $sformatf("early run, Ki = 1/64, integ %0d after %0d", integ, n));
      check(dut.code == 2048 + n + 8, $sformatf("early run, Kp = 1/8, code %0d", dut.code));
    end
    early_q = 1'b0;
    for (int n = 1; n <= 10; n++) begin
      step();
      check(integ == 2058 - n, $sformatf("late run, Ki = 1/64, integ %0d after %0d", integ, n));
      check(dut.code == 2058 - n - 8, $sformatf("late run, Kp = 1/8, code %0d", dut.code));
    end

    // Filter steps with the gains the other way round, Ki = 1/8 and Kp = 1/64
    kp_shift = 4'd6;
    ki_shift = 4'd3;
    early_q = 1'b1;
    load(13'd2048);
    for (int n = 1; n <= 4; n++) begin
      step();
      check(integ == 2048 + 8 * n && dut.code == 2048 + 8 * n + 1,
            $sformatf("early run, Ki = 1/8, Kp = 1/64: integ %0d code %0d", integ, dut.code));
    end
    early_q = 1'b0;
    step();
    check(integ == 2072 && dut.code == 2071,
          $sformatf("late decision, Ki = 1/8, Kp = 1/64: integ %0d code %0d", integ, dut.code));

    // Clamp at the top, Ki = 1/4 and Kp = 1/2
    kp_shift = 4'd1;
    ki_shift = 4'd2;
    early_q = 1'b1;
    load(13'd4080);
    step();
    check(integ == 13'd4096 && dut.code == 13'd4096 && fine == 7'd64, "clamp at 64 LSB");
    step();
    check(integ == 13'd4096 && dut.code == 13'd4096, "held at 64 LSB");
    check(row == 8'hFF && col == 7'h00, "F = 64 sets every row");
    early_q = 1'b0;
    step();
    check(integ == 13'd4080 && dut.code == 13'd4048, "leaving the top clamp");

    // Clamp at the bottom
    load(13'd20);
    step();
    check(integ == 13'd4 && dut.code == 13'd0, "proportional step clamped at 0");
    step();
    check(integ == 13'd0 && dut.code == 13'd0, "integrator clamped at 0");
    early_q = 1'b1;
    step();
    check(integ == 13'd16 && dut.code == 13'd48, "leaving the bottom clamp");

    // Preset above full scale
    load(13'd5000);
    check(integ == 13'd4096 && fine == 7'd64, "preset clamped to 64 LSB");

    // Thermometer decode with the gains at zero
    kp_shift = 4'd15;
    ki_shift = 4'd15;
    fine_values = '{0, 1, 7, 8, 9, 63, 64};
    row_expected = '{8'h00, 8'h00, 8'h00, 8'h01, 8'h01, 8'h7F, 8'hFF};
    col_expected = '{7'h00, 7'h01, 7'h7F, 7'h00, 7'h01, 7'h7F, 7'h00};
    for (int i = 0; i < 7; i++) begin
      load(13'(fine_values[i] * 64));
      step();
      check(fine == fine_values[i] && row == row_expected[i] && col == col_expected[i],
            $sformatf("decode of F = %0d: row %b col %b", fine_values[i], row, col));
    end

    // Sigma-delta average over 8 cycles, from two accumulator starts
    for (int start = 0; start < 8; start += 5) begin
      for (int frac = 0; frac < 8; frac++) begin
        load(13'(20 * 64 + frac * 8), 3'(start));
        ones = 0;
        for (int n = 0; n < 8; n++) begin
          ones += dither;
          step();
        end
        check(ones == frac, $sformatf("sigma-delta: %0d ones in 8 cycles for frac %0d/8, start %0d",
                                      ones, frac, start));
        check(fine == 7'd20, "fine code held under the sigma-delta");
      end
    end

    // Bank changes on upd_clk only
    load(13'(33 * 64));
    @(posedge clk_ref);
    preset_integ = 13'(40 * 64);
    preset = 1'b1;
    @(posedge clk_ref);
    #1000;
    check(fine == 7'd40 && row == 8'h0F && col == 7'h01, "bank holds until upd_clk");
    #2000;
    check(row == 8'h1F && col == 7'h00, "bank loads on upd_clk");
    preset = 1'b0;

    // PRBS known answer from the seed: three steps of x^7 + x^6 + 1 a cycle
    rss_en = 1'b1;
    load(13'd2048, 3'd0, 7'h7F);
    check(prbs_state == 7'h7F && sel == 8'h80, "PRBS preset to the seed, copy 7 selected");
    step();
    check(prbs_state == 7'h78 && sel == 8'h01, $sformatf("PRBS after one cycle %h", prbs_state));
    step();
    check(prbs_state == 7'h40 && sel == 8'h01, $sformatf("PRBS after two cycles %h", prbs_state));
    step();
    check(prbs_state == 7'h04 && sel == 8'h10, $sformatf("PRBS after three cycles %h", prbs_state));

    // PRBS period and every ordered pair of consecutive selections
    start_state = prbs_state;
    previous_index = onehot_index(sel);
    pairs = '0;
    period = 0;
    for (int n = 1; n <= 254; n++) begin
      step();
      index = onehot_index(sel);
      check(index >= 0 && index == prbs_state[2:0], $sformatf("sel %b not one-hot of the PRBS", sel));
      if (index >= 0 && previous_index >= 0)
        pairs[8 * previous_index + index] = 1'b1;
      previous_index = index;
      if (period == 0 && prbs_state == start_state)
        period = n;
    end
    check(period == 127, $sformatf("PRBS period %0d", period));
    check(&pairs, $sformatf("%0d of 64 ordered selection pairs seen", $countones(pairs)));

    // RSS off holds copy 0 and the PRBS
    rss_en = 1'b0;
    step();
    start_state = prbs_state;
    for (int n = 0; n < 20; n++) begin
      step();
      check(sel == 8'h01 && prbs_state == start_state, "rss_en = 0 holds copy 0");
    end

    // Preset of every state, with decisions offered during the preset
    rss_en = 1'b1;
    kp_shift = 4'd3;
    ki_shift = 4'd6;
    early_q = 1'b1;
    preset = 1'b1;
    preset_coarse = 4'd5;
    preset_mid = 3'd3;
    preset_integ = 13'd1234;
    preset_sd = 3'd6;
    preset_prbs = 7'h2A;
    step(3);
    check(coarse == 4'd5 && mid == 3'd3, "coarse and mid preset");
    check(integ == 13'd1234 && dut.code == 13'd1234 && fine == 7'd19,
          "integrator preset, no decision applied");
    check(sd_state == 3'd6 && prbs_state == 7'h2A && sel == 8'h04, "sigma-delta and PRBS preset");
    check(row == 8'h03 && col == 7'h07 && dither == 1'b1, "bank after preset");
    preset_prbs = 7'd0;
    step();
    check(prbs_state == 7'h7F, "PRBS preset of 0 loads the seed");
    preset = 1'b0;
    step();
    check(integ == 13'd1235 && coarse == 4'd5 && mid == 3'd3, "decisions resume after preset");

    // Asynchronous reset without upd_clk
    @(posedge clk_ref);
    #500 rst_n = 1'b0;
    #10;
    check(coarse == 4'd8 && mid == 3'd4 && row == 8'h0F && col == 7'h00 && sel == 8'h01
          && integ == 13'd2048, "asynchronous reset mid-cycle");

    $display("sear_ctrl_tb: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
