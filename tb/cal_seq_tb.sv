// Calibration sequencer testbench

`timescale 1ns / 1ps

module cal_seq_tb;

  localparam real PERIOD = 10000.0;
  localparam real STROBE = 9900.0;
  localparam int  DONE_EDGE = 15;
  localparam int  HOLD_CYCLES = 20;
  localparam int  RANDOM_CASES = 300;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       decision = 1'b0;
  logic       trim_sign;
  logic [4:0] trim_mag;
  logic       round;
  logic       cal;
  logic       cal_int;
  logic       done;

  cal_seq dut (.*);

  // Stage model
  real offset_mv;
  real step_mv;
  real comparator_mv;
  logic       ideal_sign;
  logic [4:0] ideal_mag;

  // Bench state
  int   failures = 0;
  int   cases = 0;
  int   edges = 0;
  int   done_edge = 0;
  int   seed = 20240611;
  logic armed = 1'b0;
  logic frozen = 1'b0;
  logic previous_cal = 1'b1;
  logic previous_cal_int = 1'b1;
  logic [5:0] reset_cycle_code;
  logic [9:0] held_outputs;

  always #(PERIOD / 2) clk = ~clk;

  function automatic logic [9:0] outputs();
    return {done, cal_int, cal, round, trim_sign, trim_mag};
  endfunction

  // Decide as the comparator would at the end of an integrate cycle
  function automatic logic stage_decision(input logic sign, input logic [4:0] mag,
                                          input logic half);
    real shift;
    real vout;
    shift = (real'(mag) + (half ? 0.5 : 0.0)) * step_mv;
    vout = sign ? offset_mv - shift : offset_mv + shift;
    return vout > comparator_mv;
  endfunction

  // Find the ideal result by a linear search over every code
  task automatic ideal_result();
    ideal_sign = stage_decision(1'b0, 5'd0, 1'b0);
    ideal_mag = 5'd0;
    for (int code = 1; code < 32; code++)
      if (stage_decision(ideal_sign, code[4:0], 1'b0) == ideal_sign) ideal_mag = code[4:0];
  endtask

  function automatic real uniform(input real low, input real high);
    int unsigned draw;
    draw = $unsigned($random(seed)) % 1000001;
    return low + (high - low) * real'(draw) / 1000000.0;
  endfunction

  function automatic logic coin();
    return $random(seed) & 1;
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %t, edge %0d, offset %.3f mV: %s (sign %b, mag %b, round %b, cal %b, cal_int %b, done %b)",
             $time, edges, offset_mv, what, trim_sign, trim_mag, round, cal, cal_int, done);
  endtask

  task automatic expect_outputs(input logic [9:0] expected, input string what);
    if (outputs() !== expected)
      fail($sformatf("%s, expected %b_%b_%b_%b_%b_%b", what, expected[9], expected[8],
                     expected[7], expected[6], expected[5], expected[4:0]));
  endtask

  // Count edges since release and check each new cycle
  always @(posedge clk) begin
    previous_cal = cal;
    previous_cal_int = cal_int;
    if (rst_n) edges++;
    #1;
    if (armed) check_cycle();
  end

  // Check every output for the cycle that has just begun
  task automatic check_cycle();
    logic [4:0] above;
    logic [4:0] trial;
    int         bit_index;

    if (!rst_n || edges < 3) begin
      expect_outputs(10'b0110000000, "reset state");
    end else if (edges < 5) begin
      expect_outputs({1'b0, edges[0] == 1'b0, 1'b1, 1'b0, 1'b0, 5'b00000}, "sign cycle");
    end else if (edges < DONE_EDGE) begin
      bit_index = 4 - (edges - 5) / 2;
      trial = 5'b00001 << bit_index;
      above = (ideal_mag >> (bit_index + 1)) << (bit_index + 1);
      expect_outputs({1'b0, edges[0] == 1'b0, 1'b1, 1'b0, ideal_sign, above | trial},
                     $sformatf("trial of bit %0d", bit_index));
    end else begin
      expect_outputs({4'b1001, ideal_sign, ideal_mag}, "calibrated");
    end

    if (done && done_edge == 0) begin
      done_edge = edges;
      held_outputs = outputs();
      frozen = 1'b1;
    end

    if (cal && !cal_int) reset_cycle_code = {trim_sign, trim_mag};
  endtask

  // Flag any output change after done, and round without done
  always @(trim_sign, trim_mag, round, cal, cal_int, done)
    if (frozen && outputs() !== held_outputs) fail("output changed after done");

  always @(round, done) begin
    #0.01;
    if (armed && rst_n && round && !done) fail("round before done");
  end

  // Latch the comparator as phi2 falls, with a meaningful result only after a reset cycle
  always @(posedge clk) begin
    #(STROBE);
    if (rst_n && cal && cal_int && previous_cal && !previous_cal_int) begin
      if ({trim_sign, trim_mag} !== reset_cycle_code) fail("trial code moved inside its bit");
      if (round) fail("round on during a trial");
      decision = stage_decision(trim_sign, trim_mag, round);
    end else begin
      decision = coin();
    end
  end

  // Assert reset between edges and check it takes effect without a clock
  task automatic assert_reset();
    #(uniform(100.0, PERIOD - 100.0));
    frozen = 1'b0;
    rst_n = 1'b0;
    #1;
    armed = 1'b1;
    expect_outputs(10'b0110000000, "asynchronous reset");
    repeat (2) @(posedge clk);
  endtask

  task automatic release_reset(input real phase);
    @(posedge clk);
    #(phase);
    done_edge = 0;
    edges = 0;
    rst_n = 1'b1;
  endtask

  task automatic set_stage(input real offset, input real step, input real comparator);
    offset_mv = offset;
    step_mv = step;
    comparator_mv = comparator;
    ideal_result();
  endtask

  // Run one calibration from release to a held result
  task automatic calibrate(input real phase, input logic report);
    real residual;

    release_reset(phase);
    wait (done_edge != 0 || edges > DONE_EDGE + 2);
    if (done_edge != DONE_EDGE) fail($sformatf("done on edge %0d", done_edge));
    repeat (HOLD_CYCLES) @(posedge clk);

    residual = offset_mv + (trim_sign ? -1.0 : 1.0) * (real'(trim_mag) + 0.5) * step_mv;
    if (trim_mag != 5'd31 && (residual - comparator_mv > step_mv / 2 + 1e-9 ||
                              comparator_mv - residual > step_mv / 2 + 1e-9))
      fail($sformatf("residual %.3f mV beyond half a step", residual));
    if (trim_mag == 5'd31 && (offset_mv - comparator_mv < 30.0 * step_mv &&
                              comparator_mv - offset_mv < 30.0 * step_mv))
      fail("full scale inside the range");

    cases++;
    if (report)
      $display("case %0d: offset %.2f mV, step %.2f mV, comparator %.2f mV, release %.0f ns after an edge, code %s%0d, done on edge %0d, residual %.3f mV",
               cases, offset_mv, step_mv, comparator_mv, phase, trim_sign ? "-" : "+",
               trim_mag, done_edge, residual);
  endtask

  real fixed_offsets[] = '{0.0, 0.3, -0.4, 2.45, -3.2, 7.9, -10.6, 15.2, -24.3, 27.0,
                           -29.5, 31.0, -40.0, 50.0};
  real steps[] = '{0.77, 0.9, 1.1};
  real comparators[] = '{0.0, 0.15, -0.15};
  real phases[] = '{10.0, PERIOD / 2, PERIOD - 10.0};

  initial begin
    int index;

    $timeformat(-6, 3, " us", 0);
    $display("cal_seq bench: fixed offsets");
    index = 0;
    foreach (steps[s])
      foreach (fixed_offsets[o]) begin
        assert_reset();
        set_stage(fixed_offsets[o], steps[s], comparators[index % 3]);
        calibrate(phases[(index / 3) % 3], 1'b1);
        index++;
      end

    $display("cal_seq bench: every release phase on one offset");
    for (int p = 0; p < 3; p++) begin
      assert_reset();
      set_stage(-6.1, 0.9, 0.1);
      calibrate(phases[p], 1'b1);
    end

    $display("cal_seq bench: reset inside a calibration");
    for (int stop = 1; stop < DONE_EDGE + 1; stop++) begin
      assert_reset();
      set_stage(uniform(-30.0, 30.0), 0.9, 0.0);
      release_reset(phases[stop % 3]);
      wait (edges == stop);
      assert_reset();
      set_stage(uniform(-30.0, 30.0), 0.9, 0.05);
      calibrate(phases[(stop + 1) % 3], 1'b1);
    end

    $display("cal_seq bench: %0d random stages", RANDOM_CASES);
    for (int draw = 0; draw < RANDOM_CASES; draw++) begin
      assert_reset();
      set_stage(uniform(-40.0, 40.0), uniform(0.75, 1.15), uniform(-0.3, 0.3));
      calibrate(uniform(1.0, PERIOD - 1.0), 1'b0);
    end

    $display("cal_seq bench: %0d calibrations checked", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a hung run without a figure
  initial begin
    #1e10;
    $fatal(1, "cal_seq bench timed out");
  end

endmodule
