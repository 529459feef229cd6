`timescale 1ns / 1ps

module whetgear_regs #(
  parameter logic [5:0] BAND_RESET = 6'd32
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic        en,
  output logic        run,
  output logic [2:0]  ratio,
  output logic [5:0]  band,
  output logic [1:0]  gain_shift,
  output logic        start,
  output logic        resume,
  output logic        load_fine
);

  localparam logic [3:0] ADDR_CTRL  = 4'd0;
  localparam logic [3:0] ADDR_RATIO = 4'd1;
  localparam logic [3:0] ADDR_BAND  = 4'd2;
  localparam logic [3:0] ADDR_FINE  = 4'd3;
  localparam logic [3:0] ADDR_GAIN  = 4'd4;

  logic unused;
  assign unused = ^reg_wdata[15:6];

  // run with resume set skips the relock gear and starts in tracking, for a
  // loop whose codes and phase are already right

  // the fine code is held by the filter's integrator, which this write loads
  assign load_fine = reg_we && reg_addr == ADDR_FINE;
  assign start     = reg_we && reg_addr == ADDR_CTRL && reg_wdata[1] && !run;
  assign resume    = start && reg_wdata[2];

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      en    <= 1'b0;
      run   <= 1'b0;
      ratio <= 3'd0;
      band  <= BAND_RESET;
      gain_shift <= 2'd0;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CTRL:  {run, en} <= reg_wdata[1:0];
        ADDR_RATIO: ratio     <= reg_wdata[2:0];
        ADDR_BAND:  band      <= reg_wdata[5:0];
        ADDR_GAIN:  gain_shift <= reg_wdata[1:0];
        default:    ;
      endcase
    end
  end

endmodule
