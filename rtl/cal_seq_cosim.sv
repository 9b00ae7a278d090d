// Calibration sequencer for d_cosim

`timescale 1ns / 1ps

module cal_seq_cosim (
  // d_cosim maps each vector MSB first onto its node list, so the instance
  // reads adut [rst_n decision clk] [done cal_int cal round trim_sign mag4 .. mag0]
  input  wire [2:0] in,
  output wire [9:0] out
);

  cal_seq sequencer (
    .clk       (in[0]),
    .rst_n     (in[2]),
    .decision  (in[1]),
    .trim_sign (out[5]),
    .trim_mag  (out[4:0]),
    .round     (out[6]),
    .cal       (out[7]),
    .cal_int   (out[8]),
    .done      (out[9])
  );

endmodule
