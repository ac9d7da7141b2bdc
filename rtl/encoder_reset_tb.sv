// =============================================================================
// encoder_reset_tb.sv    encoder reset from unknown inputs and states
// =============================================================================

`timescale 1ns / 1ps

module wolvane_encoder_reset_tb;

  localparam real PERIOD = 10.0;
  localparam int  TRIALS = 200;
  localparam int  SHOWN  = 20;

  logic       clk = 1'b1;
  logic       rst_n = 1'b1;
  logic [6:0] therm = 'x;
  logic [2:0] code;

  wolvane_encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

  always #(PERIOD / 2.0) clk = ~clk;

  int failures = 0;
  int resets   = 0;
  int checks   = 0;
  int shown    = 0;
  int seed     = 7;

  logic [2:0] state;

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  task automatic expect_code(input bit zero, input string when);
    checks += 1;
    if ($isunknown(code) || (zero && code != '0)) begin
      failures += 1;
      if (shown < SHOWN)
        $display("fail: %.1f ns, code %b %s", $realtime, code, when);
      shown += 1;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Random values
  // ---------------------------------------------------------------------------

  function automatic logic four_state();
    case ($urandom(seed) % 4)
      0:       return 1'bx;
      1:       return 1'bz;
      2:       return 1'b0;
      default: return 1'b1;
    endcase
  endfunction

  function automatic logic [6:0] unknown_bits();
    logic [6:0] value;
    for (int k = 0; k < 7; k++) value[k] = four_state();
    if (!$isunknown(value)) value[$urandom(seed) % 7] = 1'bx;
    return value;
  endfunction

  function automatic logic [2:0] any_state();
    logic [2:0] value;
    for (int k = 0; k < 3; k++) value[k] = four_state();
    return value;
  endfunction

  function automatic real between_edges();
    return 0.5 + ($urandom(seed) % 900) / 100.0;
  endfunction

  // ---------------------------------------------------------------------------
  // One trial
  // ---------------------------------------------------------------------------
  // The register is left in a random state, either by clocking random known
  // inputs or by depositing a four-state value, before the inputs go unknown
  // and reset is asserted in the same period. About one reset in four lands
  // on the next falling edge instead, where the register also takes the
  // unknown inputs.

  task automatic trial();
    if ($urandom(seed) % 2) begin
      repeat (1 + $urandom(seed) % 3) begin
        @(negedge clk) #2.0 therm = 7'($urandom(seed));
      end
      @(negedge clk) #2.0;
    end else begin
      @(negedge clk) #2.0;
      state = any_state();
      force dut.code = state;
      #0.1 release dut.code;
    end
    #0.4 therm = unknown_bits();

    if ($urandom(seed) % 4 == 0) begin
      @(negedge clk);
    end else begin
      #(between_edges() * 0.7);
    end
    rst_n = 1'b0;
    resets += 1;
    #0.1 expect_code(1'b1, "just after reset was asserted");

    repeat (1 + $urandom(seed) % 4) begin
      #(between_edges() / 2.0) therm = unknown_bits();
      @(negedge clk) #0.1 expect_code(1'b1, "at an edge in reset");
    end

    #1.0 therm = 7'($urandom(seed));
    #(between_edges() / 2.0) rst_n = 1'b1;
    #0.1 expect_code(1'b1, "just after reset was released");

    repeat (2 + $urandom(seed) % 4) begin
      @(negedge clk) #0.1 expect_code(1'b0, "at an edge after reset");
      #2.0 therm = 7'($urandom(seed));
    end
  endtask

  initial begin
    #2.5 rst_n = 1'b0;
    resets += 1;
    #0.1 expect_code(1'b1, "after reset from power-up");
    @(negedge clk) #0.1 expect_code(1'b1, "at an edge in reset from power-up");
    #2.0 therm = 7'b0001111;
    rst_n = 1'b1;
    @(negedge clk) #0.1 expect_code(1'b0, "at an edge after reset from power-up");

    repeat (TRIALS) trial();

    $display("resets = %0d", resets);
    $display("reset_checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
