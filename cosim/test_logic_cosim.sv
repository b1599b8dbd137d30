// d_cosim wrapper of test_logic with one input and one output vector.
module test_logic_cosim (
  input  logic [21:0] inputs,   // {rst_n, test, t[15:1], b[3:0], clk}
  output logic [3:0]  outputs   // {sout_valid, sout, miss, pass}
);

  // d_cosim port k is vector bit msb-k, so the deck lists rst_n first and pass last.
  test_logic logic_under_test (
    .clk        (inputs[0]),
    .b          (inputs[4:1]),
    .t          (inputs[19:5]),
    .test       (inputs[20]),
    .rst_n      (inputs[21]),
    .pass       (outputs[0]),
    .miss       (outputs[1]),
    .sout       (outputs[2]),
    .sout_valid (outputs[3])
  );

endmodule
