// Testbench of the d_cosim wrapper: vector order, preset file and state file.
`timescale 1ps/1ps

module sear_cosim_tb;

  logic clk_ref = 1'b0;
  logic upd_clk = 1'b0;
  logic rst_n = 1'bx;
  logic early_q = 1'b0;
  logic rss_en = 1'b0;
  logic preset = 1'b0;

  wire [0:30] out;

  sear_cosim wrapper (.in({clk_ref, rst_n, upd_clk, early_q, rss_en, preset}), .out);

  always #2000 clk_ref = ~clk_ref;

  always @(posedge clk_ref) begin
    #2300 upd_clk = 1'b1;
    #1500 upd_clk = 1'b0;
  end

  int checks = 0;
  int failures = 0;

  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  task automatic step(input int count = 1);
    repeat (count) begin
      @(posedge clk_ref);
      #3500;
    end
  endtask

  // Expected output vector after the preset of tests/cases/sear_preset_ok.txt: coarse 9, mid 6,
  // F = 19 (rows 0 and 1, columns 0 to 2), dither from 5 + 2 (no carry), copy 2 of PRBS 42.
  localparam logic [0:30] AFTER_PRESET = {4'b1001, 3'b011, 8'b11000000, 7'b1110000, 1'b0,
                                          8'b00100000};

  initial begin
    #100 rst_n = 1'b0;
    #1000;

    if ($test$plusargs("expect_error")) begin
      step(2);
      check(out === {31{1'bx}}, $sformatf("outputs not unknown after a bad preset file: %b", out));
    end else begin
      check(out === {4'b0001, 3'b001, 8'b11110000, 7'b0000000, 1'b0, 8'b10000000},
            $sformatf("reset vector %b", out));
      step(2);
      rst_n = 1'b1;
      step(2);
      rss_en = 1'b1;
      preset = 1'b1;
      step(2);
      check(out === AFTER_PRESET, $sformatf("vector after preset %b", out));
      preset = 1'b0;
      early_q = 1'b1;
      step(4);
      check(wrapper.integ == 13'd1238, $sformatf("Ki of the preset file: integ %0d", wrapper.integ));
      check(wrapper.dut.code == 13'd1246, $sformatf("Kp of the preset file: code %0d",
                                                     wrapper.dut.code));
    end

    $display("sear_cosim_tb: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
