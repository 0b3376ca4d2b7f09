// Testbench of the d_cosim wrapper: vector order, start file, register writes and state file.
`timescale 1ps/1ps

module sear_cosim_tb;

  logic clk_ref = 1'b0;
  logic rst_n = 1'bx;
  logic upd_clk = 1'b0;
  logic early_q = 1'b0;
  logic clk_cnt = 1'b0;
  logic preset = 1'b0;

  wire [0:40] out;

  sear_cosim wrapper (.in({clk_ref, rst_n, upd_clk, early_q, clk_cnt, preset}), .out(out[0:31]),
                      .out_tail(out[32:40]));

  always #2000 clk_ref = ~clk_ref;

  always @(posedge clk_ref) begin
    #2300 upd_clk = 1'b1;
    #1500 upd_clk = 1'b0;
  end

  always #500 clk_cnt = ~clk_cnt;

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

  // Output vector fields, list position k is element k
  function automatic logic [40:0] reversed(input logic [0:40] vector);
    for (int k = 0; k <= 40; k++)
      reversed[k] = vector[k];
  endfunction

  // Expected vector for tests/cases/sear_preset_ok.txt: pvt 5, coarse 9, mid 6, F = 19 (rows 0 and
  // 1, columns 0 to 2), dither from 5 + 2 (no carry), copy 2 of PRBS 42, DCO on, divider running
  // at N = 16, no lock.
  logic [40:0] handed_over;
  assign handed_over = {1'b0, 1'b0, 2'd0, 1'b1, 1'b0, 1'b1, 8'b00000100, 1'b0, 7'b0000111,
                        8'b00000011, 3'd6, 4'd9, 3'd5};

  int edges;
  int held_edges;
  int glitches = 0;
  bit watching = 1'b0;

  // Any change of the code, selection or control bits while the handed-over state is held
  always @(out) if (watching && reversed(out) !== handed_over) glitches++;
  logic [40:0] bits;

  initial begin
    if (!$value$plusargs("preset_edges+%d", edges))
      edges = 9;
    #100 rst_n = 1'b0;
    #1000;

    if ($test$plusargs("expect_error")) begin
      rst_n = 1'b1;
      preset = 1'b1;
      step(2);
      check(out === {41{1'bx}}, $sformatf("outputs not unknown after a bad start file: %b", out));
    end else if (wrapper.mode_state) begin
      // Held state on every edge of the writes, then the loop from exactly that state
      check(reversed(out) === handed_over, $sformatf("vector in reset %b", out));
      watching = 1'b1;
      @(negedge clk_ref);
      rst_n = 1'b1;
      preset = 1'b1;
      early_q = 1'b1;
      held_edges = 0;
      // preset falls 1 ns after the last edge, before upd_clk has taken the loaded state
      for (int k = 0; k < edges; k++) begin
        @(posedge clk_ref);
        #1000;
        if (reversed(out) === handed_over)
          held_edges++;
      end
      check(held_edges == edges, $sformatf("handed-over vector held on %0d of %0d edges",
                                           held_edges, edges));
      preset = 1'b0;
      #1;
      if (edges < 9) begin
        // Too few edges for the writes: the wrapper must refuse the run
        step(2);
        check(out === {41{1'bx}}, $sformatf("outputs not unknown after a short preset: %b", out));
        $display("sear_cosim_tb: %0d checks, %0d failures", checks, failures);
        $finish;
      end
      check(reversed(out) === handed_over, $sformatf("vector at the release %b", out));
      #2000;
      watching = 1'b0;
      check(glitches == 0, $sformatf("%0d changes of the outputs before the first decision",
                                     glitches));
      check(wrapper.dut.state == 4'd8 && wrapper.dut.integ == 13'd1234 && wrapper.dut.code == 13'd1234
            && wrapper.dut.kp_index == 4'd7 && wrapper.dut.ki_index == 4'd10,
            "loop loaded in tracking at the final gear");
      step(4);
      check(wrapper.dut.integ == 13'd1238, $sformatf("Ki of the start file: integ %0d",
                                                     wrapper.dut.integ));
      check(wrapper.dut.code == 13'd1246, $sformatf("Kp of the start file: code %0d",
                                                    wrapper.dut.code));
      bits = reversed(out);
      check(bits[2:0] == 3'd5 && bits[6:3] == 4'd9 && bits[9:7] == 3'd6 && bits[17:10] == 8'h03
            && bits[24:18] == 7'h07 && bits[34] == 1'b1 && bits[35] == 1'b0,
            $sformatf("vector after four decisions %b", out));
      check(bits[33:26] == wrapper.dut.sel && bits[25] == wrapper.dut.dither,
            "sel and dither from the output bank");
    end else begin
      // Reset mode: the wrapper writes CTRL, GEAR, MIDSTEP, BANDSTEP and NDIV, then SEAR runs by itself
      check(reversed(out) === {1'b0, 1'b0, 2'd0, 1'b1, 1'b1, 1'b0, 8'd1, 1'b0, 7'd0, 8'h00, 3'd2,
                               4'd10, 3'd4}, $sformatf("reset vector %b", out));
      @(negedge clk_ref);
      rst_n = 1'b1;
      preset = 1'b1;
      step(edges);
      preset = 1'b0;
      if (edges < 7) begin
        step(2);
        check(out === {41{1'bx}}, $sformatf("outputs not unknown after a short preset: %b", out));
        $display("sear_cosim_tb: %0d checks, %0d failures", checks, failures);
        $finish;
      end
      check(wrapper.dut.ndiv == 5'd15 && wrapper.dut.kp_final == 4'd2 && wrapper.dut.ki_final == 4'd5
            && wrapper.dut.midstep == 9'd260 && wrapper.dut.bandstep == 9'd194
            && wrapper.dut.ctrl_manual == 1'b0
            && wrapper.dut.ctrl_rss == 1'b0, "registers written from the start file");
      step(2);
      bits = reversed(out);
      check(bits[34] == 1'b1 && bits[35] == 1'b1 && bits[36] == 1'b0 && bits[38:37] == 2'd3,
            $sformatf("DCO on, divider held at N = 15 during the search: %b", out));
      check(wrapper.dut.state == 4'd2, $sformatf("PVT search after the NDIV write: state %0d",
                                                 wrapper.dut.state));
    end

    $display("sear_cosim_tb: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
