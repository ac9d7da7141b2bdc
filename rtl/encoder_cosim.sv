// =============================================================================
// encoder_cosim.sv    encoder with one vector each way for d_cosim
// =============================================================================

module wolvane_encoder_cosim (
  input  logic [8:0] pins,
  output logic [2:0] code
);

  // vlnggen sorts the ports of the top module by name, so the encoder's are
  // packed into one input vector. The d_cosim shim takes the first node of a
  // vector as its top bit (clk here, and code[2] on the output).

  wolvane_encoder encoder (
    .clk   (pins[8]),
    .rst_n (pins[7]),
    .therm (pins[6:0]),
    .code  (code)
  );

endmodule
