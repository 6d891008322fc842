// Offset calibration controller for the eight Elvore sense amplifiers.
// After reset it holds CAL high so every amplifier fires on its own precharged inputs, and runs
// a sign-magnitude successive-approximation search on all eight trim codes at once: the sign
// from a decision at code zero, then the magnitude bits from the MSB. Q is read and CAL and TRIM
// change only on the falling clock edge, while precharge holds the amplifier inputs.

`timescale 1ns / 1ps

module elvore_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  q,
    output logic        cal,
    output logic [39:0] trim,
    output logic        ready
);

  // Reset: asserted at once, released through two flops
  logic [1:0] rst_sync;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end

  // Search sequence
  typedef enum logic [1:0] {
    Idle,
    Sign,
    Magnitude,
    Done
  } state_t;

  state_t     state;
  logic [3:0] trial;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= Idle;
      trial <= 4'b1000;
    end else begin
      case (state)
        Idle:      if (rst_sync[1]) state <= Sign;
        Sign:      state <= Magnitude;
        Magnitude: begin
          trial <= trial >> 1;
          if (trial[0]) state <= Done;
        end
        Done:      ;
      endcase
    end
  end

  assign cal   = (state == Sign) || (state == Magnitude);
  assign ready = (state == Done);

  // One code per amplifier
  for (genvar b = 0; b < 8; b++) begin : amplifier
    logic       sign;
    logic [3:0] magnitude;

    // The Sign cycle fired at code zero. Afterwards a bit is kept while the amplifier
    // still decides as it did at zero, and the next lower bit is tried.
    always_ff @(negedge clk or negedge rst_n) begin
      if (!rst_n) begin
        sign      <= 1'b0;
        magnitude <= 4'b0000;
      end else if (state == Sign) begin
        sign      <= q[b];
        magnitude <= 4'b1000;
      end else if (state == Magnitude) begin
        magnitude <= ((q[b] != sign) ? (magnitude & ~trial) : magnitude) | (trial >> 1);
      end
    end

    assign trim[5*b +: 5] = {sign, magnitude};
  end

endmodule
