// Self-checking testbench of sear_ctrl around a behavioural DCO, RSS chain, divider and detector.
`timescale 1ps/1fs

module sear_ctrl_tb;

  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] NDIV = 3'd1;
  localparam logic [2:0] GEAR = 3'd2;
  localparam logic [2:0] CODE = 3'd3;
  localparam logic [2:0] STATE = 3'd4;
  localparam logic [2:0] MIDSTEP = 3'd5;
  localparam logic [2:0] STATUS = 3'd6;
  localparam logic [2:0] BANDSTEP = 3'd7;

  localparam int IDLE = 0;
  localparam int PVT_SEARCH = 2;
  localparam int MID_SEARCH = 4;
  localparam int RESTART = 6;
  localparam int ACQUIRE = 7;
  localparam int TRACK = 8;
  localparam int MANUAL = 9;
  localparam int FAILED = 10;

  logic        clk_ref = 1'b0;
  logic        clk_cnt = 1'b0;
  logic        upd_clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        early_q = 1'b0;
  logic [2:0]  reg_addr = STATUS;
  logic [23:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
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

  // Reference, 250 MHz, stopped while reference_on is low
  bit reference_on = 1'b1;

  initial forever begin
    #2000;
    if (reference_on)
      clk_ref = ~clk_ref;
  end

  // DCO law
  // Period = scale * s[pvt] * (t0 + tc coarse + tm mid + tf units + td dither), 250 ps at pvt 4
  // (s = 1), band 8, mid 4, fine 16. A band step is 184 fine units and a mid step 32.4.
  real tf = 0.0482;
  real tm = 32.4 * 0.0482;
  real tc = 184.0 * 0.0482;
  real t0 = 250.0 - 8.0 * 184.0 * 0.0482 - 4.0 * 32.4 * 0.0482 - 16.0 * 0.0482;
  real s [8] = '{1.19 * 1.165 * 1.145 * 1.13, 1.165 * 1.145 * 1.13, 1.145 * 1.13, 1.13, 1.0,
                 1.0 / 1.115, 1.0 / (1.115 * 1.10), 1.0 / (1.115 * 1.10 * 1.09)};
  real scale = 1.0;

  function automatic int units_of(input logic [7:0] rows, input logic [6:0] cols);
    units_of = 0;
    for (int r = 0; r < 8; r++)
      for (int c = 0; c < 8; c++)
        if (rows[r] || ((r == 0 || rows[r - 1]) && c < 7 && cols[c]))
          units_of++;
  endfunction

  function automatic real period_of(input int p, input int b, input int m, input int u,
                                    input int d);
    return scale * s[p] * (t0 + tc * b + tm * m + tf * u + 0.0482 * d);
  endfunction

  // Fine units needed for the target period at a setting, fractional
  function automatic real units_needed(input int p, input int b, input int m, input int n);
    return (4000.0 / n / (scale * s[p]) - t0 - tc * b - tm * m) / tf;
  endfunction

  // Code register, loaded on the selected RSS pulse
  logic [2:0] held_pvt = 3'd4;
  logic [3:0] held_coarse = 4'd8;
  logic [2:0] held_mid = 3'd4;
  int         held_units = 16;
  logic       held_dither = 1'b0;

  logic dco = 1'b0;

  initial forever begin
    wait (dco_en === 1'b1);
    #(period_of(held_pvt, held_coarse, held_mid, held_units, held_dither) / 2.0) dco = ~dco;
  end

  // RSS chain, divider and count prescaler on the DCO
  logic [9:0] chain = '0;
  int         prescale = 0;
  bit         held = 1'b1;
  int         divider_count = 0;
  logic       fb = 1'b1;
  int         ratio;
  int         loads = 0;

  assign ratio = 4 * (div_p4 ? 4 : 3) + div_s;

  always @(posedge dco) begin
    logic [9:0] previous;
    previous = chain;
    chain = {chain[8:0], clk_ref};

    if (!held) begin
      divider_count++;
      if (divider_count == ratio) begin
        divider_count = 0;
        fb = 1'b1;
      end else if (divider_count == ratio / 2) begin
        fb = 1'b0;
      end
    end
    if (chain[0] && !previous[0]) begin
      if (held && !div_restart)
        divider_count = 0;
      held = div_restart;
      if (held)
        fb = 1'b1;
    end

    for (int k = 0; k < 8; k++)
      if (chain[k] && !previous[k] && sel[k]) begin
        held_pvt = pvt;
        held_coarse = coarse;
        held_mid = mid;
        held_units = units_of(row, col);
        held_dither = dither;
        loads++;
      end

    prescale = (prescale + 1) % 2;
    if (prescale == 0)
      #1 clk_cnt = ~clk_cnt;
  end

  always @(chain[9]) #1 upd_clk = chain[9];

  // Detector: fb already high at the reference edge means the DCO is ahead
  int  forced = -1;
  bit  decision;

  always @(posedge clk_ref) decision = fb;

  always @(negedge clk_ref) early_q <= (forced >= 0) ? 1'(forced) : decision;

  // Register access, set up after a falling edge and taken on the next rising edge
  task automatic write_reg(input logic [2:0] address, input logic [23:0] data);
    @(negedge clk_ref);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(posedge clk_ref);
    #10;
    reg_we = 1'b0;
    reg_addr = STATUS;
  endtask

  task automatic read_reg(input logic [2:0] address, output logic [23:0] data);
    reg_addr = address;
    #1;
    data = reg_rdata;
    reg_addr = STATUS;
  endtask

  task automatic expect_read(input logic [2:0] address, input logic [23:0] expected,
                             input string what);
    logic [23:0] data;
    read_reg(address, data);
    check(data === expected, $sformatf("%s: read %h, expected %h", what, data, expected));
  endtask

  // Band handover from band 9, up from mid 7 on early decisions or down from mid 0 on late ones: the band
  // steps by one, mid by five the other way and the integrator back by BANDSTEP (25.0 LSB, 1600)
  task automatic band_handover(input logic up);
    logic [12:0] before_integ;
    logic [3:0]  band;
    logic [2:0]  to_mid;
    forced = up ? 1 : 0;
    write_reg(CODE, up ? {4'd0, 3'd5, 4'd9, 3'd7, 7'd59, 3'd7} : {4'd0, 3'd5, 4'd9, 3'd0, 7'd4, 3'd1});
    write_reg(STATE, up ? {11'd0, 3'd6, 7'd1, 3'd0} : {11'd0, 3'd0, 7'd1, 3'd0});
    before_integ = dut.integ;
    while (dut.coarse_code == 4'd9) begin
      before_integ = dut.integ;
      cycles(1);
    end
    band = up ? 4'd10 : 4'd8;
    to_mid = up ? 3'd2 : 3'd5;
    check(dut.coarse_code == band && dut.mid_code == to_mid
          && dut.integ == (up ? before_integ + 13'd1 - 13'd1600 : before_integ - 13'd1 + 13'd1600),
          $sformatf("band handover %s: band %0d mid %0d integ %0d from %0d", up ? "up" : "down",
                    dut.coarse_code, dut.mid_code, dut.integ, before_integ));
    @(posedge upd_clk);
    #10;
    check(coarse == band && mid == to_mid && row == rows_after(dut.fine),
          $sformatf("bank after the band handover %s: band %0d mid %0d row %b", up ? "up" : "down", coarse,
                    mid, row));
  endtask

  function automatic logic [7:0] rows_after(input logic [6:0] fine);
    for (int r = 0; r < 8; r++)
      rows_after[r] = (r < fine[6:3]);
  endfunction

  task automatic cycles(input int count);
    repeat (count) @(posedge clk_ref);
    #10;
  endtask

  function automatic int state_now();
    return int'(dut.state);
  endfunction

  task automatic reset();
    rst_n = 1'b0;
    forced = -1;
    #3000;
    rst_n = 1'b1;
  endtask

  // Runs until the state is reached or the cycle budget is spent; returns the cycles taken
  task automatic run_until(input int wanted, input int budget, output int taken);
    taken = 0;
    while (state_now() != wanted && taken < budget) begin
      @(posedge clk_ref);
      #10;
      taken++;
    end
  endtask

  task automatic run_until_lock(input int budget, output int taken);
    taken = 0;
    while (lock !== 1'b1 && taken < budget) begin
      @(posedge clk_ref);
      #10;
      taken++;
    end
  endtask

  // Cases
  logic [23:0] value;
  int          taken;
  real         start_time;
  real         lock_time;
  real         needed;
  int          lock_falls;
  int          longest_run;
  real         slowest;
  real         fastest;
  int          gears [$];
  int          integs [$];

  // One search and lock from reset at a divide ratio and corner scale
  task automatic search_case(input int n, input real corner);
    scale = corner;
    reset();
    start_time = $realtime;
    if (n != 16) begin
      cycles(3);
      write_reg(NDIV, 24'(n));
    end
    run_until(ACQUIRE, 3000, taken);
    check(state_now() == ACQUIRE,
          $sformatf("N %0d scale %.2f: acquisition not reached, state %0d", n, corner, state_now()));
    needed = units_needed(dut.pvt_code, dut.coarse_code, dut.mid_code, n);
    check(needed >= 4.0 && needed <= 60.0,
          $sformatf("N %0d scale %.2f: pvt %0d band %0d mid %0d needs fine %.1f", n, corner,
                    dut.pvt_code, dut.coarse_code, dut.mid_code, needed));
    run_until_lock(1500, taken);
    lock_time = ($realtime - start_time) / 1.0e6;
    check(lock === 1'b1 && lock_time < 5.0,
          $sformatf("N %0d scale %.2f: lock %b after %.2f us", n, corner, lock, lock_time));
    $display("search N %0d scale %.2f: pvt %0d band %0d mid %0d fine %0d (needed %.1f), lock at %.2f us",
             n, corner, dut.pvt_code, dut.coarse_code, dut.mid_code, dut.fine, needed, lock_time);
    lock_falls = 0;
    for (int k = 0; k < 2500; k++) begin
      @(posedge clk_ref);
      #10;
      if (lock !== 1'b1)
        lock_falls++;
    end
    check(lock_falls == 0, $sformatf("N %0d scale %.2f: lock low in %0d of 2500 cycles after lock",
                                     n, corner, lock_falls));
    check(ratio == n, $sformatf("divider ratio %0d for N %0d", ratio, n));
  endtask

  initial begin
    // Reset values of every register, read while reset is held
    #100 rst_n = 1'b0;
    #10;
    expect_read(CTRL, 24'h3, "CTRL reset value");
    expect_read(NDIV, 24'd16, "NDIV reset value");
    expect_read(GEAR, 24'h63, "GEAR reset value");
    expect_read(CODE, {4'd0, 3'd4, 4'd10, 3'd2, 7'd0, 3'd0}, "CODE reset value");
    expect_read(STATE, {11'd0, 3'd0, 7'h7F, 3'd0}, "STATE reset value");
    expect_read(MIDSTEP, 24'd260, "MIDSTEP reset value");
    expect_read(STATUS, 24'd0, "STATUS reset value");
    expect_read(BANDSTEP, 24'd194, "BANDSTEP reset value");
    check(pvt == 3'd4 && coarse == 4'd10 && mid == 3'd2 && row == 8'h00 && col == 7'h00
          && dither == 1'b0 && sel == 8'h01, "output bank reset to the first PVT probe");
    check(dco_en == 1'b0 && div_restart == 1'b1 && div_p4 == 1'b1 && div_s == 2'd0 && lock == 1'b0
          && cal_fail == 1'b0, "control outputs in reset");

    // Register block with the sequencer idle
    #3000 rst_n = 1'b1;
    cycles(2);
    check(dut.state == 4'(IDLE) && dco_en == 1'b0, "idle during the synchroniser edges");
    write_reg(CTRL, 24'h2);
    cycles(2);
    check(state_now() == IDLE && dco_en == 1'b0, "enable 0 holds the sequencer idle");
    for (int n = 13; n <= 19; n++) begin
      write_reg(NDIV, 24'(n));
      @(negedge clk_ref);
      #10;
      read_reg(NDIV, value);
      if (n >= 14 && n <= 18)
        check(value == 24'(n) && ratio == n,
              $sformatf("NDIV %0d: read %0d, divider %0d", n, value, ratio));
      else
        check(value == ((n == 13) ? 24'd16 : 24'd18), $sformatf("NDIV %0d refused: read %0d", n, value));
    end
    expect_read(NDIV, 24'd18, "NDIV 19 refused after 18");
    write_reg(NDIV, 24'd31);
    expect_read(NDIV, 24'd18, "NDIV 31 refused");
    write_reg(GEAR, 24'h52);
    expect_read(GEAR, 24'h52, "GEAR 2 and 5 accepted");
    write_reg(GEAR, 24'h67);
    expect_read(GEAR, 24'h52, "GEAR Kp shift 7 refused");
    write_reg(GEAR, 24'h73);
    expect_read(GEAR, 24'h52, "GEAR Ki shift 7 refused");
    write_reg(GEAR, 24'h63);
    write_reg(MIDSTEP, 24'd259);
    expect_read(MIDSTEP, 24'd259, "MIDSTEP write");
    write_reg(MIDSTEP, 24'd256);
    write_reg(BANDSTEP, 24'd205);
    expect_read(BANDSTEP, 24'd205, "BANDSTEP write");
    expect_read(MIDSTEP, 24'd256, "MIDSTEP kept over the BANDSTEP write");
    write_reg(BANDSTEP, {15'h7FFF, 9'd200});
    expect_read(BANDSTEP, 24'd200, "BANDSTEP keeps bits 8:0");
    write_reg(NDIV, 24'd16);

    // Manual code, fine 0 and 64 (the DCO runs in manual)
    write_reg(CODE, {4'd0, 3'd2, 4'd5, 3'd3, 7'd64, 3'd0});
    write_reg(CTRL, 24'h7);
    cycles(2);
    check(state_now() == MANUAL && dco_en == 1'b1 && div_restart == 1'b0, "manual state");
    expect_read(CODE, {4'd0, 3'd2, 4'd5, 3'd3, 7'd64, 3'd0}, "CODE fine 64 read back");
    check(pvt == 3'd2 && coarse == 4'd5 && mid == 3'd3 && row == 8'hFF && col == 7'h00,
          "fine 64 sets every row");
    write_reg(CODE, {4'd0, 3'd7, 4'd15, 3'd7, 7'd0, 3'd0});
    cycles(2);
    expect_read(CODE, {4'd0, 3'd7, 4'd15, 3'd7, 7'd0, 3'd0}, "CODE fine 0 read back");
    check(row == 8'h00 && col == 7'h00, "fine 0 sets no unit");
    write_reg(CODE, {4'd0, 3'd1, 4'd2, 3'd3, 7'd9, 3'd4});
    cycles(2);
    check(row == 8'h01 && col == 7'h01, "fine 9.5 decoded as row 0 and column 0");
    expect_read(CODE, {4'd0, 3'd1, 4'd2, 3'd3, 7'd9, 3'd4}, "CODE fine 9.5 read back");

    // STATE handover: exact code, integrator, sigma-delta and PRBS, no decision on the load edge
    forced = 1;
    write_reg(CODE, {4'd0, 3'd5, 4'd9, 3'd6, 7'd19, 3'd2});
    @(negedge clk_ref);
    reg_addr = STATE;
    reg_wdata = {11'd0, 3'd5, 7'd42, 3'd5};
    reg_we = 1'b1;
    @(posedge clk_ref);
    #10;
    reg_we = 1'b0;
    check(early_q == 1'b1, "decision offered on the load edge");
    check(state_now() == TRACK && dut.integ == 13'd1237 && dut.code == 13'd1237,
          $sformatf("state loaded: state %0d integ %0d code %0d", state_now(), dut.integ, dut.code));
    check(dut.sd_state == 3'd5 && dut.prbs_state == 7'd42 && dut.pvt_code == 3'd5
          && dut.coarse_code == 4'd9 && dut.mid_code == 3'd6, "sigma-delta, PRBS and code loaded");
    expect_read(STATE, {11'd0, 3'd5, 7'd42, 3'd5}, "STATE read back");
    expect_read(CODE, {4'd0, 3'd5, 4'd9, 3'd6, 7'd19, 3'd2}, "CODE read back after the load");
    check(dut.kp_index == 4'd7 && dut.ki_index == 4'd10, "final gear after the load");
    @(posedge upd_clk);
    #10;
    check(pvt == 3'd5 && coarse == 4'd9 && mid == 3'd6 && row == 8'h03 && col == 7'h07
          && dither == 1'b0 && sel == 8'h04,
          $sformatf("output bank after the load: %0d %0d %0d %b %b %b %b", pvt, coarse, mid, row,
                    col, dither, sel));
    cycles(1);
    check(dut.integ == 13'd1238 && dut.code == 13'd1246,
          $sformatf("first decision after the load: integ %0d code %0d", dut.integ, dut.code));

    // Tracking handover to the mid bank, up and down, at MIDSTEP 32.0 LSB (written above)
    write_reg(CODE, {4'd0, 3'd5, 4'd9, 3'd3, 7'd59, 3'd7});
    write_reg(STATE, {11'd0, 3'd6, 7'd1, 3'd0});
    while (dut.integ < 13'd3830)
      cycles(1);
    begin
      logic [12:0] before_integ;
      while (dut.mid_code == 3'd3) begin
        before_integ = dut.integ;
        cycles(1);
      end
      check(dut.mid_code == 3'd4 && dut.integ == before_integ + 13'd1 - 13'd2048,
            $sformatf("handover up: mid %0d integ %0d from %0d", dut.mid_code, dut.integ,
                      before_integ));
      @(posedge upd_clk);
      #10;
      check(mid == 3'd4 && row == 8'h07, $sformatf("bank after the handover: mid %0d row %b", mid,
                                                  row));
    end
    forced = 0;
    write_reg(CODE, {4'd0, 3'd5, 4'd9, 3'd3, 7'd4, 3'd1});
    write_reg(STATE, {11'd0, 3'd0, 7'd1, 3'd0});
    begin
      logic [12:0] before_integ;
      before_integ = dut.integ;
      while (dut.mid_code == 3'd3) begin
        before_integ = dut.integ;
        cycles(1);
      end
      check(dut.mid_code == 3'd2 && dut.integ == before_integ - 13'd1 + 13'd2048,
            $sformatf("handover down: mid %0d integ %0d from %0d", dut.mid_code, dut.integ,
                      before_integ));
    end

    // Tracking handover to the band at the mid ends, at BANDSTEP 25.0 LSB (written above)
    band_handover(1'b1);
    band_handover(1'b0);
    forced = 1;
    write_reg(CODE, {4'd0, 3'd5, 4'd15, 3'd7, 7'd59, 3'd7});
    write_reg(STATE, {11'd0, 3'd6, 7'd1, 3'd0});
    cycles(40);
    check(dut.coarse_code == 4'd15 && dut.mid_code == 3'd7 && dut.integ > 13'd3840,
          $sformatf("no handover above band 15 mid 7: band %0d mid %0d integ %0d", dut.coarse_code,
                    dut.mid_code, dut.integ));
    forced = 0;
    write_reg(CODE, {4'd0, 3'd5, 4'd0, 3'd0, 7'd4, 3'd0});
    write_reg(STATE, {11'd0, 3'd0, 7'd1, 3'd0});
    cycles(40);
    check(dut.coarse_code == 4'd0 && dut.mid_code == 3'd0 && dut.fine < 7'd4,
          $sformatf("no handover below band 0 mid 0: band %0d mid %0d fine %0d", dut.coarse_code,
                    dut.mid_code, dut.fine));

    // Searches and lock on the DCO law
    search_case(16, 1.0);
    search_case(14, 0.80);
    search_case(18, 1.25);
    search_case(15, 0.72);
    search_case(17, 1.40);

    // Gear stepping on forced decisions from the start of acquisition
    scale = 1.0;
    reset();
    run_until(RESTART, 3000, taken);
    forced = 1;
    run_until(ACQUIRE, 10, taken);
    gears.delete();
    integs.delete();
    for (int k = 0; k < 16; k++) begin
      forced = 1;
      gears.push_back(dut.gear);
      integs.push_back(dut.integ);
      @(posedge clk_ref);
      #10;
    end
    check(dut.gear == 4'd0 && dut.integ == 13'd4096 && dut.code == 13'd4096,
          $sformatf("all early at gear 0 clips at 64 LSB and holds the top gear: gear %0d integ %0d",
                    dut.gear, dut.integ));
    check(integs[1] - integs[0] == 128, $sformatf("Ki at gear 0 is 2 LSB: %0d", integs[1] - integs[0]));
    for (int k = 0; k < 16; k++) begin
      forced = (k == 8) ? 0 : 1;
      @(posedge clk_ref);
      #10;
    end
    check(dut.gear == 4'd1, $sformatf("clipped window with a sign change steps down: gear %0d",
                                      dut.gear));
    for (int k = 0; k < 16; k++) begin
      forced = 1;
      @(posedge clk_ref);
      #10;
    end
    check(dut.gear == 4'd0, $sformatf("balance over three quarters steps up: gear %0d", dut.gear));
    forced = 0;
    integs.delete();
    gears.delete();
    for (int k = 0; k < 400 && state_now() == ACQUIRE; k++) begin
      forced = k % 2;
      gears.push_back(dut.gear);
      integs.push_back(dut.integ);
      @(posedge clk_ref);
      #10;
    end
    check(state_now() == TRACK, "balanced decisions reach tracking");
    check(gears.size() == 4 * 16 + 3 * 32, $sformatf("gear steps took %0d cycles, not 160",
                                                     gears.size()));
    for (int k = 0; k + 1 < gears.size(); k++) begin
      int g;
      int expected_step;
      g = (k < 64) ? k / 16 : 4 + (k - 64) / 32;
      check(gears[k] == g, $sformatf("cycle %0d of acquisition at gear %0d, expected %0d", k,
                                     gears[k], g));
      expected_step = 128 >> g;
      if (gears[k + 1] == gears[k])
        check(integs[k + 1] - integs[k] == ((k % 2) ? expected_step : -expected_step),
              $sformatf("Ki at gear %0d: step %0d", g, integs[k + 1] - integs[k]));
    end
    check(dut.kp_index == 4'd7 && dut.ki_index == 4'd10, "tracking at Kp 1/8 and Ki 1/64");
    forced = -1;

    // Reference watchdog: a stopped reference clears lock, and the loop restarts and relocks
    run_until_lock(2000, taken);
    check(lock === 1'b1, "lock before the reference stops");
    @(negedge clk_ref);
    reference_on = 1'b0;
    #300000;
    check(lock === 1'b0, "lock cleared while the reference is stopped");
    reference_on = 1'b1;
    cycles(6);
    check(state_now() <= PVT_SEARCH && state_now() != IDLE,
          $sformatf("restart after the reference returns: state %0d", state_now()));
    check(dut.slips == 8'd1, $sformatf("one slip counted: %0d", dut.slips));
    run_until_lock(1500, taken);
    check(lock === 1'b1, "lock regained after the reference returns");
    write_reg(STATUS, 24'd0);
    read_reg(STATUS, value);
    check(value >> 6 == 24'd0, "STATUS write clears the slips");

    // NDIV write while locked
    write_reg(NDIV, 24'd14);
    check(lock === 1'b0 && state_now() <= PVT_SEARCH, "NDIV write clears lock and restarts");
    run_until_lock(1500, taken);
    check(lock === 1'b1 && ratio == 14, "lock regained at N = 14");

    // A one-sided burst of 60 early and 60 late decisions passes the balance limit but holds lock
    cycles(500);
    lock_falls = 0;
    longest_run = 0;
    for (int k = 0; k < 2120; k++) begin
      forced = (k < 60) ? 1 : (k < 120) ? 0 : -1;
      cycles(1);
      if (lock !== 1'b1)
        lock_falls++;
      if (dut.one_sided_run > longest_run)
        longest_run = dut.one_sided_run;
    end
    check(lock_falls == 0 && longest_run >= 1 && longest_run < 12,
          $sformatf("burst of 60 early and 60 late decisions: lock low %0d cycles, %0d windows in a row beyond 48",
                    lock_falls, longest_run));
    $display("burst of 60 early and 60 late decisions: %0d windows in a row beyond 48", longest_run);

    // Loss of lock from a balance beyond 48 in 12 windows in a row: restart from the mid search
    forced = 1;
    taken = 0;
    while (lock === 1'b1 && taken < 400) begin
      cycles(1);
      taken++;
    end
    check(lock === 1'b0 && state_now() == MID_SEARCH && taken >= 200 && taken <= 260,
          $sformatf("early decisions drop lock into the mid search: state %0d after %0d cycles",
                    state_now(), taken));
    $display("early decisions drop lock after %0d cycles", taken);
    forced = -1;

    // Calibration failure: a DCO beyond the reach of every bank
    // Targets 1% inside and outside the slow and the fast end of the range
    scale = 1.0;
    slowest = period_of(0, 15, 7, 64, 0);
    fastest = period_of(7, 0, 0, 0, 0);
    search_fail(16, 0.99 * 250.0 / slowest);
    search_case(16, 1.01 * 250.0 / slowest);
    search_fail(14, 1.01 * 4000.0 / 14.0 / fastest);
    search_case(14, 4000.0 / 14.0 / fastest / 1.01);

    $display("sear_ctrl_tb: %0d checks, %0d failures", checks, failures);
    $finish;
  end

  task automatic search_fail(input int n, input real corner);
    scale = corner;
    reset();
    if (n != 16) begin
      cycles(3);
      write_reg(NDIV, 24'(n));
    end
    run_until(FAILED, 3000, taken);
    check(cal_fail === 1'b1 && state_now() == FAILED && lock === 1'b0,
          $sformatf("N %0d scale %.2f: cal_fail %b state %0d", n, corner, cal_fail, state_now()));
    cycles(300);
    check(state_now() == FAILED && cal_fail === 1'b1, "the sequencer stops after cal_fail");
    expect_read(STATUS, {10'd0, 8'd0, 4'd10, 1'b1, 1'b0}, "STATUS shows cal_fail");
  endtask

endmodule
