// Frequency counter at the count clocks the searches see, up to 2.5 GHz at 250 MHz of reference
`timescale 1ps/1ps

module sear_counter_tb;

  logic clk_ref = 1'b0;
  logic clk_cnt = 1'b0;
  logic rst_n = 1'b1;
  logic rst_ref_n = 1'b1;
  logic [4:0] delta;
  logic alarm_event;
  logic stalled;

  sear_counter dut (.clk_ref, .rst_ref_n, .clk_cnt, .rst_n, .delta, .alarm_event, .stalled);

  always #2000 clk_ref = ~clk_ref;

  real half = 1000.0;
  always #(half) clk_cnt = ~clk_cnt;

  integer checks = 0;
  integer failures = 0;

  // Sum of 16 reference cycles' counts at a count clock of the given half period
  task automatic window(input real half_period, input integer expected);
    integer sum;
    begin
      half = half_period;
      repeat (4) @(posedge clk_ref);
      sum = 0;
      repeat (16) begin
        @(posedge clk_ref);
        #1 sum = sum + delta;
      end
      checks = checks + 1;
      if (sum < expected - 1 || sum > expected + 1) begin
        failures = failures + 1;
        $display("FAIL at %0t ps: %0d counts with a %0.1f ps half period, %0d expected", $time, sum,
                 half_period, expected);
      end
    end
  endtask

  // The asynchronous resets need a falling edge, so both start high.
  initial begin
    #10 rst_n = 1'b0;
    rst_ref_n = 1'b0;
    #1000 rst_n = 1'b1;
    #5000 rst_ref_n = 1'b1;
    repeat (4) @(posedge clk_ref);

    window(1470.6, 22);
    window(558.0, 57);
    window(372.3, 86);
    window(279.3, 115);
    window(200.0, 160);
    window(372.3, 86);

    $display("sear_counter_tb: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
