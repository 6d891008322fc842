// ngspice's d_cosim link to Icarus garbles ports wider than 32 bits, so the simulated
// controller carries its trim codes on two 20-bit ports (amplifiers 7..4 and 3..0).

`timescale 1ns / 1ps

module elvore_cal_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  q,
    output logic        cal,
    output logic [19:0] trim_high,
    output logic [19:0] trim_low,
    output logic        ready
);

  logic [39:0] trim;

  elvore_cal controller (
      .clk,
      .rst_n,
      .q,
      .cal,
      .trim,
      .ready
  );

  assign trim_high = trim[39:20];
  assign trim_low  = trim[19:0];

endmodule
