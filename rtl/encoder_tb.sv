// =============================================================================
// encoder_tb.sv    self-checking encoder bench around the converter model
// =============================================================================

`timescale 1ns / 1ps

module wolvane_encoder_tb;

  localparam real PERIOD = 10.0;
  localparam real LSB    = 0.05;
  localparam int  SHOWN  = 20;

  real        vinp = 0.9;
  real        vinn = 0.9;
  logic       clk = 1'b1;
  logic       rst_n = 1'b0;
  logic       latch_en = 1'b1;
  logic [6:0] therm;
  logic [6:0] mask = '0;
  logic [6:0] therm_in;
  logic [2:0] code;

  wolvane_model dut_model (.vinp(vinp), .vinn(vinn), .clk(clk), .latch_en(latch_en),
                           .therm(therm));

  assign therm_in = therm ^ mask;

  wolvane_encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm_in), .code(code));

  always #(PERIOD / 2.0) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Reference
  // ---------------------------------------------------------------------------
  // A clean conversion gives the number of ones in T. The three-input
  // majority moves the code by at most one step for a single flipped bit, and
  // removes it exactly when at least two clean bits lie between it and the
  // thermometer edge. Two flipped bits at least two places apart move the code
  // by at most two steps.

  int failures       = 0;
  int conversions    = 0;
  int single_bubbles = 0;
  int double_bubbles = 0;
  int shown          = 0;
  int seed           = 1;

  bit [7:0] seen;
  bit       zero_bubble [7];
  bit       one_bubble [7];

  function automatic bit is_thermometer(logic [6:0] value);
    return !$isunknown(value) && (value & (value + 7'd1)) == 7'd0;
  endfunction

  function automatic int edge_distance(logic [6:0] clean, int position);
    int level;
    level = $countones(clean);
    return clean[position] ? level - 1 - position : position - level;
  endfunction

  function automatic string judge(logic [6:0] clean, logic [6:0] flips, logic [2:0] value);
    int level, step, position;
    if ($isunknown(value)) return "unknown code";
    if (!is_thermometer(clean)) return "model T is not a thermometer code";
    level = $countones(clean);
    step  = int'(value) - level;
    if (step < 0) step = -step;
    case ($countones(flips))
      0: if (step != 0) return "wrong code";
      1: begin
        if (step > 1) return "single bubble moved the code by more than one";
        for (int k = 0; k < 7; k++) if (flips[k]) position = k;
        if (edge_distance(clean, position) >= 2 && step != 0)
          return "isolated bubble was not removed";
      end
      2: if (step > 2) return "double bubble moved the code by more than two";
      default: return "bench error, more than two flipped bits";
    endcase
    return "";
  endfunction

  task automatic report(string problem, logic [6:0] clean, logic [6:0] flips);
    if (problem == "") return;
    if (shown < SHOWN)
      $display("fail: %.1f ns, %s, T %b mask %b code %b", $realtime, problem, clean, flips,
               code);
    shown += 1;
  endtask

  // ---------------------------------------------------------------------------
  // Checker
  // ---------------------------------------------------------------------------
  // Each conversion is judged twice: 1 ns after the edge that captures it, and
  // at the next falling edge before the register takes the next one. Both
  // reads must give the code of that capture, so the latency is exactly one
  // conversion.

  logic [6:0] held_clean, held_flips;
  bit         held = 1'b0;
  string      early;

  always @(negedge clk) begin
    string late;

    if (held) begin
      late = judge(held_clean, held_flips, code);
      report(late, held_clean, held_flips);
      if (early != "" || late != "") failures += 1;
      conversions += 1;
      if (held_flips == '0 && !$isunknown(code)) seen[code] = 1'b1;
    end

    held = rst_n === 1'b1;
    held_clean = therm;
    held_flips = mask;
    case ($countones(mask))
      0: ;
      1: begin
        single_bubbles += 1;
        for (int k = 0; k < 7; k++)
          if (mask[k]) begin
            if (therm[k]) zero_bubble[k] = 1'b1;
            else one_bubble[k] = 1'b1;
          end
      end
      default: double_bubbles += 1;
    endcase

    #1.0;
    if (held) begin
      early = judge(held_clean, held_flips, code);
      report(early, held_clean, held_flips);
    end
  end

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  // The input changes 3 ns after a falling edge, in the amplify phase, to the
  // level of the next sampling instant. A bubble mask changes 7 ns after a
  // falling edge, once T has settled, and is captured at the next edge.

  task automatic apply(input real level);
    vinp = 0.9 + level / 2.0;
    vinn = 0.9 - level / 2.0;
  endtask

  task automatic convert(input real level);
    @(negedge clk) #3.0 apply(level);
  endtask

  task automatic flip_next(input logic [6:0] flips);
    @(negedge clk) #7.0 mask = flips;
  endtask

  task automatic expect_every_code(input string name);
    repeat (3) @(negedge clk);
    if (seen != 8'hff) begin
      $display("fail: %s did not give every code, seen %b", name, seen);
      failures += 1;
    end
  endtask

  // Full scale is +-200 mV, so the ramps run 25 mV past it at 0.5 mV a
  // conversion, about 100 conversions a code.
  task automatic ramp(input real from, input real to, input string name);
    int count;
    count = int'((to > from ? to - from : from - to) / 0.5e-3);
    seen = '0;
    for (int n = 0; n <= count; n++) convert(from + (to - from) * n / count);
    expect_every_code(name);
  endtask

  task automatic sine(input real amplitude, input real frequency_mhz, input real phase,
                      input int count, input int bubble_rate);
    real t;
    int  position;
    for (int n = 0; n < count; n++) begin
      t = n * PERIOD * 1.0e-3;
      convert(amplitude * $sin(2.0 * 3.14159265358979 * frequency_mhz * t + phase));
      if (bubble_rate > 0 && $urandom(seed) % bubble_rate == 0) begin
        position = $urandom(seed) % 7;
        #4.0 mask = 7'(1) << position;
      end else begin
        #4.0 mask = '0;
      end
    end
    @(negedge clk) #7.0 mask = '0;
  endtask

  // Each code is held at its centre while every position is flipped in turn,
  // with a clean conversion between bubbles.
  task automatic bubbles_at(input int level);
    logic [6:0] pairs [3];
    pairs = '{7'b0000101, 7'b0010010, 7'b1000001};
    convert((level - 3.5) * LSB);
    repeat (2) @(negedge clk);
    for (int k = 0; k < 7; k++) begin
      flip_next(7'(1) << k);
      flip_next('0);
    end
    foreach (pairs[j]) begin
      flip_next(pairs[j]);
      flip_next('0);
    end
  endtask

  initial begin
    #12.0 rst_n = 1'b1;

    ramp(-0.225, 0.225, "rising ramp");
    ramp(0.225, -0.225, "falling ramp");

    sine(0.225, 100.0 * 13.0 / 1024.0, 0.0, 1024, 0);
    sine(0.120, 3.125, 0.3, 512, 0);
    sine(0.060, 100.0 / 11.0, 1.1, 330, 0);
    sine(0.190, 37.3, 0.7, 1000, 0);
    sine(0.210, 7.7, 0.2, 1000, 5);

    for (int level = 0; level < 8; level++) bubbles_at(level);
    repeat (3) @(negedge clk);

    for (int k = 0; k < 7; k++)
      if (!zero_bubble[k] || !one_bubble[k]) begin
        $display("fail: T%0d missed a kind of bubble", k + 1);
        failures += 1;
      end

    $display("conversions = %0d", conversions);
    $display("single_bubbles = %0d", single_bubbles);
    $display("double_bubbles = %0d", double_bubbles);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
