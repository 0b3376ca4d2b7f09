// Loop logic of SEAR. After reset it starts the DCO and calibrates it by three counted binary
// searches (PVT setting, band, mid code), restarts the divider, acquires phase with a bang-bang
// filter whose gains step down by halves, and then tracks, handing the fine code over to the mid
// bank near its ends and to the band at the mid bank's ends. Lock and loss of lock come from the
// counted frequency, the decision balance and the fine end stops. A register block on clk_ref
// controls and observes it all, and the code and copy selection reach the DCO through an output
// bank on upd_clk.
`timescale 1ps/1ps

module sear_ctrl (
  input  logic        clk_ref,
  input  logic        clk_cnt,
  input  logic        upd_clk,
  input  logic        rst_n,
  input  logic        early_q,
  input  logic [2:0]  reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  // No register uses the top four bits.
  input  logic [23:0] reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic        reg_we,
  output logic [23:0] reg_rdata,
  output logic [2:0]  pvt,
  output logic [3:0]  coarse,
  output logic [2:0]  mid,
  output logic [7:0]  row,
  output logic [6:0]  col,
  output logic        dither,
  output logic [7:0]  sel,
  output logic        dco_en,
  output logic        div_restart,
  output logic        div_p4,
  output logic [1:0]  div_s,
  output logic        lock,
  output logic        cal_fail
);

  // Sequencer states, as read in STATUS
  localparam logic [3:0] IDLE = 4'd0;
  localparam logic [3:0] START = 4'd1;
  localparam logic [3:0] PVT_SEARCH = 4'd2;
  localparam logic [3:0] BAND_SEARCH = 4'd3;
  localparam logic [3:0] MID_SEARCH = 4'd4;
  localparam logic [3:0] REACH_CHECK = 4'd5;
  localparam logic [3:0] RESTART = 4'd6;
  localparam logic [3:0] ACQUIRE = 4'd7;
  localparam logic [3:0] TRACK = 4'd8;
  localparam logic [3:0] MANUAL = 4'd9;
  localparam logic [3:0] FAILED = 4'd10;

  // Register addresses
  localparam logic [2:0] ADDR_CTRL = 3'd0;
  localparam logic [2:0] ADDR_NDIV = 3'd1;
  localparam logic [2:0] ADDR_GEAR = 3'd2;
  localparam logic [2:0] ADDR_CODE = 3'd3;
  localparam logic [2:0] ADDR_STATE = 3'd4;
  localparam logic [2:0] ADDR_MIDSTEP = 3'd5;
  localparam logic [2:0] ADDR_STATUS = 3'd6;
  localparam logic [2:0] ADDR_BANDSTEP = 3'd7;

  // Probe codes of the searches; fine values in 1/64 LSB
  // The PVT search keeps the strongest setting whose probe is still slower than the target, which
  // leaves the target up to one PVT step (3 to 6 bands) faster than the probe. A temperature change
  // after calibration moves the ring by 25 to 34% and tracking can then only move the band, so the
  // probe sits at band 10, mid 2, about two bands above the range's centre, where the target keeps
  // the most room toward both ends of the coarse range.
  localparam logic [2:0]  PVT_START = 3'd4;
  localparam logic [3:0]  PVT_COARSE = 4'd10;
  localparam logic [2:0]  PVT_MID = 3'd2;
  localparam logic [12:0] PVT_FINE = 13'd0;
  localparam logic [3:0]  BAND_START = 4'd8;
  localparam logic [2:0]  MID_START = 3'd4;
  localparam logic [12:0] ACQUIRE_FINE = 13'd2048;
  localparam logic [12:0] FULL_SCALE = 13'd4096;

  // A binary search keeps the last code whose probe was faster than the target, so the target ends
  // up to one step beyond that probe, and a count reads as faster only from one above the target,
  // which moves the decision by half a count (6 to 8 LSB over 128 cycles, 11 to 18 LSB over 48).
  // The mid search therefore probes at fine 10, half a mid step (16 LSB) and half a count below
  // the centre, and the band search at mid 1, fine 6 (38 LSB from the fast end), half a band step
  // (23 of 36 fins a node, 92 LSB) and half a count faster than the band centre at 144 LSB.
  // Probed at the centre, a band would leave the target up to a whole step, 184 LSB, below it,
  // beyond the band's slow end.
  localparam logic [12:0] MID_FINE = 13'd640;
  localparam logic [2:0]  BAND_MID = 3'd1;
  localparam logic [12:0] BAND_FINE = 13'd384;

  localparam logic [7:0] SETTLE = 8'd4;

  // A balance beyond 48 drops lock only when it holds at this many lock windows in a row, taken 16 cycles
  // apart, which is 240 cycles of decisions nearly all of one sign. White DCO jitter of 126 fs rms keeps the
  // decisions one-sided for up to 6 windows in a row while the loop still holds the reference (logic bench,
  // 60 ms), and a loop that has lost it stays one-sided. A count error of two drops lock at once.
  localparam logic [3:0] ONE_SIDED_LIMIT = 4'd12;

  // Mid step in fine LSB with three fractional bits: 32.5 LSB, as the dco bench measures it at
  // every corner (32.4 to 32.5), against 32 units of capacitance by construction
  localparam logic [8:0] MIDSTEP_RESET = 9'd260;

  // Band handover offset, a band step less the step from mid 2 to mid 7, in fine LSB with three
  // fractional bits: 24.25 LSB, the mean of 24.2, 24.7 and 23.9 that the dco bench measures at tt,
  // slow and fast (22.2 to 25.9 over the pairs of adjacent bands)
  localparam logic [8:0] BANDSTEP_RESET = 9'd194;

  function automatic logic [7:0] rows_of(input logic [3:0] count);
    for (int r = 0; r < 8; r++)
      rows_of[r] = (r < count);
  endfunction

  function automatic logic [6:0] cols_of(input logic [2:0] count);
    for (int c = 0; c < 7; c++)
      cols_of[c] = (c < count);
  endfunction

  function automatic logic [12:0] clamp_fine(input logic [12:0] value);
    return (value > FULL_SCALE) ? FULL_SCALE : value;
  endfunction

  function automatic logic [3:0] smaller(input logic [3:0] a, input logic [3:0] b);
    return (a < b) ? a : b;
  endfunction

  function automatic logic [7:0] magnitude(input logic signed [7:0] value);
    return (value < 0) ? 8'(-value) : 8'(value);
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

  // Frequency counter and watchdog
  logic [4:0] delta;
  logic       alarm_event;
  logic       stalled;

  sear_counter counter (
    .clk_ref, .rst_ref_n, .clk_cnt, .rst_n, .delta, .alarm_event, .stalled
  );

  // Register block
  logic        ctrl_enable;
  logic        ctrl_rss;
  logic        ctrl_manual;
  logic [4:0]  ndiv;
  logic [3:0]  kp_final;
  logic [3:0]  ki_final;
  logic [19:0] manual_code;
  logic [8:0]  midstep;
  logic [8:0]  bandstep;
  logic [7:0]  slips;
  logic        slip;

  logic write_ctrl;
  logic write_ndiv;
  logic write_gear;
  logic write_code;
  logic write_state;
  logic write_midstep;
  logic write_status;
  logic write_bandstep;
  logic ndiv_valid;
  logic gear_valid;

  assign write_ctrl = reg_we && reg_addr == ADDR_CTRL;
  assign write_ndiv = reg_we && reg_addr == ADDR_NDIV;
  assign write_gear = reg_we && reg_addr == ADDR_GEAR;
  assign write_code = reg_we && reg_addr == ADDR_CODE;
  assign write_state = reg_we && reg_addr == ADDR_STATE;
  assign write_midstep = reg_we && reg_addr == ADDR_MIDSTEP;
  assign write_status = reg_we && reg_addr == ADDR_STATUS;
  assign write_bandstep = reg_we && reg_addr == ADDR_BANDSTEP;
  assign ndiv_valid = reg_wdata[4:0] >= 5'd14 && reg_wdata[4:0] <= 5'd18;
  assign gear_valid = reg_wdata[3:0] <= 4'd6 && reg_wdata[7:4] <= 4'd6;

  // A value outside its table is refused and the register keeps its old content.
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      ctrl_enable <= 1'b1;
      ctrl_rss <= 1'b1;
      ctrl_manual <= 1'b0;
      ndiv <= 5'd16;
      kp_final <= 4'd3;
      ki_final <= 4'd6;
      manual_code <= {PVT_START, PVT_COARSE, PVT_MID, 7'd32, 3'd0};
      midstep <= MIDSTEP_RESET;
      bandstep <= BANDSTEP_RESET;
      slips <= 8'd0;
    end else begin
      if (write_ctrl)
        {ctrl_manual, ctrl_rss, ctrl_enable} <= reg_wdata[2:0];
      if (write_ndiv && ndiv_valid)
        ndiv <= reg_wdata[4:0];
      if (write_gear && gear_valid)
        {ki_final, kp_final} <= reg_wdata[7:0];
      if (write_code)
        manual_code <= reg_wdata[19:0];
      if (write_midstep)
        midstep <= reg_wdata[8:0];
      if (write_bandstep)
        bandstep <= reg_wdata[8:0];
      if (write_status)
        slips <= 8'd0;
      else if (slip && slips != 8'hFF)
        slips <= slips + 8'd1;
    end
  end

  // Loop state
  logic [3:0]  state;
  logic [2:0]  pvt_code;
  logic [3:0]  coarse_code;
  logic [2:0]  mid_code;
  // The integrator itself is read only by the co-simulation wrapper's state file.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [12:0] integ;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [12:0] code;
  logic [2:0]  sd_state;
  logic [6:0]  prbs_state;
  logic        dither_ref;
  logic [6:0]  fine;
  logic        at_stop;

  logic [2:0]  frac;
  logic [2:0]  residue;

  assign fine = code[12:6];
  assign frac = code[5:3];
  assign residue = code[2:0];
  assign at_stop = fine == 7'd0 || fine == 7'd64;

  // The code at an end of the whole coarse range of the PVT setting
  logic coarse_end;

  assign coarse_end = (fine == 7'd64 && mid_code == 3'd7 && coarse_code == 4'd15)
                      || (fine == 7'd0 && mid_code == 3'd0 && coarse_code == 4'd0);

  // Gears
  // Gear g has Kp = 16 LSB >> g and Ki = 2 LSB >> g, each held at its final value from the GEAR
  // register, so the last gear is the one at which both have arrived.
  logic [3:0] gear;
  logic [3:0] gear_final;
  logic [3:0] kp_index;
  logic [3:0] ki_index;
  logic [3:0] kp_last;
  logic [3:0] ki_last;

  assign kp_last = kp_final + 4'd4;
  assign ki_last = ki_final + 4'd4;
  assign gear_final = (kp_last > ki_final + 4'd1) ? kp_last : ki_final + 4'd1;
  // A band handover moves the DCO by the band step less five mid steps, which BANDSTEP knows only
  // to 1 to 2 LSB from band to band and corner to corner. Tracking therefore runs at gear 4 (Kp 1,
  // Ki 1/8 LSB) for 64 cycles after it, so the integrator takes up the rest within about 8 cycles a
  // LSB instead of 64.
  localparam logic [5:0] RECOVERY_CYCLES = 6'd63;
  localparam logic [3:0] RECOVERY_GEAR = 4'd4;

  logic [5:0] recovery;

  assign kp_index = (state != TRACK) ? smaller(gear, kp_last)
                    : (recovery != '0) ? smaller(RECOVERY_GEAR, kp_last) : kp_last;
  assign ki_index = (state != TRACK) ? smaller(gear + 4'd3, ki_last)
                    : (recovery != '0) ? smaller(RECOVERY_GEAR + 4'd3, ki_last) : ki_last;

  // Sequencer registers
  logic [1:0]  step;
  logic [7:0]  timer;
  logic [10:0] count_total;
  logic        gear_half;
  logic        band_retried;
  logic        lock_ref;
  logic        cal_fail_ref;
  logic        ever_locked;
  logic        dco_en_ref;
  logic [8:0]  stop_run;
  logic        last_decision;
  logic        have_decision;

  // Block accounting: 16-cycle blocks, the last three kept for the 64-cycle lock window
  logic [3:0]        block_timer;
  logic [7:0]        block_count;
  logic signed [5:0] block_balance;
  logic              block_stop;
  logic              block_clip;
  logic              block_changed;
  logic [2:0][7:0]   history_count;
  logic [2:0][5:0]   history_balance;
  logic [2:0]        history_stop;
  logic              history_clip;
  logic              history_changed;
  logic [1:0]        blocks_done;
  logic [3:0]        one_sided_run;
  logic [7:0]        count_back [3];
  logic signed [7:0] balance_back [3];

  for (genvar k = 0; k < 3; k++) begin : g_history
    assign count_back[k] = history_count[k];
    assign balance_back[k] = 8'($signed(history_balance[k]));
  end

  // Next values
  logic [3:0]  state_next;
  logic [1:0]  step_next;
  logic [7:0]  timer_next;
  logic [10:0] total_next;
  logic [2:0]  pvt_next;
  logic [3:0]  coarse_next;
  logic [2:0]  mid_next;
  logic [3:0]  gear_next;
  logic        half_next;
  logic        retried_next;
  logic        lock_next;
  logic        fail_next;
  logic        ever_next;
  logic [8:0]  stop_next;
  logic        window_reset;
  logic        apply;
  logic        handover;
  logic        load;
  logic [12:0] load_value;
  logic        clipped;
  logic        mid_up;
  logic        mid_down;
  logic        band_up;
  logic        band_down;

  // Search measurement
  logic [7:0]  length;
  logic [10:0] target;
  logic [10:0] measured;
  logic        faster;
  logic        slower;
  logic        measure_done;
  logic [3:0]  bit_mask;

  always_comb begin
    case (state)
      PVT_SEARCH: begin
        length = 8'd16;
        target = {4'd0, ndiv, 2'd0};
      end
      BAND_SEARCH: begin
        length = 8'd48;
        target = {3'd0, ndiv, 3'd0} + {4'd0, ndiv, 2'd0};
      end
      MID_SEARCH: begin
        length = 8'd128;
        target = {1'd0, ndiv, 5'd0};
      end
      default: begin
        length = 8'd64;
        target = {2'd0, ndiv, 4'd0};
      end
    endcase
    measured = count_total + {6'd0, delta};
    faster = measured > target;
    slower = measured < target;
    measure_done = timer == SETTLE - 8'd1 + length;
    bit_mask = ((state == BAND_SEARCH) ? 4'b1000 : 4'b0100) >> step;
  end

  // Window sums at the end of a block
  logic [7:0]         block_count_now;
  logic signed [5:0]  block_balance_now;
  logic               block_stop_now;
  logic               block_clip_now;
  logic               block_changed_now;
  logic               block_end;
  logic [9:0]         window_count;
  logic               window_stop;
  logic signed [10:0] count_error;
  logic [10:0]        count_error_size;
  logic               gear_clip;
  logic               gear_window_end;
  logic               balance_small;
  logic               balance_large;
  logic               lock_good;
  logic               one_sided;
  logic               lock_lost;
  logic               slipped;
  logic [8:0]         stop_limit;

  // early_q arrives half a reference cycle late, so the balance sums and their limits are formed for
  // both decisions and early_q only selects between them.
  for (genvar d = 0; d < 2; d++) begin : g_decision
    logic signed [5:0] balance_now;
    logic signed [7:0] window_balance;
    logic signed [7:0] gear_balance;
    logic [7:0]        gear_length;
    logic              within_quarter;
    logic              beyond_three_quarters;
    logic              balance_in_lock;
    logic              lopsided;

    always_comb begin
      balance_now = (d == 1) ? block_balance + 6'sd1 : block_balance - 6'sd1;
      window_balance = 8'(balance_now) + balance_back[0] + balance_back[1] + balance_back[2];
      if (gear < 4'd4) begin
        gear_balance = 8'(balance_now);
        gear_length = 8'd16;
      end else begin
        gear_balance = 8'(balance_now) + balance_back[0];
        gear_length = 8'd32;
      end
      within_quarter = magnitude(gear_balance) <= (gear_length >> 2);
      beyond_three_quarters = magnitude(gear_balance) > (gear_length >> 2) * 8'd3;
      balance_in_lock = magnitude(window_balance) <= 8'd16;
      lopsided = magnitude(window_balance) > 8'd48;
    end
  end

  always_comb begin
    block_count_now = block_count + {3'd0, delta};
    block_balance_now = early_q ? g_decision[1].balance_now : g_decision[0].balance_now;
    block_stop_now = block_stop || at_stop;
    block_clip_now = block_clip || clipped;
    block_changed_now = block_changed || (have_decision && early_q != last_decision);
    block_end = block_timer == 4'd15;

    window_count = {2'd0, block_count_now} + {2'd0, count_back[0]} + {2'd0, count_back[1]}
                   + {2'd0, count_back[2]};
    window_stop = block_stop_now || (|history_stop);
    count_error = $signed({1'b0, window_count}) - $signed({2'd0, ndiv, 4'd0});
    count_error_size = (count_error < 0) ? 11'(-count_error) : 11'(count_error);

    if (gear < 4'd4) begin
      gear_clip = block_clip_now && block_changed_now;
      gear_window_end = 1'b1;
    end else begin
      gear_clip = (block_clip_now || history_clip) && (block_changed_now || history_changed);
      gear_window_end = gear_half;
    end
    balance_small = early_q ? g_decision[1].within_quarter : g_decision[0].within_quarter;
    balance_large = early_q ? g_decision[1].beyond_three_quarters : g_decision[0].beyond_three_quarters;
    one_sided = early_q ? g_decision[1].lopsided : g_decision[0].lopsided;

    lock_good = count_error_size <= 11'd1 && !window_stop
                && (early_q ? g_decision[1].balance_in_lock : g_decision[0].balance_in_lock);
    lock_lost = count_error_size >= 11'd2 || slipped
                || (one_sided && one_sided_run >= ONE_SIDED_LIMIT - 4'd1);
    stop_limit = ever_locked ? 9'd64 : 9'd256;
  end

  // Phase count since lock
  // The counts since lock rose, less N/4 a cycle, in quarter counts: a loop that holds the reference
  // stays within one count of it, and one that slips cycles at a frequency error too small for the
  // 64-cycle window (0.25% reads 0.6 counts there) leaves it steadily. Two counts are 8 DCO periods.
  logic signed [9:0] phase_count;

  assign slipped = phase_count >= 10'sd8 || phase_count <= -10'sd8;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n)
      phase_count <= '0;
    else if (!lock_ref)
      phase_count <= '0;
    else if (!slipped)
      phase_count <= phase_count + $signed({3'd0, delta, 2'd0}) - $signed({5'd0, ndiv});
  end

  // Sequencer
  logic start_request;
  logic manual_request;
  logic [12:0] manual_fine;
  logic [12:0] state_fine;

  logic [9:0] manual_setting;
  logic       write_enable;
  logic       write_manual;
  logic       write_restart;
  logic [2:0] mask;
  logic [3:0] band_size;

  assign manual_setting = manual_code[19:10];
  assign {write_restart, write_manual, write_enable} = {reg_wdata[3], reg_wdata[2], reg_wdata[0]};
  assign mask = bit_mask[2:0];
  assign band_size = ndiv[4:1];
  assign manual_fine = clamp_fine({manual_code[9:0], 3'd0});
  assign state_fine = clamp_fine({manual_code[9:0], reg_wdata[12:10]});

  assign manual_request = write_ctrl && write_enable && write_manual
                          && (write_restart || !ctrl_enable || !ctrl_manual);
  assign start_request = (write_ctrl && write_enable && !write_manual
                          && (write_restart || !ctrl_enable || ctrl_manual))
                         || (!write_ctrl && ctrl_enable && !ctrl_manual && state != IDLE
                             && ((write_ndiv && ndiv_valid) || alarm_event));

  always_comb begin
    state_next = state;
    step_next = step;
    timer_next = timer;
    total_next = count_total;
    pvt_next = pvt_code;
    coarse_next = coarse_code;
    mid_next = mid_code;
    gear_next = gear;
    half_next = gear_half;
    retried_next = band_retried;
    lock_next = lock_ref;
    fail_next = cal_fail_ref;
    ever_next = ever_locked;
    stop_next = stop_run;
    window_reset = 1'b0;
    apply = 1'b0;
    handover = 1'b0;
    load = 1'b0;
    load_value = PVT_FINE;
    slip = 1'b0;

    if (write_state) begin
      // Loop state handed over: tracking at the final gear from exactly the written state
      state_next = TRACK;
      {pvt_next, coarse_next, mid_next} = manual_setting;
      load = 1'b1;
      load_value = state_fine;
      gear_next = gear_final;
      lock_next = 1'b0;
      fail_next = 1'b0;
      ever_next = 1'b0;
      stop_next = '0;
      window_reset = 1'b1;
    end else if (write_ctrl && !write_enable) begin
      state_next = IDLE;
      lock_next = 1'b0;
      fail_next = 1'b0;
    end else if (manual_request) begin
      state_next = MANUAL;
      lock_next = 1'b0;
      fail_next = 1'b0;
    end else if (start_request) begin
      state_next = START;
      lock_next = 1'b0;
      fail_next = 1'b0;
    end else begin
      case (state)
        IDLE: begin
          {pvt_next, coarse_next, mid_next} = {PVT_START, PVT_COARSE, PVT_MID};
          load = 1'b1;
          if (ctrl_enable)
            state_next = ctrl_manual ? MANUAL : START;
        end

        START: begin
          state_next = PVT_SEARCH;
          {pvt_next, coarse_next, mid_next} = {PVT_START, PVT_COARSE, PVT_MID};
          load = 1'b1;
          step_next = '0;
          timer_next = '0;
          total_next = '0;
          retried_next = 1'b0;
          ever_next = 1'b0;
        end

        PVT_SEARCH, BAND_SEARCH, MID_SEARCH, REACH_CHECK: begin
          timer_next = timer + 8'd1;
          if (timer >= SETTLE)
            total_next = measured;
          if (measure_done) begin
            timer_next = '0;
            total_next = '0;
            step_next = step + 2'd1;
            case (state)
              // More drive is faster, so the search keeps a trial bit that was too slow.
              PVT_SEARCH: begin
                if (!slower)
                  pvt_next = pvt_code & ~mask;
                if (step == 2'd2) begin
                  state_next = BAND_SEARCH;
                  step_next = '0;
                  coarse_next = BAND_START;
                  mid_next = BAND_MID;
                  load = 1'b1;
                  load_value = BAND_FINE;
                end else begin
                  pvt_next = pvt_next | (mask >> 1);
                end
              end

              // More capacitance is slower, so these keep a trial bit that was too fast.
              BAND_SEARCH: begin
                if (!faster)
                  coarse_next = coarse_code & ~bit_mask;
                if (step == 2'd3) begin
                  state_next = MID_SEARCH;
                  step_next = '0;
                  mid_next = MID_START;
                  load = 1'b1;
                  load_value = MID_FINE;
                end else begin
                  coarse_next = coarse_next | (bit_mask >> 1);
                end
              end

              MID_SEARCH: begin
                if (!faster)
                  mid_next = mid_code & ~mask;
                if (step == 2'd2) begin
                  step_next = '0;
                  load = 1'b1;
                  if (mid_next == 3'd7) begin
                    state_next = REACH_CHECK;
                    load_value = FULL_SCALE;
                  end else if (mid_next == 3'd0) begin
                    state_next = REACH_CHECK;
                    load_value = '0;
                  end else begin
                    state_next = RESTART;
                    load_value = ACQUIRE_FINE;
                  end
                end else begin
                  mid_next = mid_next | (mask >> 1);
                end
              end

              // At an end mid code the band's far end is counted once. A target beyond it moves
              // the band by one and repeats the mid search, once; a second miss, or a miss at an
              // end band, is a calibration failure.
              default: begin
                step_next = '0;
                load = 1'b1;
                if (mid_code == 3'd7 ? !faster : !slower) begin
                  state_next = RESTART;
                  load_value = ACQUIRE_FINE;
                end else if (!band_retried && (mid_code == 3'd7 ? coarse_code != 4'd15
                                                                : coarse_code != 4'd0)) begin
                  state_next = MID_SEARCH;
                  coarse_next = (mid_code == 3'd7) ? coarse_code + 4'd1 : coarse_code - 4'd1;
                  mid_next = MID_START;
                  load_value = MID_FINE;
                  retried_next = 1'b1;
                end else begin
                  state_next = FAILED;
                  fail_next = 1'b1;
                  load_value = code;
                end
              end
            endcase
          end
        end

        // The divider is released on the falling edge after entry and restarts on the next c0,
        // so its first fb edge meets the reference two edges after entry and the decision on it
        // is read one edge later.
        RESTART: begin
          timer_next = timer + 8'd1;
          if (timer == 8'd1) begin
            state_next = ACQUIRE;
            timer_next = '0;
            gear_next = '0;
            half_next = 1'b0;
            stop_next = '0;
            window_reset = 1'b1;
          end
        end

        ACQUIRE, TRACK: begin
          apply = 1'b1;
          handover = state == TRACK;
          if (band_up) begin
            coarse_next = coarse_code + 4'd1;
            mid_next = mid_code - 3'd5;
          end else if (band_down) begin
            coarse_next = coarse_code - 4'd1;
            mid_next = mid_code + 3'd5;
          end else if (mid_up) begin
            mid_next = mid_code + 3'd1;
          end else if (mid_down) begin
            mid_next = mid_code - 3'd1;
          end
          stop_next = at_stop ? stop_run + 9'd1 : '0;

          if (stop_next >= stop_limit) begin
            lock_next = 1'b0;
            slip = lock_ref;
            stop_next = '0;
            // Drift that ran the code off an end of the setting's coarse range after lock can only be
            // followed at another PVT setting, so the calibration starts again from the PVT search. The
            // mid search would end at the same end and set cal_fail.
            if (!ctrl_manual && ever_locked && coarse_end) begin
              state_next = START;
            end else if (!ctrl_manual) begin
              state_next = MID_SEARCH;
              step_next = '0;
              timer_next = '0;
              total_next = '0;
              mid_next = MID_START;
              retried_next = 1'b0;
              ever_next = 1'b0;
              load = 1'b1;
              load_value = MID_FINE;
            end
          end else if (block_end && state == ACQUIRE) begin
            half_next = 1'b0;
            if (gear_window_end) begin
              if (gear_clip || balance_small) begin
                gear_next = gear + 4'd1;
                if (gear + 4'd1 >= gear_final) begin
                  gear_next = gear_final;
                  state_next = TRACK;
                end
              end else if (balance_large && gear != 4'd0) begin
                gear_next = gear - 4'd1;
              end
            end else begin
              half_next = 1'b1;
            end
          end else if (block_end && blocks_done == 2'd3) begin
            if (lock_lost) begin
              lock_next = 1'b0;
              slip = lock_ref;
              if (!ctrl_manual) begin
                step_next = '0;
                timer_next = '0;
                total_next = '0;
                retried_next = 1'b0;
                ever_next = 1'b0;
                load = 1'b1;
                if (count_error_size > {7'd0, band_size}) begin
                  state_next = BAND_SEARCH;
                  coarse_next = BAND_START;
                  mid_next = BAND_MID;
                  load_value = BAND_FINE;
                end else begin
                  state_next = MID_SEARCH;
                  mid_next = MID_START;
                  load_value = MID_FINE;
                end
              end
            end else if (lock_good) begin
              lock_next = 1'b1;
              ever_next = 1'b1;
            end
          end
        end

        MANUAL: begin
          {pvt_next, coarse_next, mid_next} = manual_setting;
          load = 1'b1;
          load_value = manual_fine;
        end

        default: begin
          load = 1'b1;
          load_value = code;
        end
      endcase
    end

    // An NDIV write or a stopped reference always clears lock.
    if ((write_ndiv && ndiv_valid) || alarm_event) begin
      lock_next = 1'b0;
      slip = slip || (alarm_event && lock_ref);
    end
  end

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state <= IDLE;
      step <= '0;
      timer <= '0;
      count_total <= '0;
      pvt_code <= PVT_START;
      coarse_code <= PVT_COARSE;
      mid_code <= PVT_MID;
      gear <= '0;
      gear_half <= 1'b0;
      band_retried <= 1'b0;
      lock_ref <= 1'b0;
      cal_fail_ref <= 1'b0;
      ever_locked <= 1'b0;
      dco_en_ref <= 1'b0;
      stop_run <= '0;
      recovery <= '0;
      last_decision <= 1'b0;
      have_decision <= 1'b0;
    end else begin
      state <= state_next;
      step <= step_next;
      timer <= timer_next;
      count_total <= total_next;
      pvt_code <= pvt_next;
      coarse_code <= coarse_next;
      mid_code <= mid_next;
      gear <= gear_next;
      gear_half <= half_next;
      band_retried <= retried_next;
      lock_ref <= lock_next;
      cal_fail_ref <= fail_next;
      ever_locked <= ever_next;
      dco_en_ref <= state_next != IDLE;
      stop_run <= stop_next;
      if (state_next != TRACK || write_state)
        recovery <= '0;
      else if (band_up || band_down)
        recovery <= RECOVERY_CYCLES;
      else if (recovery != '0)
        recovery <= recovery - 6'd1;
      if (apply)
        last_decision <= early_q;
      have_decision <= apply && !window_reset;
    end
  end

  // Blocks
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      block_timer <= '0;
      block_count <= '0;
      block_balance <= '0;
      block_stop <= 1'b0;
      block_clip <= 1'b0;
      block_changed <= 1'b0;
      history_count <= '0;
      history_balance <= '0;
      history_stop <= '0;
      history_clip <= 1'b0;
      history_changed <= 1'b0;
      blocks_done <= '0;
      one_sided_run <= '0;
    end else if (window_reset || !apply) begin
      block_timer <= '0;
      block_count <= '0;
      block_balance <= '0;
      block_stop <= 1'b0;
      block_clip <= 1'b0;
      block_changed <= 1'b0;
      blocks_done <= '0;
      one_sided_run <= '0;
    end else if (block_end) begin
      block_timer <= '0;
      block_count <= '0;
      block_balance <= '0;
      block_stop <= 1'b0;
      block_clip <= 1'b0;
      block_changed <= 1'b0;
      history_count <= {history_count[1:0], block_count_now};
      history_balance <= {history_balance[1:0], block_balance_now};
      history_stop <= {history_stop[1:0], block_stop_now};
      history_clip <= block_clip_now;
      history_changed <= block_changed_now;
      if (blocks_done != 2'd3)
        blocks_done <= blocks_done + 2'd1;

      // Lock windows in a row beyond the balance limit
      if (state == TRACK && blocks_done == 2'd3) begin
        if (!one_sided)
          one_sided_run <= '0;
        else if (one_sided_run != ONE_SIDED_LIMIT)
          one_sided_run <= one_sided_run + 4'd1;
      end
    end else begin
      block_timer <= block_timer + 4'd1;
      block_count <= block_count_now;
      block_balance <= block_balance_now;
      block_stop <= block_stop_now;
      block_clip <= block_clip_now;
      block_changed <= block_changed_now;
    end
  end

  // Loop filter, sigma-delta and copy selection
  logic [7:0] sel_ref;

  sear_filter filter (
    .clk(clk_ref), .rst_n(rst_ref_n), .early_q, .apply, .kp_index, .ki_index, .handover,
    .coarse(coarse_code), .mid(mid_code), .midstep, .bandstep, .load, .load_value, .integ, .code, .clipped,
    .mid_up, .mid_down, .band_up, .band_down
  );

  sear_sigma_delta sigma_delta (
    .clk(clk_ref), .rst_n(rst_ref_n), .preset(write_state), .preset_acc(reg_wdata[2:0]),
    .frac, .acc(sd_state), .carry(dither_ref)
  );

  sear_prbs prbs (
    .clk(clk_ref), .rst_n(rst_ref_n), .enable(ctrl_rss), .preset(write_state),
    .preset_state(reg_wdata[9:3]), .state(prbs_state)
  );

  assign sel_ref = ctrl_rss ? 8'd1 << prbs_state[2:0] : 8'd1;

  // Register read
  always_comb begin
    case (reg_addr)
      ADDR_CTRL: reg_rdata = {21'd0, ctrl_manual, ctrl_rss, ctrl_enable};
      ADDR_NDIV: reg_rdata = {19'd0, ndiv};
      ADDR_GEAR: reg_rdata = {16'd0, ki_final, kp_final};
      ADDR_CODE: reg_rdata = {4'd0, pvt_code, coarse_code, mid_code, fine, frac};
      ADDR_STATE: reg_rdata = {11'd0, residue, prbs_state, sd_state};
      ADDR_MIDSTEP: reg_rdata = {15'd0, midstep};
      ADDR_STATUS: reg_rdata = {10'd0, slips, state, cal_fail_ref, lock};
      default: reg_rdata = {15'd0, bandstep};
    endcase
  end

  // Status outputs
  assign dco_en = dco_en_ref;
  assign cal_fail = cal_fail_ref;
  assign lock = lock_ref && !stalled;

  // Divider control
  // The divider samples these on c0, a DCO period after the reference edge, so they are launched
  // from the falling edge of the reference, 2 ns away.
  logic divider_held;

  assign divider_held = !(state == RESTART || state == ACQUIRE || state == TRACK || state == MANUAL);

  always_ff @(negedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      div_restart <= 1'b1;
      div_p4 <= 1'b1;
      div_s <= 2'd0;
    end else begin
      div_restart <= divider_held;
      div_p4 <= ndiv >= 5'd16;
      div_s <= (ndiv >= 5'd16) ? 2'(ndiv - 5'd16) : 2'(ndiv - 5'd12);
    end
  end

  // Output bank
  // upd_clk comes from the DCO and is absent until the ring runs, so the bank is cleared
  // asynchronously. The reset release is launched by clk_ref, about 2 ns clear of upd_clk.
  always_ff @(posedge upd_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      pvt <= PVT_START;
      coarse <= PVT_COARSE;
      mid <= PVT_MID;
      row <= rows_of(PVT_FINE[12:9]);
      col <= cols_of(PVT_FINE[8:6]);
      dither <= 1'b0;
      sel <= 8'd1;
    end else begin
      pvt <= pvt_code;
      coarse <= coarse_code;
      mid <= mid_code;
      row <= rows_of(fine[6:3]);
      col <= cols_of(fine[2:0]);
      dither <= dither_ref;
      sel <= sel_ref;
    end
  end

endmodule
