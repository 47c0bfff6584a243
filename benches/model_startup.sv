// Rodlin model start-up and regulation

`timescale 1ns / 1ps

module model_startup;

  localparam real PERIOD_NS = 100.0;
  localparam real ENABLE_NS = 200.0;
  localparam real SETTLED_V = 5.39;
  localparam real LIMIT_NS = 40000.0;
  localparam int  SETTLE_CYCLES = 60;
  localparam int  WINDOW_CYCLES = 60;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       trim_mode = 1'b0;
  logic [4:0] code = 5'd16;
  logic       force_on = 1'b0;
  real        vdd;
  real        vref = 1.2;
  real        cload = 2.0e-12;
  real        iload = 0.0;
  real        vforce = 0.0;
  real        vout;
  real        tap;
  real        idd;
  logic       cmp;
  logic [1:0] pumping;

  string      path;
  string      trace_path;
  int         trace = 0;
  int         cycles = 0;
  real        energy = 0.0;
  real        crossed_ns = -1.0;

  // Regulation record
  logic       recording = 1'b0;
  real        high = -1.0e9;
  real        low = 1.0e9;
  real        sum_vout = 0.0;
  real        sum_idd = 0.0;
  int         samples = 0;

  rodlin_model dut (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  // Integrate the supply energy from EN to the crossing
  always #(dut.STEP_NS) if (en && crossed_ns < 0) energy += idd * vdd * dut.STEP_NS * 1.0e-9;

  // Track VOUT's extremes and means while recording
  always #(dut.STEP_NS)
    if (recording) begin
      if (vout > high) high = vout;
      if (vout < low) low = vout;
      sum_vout += vout;
      sum_idd += idd;
      samples++;
    end

  // Write VOUT once a cycle when a trace file is given
  always @(posedge clk) if (trace != 0) $fdisplay(trace, "%.4e %.5f", $realtime * 1e-9, vout);

  // Regulation summary
  int         windows;
  real        ripple;
  real        ripple_sum = 0.0;
  real        ripple_worst = 0.0;
  real        ripple_least = 1.0e9;
  real        overall_high = -1.0e9;
  real        overall_low = 1.0e9;
  real        vout_sum = 0.0;
  real        idd_sum = 0.0;
  int         skipped = 0;

  initial begin
    if ($value$plusargs("trace=%s", trace_path)) trace = $fopen(trace_path, "w");
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "model_startup: no +parameters=FILE");
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model_startup: no +vdd=VALUE");
    void'($value$plusargs("cycles=%d", cycles));
    dut.load(path);
    $display("model_startup: VDD %.3f V, CL %.2f pF, code %0d", vdd, cload * 1e12, code);

    // Rise from EN
    #(ENABLE_NS) en = 1'b1;
    // Check at every model step, because VOUT holds still when no branch pumps
    while (vout <= SETTLED_V && $realtime <= LIMIT_NS) #(dut.STEP_NS);
    if (vout <= SETTLED_V) begin
      $display("model_startup: VOUT %.3f V after %.1f us, no crossing of %.2f V", vout, LIMIT_NS / 1000, SETTLED_V);
      $finish;
    end
    crossed_ns = $realtime;
    $display("model_rise_us = %.5f", (crossed_ns - ENABLE_NS) / 1000.0);
    $display("model_energy_nj = %.5f", energy * 1e9);
    if (cycles == 0) $finish;

    // Regulate in windows of the transistor bench's length after settling
    repeat (SETTLE_CYCLES) @(posedge clk);
    windows = cycles / WINDOW_CYCLES;
    for (int window = 0; window < windows; window++) begin
      high = -1.0e9;
      low = 1.0e9;
      sum_vout = 0.0;
      sum_idd = 0.0;
      samples = 0;
      recording = 1'b1;
      for (int cycle = 0; cycle < WINDOW_CYCLES; cycle++) begin
        @(posedge clk);
        if (pumping == 2'b00) skipped++;
      end
      recording = 1'b0;
      ripple = (high - low) * 1e3;
      ripple_sum += ripple;
      if (ripple > ripple_worst) ripple_worst = ripple;
      if (ripple < ripple_least) ripple_least = ripple;
      if (high > overall_high) overall_high = high;
      if (low < overall_low) overall_low = low;
      vout_sum += sum_vout / samples;
      idd_sum += sum_idd / samples;
    end
    $display("model_windows = %0d", windows);
    $display("model_ripple_mean_mv = %.3f", ripple_sum / windows);
    $display("model_ripple_least_mv = %.3f", ripple_least);
    $display("model_ripple_worst_mv = %.3f", ripple_worst);
    $display("model_ripple_all_mv = %.3f", (overall_high - overall_low) * 1e3);
    $display("model_vout_mean_v = %.5f", vout_sum / windows);
    $display("model_idd_ua = %.4f", idd_sum / windows * 1e6);
    $display("model_skipped_share = %.4f", real'(skipped) / (windows * WINDOW_CYCLES));
    $finish;
  end

endmodule
