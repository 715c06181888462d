// Sequencer, DAC-control and output registers of the Hipsar SAR converter.
module hipsar_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       decp,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic       decn,   // unused, decp carries the decision
  /* verilator lint_on UNUSEDSIGNAL */
  output logic       sample,
  output logic [6:0] up_p,
  output logic [6:0] up_n,
  output logic [7:0] data,
  output logic       valid
);

  localparam logic [3:0] LAST = 4'd9;

  logic [3:0] period;
  logic       last;

  assign last = period == LAST;

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      period <= '0;
    else if (last)
      period <= '0;
    else
      period <= period + 4'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sample <= 1'b1;
      valid  <= 1'b0;
    end else begin
      sample <= last || period == '0;
      valid  <= last;
    end

  // DAC CONTROLS
  // These registers run on the free clock with an enable, because a clock gate
  // would add its delay to the clk-to-DAC path that the settling budget counts.
  for (genvar i = 0; i < 7; i++) begin : group
    logic select;
    logic raise_p;
    logic raise_n;

    assign select = period == 4'(8 - i);
    assign up_p[i] = raise_p;
    assign up_n[i] = raise_n;

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        raise_p <= 1'b0;
        raise_n <= 1'b0;
      end else if (last) begin
        raise_p <= 1'b0;
        raise_n <= 1'b0;
      end else if (select) begin
        raise_p <= !decp;
        raise_n <= decp;
      end
  end

  // OUTPUT REGISTER
  // up_n holds b7 to b1 until the clearing edge, which also registers b0. The
  // gate also opens during reset, so that a reset held from time zero without
  // an edge still clears the register at the first clock edge.
  logic output_clk;

  hipsar_sar_clock_gate output_gate (
    .clk       (clk),
    .enable    (last || !rst_n),
    .gated_clk (output_clk)
  );

  always_ff @(posedge output_clk or negedge rst_n)
    if (!rst_n)
      data <= '0;
    else
      data <= {up_n, decp};

endmodule

module hipsar_sar_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 cell (
    .GCLK (gated_clk),
    .CLK  (clk),
    .GATE (enable)
  );
`else
  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched = enable;

  assign gated_clk = clk && enable_latched;
`endif

endmodule
