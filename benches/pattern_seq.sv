// The pattern bench's sequencer: pulse_seq at 50 Mpulse/s with PRBS-7 polarity, for d_cosim.
`timescale 1ps/1ps

module pattern_seq (
  input  logic clk,
  input  logic rst_n,
  output logic en,
  output logic trig,
  output logic pol
);

  pulse_seq #(.WARMUP(100)) sequencer (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (1'b1),
    .rate       (8'd4),
    .test_mode  (1'b1),
    .data_valid (1'b0),
    .data_bit   (1'b0),
    .data_ready (),
    .en         (en),
    .trig       (trig),
    .pol        (pol)
  );

endmodule
