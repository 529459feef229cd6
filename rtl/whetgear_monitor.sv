`timescale 1ns / 1ps

// windows run in tracking only and start again after any change of band or
// ratio, so that no window straddles one
module whetgear_monitor #(
  parameter int BITS      = 10,
  parameter int TOLERANCE = 2
) (
  input  logic            ref_clk,
  input  logic            rst_n,
  input  logic            enable,
  input  logic            restart,
  input  logic [2:0]      ratio,
  input  logic [BITS-1:0] count,
  output logic            flag,
  output logic            good
);

  logic [6:0]      phase;
  logic [1:0]      filled;
  logic [BITS-1:0] sample, older;
  logic [BITS-1:0] window, expected;
  logic [BITS:0]   error;

  // 8N = 32 P with P = ratio + 4
  assign expected = BITS'({{1'b0, ratio} + 4'd4, 5'd0});
  assign window   = count - older;
  assign error    = window >= expected ? {1'b0, window - expected} : {1'b0, expected - window};

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase  <= '0;
      filled <= '0;
      sample <= '0;
      older  <= '0;
      flag   <= 1'b0;
      good   <= 1'b0;
    end else if (restart || !enable) begin
      phase  <= '0;
      filled <= '0;
      flag   <= 1'b0;
      good   <= 1'b0;
    end else begin
      phase <= phase + 1'b1;
      if (phase == '0) begin
        if (filled == 2'd2) begin
          flag <= error >= (BITS + 1)'(TOLERANCE);
          good <= error < (BITS + 1)'(TOLERANCE);
        end else begin
          filled <= filled + 1'b1;
        end
        older  <= sample;
        sample <= count;
      end
    end
  end

endmodule
