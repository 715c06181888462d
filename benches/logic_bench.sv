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
  localparam int STEPS        = 256;   // input and DAC steps in one LSB (15 uV)
  localparam int WINDOW       = 20;    // unresolved within 0.3 mV of a trip
  localparam int NEAR         = 3;     // unresolved inputs lie 46 uV from their trip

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
  // Inputs and DAC levels are counted in steps of 1/256 LSB, and the ideal code is the input's
  // whole LSBs. Sweep and random inputs lie halfway between two levels, where every decision
  // resolves, and must convert to exactly their ideal code. Unresolved inputs lie just either side
  // of a trip of each decision, where the comparator leaves decp and decn equal, and may convert
  // to the code on either side of that trip.
  int inputs [$];
  bit near_trip [$];
  logic unresolved_levels [$];
  int expected [$];
  int tolerance [$];
  logic in_reset = 1'b1;
  int seed = SEED;
  int next_input = 0;
  int input_steps = STEPS / 2;
  logic input_level = 1'b0;
  bit input_near = 1'b0;
  int held_steps;
  logic unresolved_level;

  // One trip of each decision, b7 first
  localparam int TRIPS = 8;
  localparam int UNRESOLVED = 4 * TRIPS;
  int trip_codes [TRIPS] = '{128, 64, 160, 208, 72, 100, 42, 19};

  task automatic add_input(int steps, bit near, logic level);
    inputs.push_back(steps);
    near_trip.push_back(near);
    unresolved_levels.push_back(level);
  endtask

  initial begin
    for (int code = 0; code < SWEEP; code++)
      add_input(STEPS * code + STEPS / 2, 1'b0, 1'b0);
    for (int n = 0; n < RANDOM; n++)
      add_input(STEPS * ($unsigned($random(seed)) % 256) + STEPS / 2, 1'b0, 1'b0);
    // Either side of each trip, with decp and decn both high and both low
    for (int trip = 0; trip < TRIPS; trip++)
      for (int side = 0; side < 2; side++)
        for (int level = 0; level < 2; level++)
          add_input(STEPS * trip_codes[trip] + (side ? NEAR : -NEAR), 1'b1, level[0]);
    for (int n = 0; n < AFTER_RESET; n++)
      add_input(STEPS * ($unsigned($random(seed)) % 256) + STEPS / 2, 1'b0, 1'b0);
  end

  // Icarus 13 finds unknown bits in some known concatenations with $isunknown, so a reduction
  // xor serves instead.
  function automatic bit unknown(logic [23:0] value);
    return (^value) === 1'bx;
  endfunction

  // COMPARATOR AND DAC
  // decp high raises the N side, so the trial level climbs by the group's weight.
  function automatic int trial_steps(logic [6:0] raised_p, logic [6:0] raised_n);
    int level = STEPS * 128;
    for (int i = 0; i < 7; i++)
      level += (raised_n[i] - raised_p[i]) * STEPS * (1 << i);
    return level;
  endfunction

  always @(negedge sample) begin
    held_steps = input_steps;
    unresolved_level = input_level;
    if (!in_reset) begin
      expected.push_back(held_steps / STEPS);
      tolerance.push_back(input_near);
    end
    if (next_input < inputs.size()) begin
      input_steps = inputs[next_input];
      input_level = unresolved_levels[next_input];
      input_near = near_trip[next_input];
    end
    next_input++;
  end

  // The comparator decides at the falling clock edge, half a period before the edge that registers
  // it. Within the window about its trip it has not resolved by then, and the flip-flops leave decp
  // and decn at the same level.
  always @(negedge clk) begin
    int residue;
    residue = held_steps - trial_steps(up_p, up_n);
    if (unknown({10'd0, up_p, up_n})) begin
      decp = 1'bx;
      decn = 1'bx;
    end else if (residue > -WINDOW && residue < WINDOW) begin
      decp = unresolved_level;
      decn = unresolved_level;
    end else begin
      decp = residue > 0;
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
            if (data > expected[0] + tolerance[0] || data + tolerance[0] < expected[0])
              fail($sformatf("code %0d, %0d expected within %0d", data, expected[0], tolerance[0]));
            void'(expected.pop_front());
            void'(tolerance.pop_front());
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

    // Full sweep, random and unresolved inputs
    wait (codes_checked == SWEEP + RANDOM + UNRESOLVED);

    // Reset in the middle of a conversion
    repeat (RESET_PERIOD) @(posedge clk);
    #1500;
    rst_n = 1'b0;
    in_reset = 1'b1;
    #200;
    check_reset("reset in a conversion");
    expected.delete();
    tolerance.delete();
    release_reset();

    wait (codes_checked == SWEEP + RANDOM + UNRESOLVED + AFTER_RESET - 1);
    repeat (2) @(posedge clk);
    $display("checks codes %0d resets %0d", codes_checked, resets_checked);
    $display("result failures %0d unknown_outputs %0d", failures, unknown_outputs);
    $finish;
  end

  // A stalled sequence ends the run as a failure
  initial begin
    #(FIRST_EDGE + PERIOD * 12 * (SWEEP + RANDOM + UNRESOLVED + AFTER_RESET + 4));
    $display("fail %0t the bench timed out with %0d codes checked", $time, codes_checked);
    $display("result failures %0d unknown_outputs %0d", failures + 1, unknown_outputs);
    $finish;
  end

endmodule
