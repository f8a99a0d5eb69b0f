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
  realtime    edge_time;
  realtime    pin_time;
  realtime    enable_time;
  realtime    first_time;
  realtime    done_time;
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

  // start is held past its synchroniser, so that the last search's done has fallen
  task automatic search(input int target);
    crossing = target;
    @(negedge clk) start = 1'b1;
    repeat (4) @(negedge clk);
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

    // two clocks in the synchroniser, 104 for the first trial and 32 for each of the others
    crossing = 10;
    @(negedge clk) start = 1'b1;
    @(posedge clk) edge_time = $realtime;
    wait (!done);
    @(posedge done);
    clocks = int'(($realtime - edge_time) / 100.0);
    @(negedge clk);
    check($sformatf("search length %0d clocks", clocks), clocks == 234 && code == 5'd10);
    start = 1'b0;

    // start 0.1 ns before an edge, inside the first flop's setup window
    crossing = 21;
    @(posedge clk);
    #99.9 start = 1'b1;
    pin_time = $realtime;
    @(posedge cmp_en) enable_time = $realtime;
    @(negedge clk);
    @(code) first_time = $realtime;
    @(posedge done) done_time = $realtime;
    @(negedge clk);
    check($sformatf("start in the setup window: first trial %.1f ns", first_time - enable_time),
          $abs(first_time - enable_time - 10400.0) < 0.01 && first_time - pin_time >= 10000.0);
    check($sformatf("start in the setup window: done %.1f ns after start", done_time - pin_time),
          $abs(done_time - pin_time - 23400.1) < 0.01 && code == 5'd21 && !fail);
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
