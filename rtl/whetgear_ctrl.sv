`timescale 1ns / 1ps

module whetgear_ctrl #(
  parameter logic [5:0]  BAND_RESET      = 6'd32,
  parameter logic [11:0] FINE_RESET      = 12'd2048,
  parameter logic [11:0] STEP_RESET      = 12'd800,
  parameter int          FREQ_GAIN       = 1024 * 256,
  parameter int          FREQ_IGAIN      = 8 * 256,
  parameter int          FREQ_BITS       = 6,
  parameter int          FREQ_CHANGES    = 8,
  parameter int          RELOCK_GAIN     = 512 * 256,
  parameter int          RELOCK_ISHIFT   = 3,
  parameter int          RELOCK_STALL    = 4,
  parameter int          RELOCK_STALL_GAIN = 64 * 256,
  parameter int          RELOCK_STALL_ISHIFT = 4,
  parameter int          TRACK_GAIN      = 2560,
  parameter int          TRACK_MIN       = 96,
  parameter int          TRACK_MAX       = 4096,
  parameter int          TRACK_ISHIFT    = 6,
  parameter int          ENTRY_ISHIFT    = 4,
  parameter int          ADAPT_BITS      = 6,
  parameter int          ADAPT_TARGET    = 35,
  parameter int          ADAPT_SHIFT     = 4,
  parameter int          ACQUIRE_CYCLES  = 32,
  parameter int          ACQUIRE_BALANCE = 16,
  parameter int          ACQUIRE_CHANGES = 6,
  parameter int          HOLD_CYCLES     = 128,
  parameter int          HOLD_BALANCE    = 64,
  parameter int          HOLD_CHANGES    = 16,
  parameter int          BIAS_CYCLES     = 16,
  parameter int          SETTLE_CYCLES   = 5,
  parameter int          TIMEOUT_CYCLES  = 2000,
  parameter int          MOVES           = 3,
  parameter int          ACTIVITY_CYCLES = 16,
  parameter int          ACTIVITY_MIN    = 4,
  parameter int          COARSE_CYCLES   = 48,
  parameter int          FINE_CYCLES     = 96,
  parameter int          STEP_SCALE      = 1667,
  parameter int          REACH_SHIFT     = 4,
  parameter int          REACH_MARGIN    = 2,
  parameter int          PRESET_LIMIT    = 1536,
  parameter int          MONITOR_TOLERANCE = 2,
  parameter int          AVERAGE_SHIFT   = 8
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
  output logic [30:0] seg,
  output logic [6:0]  bitn,
  output logic [3:0]  ba,
  output logic [3:0]  bb,
  output logic [3:0]  bc,
  output logic [3:0]  bd,
  output logic [2:0]  bt,
  output logic [2:0]  ratio,
  output logic        en,
  output logic        lock,
  output logic [1:0]  gear,
  output logic        cal_fail,
  output logic        flag
);

  localparam int COUNT_BITS = 10;

  localparam logic [2:0] COMMAND_NONE   = 3'd0;
  localparam logic [2:0] COMMAND_HOLD   = 3'd1;
  localparam logic [2:0] COMMAND_RELOCK = 3'd3;
  localparam logic [2:0] COMMAND_TRACK  = 3'd4;
  localparam logic [2:0] STATE_IDLE     = 3'd0;
  localparam logic [1:0] GEAR_TRACK     = 2'd2;

  logic                  run, auto_mode, start, resume, cold;
  logic                  ratio_write, band_write, fine_write, store_clear, step_write, weight_write;
  logic [1:0]            gain_shift;
  logic [COUNT_BITS-1:0] tap_count;
  logic [19:0]           code, integ, average;

  logic [2:0]            state, sequencer_command, manual_command, command;
  logic                  sequencer_load, load;
  logic [19:0]           sequencer_value, load_value;
  logic                  search_start, search_check, search_abort;
  logic                  search_set, search_done, search_reach, search_step_valid;
  logic [5:0]            search_value, search_result;
  logic [11:0]           search_step, search_preset_code;
  logic                  search_preset;
  logic [2:0]            store_ratio;
  logic                  store_update, store_carry, store_valid;
  logic [5:0]            store_band;
  logic [19:0]           store_integ, store_moved;
  logic                  restart, good;

  whetgear_regs regs (
    .ref_clk    (ref_clk),
    .rst_n      (rst_n),
    .reg_we     (reg_we),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata[3:0]),
    .en         (en),
    .run        (run),
    .auto_mode  (auto_mode),
    .gain_shift (gain_shift),
    .start      (start),
    .resume     (resume),
    .cold       (cold),
    .ratio_write(ratio_write),
    .band_write (band_write),
    .fine_write (fine_write),
    .store_clear(store_clear),
    .step_write (step_write),
    .weight_write(weight_write)
  );

  whetgear_tap_count #(
    .BITS(COUNT_BITS)
  ) tap_counter (
    .ref_clk(ref_clk),
    .rst_n  (rst_n),
    .tap32  (tap32),
    .count  (tap_count)
  );

  whetgear_sequencer #(
    .BAND_RESET    (BAND_RESET),
    .FINE_RESET    (FINE_RESET),
    .STEP_RESET    (STEP_RESET),
    .BIAS_CYCLES   (BIAS_CYCLES),
    .SETTLE_CYCLES (SETTLE_CYCLES),
    .TIMEOUT_CYCLES(TIMEOUT_CYCLES),
    .MOVES         (MOVES)
  ) sequencer (
    .ref_clk          (ref_clk),
    .rst_n            (rst_n),
    .bias_ok          (bias_ok),
    .auto_mode        (auto_mode),
    .cold             (cold),
    .ratio_write      (ratio_write),
    .band_write       (band_write),
    .step_write       (step_write),
    .reg_wdata        (reg_wdata[11:0]),
    .gear             (gear),
    .integ            (integ),
    .lock             (lock),
    .flag             (flag),
    .good             (good),
    .search_set       (search_set),
    .search_value     (search_value),
    .search_done      (search_done),
    .search_result    (search_result),
    .search_reach     (search_reach),
    .search_step_valid(search_step_valid),
    .search_step      (search_step),
    .search_preset    (search_preset),
    .search_preset_code(search_preset_code),
    .store_valid      (store_valid),
    .store_band       (store_band),
    .store_integ      (store_integ),
    .store_moved      (store_moved),
    .state            (state),
    .band             (band),
    .ratio            (ratio),
    .cal_fail         (cal_fail),
    .command          (sequencer_command),
    .load             (sequencer_load),
    .load_value       (sequencer_value),
    .search_start     (search_start),
    .search_check     (search_check),
    .search_abort     (search_abort),
    .store_ratio      (store_ratio),
    .store_update     (store_update),
    .store_carry      (store_carry),
    .restart          (restart)
  );

  whetgear_search #(
    .BITS           (COUNT_BITS),
    .ACTIVITY_CYCLES(ACTIVITY_CYCLES),
    .ACTIVITY_MIN   (ACTIVITY_MIN),
    .SETTLE_CYCLES  (SETTLE_CYCLES),
    .COARSE_CYCLES  (COARSE_CYCLES),
    .FINE_CYCLES    (FINE_CYCLES),
    .STEP_SCALE     (STEP_SCALE),
    .REACH_SHIFT    (REACH_SHIFT),
    .REACH_MARGIN   (REACH_MARGIN),
    .FINE_RESET     (int'(FINE_RESET)),
    .PRESET_LIMIT   (PRESET_LIMIT)
  ) search (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .start     (search_start),
    .check     (search_check),
    .abort     (search_abort),
    .ratio     (ratio),
    .gain_shift(gain_shift),
    .count     (tap_count),
    .set_band  (search_set),
    .set_value (search_value),
    .done      (search_done),
    .result    (search_result),
    .reach     (search_reach),
    .step_valid(search_step_valid),
    .step_codes(search_step),
    .preset    (search_preset),
    .preset_code(search_preset_code)
  );

  whetgear_store store (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .clear       (store_clear),
    .weight_write(weight_write),
    .weight_data (reg_wdata),
    .update      (store_update),
    .carry       (store_carry),
    .update_ratio(ratio),
    .update_band (band),
    .update_integ(average),
    .read_ratio  (store_ratio),
    .read_valid  (store_valid),
    .read_band   (store_band),
    .read_integ  (store_integ),
    .read_moved  (store_moved)
  );

  // with the auto bit clear the sequencer stays idle and run drives the filter
  assign manual_command = start ? (resume ? COMMAND_TRACK : COMMAND_RELOCK)
                          : !run ? COMMAND_HOLD : COMMAND_NONE;
  assign command    = sequencer_command != COMMAND_NONE ? sequencer_command
                      : state == STATE_IDLE ? manual_command : COMMAND_NONE;
  assign load       = sequencer_load || fine_write;
  assign load_value = sequencer_load ? sequencer_value : {reg_wdata[11:0], 8'd0};

  whetgear_filter #(
    .FINE_RESET   (FINE_RESET),
    .FREQ_GAIN    (FREQ_GAIN),
    .FREQ_IGAIN   (FREQ_IGAIN),
    .FREQ_BITS    (FREQ_BITS),
    .FREQ_CHANGES (FREQ_CHANGES),
    .RELOCK_GAIN  (RELOCK_GAIN),
    .RELOCK_ISHIFT(RELOCK_ISHIFT),
    .RELOCK_STALL (RELOCK_STALL),
    .RELOCK_STALL_GAIN(RELOCK_STALL_GAIN),
    .RELOCK_STALL_ISHIFT(RELOCK_STALL_ISHIFT),
    .TRACK_GAIN   (TRACK_GAIN),
    .TRACK_MIN    (TRACK_MIN),
    .TRACK_MAX    (TRACK_MAX),
    .TRACK_ISHIFT (TRACK_ISHIFT),
    .ENTRY_ISHIFT (ENTRY_ISHIFT),
    .ADAPT_BITS   (ADAPT_BITS),
    .ADAPT_TARGET (ADAPT_TARGET),
    .ADAPT_SHIFT  (ADAPT_SHIFT)
  ) filter (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .early     (early),
    .command   (command),
    .gain_shift(gain_shift),
    .load      (load),
    .load_value(load_value),
    .code      (code),
    .integ     (integ),
    .gear      (gear)
  );

  whetgear_average #(
    .FINE_RESET(FINE_RESET),
    .SHIFT     (AVERAGE_SHIFT)
  ) average_integ (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .tracking(gear == GEAR_TRACK),
    .integ   (integ),
    .average (average)
  );

  whetgear_dsm #(
    .FINE_RESET(FINE_RESET)
  ) dsm (
    .ref_clk(ref_clk),
    .rst_n  (rst_n),
    .code   (code),
    .fine   (fine)
  );

  whetgear_monitor #(
    .BITS     (COUNT_BITS),
    .TOLERANCE(MONITOR_TOLERANCE)
  ) monitor (
    .ref_clk(ref_clk),
    .rst_n  (rst_n),
    .enable (gear == GEAR_TRACK),
    .restart(restart),
    .ratio  (ratio),
    .count  (tap_count),
    .flag   (flag),
    .good   (good)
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
    .tracking(gear == GEAR_TRACK),
    .flag    (flag),
    .lock    (lock)
  );

  whetgear_code_lines decoder (
    .band (band),
    .fine (fine),
    .seg  (seg),
    .bitn (bitn),
    .ba   (ba),
    .bb   (bb),
    .bc   (bc),
    .bd   (bd),
    .bt   (bt)
  );

endmodule
