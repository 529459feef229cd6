`timescale 1ns / 1ps

// harness for the cocotb bench: the logic through its co-simulation wrapper, a
// 100 MHz reference, the detector sign, bias_ok and register writes taken at the
// falling edge as the detector's retiming flop gives them, and tap32 edges at the
// times that the bench schedules for each reference period
module whetgear_bench;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        early = 1'b0;
  logic        bias_ok = 1'b0;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        tap32 = 1'b0;
  wire  [26:0] dout;
  wire  [25:0] lines;
  wire  [30:0] seg_lines;

  logic        early_next = 1'b0;
  logic        bias_ok_next = 1'b0;
  logic        reg_we_next = 1'b0;
  logic [3:0]  reg_addr_next = 4'd0;
  logic [15:0] reg_wdata_next = 16'd0;

  // up to four tap32 rising edges a period, each in ps from the rising edge of ref
  logic [2:0]  tap_edges = 3'd0;
  logic [63:0] tap_times = 64'd0;
  logic        tap_go = 1'b0;

  whetgear_cosim dut (
    .din      ({reg_wdata, reg_addr, reg_we, bias_ok, tap32, early, rst_n, ref_clk}),
    .dout     (dout),
    .lines    (lines),
    .seg_lines(seg_lines)
  );

  always #5 ref_clk = ~ref_clk;

  always @(negedge ref_clk) begin
    early     <= early_next;
    bias_ok   <= bias_ok_next;
    reg_we    <= reg_we_next;
    reg_addr  <= reg_addr_next;
    reg_wdata <= reg_wdata_next;
  end

  // one block for each of the four edges, each done within its period
  for (genvar i = 0; i < 4; i++) begin : tap_slot
    always @(tap_go)
      if (i < int'(tap_edges))
        #(real'(tap_times[16 * i +: 16]) / 1000.0) tap32 = 1'b1;
  end

  // tap32 stays high for 2 ns, shorter than its shortest half period
  always @(posedge tap32)
    #2 tap32 = 1'b0;

endmodule
