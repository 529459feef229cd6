`timescale 1ns / 1ps

module whetgear_regs (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [3:0]  reg_wdata,
  output logic        en,
  output logic        run,
  output logic        auto_mode,
  output logic [1:0]  gain_shift,
  output logic        start,
  output logic        resume,
  output logic        cold,
  output logic        ratio_write,
  output logic        band_write,
  output logic        fine_write,
  output logic        store_clear,
  output logic        step_write,
  output logic        weight_write
);

  localparam logic [3:0] ADDR_CTRL  = 4'd0;
  localparam logic [3:0] ADDR_RATIO = 4'd1;
  localparam logic [3:0] ADDR_BAND  = 4'd2;
  localparam logic [3:0] ADDR_FINE  = 4'd3;
  localparam logic [3:0] ADDR_GAIN  = 4'd4;
  localparam logic [3:0] ADDR_STORE = 4'd5;
  localparam logic [3:0] ADDR_STEP  = 4'd6;
  localparam logic [3:0] ADDR_CARRY = 4'd7;

  logic ctrl_write;

  assign ctrl_write = reg_we && reg_addr == ADDR_CTRL;

  // run with resume set skips the relock gear and starts in tracking, for a
  // loop whose codes and phase are already right
  assign start  = ctrl_write && reg_wdata[1] && !run;
  assign resume = start && reg_wdata[2];
  assign cold   = ctrl_write && reg_wdata[3] && !auto_mode;

  // ratio, band, fine code and band step are held where the sequencer and the
  // filter also write them, so this block only decodes their writes
  assign ratio_write = reg_we && reg_addr == ADDR_RATIO;
  assign band_write  = reg_we && reg_addr == ADDR_BAND;
  assign fine_write  = reg_we && reg_addr == ADDR_FINE;
  assign store_clear = reg_we && reg_addr == ADDR_STORE && reg_wdata[0];
  assign step_write  = reg_we && reg_addr == ADDR_STEP;
  assign weight_write = reg_we && reg_addr == ADDR_CARRY;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      en         <= 1'b0;
      run        <= 1'b0;
      auto_mode  <= 1'b0;
      gain_shift <= 2'd0;
    end else if (reg_we) begin
      if (reg_addr == ADDR_CTRL)
        {auto_mode, run, en} <= {reg_wdata[3], reg_wdata[1:0]};
      else if (reg_addr == ADDR_GAIN)
        gain_shift <= reg_wdata[1:0];
    end
  end

endmodule
