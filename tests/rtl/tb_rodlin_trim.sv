// Trim search around the real-number model

`timescale 1ns / 1ps

module tb_rodlin_trim;

  localparam real PERIOD_NS = 100.0;
  localparam real VREF = 1.2;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       trim_mode = 1'b0;
  logic       trim_start = 1'b0;
  logic [4:0] fuse = 5'd16;
  logic [4:0] code;
  logic       trim_done;
  logic       cmp;
  logic [1:0] pumping;

  real        vdd = 1.8;
  real        vref = VREF;
  real        cload = 2.0e-12;
  real        iload = 0.0;
  logic       force_on = 1'b1;
  real        vforce = 5.5;
  real        vout;
  real        tap;
  real        idd;

  int         passed = 0;
  int         failed = 0;
  int         worst_error = 0;
  int         cases = 0;
  int         done_cycles;

  rodlin_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .trim_mode(trim_mode),
      .trim_start(trim_start),
      .cmp(cmp),
      .fuse(fuse),
      .code(code),
      .trim_done(trim_done)
  );

  rodlin_model macro (
      .clk(clk),
      .en(1'b0),
      .trim_mode(trim_mode),
      .code(code),
      .vdd(vdd),
      .vref(vref),
      .cload(cload),
      .iload(iload),
      .force_on(force_on),
      .vforce(vforce),
      .vout(vout),
      .tap(tap),
      .idd(idd),
      .cmp(cmp),
      .pumping(pumping)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // Output voltage at which a code's decision turns to above
  function automatic real threshold(input int value);
    return (vref - macro.offset) / macro.ratio[value];
  endfunction

  // Code whose threshold lies highest below the target, or the lowest threshold's
  function automatic int ideal_code(input real voltage);
    int result = -1;
    int lowest = 0;
    for (int value = 0; value < 32; value++) begin
      if (threshold(value) < threshold(lowest)) lowest = value;
      if (voltage > threshold(value) && (result < 0 || threshold(value) > threshold(result))) result = value;
    end
    return result < 0 ? lowest : result;
  endfunction

  function automatic real lsb_at(input int value);
    return value < 31 ? threshold(value + 1) - threshold(value) : threshold(31) - threshold(30);
  endfunction

`include "trim_steps.svh"

  // Force a target, trim, and compare the code with the ideal one
  task automatic trim_case(input string name, input real voltage);
    int expected;
    int error;
    logic finished;
    vforce = voltage;
    expected = ideal_code(voltage);
    enter_trim();
    wait_done(finished);
    @(negedge clk);
    error = finished ? int'(code) - expected : 31;
    if (error < 0) error = -error;
    if (error > worst_error) worst_error = error;
    cases++;
    $display("     %s: forced %.4f V, offset %.1f mV, code %0d, ideal %0d", name, voltage, macro.offset * 1e3,
             code, expected);
    check({name, " done"}, finished === 1'b1);
    check({name, " within one code"}, error <= 1);
    leave_trim();
    wait_cycles(4);
    check({name, " back to fuse"}, code === fuse && trim_done === 1'b0);
  endtask

  // Targets across the range, midway between codes and beside the upper bits' thresholds
  task automatic sweep(input string die);
    for (int value = 0; value < 31; value++)
      trim_case($sformatf("%s midway above code %0d", die, value), threshold(value) + 0.5 * lsb_at(value));
    for (int value = 4; value < 32; value += 4) begin
      trim_case($sformatf("%s just below code %0d", die, value), threshold(value) - 0.25 * lsb_at(value));
      trim_case($sformatf("%s just above code %0d", die, value), threshold(value) + 0.25 * lsb_at(value));
    end
    trim_case($sformatf("%s below code 0", die), threshold(0) - 2.0 * lsb_at(0));
    trim_case($sformatf("%s above code 31", die), threshold(31) + 2.0 * lsb_at(30));
    trim_case($sformatf("%s target 5.5 V", die), 5.5);
  endtask

  initial begin
    string path;
    if ($value$plusargs("parameters=%s", path)) macro.load(path);
    $display("tap ratio %.5f at code 0 to %.5f at code 31, tap time constant %.2f us", macro.ratio[0],
             macro.ratio[31], macro.tap_tau * 1e6);

    done_cycles = 8 * (dut.HOLD_CYCLES + 2);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    $display("---- nominal die");
    sweep("nominal");

    // A die whose comparator sits 25 mV high or low at the tap, about three codes
    $display("---- die with +25 mV offset");
    macro.offset = 25e-3;
    sweep("offset +25 mV");
    $display("---- die with -25 mV offset");
    macro.offset = -25e-3;
    sweep("offset -25 mV");

    $display("trim cases: %0d", cases);
    $display("failures = %0d", failed);
    $display("code_error_lsb = %0d", worst_error);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
