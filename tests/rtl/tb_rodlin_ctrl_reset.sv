// Reset test of the trim controller

`timescale 1ns / 1ps

module tb_rodlin_ctrl_reset;

  logic clk = 1'bx;
  logic rst_n = 1'b1;
  logic trim_mode = 1'bx;
  logic trim_start = 1'bx;
  logic cmp = 1'bx;
  logic [4:0] fuse = 5'bx;
  logic [4:0] code;
  logic trim_done;

  int passed = 0;
  int failed = 0;
  int unknown = 0;

  rodlin_ctrl dut (.*);

  // Count unknown bits with $countbits, because Icarus 13 reports a known
  // concatenation as unknown through $isunknown.
  task automatic check_known(input string name);
    int bits;
    bits = $countbits({code, trim_done}, 1'bx, 1'bz);
    if (bits == 0) begin
      passed++;
      $display("PASS %s (code %0d, trim_done %b)", name, code, trim_done);
    end else begin
      failed++;
      unknown += bits;
      $display("FAIL %s (code %b, trim_done %b)", name, code, trim_done);
    end
  endtask

  initial begin
    // Assert reset with no clock and every input unknown
    #10 rst_n = 1'b0;
    #1 check_known("reset asserted, no clock, inputs unknown");

    // Clock while in reset
    clk = 1'b0;
    repeat (6) #50 clk = ~clk;
    check_known("reset held over clock edges, inputs unknown");

    // Release with known inputs in trim mode
    trim_mode = 1'b1;
    trim_start = 1'b0;
    cmp = 1'b0;
    fuse = 5'd17;
    #50 rst_n = 1'b1;
    #1 check_known("reset released");
    for (int count = 0; count < 8; count++) begin
      #49 clk = ~clk;
      #1 check_known($sformatf("edge %0d after release, trim mode", count));
    end

    // Release again outside trim mode
    rst_n = 1'b0;
    #1 check_known("second reset");
    trim_mode = 1'b0;
    #20 rst_n = 1'b1;
    for (int count = 0; count < 8; count++) begin
      #49 clk = ~clk;
      #1 check_known($sformatf("edge %0d after release, normal mode", count));
    end

    $display("unknown_outputs = %0d", unknown);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
