// Pulse sequencer that drives the pulser's en, trig and pol pins from a 200 MHz clock.
`timescale 1ns/1ps

module pulse_seq #(
  parameter int WARMUP = 100              // cycles from en rising to the first trig rising, 3 or more
) (
  input  logic       clk,
  input  logic       rst_n,               // asynchronous assert, release synchronous to clk
  input  logic       start,
  input  logic [7:0] rate,                // clock cycles a pulse, 4 to 200
  input  logic       test_mode,           // pol from the PRBS-7 instead of the handshake
  input  logic       data_valid,
  input  logic       data_bit,
  output logic       data_ready,
  output logic       en,
  output logic       trig,
  output logic       pol
);

  localparam logic [7:0] RATE_MIN  = 8'd4;
  localparam logic [7:0] RATE_MAX  = 8'd200;
  localparam logic [6:0] PRBS_SEED = 7'h7F;
  localparam int         LONGEST   = WARMUP > 200 ? WARMUP : 200;
  localparam int         WIDTH     = $clog2(LONGEST + 1);

  logic [7:0]       period;                 // rate clamped to its range
  logic [WIDTH-1:0] left;                   // edges until the next trig rising edge
  logic [7:0]       fall_left;              // value of left at the trig falling edge
  logic [6:0]       prbs;
  logic             prbs_bit;
  logic             armed;                  // a bit was taken for the coming pulse
  logic             rise_edge, setup_edge, ready_edge, fall_edge;

  // RATE CLAMP
  always_comb begin
    if (rate < RATE_MIN)
      period = RATE_MIN;
    else if (rate > RATE_MAX)
      period = RATE_MAX;
    else
      period = rate;
  end

  // EDGES OF A PERIOD
  always_comb begin
    rise_edge  = en && left == WIDTH'(1);
    setup_edge = en && left == WIDTH'(2);
    ready_edge = en && left == WIDTH'(3);
    fall_edge  = en && left == WIDTH'(fall_left);
  end

  // PRBS-7, x^7 + x^6 + 1
  assign prbs_bit = prbs[6] ^ prbs[5];

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en         <= 1'b0;
      trig       <= 1'b0;
      pol        <= 1'b0;
      data_ready <= 1'b0;
      left       <= '0;
      fall_left  <= '0;
      prbs       <= PRBS_SEED;
      armed      <= 1'b0;
    end else if (!start) begin
      en         <= 1'b0;
      trig       <= 1'b0;
      pol        <= 1'b0;
      data_ready <= 1'b0;
      left       <= '0;
      fall_left  <= '0;
      prbs       <= PRBS_SEED;
      armed      <= 1'b0;
    end else if (!en) begin
      en   <= 1'b1;
      left <= WIDTH'(WARMUP);
    end else begin
      data_ready <= ready_edge && !test_mode;

      if (rise_edge) begin
        left      <= WIDTH'(period);
        fall_left <= period - (period >> 1) + 8'd1;
        trig      <= armed;
      end else begin
        left <= left - 1'b1;
        if (fall_edge)
          trig <= 1'b0;
      end

      // The mode was fixed when data_ready was set, one edge earlier.
      if (setup_edge) begin
        if (!data_ready) begin
          pol   <= prbs_bit;
          prbs  <= {prbs[5:0], prbs_bit};
          armed <= 1'b1;
        end else if (data_valid) begin
          pol   <= data_bit;
          armed <= 1'b1;
        end else begin
          armed <= 1'b0;
        end
      end
    end
  end

endmodule
