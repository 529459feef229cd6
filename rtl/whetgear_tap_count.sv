`timescale 1ns / 1ps

// tap32 edges counted in their own domain and read in the ref domain through a
// Gray code, so a sample taken while the counter moves is off by at most one
module whetgear_tap_count #(
  parameter int BITS = 10
) (
  input  logic            ref_clk,
  input  logic            rst_n,
  input  logic            tap32,
  output logic [BITS-1:0] count
);

  logic            run_meta, run;
  logic [BITS-1:0] binary, binary_next, gray;
  logic [BITS-1:0] gray_meta, gray_sync;

  assign binary_next = binary + 1'b1;

  // tap32 domain, with the release of the reset synchronised to tap32
  always_ff @(posedge tap32 or negedge rst_n) begin
    if (!rst_n) begin
      run_meta <= 1'b0;
      run      <= 1'b0;
      binary   <= '0;
      gray     <= '0;
    end else begin
      run_meta <= 1'b1;
      run      <= run_meta;
      if (run) begin
        binary <= binary_next;
        gray   <= binary_next ^ (binary_next >> 1);
      end
    end
  end

  // ref domain
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  always_comb
    for (int i = 0; i < BITS; i++)
      count[i] = ^(gray_sync >> i);

endmodule
