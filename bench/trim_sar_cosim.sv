// trim_sar for ngspice d_cosim: one input vector and one output vector, bit 0 first in the
// instance lists (d_cosim fills a vector from its leftmost index)
`timescale 1ns / 1ps

module trim_sar_cosim (
  input  logic [0:9] in_bits,
  output logic [0:7] out_bits
);

  trim_sar dut (
    .clk    (in_bits[0]),
    .rst_n  (in_bits[1]),
    .start  (in_bits[2]),
    .trim   (in_bits[3]),
    .cmp    (in_bits[4]),
    .fuse   ({in_bits[9], in_bits[8], in_bits[7], in_bits[6], in_bits[5]}),
    .code   ({out_bits[4], out_bits[3], out_bits[2], out_bits[1], out_bits[0]}),
    .cmp_en (out_bits[5]),
    .done   (out_bits[6]),
    .fail   (out_bits[7])
  );

endmodule
