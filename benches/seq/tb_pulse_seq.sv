`timescale 1ns/1ps

module seq_check (
  input logic       clk,
  input bit         active,
  input logic [3:0] actual,                 // data_ready, en, trig, pol
  input logic [6:0] actual_prbs,
  input bit   [3:0] expected,
  input bit   [6:0] expected_prbs
);

  localparam int REPORTED = 20;

  int   failures = 0;
  logic pol_before = 0;

  function automatic int unknowns();
    int total = 0;
    for (int k = 0; k < 4; k++)
      total += $isunknown(actual[k]);
    for (int k = 0; k < 7; k++)
      total += $isunknown(actual_prbs[k]);
    return total;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= REPORTED)
      $display("%0t %m: %s (ready en trig pol = %b, model %b, prbs %h, model %h)",
               $time, what, actual, expected, actual_prbs, expected_prbs);
  endtask

  // EVERY CYCLE
  always @(negedge clk) begin
    if (active) begin
      if ($isunknown(actual) || $isunknown(actual_prbs))
        fail("unknown output");
      else if (actual !== expected || actual_prbs !== expected_prbs)
        fail("differs from the model");

      // pin-table checks, independent of the model
      if (actual[0] !== pol_before && actual[1] === 1'b1)
        fail("pol changed at or after the trig rising edge");
      if (actual[1] === 1'b1 && actual[2] !== 1'b1)
        fail("trig high with en low");
      if (actual_prbs === 7'h00)
        fail("PRBS register stuck at zero");
    end
    pol_before = actual[0];
  end

endmodule


module tb_pulse_seq;

  localparam int SHORT_WARMUP = 100;
  localparam int LONG_WARMUP  = 256;
  localparam int SEED         = 5417;

  // Inputs start unknown, so only the reset can define the registers.
  logic       clk = 0;
  logic       rst_n = 1;
  logic       start = 'x;
  logic [7:0] rate = 'x;
  logic       test_mode = 'x;
  logic       data_valid = 'x;
  logic       data_bit = 'x;

  logic [3:0] short_out, long_out;
  bit   [3:0] short_model, long_model;
  bit   [6:0] short_model_prbs, long_model_prbs;

  bit     active = 0;
  int     valid_percent = 100;
  bit     random_rate = 0;
  bit     random_mode = 0;
  int     random_stops = 0;                 // chance of a start drop a cycle, per 10,000
  integer seed = SEED;
  int     cycles = 0;
  int     pulses = 0;
  int     reset_unknowns = 0;

  // DEVICES AND MODELS
  pulse_seq #(.WARMUP(SHORT_WARMUP)) dut_short (
    .clk, .rst_n, .start, .rate, .test_mode, .data_valid, .data_bit,
    .data_ready(short_out[3]), .en(short_out[2]), .trig(short_out[1]), .pol(short_out[0])
  );

  pulse_seq #(.WARMUP(LONG_WARMUP)) dut_long (
    .clk, .rst_n, .start, .rate, .test_mode, .data_valid, .data_bit,
    .data_ready(long_out[3]), .en(long_out[2]), .trig(long_out[1]), .pol(long_out[0])
  );

  pulse_model #(.WARMUP(SHORT_WARMUP)) model_short (
    .clk, .rst_n, .start, .rate, .test_mode, .data_valid, .data_bit,
    .data_ready(short_model[3]), .en(short_model[2]), .trig(short_model[1]), .pol(short_model[0]),
    .prbs(short_model_prbs)
  );

  pulse_model #(.WARMUP(LONG_WARMUP)) model_long (
    .clk, .rst_n, .start, .rate, .test_mode, .data_valid, .data_bit,
    .data_ready(long_model[3]), .en(long_model[2]), .trig(long_model[1]), .pol(long_model[0]),
    .prbs(long_model_prbs)
  );

  seq_check check_short (
    .clk, .active, .actual(short_out), .actual_prbs(dut_short.prbs),
    .expected(short_model), .expected_prbs(short_model_prbs)
  );

  seq_check check_long (
    .clk, .active, .actual(long_out), .actual_prbs(dut_long.prbs),
    .expected(long_model), .expected_prbs(long_model_prbs)
  );

  // CLOCK AND COUNTS
  always #2.5 clk = ~clk;

  always @(negedge clk)
    if (active)
      cycles++;

  always @(posedge short_out[1])
    if (active)
      pulses++;

  // RANDOM INPUTS
  // Inputs change 1 ns after the rising edge, so both sides sample them alike.
  always @(posedge clk) begin
    #1;
    if (active) begin
      data_bit = $random(seed);
      data_valid = ($unsigned($random(seed)) % 100) < valid_percent;
      if (random_rate)
        rate = $random(seed);
      if (random_mode)
        test_mode = $random(seed);
      if (random_stops > 0 && start && ($unsigned($random(seed)) % 10000) < random_stops)
        start = 0;
      else if (random_stops > 0 && !start && ($unsigned($random(seed)) % 10) == 0)
        start = 1;
    end
  end

  // STEPS
  task automatic cycle_wait(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  function automatic int unknown_bits();
    return check_short.unknowns() + check_long.unknowns();
  endfunction

  // Reset is asserted 1 ns after an edge, and the outputs are read 0.5 ns
  // later, before any clock edge, so the asynchronous path is what is seen.
  task automatic reset_and_count(input int hold);
    rst_n = 0;
    #0.5;
    reset_unknowns += unknown_bits();
    active = 1;
    cycle_wait(hold);
    rst_n = 1;
    #0.5;
    reset_unknowns += unknown_bits();
    cycle_wait(1);
    reset_unknowns += unknown_bits();
  endtask

  // SCENARIOS
  initial begin
    $timeformat(-9, 1, " ns", 0);
    $display("seed %0d", SEED);

    // power-up with unknown registers, then reset with start high
    cycle_wait(2);
    start = 1;
    rate = 4;
    test_mode = 1;
    reset_and_count(3);

    // PRBS at rate 4, past one whole PRBS period on the long warm-up
    cycle_wait(LONG_WARMUP + 4 * 150);

    // rate 5
    rate = 5;
    cycle_wait(200);

    // handshake, then underruns
    test_mode = 0;
    cycle_wait(150);
    valid_percent = 60;
    cycle_wait(300);

    // rate 200 with one whole period of underrun
    rate = 200;
    valid_percent = 100;
    cycle_wait(600);
    valid_percent = 0;
    cycle_wait(200);
    valid_percent = 100;
    cycle_wait(400);

    // rates out of range
    rate = 0;
    cycle_wait(100);
    rate = 3;
    cycle_wait(100);
    rate = 255;
    cycle_wait(450);
    rate = 201;
    cycle_wait(450);

    // rate and mode changing every cycle
    valid_percent = 50;
    random_rate = 1;
    random_mode = 1;
    cycle_wait(3000);
    random_rate = 0;
    random_mode = 0;

    // start dropped while trig is high, then raised again
    rate = 40;
    test_mode = 1;
    @(posedge short_out[1]);
    cycle_wait(3);
    start = 0;
    cycle_wait(5);
    start = 1;
    cycle_wait(50);
    start = 0;
    cycle_wait(1);
    start = 1;
    cycle_wait(LONG_WARMUP + 400);

    // reset while trig is high, start held
    rate = 6;
    @(posedge short_out[1]);
    cycle_wait(1);
    reset_and_count(2);
    cycle_wait(LONG_WARMUP + 600);

    // everything at random, short rates and start drops
    valid_percent = 80;
    random_mode = 1;
    random_stops = 5;
    for (int block = 0; block < 40; block++) begin
      rate = 4 + block % 9;
      cycle_wait(400);
    end
    random_stops = 0;
    random_mode = 0;
    start = 1;
    cycle_wait(LONG_WARMUP + 200);

    // a scenario that no longer reaches its case counts as a failure
    $display("coverage: %0d PRBS bits, %0d bits taken, %0d underruns, %0d periods clamped low, %0d high, %0d starts, %0d stops, %0d resets while running",
             model_long.generated, model_long.taken, model_long.underruns, model_long.clamped_low,
             model_long.clamped_high, model_long.starts, model_long.stops, model_long.resets);
    if (model_long.generated < 127 || model_long.taken == 0 || model_long.underruns == 0
        || model_long.clamped_low == 0 || model_long.clamped_high == 0 || model_long.stops < 2
        || model_long.resets == 0) begin
      $display("coverage hole");
      check_long.failures++;
    end

    $display("SUMMARY cycles=%0d pulses=%0d failures=%0d reset_unknowns=%0d",
             cycles, pulses, check_short.failures + check_long.failures, reset_unknowns);
    $finish;
  end

endmodule
