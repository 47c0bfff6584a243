// Steps shared by the trim testbenches

// The including module declares clk, trim_mode, trim_start, code, trim_done,
// passed, failed and done_cycles.

  task automatic check(input string name, input logic condition);
    if (condition) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s (code %0d, trim_done %b, t = %0t)", name, code, trim_done, $time);
    end
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic enter_trim();
    @(negedge clk) trim_mode = 1'b1;
    wait_cycles(10);
    @(negedge clk) trim_start = 1'b1;
  endtask

  task automatic leave_trim();
    @(negedge clk) begin
      trim_start = 1'b0;
      trim_mode  = 1'b0;
    end
  endtask

  task automatic wait_done(output logic finished);
    finished = 1'b0;
    for (int count = 0; count < done_cycles && !finished; count++) begin
      @(posedge clk);
      finished = trim_done;
    end
  endtask
