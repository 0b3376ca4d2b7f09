// Reset test of sear_ctrl: counts unknown output bits during and after an asynchronous reset.
`timescale 1ps/1ps

module reset_tb;

  logic        clk_ref = 1'b0;
  logic        upd_clk = 1'b0;
  logic        rst_n;
  logic        early_q;
  logic        rss_en;
  logic [3:0]  kp_shift;
  logic [3:0]  ki_shift;
  logic        preset;
  logic [3:0]  preset_coarse;
  logic [2:0]  preset_mid;
  logic [12:0] preset_integ;
  logic [2:0]  preset_sd;
  logic [6:0]  preset_prbs;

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

  // Counting
  // Each output is tested bit by bit because $isunknown of a concatenation is wrong in Icarus 13.
  int unknown_outputs = 0;
  int reset_checks = 0;

  function automatic int unknown_bits(input logic [12:0] value, input int width);
    unknown_bits = 0;
    for (int b = 0; b < width; b++)
      if (value[b] === 1'bx || value[b] === 1'bz)
        unknown_bits++;
  endfunction

  task automatic sample(input int number, input string phase);
    int found;
    found = unknown_bits(coarse, 4) + unknown_bits(mid, 3) + unknown_bits(row, 8)
            + unknown_bits(col, 7) + unknown_bits(dither, 1) + unknown_bits(sel, 8)
            + unknown_bits(fine, 7) + unknown_bits(integ, 13) + unknown_bits(sd_state, 3)
            + unknown_bits(prbs_state, 7);
    reset_checks++;
    if (found > 0) begin
      unknown_outputs += found;
      $display({"UNKNOWN case %0d %s at %0t ps: %0d bits, coarse %b mid %b row %b col %b",
                " dither %b sel %b fine %b integ %b sd_state %b prbs_state %b"},
               number, phase, $time, found, coarse, mid, row, col, dither, sel, fine, integ,
               sd_state, prbs_state);
    end
  endtask

  task automatic unknown_inputs();
    early_q = 1'bx;
    rss_en = 1'bx;
    kp_shift = 4'bx;
    ki_shift = 4'bx;
    preset = 1'bx;
    preset_coarse = 4'bx;
    preset_mid = 3'bx;
    preset_integ = 13'bx;
    preset_sd = 3'bx;
    preset_prbs = 7'bx;
  endtask

  // One case
  // Reset is asserted assert_delay after a clk_ref edge with every input unknown and released
  // 1 ns after an edge with the case's inputs. early_mode 2 alternates the decision.
  task automatic run_case(input int number, input int assert_delay, input int early_mode,
                          input logic rss, input logic [3:0] kp, input logic [3:0] ki,
                          input int preset_cycles, input logic [3:0] coarse_value,
                          input logic [2:0] mid_value, input logic [12:0] integ_value,
                          input logic [2:0] sd_value, input logic [6:0] prbs_value);
    @(posedge clk_ref);
    #assert_delay;
    unknown_inputs();
    rst_n = 1'b0;
    #20;
    sample(number, "after the asynchronous clear");
    repeat (4) begin
      @(posedge clk_ref);
      #1 sample(number, "in reset");
    end

    #999;
    early_q = (early_mode == 2) ? 1'b0 : 1'(early_mode);
    rss_en = rss;
    kp_shift = kp;
    ki_shift = ki;
    preset = (preset_cycles > 0);
    preset_coarse = coarse_value;
    preset_mid = mid_value;
    preset_integ = integ_value;
    preset_sd = sd_value;
    preset_prbs = prbs_value;
    rst_n = 1'b1;

    // Two edges for the synchroniser, one for upd_clk, then 20 cycles
    for (int cycle = 0; cycle < 23; cycle++) begin
      @(posedge clk_ref);
      #1 sample(number, "after release");
      preset = (cycle + 1 < preset_cycles);
      if (early_mode == 2)
        early_q = ~early_q;
    end
  endtask

  initial begin
    unknown_inputs();
    rst_n = 1'bx;

    // First reset from the unknown state at time zero
    #100 rst_n = 1'b0;
    #20 sample(0, "after the asynchronous clear");
    #880 rst_n = 1'b1;
    early_q = 1'b1;
    rss_en = 1'b0;
    kp_shift = 4'd3;
    ki_shift = 4'd6;
    preset = 1'b0;
    preset_coarse = 4'd0;
    preset_mid = 3'd0;
    preset_integ = 13'd0;
    preset_sd = 3'd0;
    preset_prbs = 7'd0;
    for (int cycle = 0; cycle < 23; cycle++) begin
      @(posedge clk_ref);
      #1 sample(0, "after release");
    end

    // Resets from running states, asserted with clk_ref high and low and with upd_clk high
    run_case(1, 700, 0, 1'b1, 4'd0, 4'd0, 0, 4'd15, 3'd7, 13'h1FFF, 3'd7, 7'h7F);
    run_case(2, 2500, 1, 1'b1, 4'd15, 4'd15, 23, 4'd15, 3'd7, 13'h1FFF, 3'd7, 7'd0);
    run_case(3, 3900, 2, 1'b1, 4'd6, 4'd7, 3, 4'd0, 3'd0, 13'd0, 3'd0, 7'd1);
    run_case(4, 1300, 2, 1'b0, 4'd3, 4'd6, 0, 4'd8, 3'd4, 13'd2048, 3'd0, 7'h7F);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_checks = %0d", reset_checks);
    $finish;
  end

endmodule
