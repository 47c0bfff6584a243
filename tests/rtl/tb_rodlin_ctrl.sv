// Trim search testbench

`timescale 1ns / 1ps

module tb_rodlin_ctrl;

  localparam int RECOVERY_CYCLES = 24;
  localparam real PERIOD_NS = 100.0;
  localparam real THRESHOLD_0 = 4.95;
  localparam real LSB = 1.1 / 31.0;
  localparam real LATCH_DELAY_NS = 3.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic trim_mode = 1'b0;
  logic trim_start = 1'b0;
  logic cmp = 1'b0;
  logic [4:0] fuse = 5'd9;
  logic [4:0] code;
  logic trim_done;

  real forced = 5.5;
  realtime last_change = 0;
  logic in_trial = 1'b0;
  real shortest_hold = 1.0e9;
  int passed = 0;
  int failed = 0;
  int worst_error = 0;
  int done_cycles = 8 * (RECOVERY_CYCLES + 2);

  rodlin_ctrl dut (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  function automatic real threshold(input int value);
    return THRESHOLD_0 + value * LSB;
  endfunction

  function automatic int expected_code(input real voltage);
    int result = 0;
    for (int value = 0; value < 32; value++)
      if (voltage > threshold(value)) result = value;
    return result;
  endfunction

  // Measure trial holds in cycles
  always @(code or posedge trim_done) begin
    if (in_trial && ($realtime - last_change) / PERIOD_NS < shortest_hold)
      shortest_hold = ($realtime - last_change) / PERIOD_NS;
    last_change = $realtime;
    in_trial = dut.state == dut.SEARCH;
  end

  // Model the strobed comparator and its SR latch. A strobe within
  // RECOVERY_CYCLES of a code change returns the wrong answer, because the tap
  // has not recovered yet, so a search that decides early fails.
  always @(posedge clk) begin
    logic decision;
    decision = forced > threshold(code);
    if ($realtime - last_change < RECOVERY_CYCLES * PERIOD_NS - 1.0) decision = ~decision;
    #(LATCH_DELAY_NS) cmp <= decision;
  end

`include "trim_steps.svh"

  // Run one trim against a forced voltage
  task automatic trim_case(input string name, input real voltage);
    logic finished;
    int expected;
    int error;
    forced = voltage;
    expected = expected_code(voltage);
    shortest_hold = 1.0e9;
    enter_trim();
    wait_done(finished);
    @(negedge clk);
    error = int'(code) - expected;
    if (error < 0) error = -error;
    if (!finished) error = 31;
    if (error > worst_error) worst_error = error;
    $display("     %s: forced %.4f V, code %0d, expected %0d, shortest hold %.2f cycles", name, voltage, code, expected, shortest_hold);
    check({name, " done"}, finished === 1'b1);
    check({name, " code"}, code === 5'(expected));
    check({name, " hold"}, shortest_hold >= RECOVERY_CYCLES - 0.01);

    // Hold the result while cmp keeps changing
    forced = 4.0;
    wait_cycles(3 * RECOVERY_CYCLES);
    check({name, " result held"}, code === 5'(expected) && trim_done === 1'b1);

    leave_trim();
    wait_cycles(4);
    check({name, " back to fuse"}, code === fuse && trim_done === 1'b0);
  endtask

  initial begin
    logic finished;
    int stable;

    // Reset
    check($sformatf("default hold of %0d cycles or more", RECOVERY_CYCLES), dut.HOLD_CYCLES >= RECOVERY_CYCLES);
    wait_cycles(3);
    @(negedge clk) rst_n = 1'b1;
    wait_cycles(3);
    check("fuse after reset", code === fuse && trim_done === 1'b0);

    // Follow fuse outside trim mode
    $display("---- fuse outside trim mode");
    for (int value = 0; value < 32; value += 7) begin
      @(negedge clk) fuse = 5'(value);
      wait_cycles(2);
      check($sformatf("fuse %0d", value), code === 5'(value));
    end
    fuse = 5'd9;

    // Search across the trim range
    $display("---- targets across the trim range");
    for (int value = 0; value < 32; value++)
      trim_case($sformatf("midway above code %0d", value), threshold(value) + 0.5 * LSB);
    trim_case("below code 0", threshold(0) - 0.02);
    trim_case("above code 31", threshold(31) + 0.1);
    trim_case("just below code 16", threshold(16) - 0.001);
    trim_case("just above code 16", threshold(16) + 0.001);
    trim_case("target 5.5 V", 5.5);

    // Wait for a late trim_start
    $display("---- late trim_start");
    forced = threshold(21) + 0.5 * LSB;
    @(negedge clk) trim_mode = 1'b1;
    stable = 1;
    for (int count = 0; count < 20 * RECOVERY_CYCLES; count++) begin
      @(negedge clk);
      if (code !== fuse || trim_done !== 1'b0) stable = 0;
    end
    check("no search before trim_start", stable == 1);
    @(negedge clk) trim_start = 1'b1;
    wait_done(finished);
    @(negedge clk);
    check("late trim_start done", finished === 1'b1 && code === 5'd21);
    leave_trim();
    wait_cycles(4);

    // Ignore a trim_start raised before trim mode
    $display("---- trim_start already high when trim mode begins");
    @(negedge clk) trim_start = 1'b1;
    wait_cycles(4);
    @(negedge clk) trim_mode = 1'b1;
    stable = 1;
    for (int count = 0; count < 8 * RECOVERY_CYCLES; count++) begin
      @(negedge clk);
      if (code !== fuse || trim_done !== 1'b0) stable = 0;
    end
    check("no search without a trim_start edge", stable == 1);
    leave_trim();
    wait_cycles(4);

    // Leave trim mode in the middle of a search
    $display("---- trim_mode falls during the search");
    forced = threshold(5) + 0.5 * LSB;
    enter_trim();
    wait_cycles(2 * RECOVERY_CYCLES + 20);
    check("searching", trim_done === 1'b0 && dut.state == dut.SEARCH);
    leave_trim();
    wait_cycles(4);
    check("abort back to fuse", code === fuse && trim_done === 1'b0);
    stable = 1;
    for (int count = 0; count < 6 * RECOVERY_CYCLES; count++) begin
      @(negedge clk);
      if (code !== fuse || trim_done !== 1'b0) stable = 0;
    end
    check("abort stays on fuse", stable == 1);

    // Search again after the abort
    trim_case("after abort", threshold(12) + 0.5 * LSB);

    $display("failures = %0d", failed);
    $display("code_error_lsb = %0d", worst_error);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
