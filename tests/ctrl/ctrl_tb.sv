// Self-checking testbench for elvore_cal around a model of the eight sense amplifiers

`timescale 1ns / 1ps

module ctrl_tb;

  localparam real HalfPeriod = 50.0;
  localparam real ClockToQ = 2.0;
  localparam int Amplifiers = 8;
  localparam int DecisionCycles = 5;
  localparam int ReleaseToCal = 3;
  localparam int ReadyLimit = 40;
  localparam int HoldCycles = 6;
  localparam int RandomSets = 8;
  localparam time Watchdog = 1_000_000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  q = 8'bx;
  logic        cal;
  logic        ready;
  logic [39:0] trim;

  elvore_cal dut (
      .clk,
      .rst_n,
      .q,
      .cal,
      .trim,
      .ready
  );

  always #(HalfPeriod) clk = ~clk;

  int failures = 0;
  int runs = 0;
  int decisions = 0;

  task automatic fail(input string message);
    failures++;
    $display("ctrl_tb: FAIL at %0t: %s", $time, message);
  endtask

  // Amplifier model
  real offset[Amplifiers];

  function automatic real correction(input logic [4:0] code);
    real magnitude;
    magnitude = code[3:0];
    return code[4] ? magnitude : -magnitude;
  endfunction

  function automatic logic decide(input real offset_lsb, input logic [4:0] code);
    if ((^code) === 1'bx) return 1'bx;
    return (offset_lsb - correction(code)) > 0.0;
  endfunction

  // The model fires on every rise that latches CAL high, with the code present at that rise.
  // Q moves ClockToQ later and holds until the next firing, as the output latch does.
  int         rises = 0;
  int         fired_rise = -1;
  int         cal_rises = 0;
  int         skip_fire = 0;
  bit         show_codes = 0;
  logic [7:0] decision;

  always @(posedge clk) begin
    rises++;
    if (cal === 1'b1) begin
      cal_rises++;
      if (cal_rises != skip_fire) begin
        for (int b = 0; b < Amplifiers; b++) decision[b] = decide(offset[b], trim[5*b+:5]);
        q <= #(ClockToQ) decision;
        fired_rise = rises;
      end
    end
  end

  // Only a decision, a fall with CAL high, has to read a fresh Q
  always @(negedge clk) begin
    if (rst_n === 1'b1 && cal === 1'b1) begin
      decisions++;
      if (fired_rise != rises) fail("a decision reads a Q that no CAL cycle fired (R12)");
    end
  end

  // Edge bookkeeping for one run
  time last_fall = 0;
  int  falls_since_release = 0;
  int  cal_start_fall = -1;
  int  cal_pulses = 0;
  int  run_cal_rises = 0;

  always @(negedge clk) begin
    last_fall = $time;
    falls_since_release++;
  end

  always @(posedge rst_n) falls_since_release = 0;

  always @(posedge cal) begin
    cal_pulses++;
    cal_start_fall = falls_since_release;
  end

  always @(posedge clk) if (cal === 1'b1) run_cal_rises++;

  // CAL and TRIM move only on the falling edge, or at once on reset
  always @(trim or cal) begin
    if (rst_n === 1'b1) begin
      if (clk === 1'b1) fail("TRIM or CAL changed while CLK was high (R5)");
      else if ($time != last_fall) fail("TRIM or CAL changed away from a falling edge");
    end
  end

  always @(negedge ready) if (rst_n === 1'b1) fail("READY fell without a reset");

  // Reference code: the largest magnitude that does not over-correct
  function automatic logic [4:0] best_code(input real offset_lsb);
    logic       sign;
    logic [4:0] best;
    logic [4:0] code;
    sign = decide(offset_lsb, 5'b00000);
    best = {sign, 4'd0};
    for (int magnitude = 1; magnitude < 16; magnitude++) begin
      code = {sign, magnitude[3:0]};
      if (decide(offset_lsb, code) == sign) best = code;
    end
    return best;
  endfunction

  // The residual lies within one LSB, on the side of the decision at zero
  function automatic bit residual_in_step(input real offset_lsb, input logic [4:0] code);
    real residual;
    if ((^code) === 1'bx) return 0;
    if (code[3:0] == 4'd15) return 1;
    residual = offset_lsb - correction(code);
    return code[4] ? (residual > 0.0 && residual <= 1.0) : (residual > -1.0 && residual <= 0.0);
  endfunction

  task automatic check_cleared(input string when);
    if (cal !== 1'b0 || ready !== 1'b0 || trim !== 40'd0)
      fail($sformatf("%s: CAL %b READY %b TRIM %h, expected all cleared", when, cal, ready, trim));
  endtask

  task automatic check_codes(input string name);
    logic [4:0] code;
    logic [4:0] expected;
    for (int b = 0; b < Amplifiers; b++) begin
      code = trim[5*b+:5];
      expected = best_code(offset[b]);
      if (show_codes)
        $display("ctrl_tb: %s amplifier %0d offset %0.2f LSB code %b", name, b, offset[b], code);
      if (code !== expected || !residual_in_step(offset[b], code))
        fail($sformatf("%s amplifier %0d offset %0.2f LSB: code %b, best %b",
                       name, b, offset[b], code, expected));
    end
  endtask

  // Phase of an asynchronous edge: a quarter period into the high or low phase
  task automatic wait_phase(input bit high);
    if (high) @(posedge clk);
    else @(negedge clk);
    #(HalfPeriod / 2);
  endtask

  task automatic assert_reset(input string name, input bit high);
    wait_phase(high);
    rst_n = 1'b0;
    #1;
    check_cleared($sformatf("%s, just after RST_N fell", name));
  endtask

  // One calibration: reset, optional interruption, release, READY, codes and hold
  task automatic calibrate(input string name, input bit release_high, input int interrupt_fall,
                           input bit interrupt_high);
    logic [39:0] final_trim;
    int          falls;

    runs++;
    assert_reset(name, !release_high);
    repeat (2) @(negedge clk);
    #1 check_cleared($sformatf("%s, RST_N held low", name));

    if (interrupt_fall > 0) begin
      wait_phase(release_high);
      rst_n = 1'b1;
      repeat (interrupt_fall) @(negedge clk);
      assert_reset($sformatf("%s interrupted after %0d falls", name, interrupt_fall), interrupt_high);
      @(negedge clk);
      #1 check_cleared($sformatf("%s, interrupted, RST_N held low", name));
    end

    cal_pulses = 0;
    cal_start_fall = -1;
    run_cal_rises = 0;
    wait_phase(release_high);
    rst_n = 1'b1;

    falls = 0;
    while (ready !== 1'b1 && falls < ReadyLimit) begin
      @(negedge clk);
      falls++;
    end
    #1;
    if (ready !== 1'b1) begin
      fail($sformatf("%s: READY did not rise within %0d falling edges", name, ReadyLimit));
      return;
    end

    if (cal !== 1'b0) fail($sformatf("%s: CAL still high with READY", name));
    if (cal_pulses != 1) fail($sformatf("%s: %0d CAL pulses, expected 1", name, cal_pulses));
    if (run_cal_rises != DecisionCycles)
      fail($sformatf("%s: CAL high for %0d rises, expected %0d", name, run_cal_rises, DecisionCycles));
    if (cal_start_fall != ReleaseToCal)
      fail($sformatf("%s: CAL rose at falling edge %0d after release, expected %0d (R14)",
                     name, cal_start_fall, ReleaseToCal));
    check_codes(name);

    final_trim = trim;
    repeat (HoldCycles) @(negedge clk);
    #1;
    if (ready !== 1'b1 || cal !== 1'b0 || trim !== final_trim)
      fail($sformatf("%s: READY %b CAL %b TRIM %h after holding, expected 1 0 %h",
                     name, ready, cal, trim, final_trim));
  endtask

  // Offset sets
  localparam int Edges = 0, Fractional = 1, Limits = 2, Ramp = 3, FixedSets = 4;

  real sets[FixedSets*Amplifiers] = '{
      1.0, -1.0, 5.0, -5.0, 15.0, -15.0, 0.3, -0.3,
      0.7, -0.7, 0.3, -0.3, 0.0, 2.5, -2.5, 14.6,
      15.5, -15.5, 18.5, -18.5, 8.0, -8.0, 7.6, -7.4,
      -15.2, -11.1, -6.4, -2.2, 2.2, 6.4, 11.1, 15.2
  };

  task automatic load(input int set, input bit reversed);
    for (int b = 0; b < Amplifiers; b++)
      offset[b] = sets[set*Amplifiers+(reversed ? Amplifiers-1-b : b)];
  endtask

  task automatic load_random(input int seed);
    int state;
    state = seed;
    for (int b = 0; b < Amplifiers; b++) offset[b] = ($random(state) % 1600) / 100.0;
  endtask

  initial begin
    if (!$value$plusargs("skip_fire=%d", skip_fire)) skip_fire = 0;
    show_codes = $test$plusargs("show_codes");

    load(Edges, 0);
    calibrate("edges", 0, 0, 0);
    load(Edges, 1);
    calibrate("edges reversed", 1, 0, 0);
    load(Fractional, 0);
    calibrate("fractional", 0, 6, 1);
    load(Fractional, 1);
    calibrate("fractional reversed", 1, 8, 0);
    load(Limits, 0);
    calibrate("limits", 0, 1, 0);
    load(Limits, 1);
    calibrate("limits reversed", 1, 4, 1);
    load(Ramp, 0);
    calibrate("ramp", 0, 0, 0);
    load(Ramp, 1);
    calibrate("ramp reversed", 1, 0, 0);

    for (int seed = 1; seed <= RandomSets; seed++) begin
      load_random(seed);
      calibrate($sformatf("seed %0d", seed), seed[0], 0, 0);
    end

    $display("ctrl_tb: %0d runs, %0d decisions", runs, decisions);
    $display("failures = %0d", failures);
    $display("ctrl_tb: done");
    $finish;
  end

  initial begin
    #(Watchdog);
    $fatal(1, "ctrl_tb: watchdog at %0t", $time);
  end

endmodule
