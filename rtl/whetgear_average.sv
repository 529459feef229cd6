`timescale 1ns / 1ps

// the store takes this running mean of the integrator rather than the
// integrator itself, whose noise in tracking would be carried to every other
// ratio; the weight of a new value halves as the count of tracking cycles
// doubles, down to 2^-SHIFT
module whetgear_average #(
  parameter logic [11:0] FINE_RESET = 12'd2048,
  parameter int          SHIFT      = 8
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        tracking,
  input  logic [19:0] integ,
  output logic [19:0] average
);

  localparam int WEIGHT_BITS = $clog2(SHIFT + 1);

  logic [SHIFT:0]         count;
  logic [SHIFT+1:0]       seen;
  logic [WEIGHT_BITS-1:0] weight;
  logic signed [20:0]     difference;

  assign seen       = {1'b0, count} + 1'b1;
  assign difference = $signed({1'b0, integ}) - $signed({1'b0, average});

  always_comb begin
    weight = '0;
    for (int k = 1; k <= SHIFT; k++)
      if (seen >= (SHIFT + 2)'(1 << k))
        weight = WEIGHT_BITS'(k);
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      average <= {FINE_RESET, 8'd0};
      count   <= '0;
    end else if (!tracking) begin
      average <= integ;
      count   <= '0;
    end else begin
      average <= 20'($signed({1'b0, average}) + (difference >>> weight));
      if (!count[SHIFT])
        count <= count + 1'b1;
    end
  end

endmodule
