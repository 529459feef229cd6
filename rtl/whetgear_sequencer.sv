`timescale 1ns / 1ps

// runs while the ctrl register's auto bit is set; with the bit clear it stays
// idle and the filter follows run
module whetgear_sequencer #(
  parameter logic [5:0]  BAND_RESET     = 6'd32,
  parameter logic [11:0] FINE_RESET     = 12'd2048,
  parameter logic [11:0] STEP_RESET     = 12'd800,
  parameter int          BIAS_CYCLES    = 16,
  parameter int          SETTLE_CYCLES  = 5,
  parameter int          TIMEOUT_CYCLES = 2000,
  parameter int          MOVES          = 3
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        bias_ok,
  input  logic        auto_mode,
  input  logic        cold,
  input  logic        ratio_write,
  input  logic        band_write,
  input  logic        step_write,
  input  logic [11:0] reg_wdata,
  input  logic [1:0]  gear,
  input  logic [19:0] integ,
  input  logic        lock,
  input  logic        flag,
  input  logic        good,
  input  logic        search_set,
  input  logic [5:0]  search_value,
  input  logic        search_done,
  input  logic [5:0]  search_result,
  input  logic        search_reach,
  input  logic        search_step_valid,
  input  logic [11:0] search_step,
  input  logic        search_preset,
  input  logic [11:0] search_preset_code,
  input  logic        store_valid,
  input  logic [5:0]  store_band,
  input  logic [19:0] store_integ,
  input  logic [19:0] store_moved,
  output logic [2:0]  state,
  output logic [5:0]  band,
  output logic [2:0]  ratio,
  output logic        cal_fail,
  output logic [2:0]  command,
  output logic        load,
  output logic [19:0] load_value,
  output logic        search_start,
  output logic        search_check,
  output logic        search_abort,
  output logic [2:0]  store_ratio,
  output logic        store_update,
  output logic        store_carry,
  output logic        restart
);

  localparam logic [2:0] STATE_IDLE    = 3'd0;
  localparam logic [2:0] STATE_BIAS    = 3'd1;
  localparam logic [2:0] STATE_SEARCH  = 3'd2;
  localparam logic [2:0] STATE_SETTLE  = 3'd3;
  localparam logic [2:0] STATE_ACQUIRE = 3'd4;
  localparam logic [2:0] STATE_LOCKED  = 3'd5;
  localparam logic [2:0] STATE_FAILED  = 3'd6;

  localparam logic [1:0] GEAR_TRACK = 2'd2;
  localparam logic [1:0] GEAR_FREQ  = 2'd3;

  localparam logic [2:0] COMMAND_NONE   = 3'd0;
  localparam logic [2:0] COMMAND_HOLD   = 3'd1;
  localparam logic [2:0] COMMAND_FREQ   = 3'd2;
  localparam logic [2:0] COMMAND_RELOCK = 3'd3;
  localparam logic [2:0] COMMAND_SLEW   = 3'd5;

  localparam int TIMER_BITS = $clog2(TIMEOUT_CYCLES + 1);
  localparam int WAIT_BITS  = $clog2(BIAS_CYCLES + SETTLE_CYCLES + 1);

  // the band moves when the integrator, not the dithered code, comes within an
  // eighth of the fine range of either end, so relock's large proportional
  // steps do not move it; relock is also left out because its integral swings
  // while the phase is pulled in
  localparam logic [11:0] NEAR_LOW  = 12'd512;
  localparam logic [11:0] NEAR_HIGH = 12'd3584;

  logic                  bias_ready;
  logic [TIMER_BITS-1:0] timer, timer_next;
  logic [WAIT_BITS-1:0]  wait_count, wait_next;
  logic                  retried, retried_next;
  logic [1:0]            moves, moves_next;
  logic [2:0]            settle_command, settle_command_next;
  logic [2:0]            state_next;
  logic [5:0]            band_next;
  logic [2:0]            ratio_next;
  logic [11:0]           band_step, step_next;

  logic [11:0]           whole;
  logic                  moving, timing, timeout, new_ratio, near_low, near_high;
  logic                  at_end, rail;
  logic [19:0]           step_integ, moved_down, moved_up;

  whetgear_sync bias_sync (
    .ref_clk(ref_clk),
    .rst_n  (rst_n),
    .d      (bias_ok),
    .q      (bias_ready)
  );

  assign cal_fail    = state == STATE_FAILED;
  assign whole       = integ[19:8];
  assign moving      = gear == GEAR_FREQ || gear == GEAR_TRACK;
  assign near_low    = whole < NEAR_LOW;
  assign near_high   = whole >= NEAR_HIGH;

  // at the ends of the band range no move is made, and only the rail fails
  assign at_end      = (near_high && band == 6'd63) || (near_low && band == 6'd0);
  assign rail        = at_end && (whole == 12'hfff || whole == 12'h000);
  assign timing      = state == STATE_BIAS || state == STATE_SEARCH || state == STATE_SETTLE
                       || state == STATE_ACQUIRE;
  assign timeout     = timing && timer == TIMER_BITS'(TIMEOUT_CYCLES - 1);
  assign new_ratio   = ratio_write && reg_wdata[2:0] != ratio;
  assign store_ratio = ratio_write ? reg_wdata[2:0] : ratio;

  // a lock that no monitor window has confirmed refreshes its own entry but
  // carries no drift, because its integrator still holds part of the preload's
  // error; formed outside the sequence so that the store's moved entry, which
  // depends on it, does not loop back into the block that reads that entry
  assign store_carry = auto_mode && !cold && new_ratio && lock && state == STATE_LOCKED;

  // a band move re-centres the integrator by the measured band step
  assign step_integ = {band_step, 8'd0};
  assign moved_down = integ > 20'hfffff - step_integ ? 20'hfffff : integ + step_integ;
  assign moved_up   = integ < step_integ ? 20'd0 : integ - step_integ;

  always_comb begin
    state_next          = state;
    band_next           = band;
    ratio_next          = ratio;
    step_next           = band_step;
    timer_next          = timing ? timer + 1'b1 : '0;
    wait_next           = wait_count;
    retried_next        = retried;
    moves_next          = moves;
    settle_command_next = settle_command;
    command             = COMMAND_NONE;
    load                = 1'b0;
    load_value          = {FINE_RESET, 8'd0};
    search_start        = 1'b0;
    search_check        = 1'b0;
    search_abort        = 1'b0;
    store_update        = 1'b0;

    if (ratio_write)
      ratio_next = reg_wdata[2:0];
    if (band_write)
      band_next = reg_wdata[5:0];
    if (step_write)
      step_next = reg_wdata[11:0];

    if (cold) begin
      state_next   = STATE_BIAS;
      timer_next   = '0;
      wait_next    = '0;
      retried_next = 1'b0;
      moves_next   = '0;
      command      = COMMAND_HOLD;
      search_abort = 1'b1;
    end else if (!auto_mode) begin
      if (state != STATE_IDLE) begin
        state_next   = STATE_IDLE;
        command      = COMMAND_HOLD;
        search_abort = 1'b1;
      end
    end else if (state == STATE_IDLE || state == STATE_FAILED) begin
      // a new cold start needs the auto bit cleared and set again
    end else if (timeout) begin
      command      = COMMAND_HOLD;
      timer_next   = '0;
      if (retried) begin
        state_next   = STATE_FAILED;
        search_abort = 1'b1;
      end else begin
        state_next   = STATE_SEARCH;
        retried_next = 1'b1;
        moves_next   = '0;
        search_start = 1'b1;
        search_check = 1'b1;
        load         = 1'b1;
      end
    end else if (new_ratio && state != STATE_BIAS) begin
      command      = COMMAND_HOLD;
      timer_next   = '0;
      retried_next = 1'b0;
      moves_next   = '0;
      if (lock)
        store_update = 1'b1;
      if (state != STATE_SEARCH && store_valid) begin
        state_next          = STATE_SETTLE;
        wait_next           = '0;
        settle_command_next = COMMAND_RELOCK;
        band_next           = store_band;
        load                = 1'b1;
        load_value          = store_carry ? store_moved : store_integ;
      end else begin
        state_next   = STATE_SEARCH;
        search_start = 1'b1;
        search_check = state == STATE_SEARCH;
        load         = 1'b1;
      end
    end else begin
      case (state)
        STATE_BIAS: begin
          wait_next = bias_ready ? wait_count + 1'b1 : '0;
          if (bias_ready && wait_count == WAIT_BITS'(BIAS_CYCLES - 1)) begin
            state_next   = STATE_SEARCH;
            search_start = 1'b1;
            search_check = 1'b1;
            load         = 1'b1;
          end
        end
        STATE_SEARCH: begin
          if (search_set)
            band_next = search_value;
          if (search_done && !search_reach) begin
            // no band brings the target within reach, which counts as a time-out
            timer_next = '0;
            if (retried) begin
              state_next = STATE_FAILED;
            end else begin
              retried_next = 1'b1;
              search_start = 1'b1;
              search_check = 1'b1;
              load         = 1'b1;
            end
          end else if (search_done) begin
            band_next           = search_result;
            state_next          = STATE_SETTLE;
            wait_next           = '0;
            settle_command_next = COMMAND_FREQ;
            if (search_step_valid)
              step_next = search_step;
            if (search_preset) begin
              load       = 1'b1;
              load_value = {search_preset_code, 8'd0};
            end
          end
        end
        STATE_SETTLE: begin
          wait_next = wait_count + 1'b1;
          if (wait_count == WAIT_BITS'(SETTLE_CYCLES - 1)) begin
            state_next = STATE_ACQUIRE;
            command    = settle_command;
          end
        end
        STATE_ACQUIRE, STATE_LOCKED: begin
          // the frequency and relock gears can touch the rail while they pull
          // the phase in, so only tracking fails there and the time-out
          // catches an acquisition that never ends
          if (gear == GEAR_TRACK && rail) begin
            state_next = STATE_FAILED;
            command    = COMMAND_HOLD;
          end else if (moving && (near_high || near_low) && !at_end) begin
            command = COMMAND_HOLD;
            if (moves == 2'(MOVES)) begin
              state_next = STATE_FAILED;
            end else begin
              state_next          = STATE_SETTLE;
              wait_next           = '0;
              // the band step is known only to a count or two of the search,
              // so the relock gear starts with its integral running, which
              // slews the integrator across the landing error within about 50
              // cycles, where the frequency gear's window alone takes 64
              settle_command_next = COMMAND_SLEW;
              moves_next          = moves + 1'b1;
              load                = 1'b1;
              band_next           = near_high ? band + 1'b1 : band - 1'b1;
              load_value          = near_high ? moved_up : moved_down;
            end
          end else if (flag && gear == GEAR_TRACK) begin
            // a frequency error that tracking cannot pull in
            state_next = STATE_ACQUIRE;
            command    = COMMAND_FREQ;
          end else if (state == STATE_ACQUIRE && lock) begin
            // the time-out and the move count take a lock only once a monitor
            // window has confirmed its frequency, though lock itself is asserted
            // without waiting; the entry is written at the first lock and again,
            // without a carry, at the confirmation
            store_update = !store_valid || good;
            if (good) begin
              state_next   = STATE_LOCKED;
              timer_next   = '0;
              retried_next = 1'b0;
              moves_next   = '0;
            end
          end else if (state == STATE_LOCKED && !lock) begin
            state_next = STATE_ACQUIRE;
          end
        end
        default: ;
      endcase
    end

    // the search starts at band 32 with the fine code at mid-scale
    if (search_start)
      band_next = 6'd32;
  end

  // the monitor's windows start again after any change of band or ratio
  assign restart = band_next != band || ratio_next != ratio;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= STATE_IDLE;
      band           <= BAND_RESET;
      ratio          <= 3'd0;
      band_step      <= STEP_RESET;
      timer          <= '0;
      wait_count     <= '0;
      retried        <= 1'b0;
      moves          <= '0;
      settle_command <= COMMAND_FREQ;
    end else begin
      state          <= state_next;
      band           <= band_next;
      ratio          <= ratio_next;
      band_step      <= step_next;
      timer          <= timer_next;
      wait_count     <= wait_next;
      retried        <= retried_next;
      moves          <= moves_next;
      settle_command <= settle_command_next;
    end
  end

endmodule
