`timescale 1ns / 1ps

// the last step counts the band on the other side of the target from the one
// that step 6 measured, so that the two bands about the target are compared
module whetgear_search #(
  parameter int BITS            = 10,
  parameter int ACTIVITY_CYCLES = 16,
  parameter int ACTIVITY_MIN    = 4,
  parameter int SETTLE_CYCLES   = 5,
  parameter int COARSE_CYCLES   = 48,
  parameter int FINE_CYCLES     = 96,
  parameter int STEP_SCALE      = 1667,
  parameter int REACH_SHIFT     = 4,
  parameter int REACH_MARGIN    = 2,
  parameter int FINE_RESET      = 2048,
  parameter int PRESET_LIMIT    = 1536
) (
  input  logic            ref_clk,
  input  logic            rst_n,
  input  logic            start,
  input  logic            check,
  input  logic            abort,
  input  logic [2:0]      ratio,
  input  logic [1:0]      gain_shift,
  input  logic [BITS-1:0] count,
  output logic            set_band,
  output logic [5:0]      set_value,
  output logic            done,
  output logic [5:0]      result,
  output logic            reach,
  output logic            step_valid,
  output logic [11:0]     step_codes,
  output logic            preset,
  output logic [11:0]     preset_code
);

  localparam logic [1:0] PHASE_IDLE     = 2'd0;
  localparam logic [1:0] PHASE_ACTIVITY = 2'd1;
  localparam logic [1:0] PHASE_SETTLE   = 2'd2;
  localparam logic [1:0] PHASE_COUNT    = 2'd3;

  localparam int TIMER_BITS = $clog2(FINE_CYCLES + 1);

  logic [1:0]            phase, phase_next;
  logic [2:0]            step, step_next;
  logic [TIMER_BITS-1:0] timer, timer_next;
  logic [BITS-1:0]       start_count, start_count_next;
  logic [5:0]            decided, decided_next, tested, tested_next;
  logic [5:0]            measured, measured_next;
  logic [BITS-1:0]       measured_count, measured_count_next;

  logic [3:0]            divide;
  logic [BITS-1:0]       window, expected;
  logic [TIMER_BITS-1:0] last;
  logic                  slow_enough;
  logic [5:0]            bit_mask;
  logic                  upper_tested;
  logic [5:0]            upper_band, lower_band;
  logic [BITS-1:0]       upper_count, lower_count;
  logic [BITS-1:0]       upper_error, lower_error;
  logic [5:0]            step_counts;
  logic [20:0]           product;
  logic [BITS-1:0]       reach_limit;

  // fine codes for one count of the long window, at a fine step of 5e-5 of f
  function automatic logic [11:0] per_count(input logic [3:0] p);
    case (p)
      4'd4:    return 12'(STEP_SCALE / 4);
      4'd5:    return 12'(STEP_SCALE / 5);
      4'd6:    return 12'(STEP_SCALE / 6);
      4'd7:    return 12'(STEP_SCALE / 7);
      4'd8:    return 12'(STEP_SCALE / 8);
      4'd9:    return 12'(STEP_SCALE / 9);
      4'd10:   return 12'(STEP_SCALE / 10);
      default: return 12'(STEP_SCALE / 11);
    endcase
  endfunction

  function automatic logic [BITS-1:0] distance(input logic [BITS-1:0] a, input logic [BITS-1:0] b);
    return a >= b ? a - b : b - a;
  endfunction

  // the expected count over W cycles is W N / 32 = W P / 8
  assign divide   = {1'b0, ratio} + 4'd4;
  assign expected = step < 3'd5 ? BITS'(divide) * BITS'(COARSE_CYCLES / 8)
                                : BITS'(divide) * BITS'(FINE_CYCLES / 8);
  assign last     = step < 3'd5 ? TIMER_BITS'(COARSE_CYCLES - 1) : TIMER_BITS'(FINE_CYCLES - 1);
  assign window   = count - start_count;
  assign slow_enough   = window <= expected;
  assign bit_mask = 6'b100000 >> step;

  // last step: the pair that straddles the target
  assign upper_tested = tested > measured;
  assign upper_band   = upper_tested ? tested : measured;
  assign lower_band   = upper_tested ? measured : tested;
  assign upper_count  = upper_tested ? window : measured_count;
  assign lower_count  = upper_tested ? measured_count : window;
  assign upper_error  = distance(upper_count, expected);
  assign lower_error  = distance(lower_count, expected);
  assign step_counts  = upper_count <= lower_count ? 6'd1
                        : upper_count - lower_count > BITS'(63) ? 6'd63
                        : 6'(upper_count - lower_count);
  assign product      = (21'(step_counts) * 21'(per_count(divide))) << gain_shift;

  // the band found must bring the target within the fine code's reach from
  // mid-scale, about 1/16 of f, with two counts for the counting's own error
  assign reach_limit  = (expected >> REACH_SHIFT) + BITS'(REACH_MARGIN);

  // the outputs are formed in locals and assigned once, and they do not depend
  // on start or abort. The sequencer's block reads them and writes start, and
  // Icarus would otherwise trade intermediate values between the two blocks.
  always_comb begin
    logic        setting, finished, within_reach, step_known;
    logic [5:0]  setting_band, found_band;
    logic [11:0] found_step;
    logic [BITS-1:0] end_count, end_error;
    logic        outward;
    logic [3:0]  end_counts;
    logic [15:0] end_offset;
    logic [11:0] offset;

    phase_next          = phase;
    step_next           = step;
    timer_next          = timer;
    start_count_next    = start_count;
    decided_next        = decided;
    tested_next         = tested;
    measured_next       = measured;
    measured_count_next = measured_count;
    setting             = 1'b0;
    setting_band        = tested;
    finished            = 1'b0;
    found_band          = tested;
    within_reach        = 1'b0;
    step_known          = 1'b0;
    found_step          = '0;
    end_count           = window;

    case (phase)
      PHASE_ACTIVITY: begin
        // the ring may start after the bias, so the window repeats until tap32
        // moves, and the sequencer's time-out bounds it
        if (timer == TIMER_BITS'(ACTIVITY_CYCLES - 1)) begin
          timer_next       = '0;
          start_count_next = count;
          if (window >= BITS'(ACTIVITY_MIN))
            phase_next = PHASE_SETTLE;
        end else begin
          timer_next = timer + 1'b1;
        end
      end
      PHASE_SETTLE: begin
        // the count starts SETTLE_CYCLES whole cycles after the band changed,
        // as seen through the synchroniser
        if (timer == TIMER_BITS'(SETTLE_CYCLES)) begin
          phase_next       = PHASE_COUNT;
          timer_next       = '0;
          start_count_next = count;
        end else begin
          timer_next = timer + 1'b1;
        end
      end
      PHASE_COUNT: begin
        if (timer != last) begin
          timer_next = timer + 1'b1;
        end else begin
          timer_next = '0;
          phase_next = PHASE_SETTLE;
          if (step < 3'd5) begin
            decided_next = slow_enough ? tested : decided;
            tested_next  = decided_next | (bit_mask >> 1);
            step_next    = step + 1'b1;
            setting      = 1'b1;
            setting_band = tested_next;
          end else if (step == 3'd5) begin
            measured_next       = tested;
            measured_count_next = window;
            if (slow_enough && tested == 6'd63) begin
              phase_next   = PHASE_IDLE;
              finished     = 1'b1;
              found_band   = 6'd63;
              within_reach = distance(window, expected) <= reach_limit;
            end else begin
              tested_next  = slow_enough ? tested + 1'b1 : tested - 1'b1;
              step_next    = 3'd6;
              setting      = 1'b1;
              setting_band = tested_next;
            end
          end else begin
            phase_next   = PHASE_IDLE;
            finished     = 1'b1;
            found_band   = upper_error < lower_error ? upper_band : lower_band;
            within_reach = (upper_error < lower_error ? upper_error : lower_error) <= reach_limit;
            step_known   = 1'b1;
            found_step   = |product[20:12] ? 12'hfff : product[11:0];
            end_count    = upper_error < lower_error ? upper_count : lower_count;
          end
        end
      end
      default: ;
    endcase

    // at band 0 or 63 the target can lie beyond what the frequency gear pulls
    // in from mid-scale, so the fine code starts from the band's own count, at
    // 5e-5 of f a code without the gain shift and less one count for the
    // counting's own error
    outward    = (found_band == 6'd0 && end_count > expected)
                 || (found_band == 6'd63 && end_count < expected);
    end_error  = distance(end_count, expected);
    // 15 counts bound the product, past any distance within reach
    end_counts = end_error > BITS'(15) ? 4'd15 : 4'(end_error);
    end_offset = outward ? 16'(end_counts - 1'b1) * 16'(per_count(divide)) : '0;
    offset     = end_offset > 16'(PRESET_LIMIT) ? 12'(PRESET_LIMIT) : end_offset[11:0];

    if (abort) begin
      phase_next = PHASE_IDLE;
    end else if (start) begin
      phase_next       = check ? PHASE_ACTIVITY : PHASE_SETTLE;
      step_next        = '0;
      timer_next       = '0;
      start_count_next = count;
      decided_next     = '0;
      tested_next      = 6'd32;
    end

    set_band   = setting;
    set_value  = setting_band;
    done       = finished;
    result     = found_band;
    reach      = within_reach;
    step_valid = step_known;
    step_codes = found_step;
    preset      = finished && outward;
    preset_code = found_band == 6'd0 ? 12'(FINE_RESET) - offset : 12'(FINE_RESET) + offset;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase          <= PHASE_IDLE;
      step           <= '0;
      timer          <= '0;
      start_count    <= '0;
      decided        <= '0;
      tested         <= 6'd32;
      measured       <= '0;
      measured_count <= '0;
    end else begin
      phase          <= phase_next;
      step           <= step_next;
      timer          <= timer_next;
      start_count    <= start_count_next;
      decided        <= decided_next;
      tested         <= tested_next;
      measured       <= measured_next;
      measured_count <= measured_count_next;
    end
  end

endmodule
