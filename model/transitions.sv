// =============================================================================
// transitions.sv    transition levels of the model by bisection
// =============================================================================
// +params=FILE loads the block runs' parameters. +step=V gives every level
// from the second on a previous sample V below it, as the transistor search
// presents its levels in one rising sequence; without it each level follows
// itself. Prints "transition_k = volts" for k = 1 to 7.

`timescale 1ns / 1fs

module wolvane_transitions;

  localparam real PERIOD = 10.0;
  localparam int  STEPS  = 34;

  real        vinp = 0.9;
  real        vinn = 0.9;
  logic       clk = 1'b1;
  logic       latch_en = 1'b1;
  logic [6:0] therm;

  wolvane_model dut (.vinp(vinp), .vinn(vinn), .clk(clk), .latch_en(latch_en), .therm(therm));

  always #(PERIOD / 2.0) clk = ~clk;

  // ---------------------------------------------------------------------------
  // One trial
  // ---------------------------------------------------------------------------
  // The previous level is sampled at one falling edge and the test level at
  // the next, and T is read just before the edge after that, where the
  // encoder captures it. Inputs change 3 ns after a falling edge, in the
  // amplify phase.

  task automatic apply(input real level);
    vinp = 0.9 + level / 2.0;
    vinn = 0.9 - level / 2.0;
  endtask

  task automatic trial(input int k, input real prior, input real level, output logic high);
    @(negedge clk) #3.0 apply(prior);
    @(negedge clk) #3.0 apply(level);
    @(negedge clk) #(PERIOD - 0.1);
    high = therm[k - 1];
  endtask

  // ---------------------------------------------------------------------------
  // Bisection
  // ---------------------------------------------------------------------------

  initial begin
    string path;
    real   step, lo, hi, mid;
    logic  high;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "transitions: no +params=FILE");
    dut.load(path);
    if (!$value$plusargs("step=%f", step)) step = 0.0;

    for (int k = 1; k <= 7; k++) begin
      lo = -0.45;
      hi = 0.45;
      trial(k, k > 1 ? lo - step : lo, lo, high);
      if (high) $fatal(1, "transitions: T%0d is high at %f V", k, lo);
      trial(k, k > 1 ? hi - step : hi, hi, high);
      if (!high) $fatal(1, "transitions: T%0d is low at %f V", k, hi);
      for (int s = 0; s < STEPS; s++) begin
        mid = (lo + hi) / 2.0;
        trial(k, k > 1 ? mid - step : mid, mid, high);
        if (high) hi = mid;
        else lo = mid;
      end
      $display("transition_%0d = %.9f", k, (lo + hi) / 2.0);
    end
    $display("unresolved = %0d", dut.unresolved);
    $finish;
  end

endmodule
