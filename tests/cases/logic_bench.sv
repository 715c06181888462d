// Clock, reset and a known decision pattern around the SAR logic, with every output change printed.
`timescale 1ps / 1ps

module logic_bench;

  localparam int PERIOD     = 5000;
  localparam int FIRST_EDGE = 2500;
  localparam int MAX_EDGES  = 4096;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       decp;
  logic       decn;
  logic       sample;
  logic [6:0] up_p;
  logic [6:0] up_n;
  logic [7:0] data;
  logic       valid;

  logic       levels [0:MAX_EDGES-1];
  string      path;
  int         edges;
  int         release_ps;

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

  // STIMULUS
  // A decision changes at the falling clock edge before the rising edge that registers it.
  initial begin
    if (!$value$plusargs("levels=%s", path) || !$value$plusargs("edges=%d", edges)
        || !$value$plusargs("release=%d", release_ps)) begin
      $display("error: +levels, +edges and +release are needed");
      $finish;
    end
    if (edges < 1 || edges > MAX_EDGES) begin
      $display("error: %0d edges", edges);
      $finish;
    end
    $readmemb(path, levels, 0, edges);
    decp = levels[0];
    decn = !levels[0];
    #(FIRST_EDGE);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  initial begin
    #(release_ps);
    rst_n = 1'b1;
  end

  initial
    for (int index = 1; index <= edges; index++) begin
      #(FIRST_EDGE + PERIOD * index - PERIOD / 2 - $time);
      decp = levels[index];
      decn = !levels[index];
    end

  // TRACE
  always @(sample, up_p, up_n, data, valid, clk)
    $strobe("%0t %b %b %b %b %b %b", $time, clk, sample, up_p, up_n, data, valid);

  initial begin
    #(FIRST_EDGE + PERIOD * (edges + 1));
    $display("end %0t", $time);
    $finish;
  end

endmodule
