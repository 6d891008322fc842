// Reset test for elvore_cal: every output known after reset and after each later clock edge

`timescale 1ns / 1ps

module ctrl_reset;

  localparam real HalfPeriod = 50.0;
  localparam real ClockToQ = 2.0;
  localparam int Amplifiers = 8;
  localparam int Outputs = 42;
  localparam int ResetCycles = 3;
  localparam int RunCycles = 30;
  localparam time Watchdog = 100_000;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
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

  // Amplifier model with fixed offsets in LSB
  real offset[Amplifiers] = '{3.4, -3.4, 0.3, -0.3, 12.6, -12.6, 7.0, -7.0};

  function automatic logic decide(input real offset_lsb, input logic [4:0] code);
    real magnitude;
    if ((^code) === 1'bx) return 1'bx;
    magnitude = code[3:0];
    return (offset_lsb - (code[4] ? magnitude : -magnitude)) > 0.0;
  endfunction

  // Q stays unknown until a CAL cycle fires it, as the output latch does at power-up
  logic [7:0] decision;

  always @(posedge clk) begin
    if (cal === 1'b1) begin
      for (int b = 0; b < Amplifiers; b++) decision[b] = decide(offset[b], trim[5*b+:5]);
      q <= #(ClockToQ) decision;
    end
  end

  // Unknown output bits
  int unknown_outputs = 0;
  int checks = 0;
  int start_unknown = 0;

  function automatic int count_unknown();
    logic [Outputs-1:0] outputs;
    int count;
    outputs = {cal, ready, trim};
    count = 0;
    for (int i = 0; i < Outputs; i++) if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
    return count;
  endfunction

  task automatic check(input string when);
    int count;
    count = count_unknown();
    checks++;
    unknown_outputs += count;
    if (count > 0)
      $display("ctrl_reset: %0d unknown outputs %s at %0t (CAL %b READY %b TRIM %h)",
               count, when, $time, cal, ready, trim);
  endtask

  // Checked a nanosecond after each edge, once the outputs have settled
  task automatic check_cycles(input int cycles, input string when);
    repeat (cycles) begin
      @(posedge clk);
      #1 check({"after a rise ", when});
      @(negedge clk);
      #1 check({"after a fall ", when});
    end
  endtask

  initial begin
    // Unknown start: RST_N unknown, then high, with the clock running
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    start_unknown = count_unknown();
    $display("ctrl_reset: %0d unknown outputs before reset (not counted)", start_unknown);

    // Asserted in the high phase, released in the low phase
    @(posedge clk);
    #(HalfPeriod / 2) rst_n = 1'b0;
    #1 check("just after RST_N fell");
    check_cycles(ResetCycles, "with RST_N low");
    @(negedge clk);
    #(HalfPeriod / 2) rst_n = 1'b1;
    check_cycles(RunCycles, "after release");
    if (ready !== 1'b1) $display("ctrl_reset: READY did not rise after the first release");

    // Asserted in the low phase mid-calibration, released in the high phase
    repeat (4) @(negedge clk);
    #(HalfPeriod / 2) rst_n = 1'b0;
    #1 check("just after RST_N fell mid-calibration");
    check_cycles(ResetCycles, "with RST_N low");
    @(posedge clk);
    #(HalfPeriod / 2) rst_n = 1'b1;
    check_cycles(RunCycles, "after the second release");
    if (ready !== 1'b1) $display("ctrl_reset: READY did not rise after the second release");

    if (start_unknown == 0)
      $display("ctrl_reset: note that the outputs were already known before reset");
    if (checks != 2 * (1 + 2 * (ResetCycles + RunCycles)))
      $fatal(1, "ctrl_reset: %0d checks made, the sequence did not complete", checks);
    $display("ctrl_reset: %0d checks of %0d outputs", checks, Outputs);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("ctrl_reset: done");
    $finish;
  end

  initial begin
    #(Watchdog);
    $fatal(1, "ctrl_reset: watchdog at %0t", $time);
  end

endmodule
