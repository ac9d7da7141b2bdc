// =============================================================================
// encoder_cosim.sv    encoder with one vector each way for d_cosim
// =============================================================================

module wolvane_encoder_cosim (
  input  logic [8:0] pins,
  output logic [2:0] code
);

  // vlnggen takes the ports in the order of Verilator's model header, which
  // need not be the module's, so there is one vector each way. The d_cosim
  // shim maps the first node of a vector to its top bit (clk, and code[2]).

  wolvane_encoder encoder (
    .clk   (pins[8]),
    .rst_n (pins[7]),
    .therm (pins[6:0]),
    .code  (code)
  );

endmodule
