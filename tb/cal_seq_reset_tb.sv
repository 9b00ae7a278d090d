// Calibration sequencer reset test

`timescale 1ns / 1ps

module cal_seq_reset_tb;

  localparam real PERIOD = 10000.0;
  localparam real STROBE = 9900.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       decision = 1'bx;
  logic       trim_sign;
  logic [4:0] trim_mag;
  logic       round;
  logic       cal;
  logic       cal_int;
  logic       done;

  cal_seq dut (.*);

  int   unknown_outputs = 0;
  int   checks = 0;
  int   seed = 7;
  logic watching = 1'b0;
  logic comparator_ready = 1'b0;
  logic after_reset_cycle = 1'b0;

  always #(PERIOD / 2) clk = ~clk;

  function automatic logic [9:0] outputs();
    return {done, cal_int, cal, round, trim_sign, trim_mag};
  endfunction

  // Copy the outputs first, because Icarus misjudges $isunknown of a function call in a condition
  task automatic look(input string where);
    logic [9:0] value;
    value = outputs();
    checks++;
    if ($isunknown(value)) begin
      unknown_outputs++;
      $display("UNKNOWN at %t, %s: done %b, cal_int %b, cal %b, round %b, sign %b, mag %b",
               $realtime, where, done, cal_int, cal, round, trim_sign, trim_mag);
    end
  endtask

  // Watch from the first edge after reset assertion
  always @(negedge rst_n) begin
    @(posedge clk);
    watching = 1'b1;
  end

  always @(posedge clk) begin
    #1;
    if (watching) look("after rising edge");
  end

  always @(negedge clk) begin
    #1;
    if (watching) look("after falling edge");
  end

  always @(trim_sign, trim_mag, round, cal, cal_int, done) begin
    #0.01;
    if (watching) look("on change");
  end

  // Leave the decision unknown until the comparator first strobes an integrate cycle
  always @(posedge clk) begin
    after_reset_cycle = cal === 1'b1 && cal_int === 1'b0;
    #(STROBE);
    if (after_reset_cycle && cal === 1'b1 && cal_int === 1'b1) comparator_ready = 1'b1;
    if (comparator_ready) decision = $random(seed) & 1;
  end

  initial begin
    $timeformat(-6, 3, " us", 0);

    $display("cal_seq reset test: power up with rst_n unknown");
    #(2.3 * PERIOD);
    rst_n = 1'b0;
    #(3.6 * PERIOD);
    rst_n = 1'b1;
    wait (done === 1'b1);
    $display("cal_seq reset test: done at %t", $realtime);
    #(5 * PERIOD);

    $display("cal_seq reset test: reset inside a calibration, decision unknown again");
    rst_n = 1'b0;
    decision = 1'bx;
    comparator_ready = 1'b0;
    #(2.5 * PERIOD);
    rst_n = 1'b1;
    #(7.2 * PERIOD);
    rst_n = 1'b0;
    decision = 1'bx;
    comparator_ready = 1'b0;
    #(2.1 * PERIOD);
    rst_n = 1'b1;
    wait (done === 1'b1);
    $display("cal_seq reset test: done at %t", $realtime);
    #(5 * PERIOD);

    $display("cal_seq reset test: %0d samples of the outputs", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // Stop a hung run without a figure
  initial begin
    #(200 * PERIOD);
    $fatal(1, "cal_seq reset test timed out");
  end

endmodule
