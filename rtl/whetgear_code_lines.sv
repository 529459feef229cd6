`timescale 1ns / 1ps

module whetgear_code_lines (
  input  logic [5:0]  band,
  input  logic [11:0] fine,
  output logic [30:0] seg,
  output logic [6:0]  bitn,
  output logic [3:0]  ba,
  output logic [3:0]  bb,
  output logic [3:0]  bc,
  output logic [3:0]  bd,
  output logic [2:0]  bt
);

  // segment k on while fine[11:7] <= k
  always_comb
    for (int k = 0; k < 31; k++)
      seg[k] = fine[11:7] <= 5'(k);

  assign bitn = ~fine[6:0];

  // band[5:4] picks the tail DAC groups that count band[3:0]
  assign bt = {band[5] & band[4], band[5], band[5] | band[4]};
  assign ba = band[3:0];
  assign bb = band[3:0] & {4{bt[0]}};
  assign bc = band[3:0] & {4{bt[1]}};
  assign bd = band[3:0] & {4{bt[2]}};

endmodule
