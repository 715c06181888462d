// Self-checking bench of the SAR logic around a behavioural comparator and DAC.
`timescale 1ps / 1ps

module logic_bench;

  localparam int PERIOD       = 5000;
  localparam int FIRST_EDGE   = 2500;
  localparam int SWEEP        = 256;   // every code once, in order
  localparam int RANDOM       = 96;
  localparam int AFTER_RESET  = 24;
  localparam int SEED         = 7;
  localparam int RESET_PERIOD = 5;     // of the conversion that the reset breaks

  logic       clk = 1'b0;
  logic       rst_n;
  logic       decp;
  logic       decn;
  logic       sample;
  logic [6:0] up_p;
  logic [6:0] up_n;
  logic [7:0] data;
  logic       valid;

  // LOGIC
`ifdef GATES
  // Yosys splits the vector ports of the gate netlist into single bits
  hipsar_sar logic_under_test (
    .clk(clk), .rst_n(rst_n), .decp(decp), .decn(decn), .sample(sample),
    .\up_p[6] (up_p[6]), .\up_p[5] (up_p[5]), .\up_p[4] (up_p[4]), .\up_p[3] (up_p[3]),
    .\up_p[2] (up_p[2]), .\up_p[1] (up_p[1]), .\up_p[0] (up_p[0]),
    .\up_n[6] (up_n[6]), .\up_n[5] (up_n[5]), .\up_n[4] (up_n[4]), .\up_n[3] (up_n[3]),
    .\up_n[2] (up_n[2]), .\up_n[1] (up_n[1]), .\up_n[0] (up_n[0]),
    .\data[7] (data[7]), .\data[6] (data[6]), .\data[5] (data[5]), .\data[4] (data[4]),
    .\data[3] (data[3]), .\data[2] (data[2]), .\data[1] (data[1]), .\data[0] (data[0]),
    .valid(valid)
  );
`else
  hipsar_sar logic_under_test (.*);
`endif

  // CLOCK
  initial begin
    #(FIRST_EDGE);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // INPUTS
  // Inputs and DAC levels are counted in half LSBs, and every input lies halfway between two
  // levels, so that the ideal code is the input's whole LSBs.
  int inputs [$];
  int expected [$];
  logic in_reset = 1'b1;
  int seed = SEED;
  int next_input = 0;
  int input_half_lsb = 1;
  int held_half_lsb;

  initial begin
    for (int code = 0; code < SWEEP; code++)
      inputs.push_back(2 * code + 1);
    for (int n = 0; n < RANDOM + AFTER_RESET; n++)
      inputs.push_back(2 * ($unsigned($random(seed)) % 256) + 1);
  end

  // Icarus 13 finds unknown bits in some known concatenations with $isunknown, so a reduction
  // xor serves instead.
  function automatic bit unknown(logic [23:0] value);
    return (^value) === 1'bx;
  endfunction

  // COMPARATOR AND DAC
  // decp high raises the N side, so the trial level climbs by the group's weight.
  function automatic int trial_half_lsb(logic [6:0] raised_p, logic [6:0] raised_n);
    int level = 256;
    for (int i = 0; i < 7; i++)
      level += (raised_n[i] - raised_p[i]) * 2 * (1 << i);
    return level;
  endfunction

  always @(negedge sample) begin
    held_half_lsb = input_half_lsb;
    if (!in_reset)
      expected.push_back(held_half_lsb / 2);
    if (next_input < inputs.size())
      input_half_lsb = inputs[next_input];
    next_input++;
  end

  // The comparator decides at the falling clock edge, half a period before the edge that registers it.
  always @(negedge clk) begin
    if (unknown({10'd0, up_p, up_n})) begin
      decp = 1'bx;
      decn = 1'bx;
    end else begin
      decp = held_half_lsb > trial_half_lsb(up_p, up_n);
      decn = !decp;
    end
  end

  initial begin
    decp = 1'b0;
    decn = 1'b1;
  end

  // SCOREBOARD
  int failures = 0;
  int unknown_outputs = 0;
  int codes_checked = 0;
  int resets_checked = 0;
  logic [7:0] data_before;

  function automatic void fail(string text);
    failures++;
    if (failures <= 20)
      $display("fail %0t %s", $time, text);
  endfunction

  // Outputs are read at each falling clock edge, half a period after they changed.
  always @(negedge clk) begin
    if (!in_reset) begin
      if (unknown({sample, up_p, up_n, data, valid}))
        fail($sformatf("unknown output: sample %b up_p %b up_n %b data %b valid %b",
                       sample, up_p, up_n, data, valid));
      else begin
        if (data !== data_before && !valid)
          fail($sformatf("data changed from %0d to %0d without valid", data_before, data));
        if (valid) begin
          if (expected.size() == 0)
            fail($sformatf("valid with no conversion pending, data %0d", data));
          else begin
            if (data !== expected[0])
              fail($sformatf("code %0d, %0d expected", data, expected[0]));
            void'(expected.pop_front());
            codes_checked++;
          end
        end
      end
      if ((up_p & up_n) !== 7'd0)
        fail($sformatf("a group raised on both sides: up_p %b up_n %b", up_p, up_n));
    end
    data_before = data;
  end

  // RESET
  // Every output is read while reset holds: first before any clock edge, then after one.
  task automatic check_reset(string moment);
    logic [23:0] outputs;
    outputs = {sample, up_p, up_n, data, valid};
    for (int i = 0; i < 24; i++)
      if (unknown({23'd0, outputs[i]}))
        unknown_outputs++;
    if (!unknown(outputs) && outputs !== {1'b1, 23'd0})
      fail($sformatf("%s: outputs %b, reset state expected", moment, outputs));
    resets_checked++;
  endtask

  task automatic release_reset();
    // Released 1 ns after a falling edge, inside the window that the constraints allow
    @(negedge clk);
    #1000;
    rst_n = 1'b1;
    in_reset = 1'b0;
  endtask

  initial begin
    rst_n = 1'bx;
    #100;
    rst_n = 1'b0;
    #(FIRST_EDGE - 500);
    check_reset("reset without a clock edge");
    @(posedge clk);
    #1000;
    check_reset("reset after a clock edge");
    release_reset();

    // Full sweep and random inputs
    wait (codes_checked == SWEEP + RANDOM);

    // Reset in the middle of a conversion
    repeat (RESET_PERIOD) @(posedge clk);
    #1500;
    rst_n = 1'b0;
    in_reset = 1'b1;
    #200;
    check_reset("reset in a conversion");
    expected.delete();
    release_reset();

    wait (codes_checked == SWEEP + RANDOM + AFTER_RESET - 1);
    repeat (2) @(posedge clk);
    $display("checks codes %0d resets %0d", codes_checked, resets_checked);
    $display("result failures %0d unknown_outputs %0d", failures, unknown_outputs);
    $finish;
  end

  // A stalled sequence ends the run as a failure
  initial begin
    #(FIRST_EDGE + PERIOD * 12 * (SWEEP + RANDOM + AFTER_RESET + 4));
    $display("fail %0t the bench timed out with %0d codes checked", $time, codes_checked);
    $display("result failures %0d unknown_outputs %0d", failures + 1, unknown_outputs);
    $finish;
  end

endmodule
