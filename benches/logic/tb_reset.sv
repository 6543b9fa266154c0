// tb_reset: reset test of the wrapper tcam_wrap beside the real-number model tcam16x16, whose
// power-up contents are unknown (POWERUP = 0: every cell, RD, RM and MISS are x).
//
// Every output bit of the wrapper is sampled every nanosecond, half a nanosecond away from the
// clock edges, and each unknown (x or z) bit at each sample counts in reset_unknowns: the host
// side from 1 ns after reset is first asserted, the macro side from the first CLK fall after it
// (the launch flops take reset at CLK fall only, so that no macro input moves inside its hold
// window). The run:
//   1. power-up: the host's command inputs and rst_n unknown, the clock stopped low;
//   2. rst_n asserted with the clock stopped (the host side must reset without a clock);
//   3. the clock starts; reset held for 4 CLK rises, released 1 ns after a rise;
//   4. SEARCH driven for the first two CLK falls after the release, which the wrapper drops (its
//      reset is released through two flops), then 20 idle cycles (NOP);
//   5. commands that touch no row's contents through the host's data path: SEARCH (every row
//      unwritten, so no hit, although every MISS of the model is x), SEARCH with every key bit
//      masked, WAKE_CLR, INVAL, INVAL_ALL; then 20 idle cycles;
//   6. a march self-test to its end (it must pass), then a second one stopped by reset after 100
//      cycles; 20 idle cycles;
//   7. reset asserted again with the clock running (1 ns after a rise), 3 rises, released; 20 idle
//      cycles.
// A register left without reset, or an output left undriven, shows as unknown bits. The values
// are checked too, each mismatch a failure: while reset is asserted and after it, every output at
// its reset value (0); the searches of step 4 are dropped and those of step 5 give no hit. The
// run ends with
//   reset_unknowns = N
//   failures = M
// and a last line `tb_reset done`; a run that stops before it has not passed.
`timescale 1ns / 1ps

module tb_reset;
  localparam real TCK = 20.0;
  localparam logic [2:0] NOP = 3'd0, SEARCH = 3'd3, INVAL = 3'd4, INVALALL = 3'd5,
                         WAKECLR = 3'd6, MARCH = 3'd7;

  logic        clk = 1'b0;
  bit          clk_on = 1'b0;
  logic        rst_n = 1'bx;
  logic [2:0]  cmd_op = 'x;
  logic [3:0]  cmd_addr = 'x;
  logic [15:0] cmd_data = 'x, cmd_mask = 'x, cmd_key = 'x, cmd_kmask = 'x;
  localparam int MODEL_POWERUP = 0, MODEL_SEED = 1;
  `include "harness.svh"

  always #(TCK / 2) if (clk_on) clk = ~clk;

  // every output of the wrapper: the host side, 1 + 1 + 4 + 1 + 1 + 16 + 16 + 3 + 4 + 4 = 51
  // bits, and the macro side, 3 + 4 + 4 x 16 = 71 bits
  wire [50:0] host_outs = {srch_valid, srch_hit, srch_index, wake, rd_valid, rd_data, rd_mask,
                           march_busy, march_done, march_pass, march_row, march_bit};
  wire [70:0] macro_outs = {WE, RE, SE, A, WD, WM, K, KM};
  wire [121:0] outs = {host_outs, macro_outs};

  localparam int MARCH_CYCLES = 4000;
  int unknowns = 0, samples = 0, failures = 0, checks = 0;
  bit sampling = 1'b0;              // the host side, from reset
  bit sampling_macro = 1'b0;        // the macro side, from the first CLK fall under reset
  always @(negedge clk) if (sampling) sampling_macro <= 1'b1;

  initial begin
    #5.5;
    forever begin
      #1;
      if (sampling) begin
        samples++;
        for (int i = 0; i < $bits(host_outs); i++)
          if (host_outs[i] !== 1'b0 && host_outs[i] !== 1'b1) unknowns++;
        if (sampling_macro)
          for (int i = 0; i < $bits(macro_outs); i++)
            if (macro_outs[i] !== 1'b0 && macro_outs[i] !== 1'b1) unknowns++;
      end
    end
  end

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("%t FAIL %s", $realtime, what);
  endtask

  task automatic expect_reset_values(input string when, input bit host_only = 1'b0);
    checks++;
    if (host_only ? host_outs !== '0 : outs !== '0)
      fail($sformatf("outputs not at their reset values %s: %h", when, outs));
  endtask

  task automatic command(input logic [2:0] op, input logic [15:0] key, input logic [15:0] kmask);
    @(posedge clk);
    #1;
    cmd_op = op; cmd_addr = 4'd3; cmd_data = 16'h5A5A; cmd_mask = 16'h0000;
    cmd_key = key; cmd_kmask = kmask;
  endtask

  task automatic idle(input int n);
    repeat (n) command(NOP, 16'h0000, 16'h0000);
  endtask

  initial begin
    // 1, 2: power-up, reset with the clock stopped
    #5;
    rst_n = 1'b0;
    #1;
    sampling = 1'b1;
    #20;
    expect_reset_values("with the clock stopped", 1'b1);
    // 3: the clock starts (first rise at 50 ns); reset held for 4 rises
    #14;
    clk_on = 1'b1;
    repeat (4) @(posedge clk);
    expect_reset_values("under reset, clock running");
    #1;
    rst_n = 1'b1;
    cmd_op = SEARCH; cmd_addr = 4'd3; cmd_data = 16'h5A5A; cmd_mask = 16'h0000;
    cmd_key = 16'h1234; cmd_kmask = 16'h0000;
    // 4: two searches dropped, then idle
    command(SEARCH, 16'h4321, 16'h0000);
    fork
      begin
        repeat (6) begin
          @(posedge clk);
          #2;
          checks++;
          if (srch_valid !== 1'b0) fail("a command sampled before the reset's release was taken");
        end
      end
      idle(20);
    join
    expect_reset_values("after 20 idle cycles");
    // 5: commands that write nothing
    command(SEARCH, 16'h1234, 16'h0000);
    command(SEARCH, 16'h0000, 16'hFFFF);
    command(WAKECLR, 16'h0000, 16'h0000);
    command(INVAL, 16'h0000, 16'h0000);
    command(INVALALL, 16'h0000, 16'h0000);
    idle(20);
    checks++;
    if (srch_hit !== 1'b0 || wake !== 1'b0) fail("a search over unwritten rows hit");
    // 6: a march to its end, then one stopped by the reset of step 7
    command(MARCH, 16'h0000, 16'h0000);
    idle(1);
    for (int n = 0; n < MARCH_CYCLES && march_done !== 1'b1; n++) @(posedge clk);
    #2;
    checks++;
    if (march_done !== 1'b1 || march_pass !== 1'b1)
      fail($sformatf("march done %b pass %b on the fault-free model", march_done, march_pass));
    command(MARCH, 16'h0000, 16'h0000);
    idle(100);
    checks++;
    if (march_busy !== 1'b1) fail("the second march is not running");
    // 7: reset with the clock running
    @(posedge clk);
    #1;
    rst_n = 1'b0;
    cmd_op = 'x; cmd_addr = 'x; cmd_data = 'x; cmd_mask = 'x; cmd_key = 'x; cmd_kmask = 'x;
    #1;
    expect_reset_values("1 ns after reset with the clock running", 1'b1);
    @(negedge clk);
    #1;
    expect_reset_values("at the first CLK fall under reset");
    repeat (3) @(posedge clk);
    #1;
    rst_n = 1'b1;
    cmd_op = NOP;
    idle(20);
    expect_reset_values("after the second reset and 20 idle cycles");
    checks++;
    if (samples < 1400) fail($sformatf("only %0d samples", samples));
    $display("tb_reset: %0d samples of %0d output bits, %0d value checks", samples, $bits(outs),
             checks);
    $display("reset_unknowns = %0d", unknowns);
    $display("failures = %0d", failures);
    $display("tb_reset done");
    $finish;
  end

endmodule
