// =============================================================================
// encoder.sv    thermometer to binary encoder with bubble correction
// =============================================================================

module wolvane_encoder (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [6:0] therm,
  output logic [2:0] code
);

  // ---------------------------------------------------------------------------
  // Bubble correction
  // ---------------------------------------------------------------------------
  // Each bit becomes the majority of itself and its two neighbours, with a one
  // below T1 and a zero above T7, so a single bubble moves the code by at most
  // one step.

  logic [8:0] padded;
  logic [6:0] corrected;

  assign padded = {1'b0, therm, 1'b1};

  always_comb begin
    for (int k = 0; k < 7; k++)
      corrected[k] = (padded[k] & padded[k + 1]) | (padded[k + 1] & padded[k + 2])
                   | (padded[k] & padded[k + 2]);
  end

  // ---------------------------------------------------------------------------
  // Ones count
  // ---------------------------------------------------------------------------

  logic [2:0] count;

  always_comb begin
    count = '0;
    for (int k = 0; k < 7; k++)
      count = count + 3'(corrected[k]);
  end

  // ---------------------------------------------------------------------------
  // Output register, falling CLK edge
  // ---------------------------------------------------------------------------

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      code <= '0;
    else
      code <= count;
  end

endmodule
