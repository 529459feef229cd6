`timescale 1ns / 1ps

module whetgear_dsm #(
  parameter logic [11:0] FINE_RESET = 12'd2048
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [19:0] code,
  output logic [11:0] fine
);

  logic [7:0] residue;
  logic [8:0] sum;

  assign sum = {1'b0, residue} + {1'b0, code[7:0]};

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      residue <= 8'd0;
      fine    <= FINE_RESET;
    end else begin
      residue <= sum[7:0];
      // the carry is dropped at full scale, which leaves the mean short by the fraction
      if (code[19:8] == 12'hfff)
        fine <= 12'hfff;
      else
        fine <= code[19:8] + {11'd0, sum[8]};
    end
  end

endmodule
