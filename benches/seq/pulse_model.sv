`timescale 1ns/1ps

module pulse_model #(
  parameter int WARMUP = 100
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [7:0] rate,
  input  logic       test_mode,
  input  logic       data_valid,
  input  logic       data_bit,
  output bit         data_ready,
  output bit         en,
  output bit         trig,
  output bit         pol,
  output bit   [6:0] prbs                   // last seven PRBS bits, oldest at bit 6
);

  localparam int DEPTH = 1 << 14;

  longint cycle = 0;
  longint rise_at, fall_at;                 // cycles of the coming trig edges
  bit     armed;
  bit     history [DEPTH];
  int     count;                            // PRBS bits so far, seed included

  // coverage
  int     underruns = 0;
  int     taken = 0;
  int     generated = 0;
  int     clamped_low = 0;
  int     clamped_high = 0;
  int     starts = 0;
  int     stops = 0;
  int     resets = 0;

  function automatic int period_of(input logic [7:0] value);
    if (value < 4)
      return 4;
    if (value > 200)
      return 200;
    return value;
  endfunction

  // PRBS-7 recurrence b(n) = b(n-6) xor b(n-7)
  function automatic bit next_bit();
    bit b;
    b = history[(count - 6) % DEPTH] ^ history[(count - 7) % DEPTH];
    history[count % DEPTH] = b;
    count++;
    return b;
  endfunction

  function automatic bit [6:0] last_seven();
    bit [6:0] bits;
    for (int k = 0; k < 7; k++)
      bits[k] = history[(count - 1 - k) % DEPTH];
    return bits;
  endfunction

  task automatic clear();
    en = 0;
    trig = 0;
    pol = 0;
    data_ready = 0;
    armed = 0;
    rise_at = -1;
    fall_at = -1;
    for (int k = 0; k < 7; k++)
      history[k] = 1;
    count = 7;
    prbs = last_seven();
  endtask

  // ASYNCHRONOUS RESET
  always @(negedge rst_n) begin
    resets += en;
    clear();
  end

  // ONE CLOCK EDGE
  // Events are kept as absolute cycle numbers, not as the counters of the RTL.
  always @(posedge clk) begin
    bit ready_before;
    cycle++;
    ready_before = data_ready;

    if (!rst_n || start !== 1'b1) begin
      stops += en;
      clear();
    end else if (!en) begin
      starts++;
      en = 1;
      rise_at = cycle + WARMUP;
    end else begin
      if (cycle == rise_at) begin
        clamped_low += rate < 4;
        clamped_high += rate > 200;
        trig = armed;
        fall_at = cycle + period_of(rate) / 2;
        rise_at = cycle + period_of(rate);
      end else if (cycle == fall_at) begin
        trig = 0;
      end

      if (cycle == rise_at - 1) begin
        if (!ready_before) begin
          pol = next_bit();
          armed = 1;
          generated++;
        end else if (data_valid) begin
          pol = data_bit;
          armed = 1;
          taken++;
        end else begin
          armed = 0;
          underruns++;
        end
      end

      data_ready = cycle == rise_at - 2 && !test_mode;
      prbs = last_seven();
    end
  end

endmodule
