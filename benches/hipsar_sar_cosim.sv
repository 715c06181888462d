// Single-vector wrapper of hipsar_sar for ngspice d_cosim.
module hipsar_sar_cosim (
  input  logic [3:0]  inputs,   // clk rst_n decp decn, MSB first
  output logic [23:0] outputs   // sample up_p up_n data valid, MSB first
);

  // ngspice vlnggen sorts the ports of the top module, so every signal is
  // carried in one vector each way and d_cosim maps bits from the MSB down.
  hipsar_sar sar (
    .clk    (inputs[3]),
    .rst_n  (inputs[2]),
    .decp   (inputs[1]),
    .decn   (inputs[0]),
    .sample (outputs[23]),
    .up_p   (outputs[22:16]),
    .up_n   (outputs[15:9]),
    .data   (outputs[8:1]),
    .valid  (outputs[0])
  );

endmodule
