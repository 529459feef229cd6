`timescale 1ns / 1ps

module whetgear_ctrl #(
  parameter logic [5:0]  BAND_RESET      = 6'd32,
  parameter logic [11:0] FINE_RESET      = 12'd2048,
  parameter int          RELOCK_GAIN     = 512 * 256,
  parameter int          RELEASE_GAIN    = 8 * 256,
  parameter int          RELOCK_ISHIFT   = 4,
  parameter int          TRACK_GAIN      = 512,
  parameter int          TRACK_MIN       = 96,
  parameter int          TRACK_MAX       = 1024,
  parameter int          TRACK_ISHIFT    = 6,
  parameter int          ADAPT_BITS      = 6,
  parameter int          ADAPT_TARGET    = 35,
  parameter int          ADAPT_SHIFT     = 4,
  parameter int          ACQUIRE_CYCLES  = 32,
  parameter int          ACQUIRE_BALANCE = 16,
  parameter int          ACQUIRE_CHANGES = 6,
  parameter int          HOLD_CYCLES     = 128,
  parameter int          HOLD_BALANCE    = 64,
  parameter int          HOLD_CHANGES    = 16
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        tap32,
  input  logic        bias_ok,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [5:0]  band,
  output logic [11:0] fine,
  output logic [2:0]  ratio,
  output logic        en,
  output logic        lock,
  output logic [1:0]  gear
);

  logic        run, start, resume, load_fine;
  logic [1:0]  gain_shift;
  logic [19:0] code;

  // tap32 and bias_ok are kept for the band search and the monitor
  logic unused;
  assign unused = tap32 ^ bias_ok;

  whetgear_regs #(
    .BAND_RESET(BAND_RESET)
  ) regs (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .reg_we   (reg_we),
    .reg_addr (reg_addr),
    .reg_wdata(reg_wdata),
    .en       (en),
    .run      (run),
    .ratio    (ratio),
    .band     (band),
    .gain_shift(gain_shift),
    .start    (start),
    .resume   (resume),
    .load_fine(load_fine)
  );

  whetgear_filter #(
    .FINE_RESET   (FINE_RESET),
    .RELOCK_GAIN  (RELOCK_GAIN),
    .RELEASE_GAIN (RELEASE_GAIN),
    .RELOCK_ISHIFT(RELOCK_ISHIFT),
    .TRACK_GAIN   (TRACK_GAIN),
    .TRACK_MIN    (TRACK_MIN),
    .TRACK_MAX    (TRACK_MAX),
    .TRACK_ISHIFT (TRACK_ISHIFT),
    .ADAPT_BITS   (ADAPT_BITS),
    .ADAPT_TARGET (ADAPT_TARGET),
    .ADAPT_SHIFT  (ADAPT_SHIFT)
  ) filter (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .early    (early),
    .start    (start),
    .resume   (resume),
    .gain_shift(gain_shift),
    .run      (run),
    .load     (load_fine),
    .load_code(reg_wdata[11:0]),
    .code     (code),
    .gear     (gear)
  );

  whetgear_dsm #(
    .FINE_RESET(FINE_RESET)
  ) dsm (
    .ref_clk(ref_clk),
    .rst_n  (rst_n),
    .code   (code),
    .fine   (fine)
  );

  whetgear_lock #(
    .ACQUIRE_CYCLES (ACQUIRE_CYCLES),
    .ACQUIRE_BALANCE(ACQUIRE_BALANCE),
    .ACQUIRE_CHANGES(ACQUIRE_CHANGES),
    .HOLD_CYCLES    (HOLD_CYCLES),
    .HOLD_BALANCE   (HOLD_BALANCE),
    .HOLD_CHANGES   (HOLD_CHANGES)
  ) lock_detect (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .early   (early),
    .tracking(gear == 2'd2),
    .lock    (lock)
  );

endmodule
