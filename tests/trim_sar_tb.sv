// Self-checking Icarus test of trim_sar against an ideal comparator
`timescale 1ns / 1ps

module trim_sar_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       trim = 1'b1;
  logic [4:0] fuse = 5'd0;
  logic       cmp;
  logic [4:0] code;
  logic       cmp_en;
  logic       done;
  logic       fail;
  int         crossing;
  int         clocks;
  int         passed = 0;
  int         failed = 0;

  trim_sar dut (.*);

  always #50 clk = ~clk;

  // isense is above IREF for every code above the crossing
  assign cmp = cmp_en && (int'(code) > crossing);

  task automatic check(input string what, input logic condition);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s (code %0d, done %b, fail %b)", what, code, done, fail);
    end
  endtask

  task automatic search(input int target);
    crossing = target;
    @(negedge clk) start = 1'b1;
    repeat (2) @(negedge clk);
    start = 1'b0;
    wait (done);
    @(negedge clk);
  endtask

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    check("mid code after reset", code == 5'd16 && !done && !fail && !cmp_en);

    // every crossing inside the range ends on the code below it
    for (int target = 1; target <= 30; target++) begin
      search(target);
      check($sformatf("crossing above code %0d", target), code == 5'(target) && !fail && !cmp_en);
    end

    // all five answers alike: out of range, IREF missing, comparator stuck
    search(0);
    check("every answer high", code == 5'd0 && fail);
    search(31);
    check("every answer low", code == 5'd31 && fail);
    search(-1);
    check("comparator stuck high", code == 5'd0 && fail);

    // the search takes 104 clocks for the first trial and 32 for each of the others
    crossing = 10;
    clocks = 0;
    @(negedge clk) start = 1'b1;
    @(posedge clk);
    while (!done || clocks == 0) begin
      @(posedge clk);
      clocks++;
    end
    check($sformatf("search length %0d clocks", clocks), clocks >= 232 && clocks <= 236);
    start = 1'b0;

    // mission mode: the code follows the fuses and the comparator stays off
    trim = 1'b0;
    for (int value = 0; value < 32; value += 7) begin
      fuse = 5'(value);
      @(negedge clk);
      check($sformatf("fuse %0d", value), code == 5'(value) && !cmp_en);
    end

    $display("trim_sar_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
