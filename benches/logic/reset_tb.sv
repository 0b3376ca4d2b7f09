// Reset test of sear_ctrl: counts unknown output and register read-back bits during and after an
// asynchronous reset.
`timescale 1ps/1ps

module reset_tb;

  logic        clk_ref = 1'b0;
  logic        clk_cnt = 1'b0;
  logic        upd_clk = 1'b0;
  logic        rst_n;
  logic        early_q;
  logic [2:0]  reg_addr;
  logic [23:0] reg_wdata;
  logic        reg_we;
  logic [23:0] reg_rdata;
  logic [2:0]  pvt;
  logic [3:0]  coarse;
  logic [2:0]  mid;
  logic [7:0]  row;
  logic [6:0]  col;
  logic        dither;
  logic [7:0]  sel;
  logic        dco_en;
  logic        div_restart;
  logic        div_p4;
  logic [1:0]  div_s;
  logic        lock;
  logic        cal_fail;

  sear_ctrl dut (.*);

  // Clocks
  // upd_clk rises 2.3 ns after clk_ref, as c9 does at N = 16; clk_cnt runs at 1 GHz while
  // count_on is set, as the prescaler does while the DCO runs.
  bit count_on = 1'b0;

  always #2000 clk_ref = ~clk_ref;

  always @(posedge clk_ref) begin
    #2300 upd_clk = 1'b1;
    #1500 upd_clk = 1'b0;
  end

  always #500 if (count_on) clk_cnt = ~clk_cnt;

  // Counting
  // Each field is tested bit by bit because $isunknown of a concatenation is wrong in Icarus 13.
  int unknown_outputs = 0;
  int reset_checks = 0;

  function automatic int unknown_bits(input logic [23:0] value, input int width);
    unknown_bits = 0;
    for (int b = 0; b < width; b++)
      if (value[b] === 1'bx || value[b] === 1'bz)
        unknown_bits++;
  endfunction

  // Register read-back of every address, then the address the test had set
  task automatic sample(input int number, input string phase);
    int found;
    logic [2:0] address;
    logic [23:0] readback [8];
    address = reg_addr;
    for (int a = 0; a < 8; a++) begin
      reg_addr = 3'(a);
      #1 readback[a] = reg_rdata;
    end
    reg_addr = address;
    found = unknown_bits(24'(pvt), 3) + unknown_bits(24'(coarse), 4) + unknown_bits(24'(mid), 3)
            + unknown_bits(24'(row), 8) + unknown_bits(24'(col), 7) + unknown_bits(24'(dither), 1)
            + unknown_bits(24'(sel), 8) + unknown_bits(24'(dco_en), 1)
            + unknown_bits(24'(div_restart), 1) + unknown_bits(24'(div_p4), 1)
            + unknown_bits(24'(div_s), 2) + unknown_bits(24'(lock), 1)
            + unknown_bits(24'(cal_fail), 1);
    for (int a = 0; a < 8; a++)
      found += unknown_bits(readback[a], 24);
    reset_checks++;
    if (found > 0) begin
      unknown_outputs += found;
      $display({"UNKNOWN case %0d %s at %0t ps: %0d bits, pvt %b coarse %b mid %b row %b col %b",
                " dither %b sel %b dco_en %b div_restart %b div_p4 %b div_s %b lock %b cal_fail %b",
                " ctrl %b ndiv %b gear %b code %b sd_state %b prbs_state %b residue %b midstep %b",
                " status %b"},
               number, phase, $time, found, pvt, coarse, mid, row, col, dither, sel, dco_en,
               div_restart, div_p4, div_s, lock, cal_fail, readback[0][3:0], readback[1][4:0],
               readback[2][7:0], readback[3][19:0], readback[4][2:0], readback[4][9:3],
               readback[4][12:10], readback[5][8:0], readback[6][13:0]);
    end
  endtask

  task automatic unknown_inputs();
    early_q = 1'bx;
    reg_addr = 3'bx;
    reg_wdata = 24'bx;
    reg_we = 1'bx;
  endtask

  // One register write, set up on the falling edge and taken on the rising edge
  task automatic write_reg(input int number, input logic [2:0] address, input logic [23:0] data);
    @(negedge clk_ref);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(posedge clk_ref);
    #10 sample(number, "after a write");
    reg_we = 1'b0;
  endtask

  // One case
  // Reset is asserted assert_delay after a clk_ref edge with every input unknown and released
  // 1 ns after an edge. The case then runs the writes its kind asks for and 40 cycles with early_q
  // alternating or held.
  task automatic run_case(input int number, input int assert_delay, input int kind,
                          input bit counting, input logic early_value);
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
    count_on = counting;
    early_q = (early_value === 1'bx) ? 1'b0 : early_value;
    reg_addr = 3'd6;
    reg_wdata = 24'd0;
    reg_we = 1'b0;
    rst_n = 1'b1;
    repeat (3) begin
      @(posedge clk_ref);
      #1 sample(number, "after release");
    end

    case (kind)
      // Handed-over state: manual, code, state load, then tracking
      1: begin
        write_reg(number, 3'd0, 24'h7);
        write_reg(number, 3'd3, {4'd0, 3'd5, 4'd9, 3'd6, 7'd19, 3'd2});
        write_reg(number, 3'd4, {11'd0, 3'd5, 7'd42, 3'd5});
      end
      // Divide ratio, gears and mid step, then a restart of the search
      2: begin
        write_reg(number, 3'd1, 24'd14);
        write_reg(number, 3'd2, 24'h41);
        write_reg(number, 3'd5, 24'd300);
        write_reg(number, 3'd0, 24'hB);
      end
      // Disabled, then manual at fine 64
      3: begin
        write_reg(number, 3'd0, 24'h0);
        write_reg(number, 3'd3, {4'd0, 3'd7, 4'd15, 3'd7, 7'd64, 3'd0});
        write_reg(number, 3'd0, 24'h5);
      end
      default: ;
    endcase

    for (int cycle = 0; cycle < 40; cycle++) begin
      @(posedge clk_ref);
      #1 sample(number, "running");
      if (early_value === 1'bx)
        early_q = cycle[0];
    end
  endtask

  initial begin
    unknown_inputs();
    rst_n = 1'bx;

    // First reset from the unknown state at time zero, the DCO stopped
    #100 rst_n = 1'b0;
    #20 sample(0, "after the asynchronous clear");
    #880 rst_n = 1'b1;
    early_q = 1'b1;
    reg_addr = 3'd6;
    reg_wdata = 24'd0;
    reg_we = 1'b0;
    for (int cycle = 0; cycle < 23; cycle++) begin
      @(posedge clk_ref);
      #1 sample(0, "after release");
    end

    // Resets from running states, asserted with clk_ref high and low and with upd_clk high
    run_case(1, 700, 0, 1'b1, 1'bx);
    run_case(2, 2500, 1, 1'b1, 1'b1);
    run_case(3, 3900, 2, 1'b1, 1'bx);
    run_case(4, 1300, 3, 1'b0, 1'b0);
    run_case(5, 2900, 1, 1'b0, 1'bx);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_checks = %0d", reset_checks);
    $finish;
  end

endmodule
