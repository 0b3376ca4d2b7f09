// Frequency counter and reference watchdog of SEAR. A Gray counter on clk_cnt is sampled by two
// flops on clk_ref, and the clk_ref domain takes the count of each reference cycle as the difference
// of two samples. A watchdog on clk_cnt raises an alarm when no clk_ref edge arrives for 64 of its
// cycles, and holds `stalled` until the clk_ref domain has seen the alarm.
`timescale 1ps/1ps

module sear_counter (
  input  logic       clk_ref,
  input  logic       rst_ref_n,
  input  logic       clk_cnt,
  input  logic       rst_n,
  output logic [4:0] delta,
  output logic       alarm_event,
  output logic       stalled
);

  localparam logic [6:0] WATCH_LIMIT = 7'd64;

  function automatic logic [4:0] gray_of(input logic [4:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [4:0] binary_of(input logic [4:0] gray);
    logic [4:0] value;
    value[4] = gray[4];
    for (int b = 3; b >= 0; b--)
      value[b] = value[b + 1] ^ gray[b];
    return value;
  endfunction

  // Reset synchroniser, clk_cnt domain
  logic [1:0] reset_cnt_sync;
  logic       rst_cnt_n;

  always_ff @(posedge clk_cnt or negedge rst_n) begin
    if (!rst_n)
      reset_cnt_sync <= 2'b00;
    else
      reset_cnt_sync <= {reset_cnt_sync[0], 1'b1};
  end

  assign rst_cnt_n = reset_cnt_sync[1];

  // Gray counter
  // Only the registered Gray word crosses to clk_ref, so a sample taken during a change is off by at
  // most one count.
  logic [4:0] count_binary;
  logic [4:0] count_gray;

  always_ff @(posedge clk_cnt or negedge rst_cnt_n) begin
    if (!rst_cnt_n) begin
      count_binary <= '0;
      count_gray <= '0;
    end else begin
      count_binary <= count_binary + 5'd1;
      count_gray <= gray_of(count_binary + 5'd1);
    end
  end

  // Count of one reference cycle
  logic [4:0] gray_first;
  logic [4:0] gray_second;
  logic [4:0] count_last;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      gray_first <= '0;
      gray_second <= '0;
      count_last <= '0;
    end else begin
      gray_first <= count_gray;
      gray_second <= gray_first;
      count_last <= binary_of(gray_second);
    end
  end

  assign delta = binary_of(gray_second) - count_last;

  // Reference edges seen on clk_cnt
  logic       ref_toggle;
  logic [2:0] ref_sync;
  logic       ref_edge;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n)
      ref_toggle <= 1'b0;
    else
      ref_toggle <= ~ref_toggle;
  end

  always_ff @(posedge clk_cnt or negedge rst_cnt_n) begin
    if (!rst_cnt_n)
      ref_sync <= '0;
    else
      ref_sync <= {ref_sync[1:0], ref_toggle};
  end

  assign ref_edge = ref_sync[2] ^ ref_sync[1];

  // Watchdog and alarm handshake
  logic [6:0] watch;
  logic       alarm;
  logic [1:0] alarm_sync;
  logic       alarm_seen;
  logic [1:0] seen_sync;

  always_ff @(posedge clk_cnt or negedge rst_cnt_n) begin
    if (!rst_cnt_n) begin
      watch <= '0;
      alarm <= 1'b0;
      seen_sync <= '0;
      stalled <= 1'b0;
    end else begin
      if (ref_edge)
        watch <= '0;
      else if (watch != WATCH_LIMIT)
        watch <= watch + 7'd1;
      if (!ref_edge && watch == WATCH_LIMIT - 7'd1)
        alarm <= ~alarm;
      seen_sync <= {seen_sync[0], alarm_seen};
      stalled <= alarm ^ seen_sync[1];
    end
  end

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      alarm_sync <= '0;
      alarm_seen <= 1'b0;
    end else begin
      alarm_sync <= {alarm_sync[0], alarm};
      alarm_seen <= alarm_sync[1];
    end
  end

  assign alarm_event = alarm_sync[1] ^ alarm_seen;

endmodule
