`timescale 1ns / 1ps

// band and integrator of every ratio that has locked. An update of one entry
// moves the integrators of the others by the drift seen since that entry was
// last written, provided the band has not moved in between.
module whetgear_store (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        update,
  input  logic [2:0]  update_ratio,
  input  logic [5:0]  update_band,
  input  logic [19:0] update_integ,
  input  logic [2:0]  read_ratio,
  output logic        read_valid,
  output logic [5:0]  read_band,
  output logic [19:0] read_integ
);

  logic [7:0]  valid;
  logic [5:0]  band  [8];
  logic [19:0] integ [8];

  logic               follow;
  logic signed [21:0] drift;

  assign read_valid = valid[read_ratio];
  assign read_band  = band[read_ratio];
  assign read_integ = integ[read_ratio];

  assign follow = valid[update_ratio] && band[update_ratio] == update_band;
  assign drift  = $signed({2'b00, update_integ}) - $signed({2'b00, integ[update_ratio]});

  function automatic logic [19:0] moved(input logic [19:0] value, input logic signed [21:0] amount);
    logic signed [22:0] sum;
    sum = $signed({3'b000, value}) + $signed({amount[21], amount});
    if (sum < 0)
      return 20'd0;
    else if (sum > 23'sd1048575)
      return 20'hfffff;
    else
      return sum[19:0];
  endfunction

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      valid <= '0;
      for (int i = 0; i < 8; i++) begin
        band[i]  <= '0;
        integ[i] <= '0;
      end
    end else if (clear) begin
      valid <= '0;
    end else if (update) begin
      for (int i = 0; i < 8; i++) begin
        if (3'(i) == update_ratio) begin
          valid[i] <= 1'b1;
          band[i]  <= update_band;
          integ[i] <= update_integ;
        end else if (follow && valid[i]) begin
          integ[i] <= moved(integ[i], drift);
        end
      end
    end
  end

endmodule
