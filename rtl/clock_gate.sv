// Latch-based clock gate, the kit cell in synthesis and its behaviour elsewhere.
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
  logic enable_latched;

  // Transparent while clk is low, as in sg13g2_lgcp_1
  always_latch
    if (!clk)
      enable_latched = enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule
