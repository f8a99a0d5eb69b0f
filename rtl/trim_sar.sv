// Production trim of the LNA supply: a binary search over the 5-bit regulator code at 27 C.
// start, trim and cmp come from the tester and the comparator, asynchronous to clk, and each
// passes two flops before the search sees it. A rising start in trim mode launches the search
// MSB first, two clocks after the edge that first samples it. Each trial is held for
// TRIAL_CLOCKS tester clocks before the comparator is sampled (the first trial for
// FIRST_CLOCKS, so that the core has started up), and its bit is kept while the isense
// current is still below IREF (cmp low). fail is set when all five answers agreed, because
// the target then lay outside the code range. With trim low the regulator code follows the
// fuses and the comparator stays off.
`timescale 1ns / 1ps

module trim_sar #(
  parameter int FIRST_CLOCKS = 104,
  parameter int TRIAL_CLOCKS = 32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       trim,
  input  logic       cmp,
  input  logic [4:0] fuse,
  output logic [4:0] code,
  output logic       cmp_en,
  output logic       done,
  output logic       fail
);

  localparam logic [4:0] MID_CODE = 5'b10000;

  logic [1:0] cmp_sync;
  logic [1:0] start_sync;
  logic [1:0] trim_sync;
  logic       start_last;
  logic       trim_mode;
  logic       busy;
  logic [6:0] count;
  logic [4:0] result;
  logic [4:0] trial_bit;
  logic       all_high;
  logic       all_low;
  logic [4:0] kept;

  // comparator answer, two-stage synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cmp_sync <= 2'b00;
    else        cmp_sync <= {cmp_sync[0], cmp};

  // tester pins, two-stage synchronisers
  // They reset high like start_last, so that a start held through reset is no edge and the
  // code shows MID_CODE during reset in trim mode.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start_sync <= 2'b11;
      trim_sync  <= 2'b11;
    end else begin
      start_sync <= {start_sync[0], start};
      trim_sync  <= {trim_sync[0], trim};
    end

  assign kept = cmp_sync[1] ? (result & ~trial_bit) : result;

  // search
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      // a start held high through reset is no edge
      start_last <= 1'b1;
      busy       <= 1'b0;
      count      <= '0;
      result     <= MID_CODE;
      trial_bit  <= MID_CODE;
      all_high   <= 1'b1;
      all_low    <= 1'b1;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else begin
      start_last <= start_sync[1];

      if (trim_sync[1] && start_sync[1] && !start_last && !busy) begin
        busy      <= 1'b1;
        count     <= 7'(FIRST_CLOCKS - 1);
        result    <= MID_CODE;
        trial_bit <= MID_CODE;
        all_high  <= 1'b1;
        all_low   <= 1'b1;
        done      <= 1'b0;
        fail      <= 1'b0;
      end else if (busy) begin
        if (count != 0) begin
          count <= count - 7'd1;
        end else begin
          all_high <= all_high & cmp_sync[1];
          all_low  <= all_low & ~cmp_sync[1];
          if (trial_bit[0]) begin
            busy   <= 1'b0;
            done   <= 1'b1;
            result <= kept;
            fail   <= (all_high & cmp_sync[1]) | (all_low & ~cmp_sync[1]);
          end else begin
            result    <= kept | (trial_bit >> 1);
            trial_bit <= trial_bit >> 1;
            count     <= 7'(TRIAL_CLOCKS - 1);
          end
        end
      end
    end

  // The raw pin can only force fuse mode. Leaving trim mode then takes effect at once and
  // needs no clock, because CLK runs during trim only, while entering it waits for the
  // synchroniser.
  assign trim_mode = trim && trim_sync[1];

  assign code   = trim_mode ? result : fuse;
  // the comparator stays off in mission mode
  assign cmp_en = busy && trim_mode;

endmodule
