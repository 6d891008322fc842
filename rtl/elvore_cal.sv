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

  // Search state
  typedef enum logic [2:0] {
    Idle,
    Sign,
    Magnitude,
    Done
  } state_t;

  state_t      state;
  logic [1:0]  bit_index;
  logic [7:0]  sign;
  logic [3:0]  magnitude [8];

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= Idle;
      bit_index <= 2'd3;
      sign      <= '0;
      for (int b = 0; b < 8; b++) magnitude[b] <= '0;
    end else begin
      case (state)
        Idle: if (rst_sync[1]) state <= Sign;

        // The cycle just fired ran at code zero: its decision is the sign
        Sign: begin
          sign <= q;
          for (int b = 0; b < 8; b++) magnitude[b] <= 4'b1000;
          bit_index <= 2'd3;
          state     <= Magnitude;
        end

        // Keep a bit while the amplifier still decides as it did at code zero
        Magnitude: begin
          for (int b = 0; b < 8; b++) begin
            if (q[b] != sign[b]) magnitude[b][bit_index] <= 1'b0;
            if (bit_index != 2'd0) magnitude[b][bit_index - 2'd1] <= 1'b1;
          end
          if (bit_index == 2'd0) state <= Done;
          else bit_index <= bit_index - 2'd1;
        end

        Done: ;

        default: state <= Idle;
      endcase
    end
  end

  // Outputs
  assign cal   = (state == Sign) || (state == Magnitude);
  assign ready = (state == Done);

  always_comb begin
    for (int b = 0; b < 8; b++) trim[5*b +: 5] = {sign[b], magnitude[b]};
  end

endmodule
