// Reset test of trim_sar in Icarus, counting the output bits seen X or Z once RST_N is asserted
`timescale 1ns / 1ps

module reset_tb;

  localparam int SEARCH_LIMIT = 300;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       trim = 1'b1;
  logic       cmp;
  logic [4:0] fuse = 5'd21;
  logic [4:0] code;
  logic       cmp_en;
  logic       done;
  logic       fail;

  logic [7:0] outputs;
  logic [7:0] unknown_seen = '0;
  bit         checking = 1'b0;
  int         instants = 0;
  int         clocks;
  bit         searched = 1'b0;

  trim_sar dut (.*);

  always #50 clk = ~clk;

  // ideal comparator, crossing above code 10, off while cmp_en is low
  assign cmp = cmp_en && (code > 5'd10);

  assign outputs = {code, cmp_en, done, fail};

  task automatic sample(input string phase);
    logic [7:0] unknown;
    for (int i = 0; i < 8; i++) unknown[i] = $isunknown(outputs[i]);
    if ((unknown & ~unknown_seen) != '0)
      $display("unknown output %b (code, cmp_en, done, fail) %s, at %0d ns", outputs, phase, $time);
    unknown_seen |= unknown;
    instants++;
  endtask

  // both clock edges, 1 ns after each
  always @(clk) if (checking) begin
    #1;
    sample(trim ? "in trim mode" : "in fuse mode");
  end

  initial begin
    // registers start unknown, so checking begins with reset asserted
    #120 rst_n = 1'b0;
    #1 checking = 1'b1;
    sample("as reset is asserted");
    repeat (3) @(negedge clk);

    rst_n = 1'b1;
    #1 sample("as reset is released");
    repeat (5) @(negedge clk);

    // one whole search
    start = 1'b1;
    repeat (2) @(negedge clk);
    start = 1'b0;
    clocks = 0;
    while (done !== 1'b1 && clocks < SEARCH_LIMIT) begin
      @(negedge clk);
      clocks++;
    end
    searched = (done === 1'b1);
    repeat (5) @(negedge clk);

    // fuse mode, then reset again in fuse mode
    trim = 1'b0;
    for (int value = 0; value < 32; value += 5) begin
      fuse = 5'(value);
      repeat (2) @(negedge clk);
    end
    rst_n = 1'b0;
    #1 sample("as reset is asserted in fuse mode");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    checking = 1'b0;

    $display("reset_tb: %0d instants checked", instants);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    if (!searched)
      $fatal(1, "reset_tb: the search raised no TRIM_DONE within %0d clocks", SEARCH_LIMIT);
    $finish;
  end

endmodule
