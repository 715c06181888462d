// Sequencer, DAC-control and output registers of the Hipsar SAR converter.
module hipsar_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       decp,
  input  logic       decn,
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
    if (!rst_n)
      valid <= 1'b0;
    else
      valid <= last;

  hipsar_sar_preset_register sample_register (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (last || period == '0),
    .q     (sample)
  );

  // DAC CONTROLS
  // These registers run on the free clock with an enable, because a clock gate
  // would add its delay to the clk-to-DAC path that the settling budget counts.
  // A decision reaches each D pin through one kit mux2, whose select is decoded
  // from the sequencer. Both sides of a group and its code bit follow decp alone,
  // up_p through one inverter, so that a decision the core leaves unresolved at
  // the edge, with decp and decn at the same level, still raises exactly one side.
  // decn is not read.
  logic decision_inverse;

  assign decision_inverse = !decp;

  for (genvar i = 0; i < 7; i++) begin : group
    logic select;
    logic raise_p;
    logic raise_n;
    logic next_p;
    logic next_n;

    assign select = period == 4'(8 - i);
    assign up_p[i] = raise_p;
    assign up_n[i] = raise_n;

    hipsar_sar_decision_mux mux_p (
      .select   (select),
      .decision (decision_inverse),
      .held     (raise_p && !last),
      .next     (next_p)
    );

    hipsar_sar_decision_mux mux_n (
      .select   (select),
      .decision (decp),
      .held     (raise_n && !last),
      .next     (next_n)
    );

    hipsar_sar_dac_register register_p (
      .clk   (clk),
      .rst_n (rst_n),
      .d     (next_p),
      .q     (raise_p)
    );

    hipsar_sar_dac_register register_n (
      .clk   (clk),
      .rst_n (rst_n),
      .d     (next_n),
      .q     (raise_n)
    );
  end

  // OUTPUT REGISTER
  // up_n holds b7 to b1 until the clearing edge, which also registers b0.
  logic data_next_lsb;

  hipsar_sar_decision_mux mux_data (
    .select   (last),
    .decision (decp),
    .held     (data[0]),
    .next     (data_next_lsb)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      data <= '0;
    else begin
      data[0] <= data_next_lsb;
      if (last)
        data[7:1] <= up_n;
    end

endmodule

module hipsar_sar_decision_mux (
  input  logic select,
  input  logic decision,
  input  logic held,
  output logic next
);

  // Synthesis would fold the select into the gates around it, which puts more
  // than one stage between the decision and the register.
`ifdef SYNTHESIS
  sg13g2_mux2_1 cell (
    .X  (next),
    .A0 (held),
    .A1 (decision),
    .S  (select)
  );
`else
  assign next = select ? decision : held;
`endif

endmodule

module hipsar_sar_preset_register (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  // The kit has no flip-flop that resets to 1, and synthesis puts an inverter after a
  // resetting one, inside the 0.6 ns clk-to-sample budget. The inverted output of
  // dfrbp serves instead.
`ifdef SYNTHESIS
  logic q_unused;

  sg13g2_dfrbp_1 cell (
    .Q       (q_unused),
    .Q_N     (q),
    .CLK     (clk),
    .D       (!d),
    .RESET_B (rst_n)
  );
`else
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      q <= 1'b1;
    else
      q <= d;
`endif

endmodule

module hipsar_sar_dac_register (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  // Each DAC control drives its switch from Q inside the 0.6 ns clk-to-pin budget,
  // which dfrbpq_1 misses at slow by a few ps. The flow's repair did not always
  // upsize every one, so the stronger cell is placed here.
`ifdef SYNTHESIS
  sg13g2_dfrbpq_2 cell (
    .Q       (q),
    .CLK     (clk),
    .D       (d),
    .RESET_B (rst_n)
  );
`else
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      q <= 1'b0;
    else
      q <= d;
`endif

endmodule
