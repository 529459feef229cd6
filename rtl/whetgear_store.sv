`timescale 1ns / 1ps

// a drift of d codes seen at ratio N is carried to the entry of ratio M as
// d out[N] in[M] / 2^17 codes; the reset weights give d (M / N)^0.7, because
// the fine step in ppm falls with frequency but by less than M / N
module whetgear_store (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        weight_write,
  input  logic [15:0] weight_data,
  input  logic        update,
  input  logic        carry,
  input  logic [2:0]  update_ratio,
  input  logic [5:0]  update_band,
  input  logic [19:0] update_integ,
  input  logic [2:0]  read_ratio,
  output logic        read_valid,
  output logic [5:0]  read_band,
  output logic [19:0] read_integ,
  output logic [19:0] read_moved
);

  localparam int SCALE_BITS = 17;

  logic [7:0]         valid;
  logic [5:0]         band  [8];
  logic [19:0]        integ [8];
  logic [11:0]        out_weight [8];
  logic [11:0]        in_weight  [8];

  logic               follow;
  logic signed [21:0] drift;
  logic signed [33:0] per_divide;
  logic [19:0]        moved [8];

  // reset weights, 2048 / P^0.7 out and 64 P^0.7 in with P = ratio + 4
  function automatic logic [11:0] out_reset(input logic [2:0] code);
    case (code)
      3'd0:    return 12'd776;
      3'd1:    return 12'd664;
      3'd2:    return 12'd584;
      3'd3:    return 12'd525;
      3'd4:    return 12'd478;
      3'd5:    return 12'd440;
      3'd6:    return 12'd409;
      default: return 12'd382;
    endcase
  endfunction

  function automatic logic [11:0] in_reset(input logic [2:0] code);
    case (code)
      3'd0:    return 12'd169;
      3'd1:    return 12'd197;
      3'd2:    return 12'd224;
      3'd3:    return 12'd250;
      3'd4:    return 12'd274;
      3'd5:    return 12'd298;
      3'd6:    return 12'd321;
      default: return 12'd343;
    endcase
  endfunction

  function automatic logic [19:0] carried(input logic [19:0] value, input logic signed [33:0] amount,
                                          input logic [11:0] weight);
    logic signed [46:0] shift;
    logic signed [47:0] sum;
    shift = ($signed({{13{amount[33]}}, amount}) * $signed({35'd0, weight})) >>> SCALE_BITS;
    sum   = $signed({28'd0, value}) + $signed({shift[46], shift});
    if (sum < 0)
      return 20'd0;
    else if (sum > 48'sd1048575)
      return 20'hfffff;
    else
      return sum[19:0];
  endfunction

  assign follow     = carry && valid[update_ratio] && band[update_ratio] == update_band;
  assign drift      = $signed({2'b00, update_integ}) - $signed({2'b00, integ[update_ratio]});
  assign per_divide = $signed({{12{drift[21]}}, drift}) * $signed({22'd0, out_weight[update_ratio]});

  always_comb
    for (int i = 0; i < 8; i++)
      moved[i] = follow && valid[i] && 3'(i) != update_ratio
                 ? carried(integ[i], per_divide, in_weight[i]) : integ[i];

  // read_moved is the entry as the update in this cycle leaves it, for a
  // preload taken in the same cycle as the update of the ratio being left
  assign read_valid = valid[read_ratio];
  assign read_band  = band[read_ratio];
  assign read_integ = integ[read_ratio];
  assign read_moved = moved[read_ratio];

  // carry weights, written by ratio: bit 12 selects in over out
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 8; i++) begin
        out_weight[i] <= out_reset(3'(i));
        in_weight[i]  <= in_reset(3'(i));
      end
    end else if (weight_write) begin
      if (weight_data[12])
        in_weight[weight_data[15:13]] <= weight_data[11:0];
      else
        out_weight[weight_data[15:13]] <= weight_data[11:0];
    end
  end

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
        end else begin
          integ[i] <= moved[i];
        end
      end
    end
  end

endmodule
