// Rodlin real-number model

`timescale 1ns / 1ps

module rodlin_model #(
    parameter int  STAGES  = 10,
    parameter int  CODES   = 32,
    parameter real STEP_NS = 5.0
) (
    input  logic       clk,
    input  logic       en,
    input  logic       trim_mode,
    input  logic [4:0] code,
    input  real        vdd,
    input  real        vref,
    input  real        cload,
    input  real        iload,
    input  logic       force_on,
    input  real        vforce,
    output real        vout,
    output real        tap,
    output real        idd,
    output logic       cmp,
    output logic [1:0] pumping
);

  localparam int A = 0;
  localparam int B = 1;

  // Pump branches: open-circuit output from alpha and VD, output resistance,
  // self-capacitance, and the bottom-plate share beta of each branch's CTOT
  real       alpha  [2] = '{1.0, 1.0};
  real       vd     [2] = '{0.6, 0.6};
  real       rcp    [2] = '{11.0e6, 5.5e6};
  real       ccp    [2] = '{0.1e-12, 0.2e-12};
  real       ctot   [2] = '{0.85e-12, 1.7e-12};
  real       beta   [2] = '{0.05, 0.05};
  real       clock_hz = 10.0e6;

  // A branch whose block run delivers no current is open: it draws and gives nothing
  logic      open   [2] = '{1'b0, 1'b0};

  // Divider and comparator; tap ratios fall from code 0 to code 31
  real       ratio  [CODES];
  real       rdiv = 11.0e6;
  real       cdiv = 0.05e-12;
  real       tap_tau = 0.5e-6;
  real       offset = 0.0;

  // Gate: strength 1 is A, 2 is B, 3 is A and B; belows counts the run of
  // below decisions, and after_above says that the last decision was above
  logic [1:0] strength;
  int         belows;
  logic       after_above;

  real        tap_error;
  logic [4:0] last_code;

  initial begin
    for (int index = 0; index < CODES; index++)
      ratio[index] = 1.2 / 4.87 + index * (1.2 / 6.20 - 1.2 / 4.87) / (CODES - 1);
    vout      = 0.0;
    tap       = 0.0;
    idd       = 0.0;
    cmp       = 1'b0;
    pumping   = 2'b00;
    strength  = 2'd3;
    belows    = 0;
    after_above = 1'b1;
    tap_error = 0.0;
    last_code = 5'd0;
  end

  function automatic real open_circuit(input int branch);
    return vdd + STAGES * (alpha[branch] * vdd - vd[branch]) - vd[branch];
  endfunction

  // Read "name value" lines; names are alpha_a, rcp_b, ratio_17 and so on
  task automatic load(input string path);
    int    file;
    string name;
    real   value;
    int    branch;
    int    index;
    string digits;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "rodlin_model: cannot open %s", path);
    while ($fscanf(file, "%s %f\n", name, value) == 2) begin
      branch = name.substr(name.len() - 1, name.len() - 1) == "b" ? B : A;
      if (name.len() > 6 && name.substr(0, 5) == "ratio_") begin
        digits = name.substr(6, name.len() - 1);
        index  = digits.atoi();
        if (index < 0 || index >= CODES) $fatal(1, "rodlin_model: no tap %s", name);
        ratio[index] = value;
      end else if (name == "alpha_a" || name == "alpha_b") alpha[branch] = value;
      else if (name == "vd_a" || name == "vd_b") vd[branch] = value;
      else if (name == "rcp_a" || name == "rcp_b") rcp[branch] = value;
      else if (name == "ccp_a" || name == "ccp_b") ccp[branch] = value;
      else if (name == "ctot_a" || name == "ctot_b") ctot[branch] = value;
      else if (name == "beta_a" || name == "beta_b") beta[branch] = value;
      else if (name == "open_a" || name == "open_b") open[branch] = value != 0.0;
      else if (name == "clock_hz") clock_hz = value;
      else if (name == "rdiv") rdiv = value;
      else if (name == "cdiv") cdiv = value;
      else if (name == "tap_tau") tap_tau = value;
      else if (name == "offset") offset = value;
      else $fatal(1, "rodlin_model: unknown parameter %s", name);
    end
    if (!$feof(file)) $fatal(1, "rodlin_model: unreadable line in %s", path);
    $fclose(file);
  endtask

  // Decide and gate at each rising edge: an above skips the cycle, and a
  // second above in a row steps the strength down; a run of three belows
  // steps it up
  always @(posedge clk) begin
    cmp = tap + offset > vref;
    if (!en || trim_mode) begin
      pumping     = 2'b00;
      strength    = 2'd3;
      belows      = 0;
      after_above = 1'b1;
    end else if (cmp) begin
      pumping = 2'b00;
      if (after_above && strength > 2'd1) strength = strength - 2'd1;
      belows      = 0;
      after_above = 1'b1;
    end else begin
      pumping = strength;
      belows++;
      if (belows == 3) begin
        if (strength < 2'd3) strength = strength + 2'd1;
        belows = 0;
      end
      after_above = 1'b0;
    end
  end

  // Output node: branches in Thevenin form, divider and load
  always #(STEP_NS) begin
    real step;
    real conductance;
    real drive;
    real capacitance;
    real settled;
    real current[2];
    step        = STEP_NS * 1.0e-9;
    conductance = 1.0 / rdiv;
    drive       = -iload;
    capacitance = cload + cdiv;
    for (int branch = A; branch <= B; branch++)
      if (pumping[branch] && !open[branch]) begin
        conductance += 1.0 / rcp[branch];
        drive       += open_circuit(branch) / rcp[branch];
        capacitance += ccp[branch];
      end

    if (force_on) vout = vforce;
    else begin
      settled = drive / conductance;
      vout = settled + (vout - settled) * $exp(-step * conductance / capacitance);
    end

    // Supply: N + 1 charges per output charge, and the bottom plates
    idd = 0.0;
    for (int branch = A; branch <= B; branch++) begin
      current[branch] = pumping[branch] && !open[branch] ? (open_circuit(branch) - vout) / rcp[branch] : 0.0;
      if (pumping[branch] && !open[branch])
        idd += (STAGES + 1) * current[branch] + clock_hz * beta[branch] * ctot[branch] * vdd;
    end

    // Tap: follows VOUT at once, and a code change settles with tap_tau
    if (code !== last_code) begin
      tap_error += (ratio[last_code] - ratio[code]) * vout;
      last_code = code;
    end
    tap_error *= $exp(-step / tap_tau);
    tap = ratio[code] * vout + tap_error;
  end

endmodule
