`timescale 1ns / 1ps

// gains are in 1/256 of a fine step, the weight of the integrator's least bit
module whetgear_filter #(
  parameter logic [11:0] FINE_RESET    = 12'd2048,
  parameter int          FREQ_GAIN     = 1024 * 256,
  parameter int          FREQ_IGAIN    = 8 * 256,
  parameter int          FREQ_BITS     = 6,
  parameter int          FREQ_CHANGES  = 8,
  parameter int          RELOCK_GAIN   = 512 * 256,
  parameter int          RELOCK_ISHIFT = 3,
  parameter int          RELOCK_STALL  = 4,
  parameter int          RELOCK_STALL_GAIN = 64 * 256,
  parameter int          RELOCK_STALL_ISHIFT = 4,
  parameter int          TRACK_GAIN    = 2560,
  parameter int          TRACK_MIN     = 96,
  parameter int          TRACK_MAX     = 4096,
  parameter int          TRACK_ISHIFT  = 6,
  parameter int          ENTRY_ISHIFT  = 4,
  parameter int          ADAPT_BITS    = 6,
  parameter int          ADAPT_TARGET  = 35,
  parameter int          ADAPT_SHIFT   = 4
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic [2:0]  command,
  input  logic [1:0]  gain_shift,
  input  logic        load,
  input  logic [19:0] load_value,
  output logic [19:0] code,
  output logic [19:0] integ,
  output logic [1:0]  gear
);

  localparam logic [1:0] GEAR_HOLD   = 2'd0;
  localparam logic [1:0] GEAR_RELOCK = 2'd1;
  localparam logic [1:0] GEAR_TRACK  = 2'd2;
  localparam logic [1:0] GEAR_FREQ   = 2'd3;

  localparam logic [2:0] COMMAND_HOLD   = 3'd1;
  localparam logic [2:0] COMMAND_FREQ   = 3'd2;
  localparam logic [2:0] COMMAND_RELOCK = 3'd3;
  localparam logic [2:0] COMMAND_TRACK  = 3'd4;
  localparam logic [2:0] COMMAND_SLEW   = 3'd5;

  localparam int GAIN_BITS = 22;
  localparam int SUM_BITS  = 20 + FREQ_BITS;
  localparam logic signed [23:0] CODE_MAX = 24'sd1048575;

  logic [GAIN_BITS-1:0]   gain;
  logic                   released, preloaded, fresh;
  logic                   last_early, prior_early;
  logic [1:0]             history;
  logic [2:0]             run;
  logic [ADAPT_BITS-1:0]  adapt_count;
  logic [ADAPT_BITS:0]    adapt_changes;
  logic                   freq_armed;
  logic [FREQ_BITS-1:0]   freq_count;
  logic [FREQ_BITS:0]     freq_changes;
  logic [SUM_BITS-1:0]    freq_sum;

  logic [GAIN_BITS-1:0]   freq_gain, freq_igain, relock_gain, stall_gain, track_gain, track_min, track_max;
  logic                   changed, changed_lag2, stalled;
  logic [2:0]             run_next;
  logic [1:0]             gear_next;
  logic [GAIN_BITS-1:0]   gain_next, istep;
  logic                   released_next;
  logic [19:0]            integ_next, headroom;
  logic [GAIN_BITS-1:0]   swing;
  logic [ADAPT_BITS:0]    window_changes;
  logic                   freq_end, freq_exit;
  logic [FREQ_BITS:0]     freq_changes_next;
  logic [SUM_BITS-1:0]    freq_sum_next;

  function automatic logic [19:0] clamp_code(input logic signed [23:0] value);
    if (value < 0)
      return 20'd0;
    else if (value > CODE_MAX)
      return 20'hfffff;
    else
      return value[19:0];
  endfunction

  function automatic logic signed [23:0] step(input logic [19:0] base,
                                               input logic [GAIN_BITS-1:0] amount,
                                               input logic down);
    logic signed [23:0] wide_base, wide_amount;
    wide_base   = $signed({4'b0000, base});
    wide_amount = $signed({2'b00, amount});
    return down ? wide_base - wide_amount : wide_base + wide_amount;
  endfunction

  // every gain scales with the fine step, which the calibration measures
  assign freq_gain   = GAIN_BITS'(FREQ_GAIN) << gain_shift;
  assign freq_igain  = GAIN_BITS'(FREQ_IGAIN) << gain_shift;
  assign relock_gain = GAIN_BITS'(RELOCK_GAIN) << gain_shift;
  assign stall_gain  = GAIN_BITS'(RELOCK_STALL_GAIN) << gain_shift;
  assign track_gain  = GAIN_BITS'(TRACK_GAIN) << gain_shift;
  assign track_min   = GAIN_BITS'(TRACK_MIN) << gain_shift;
  assign track_max   = GAIN_BITS'(TRACK_MAX) << gain_shift;

  // early is retimed by the detector at the falling edge of ref, so it is used
  // here without a synchroniser and has half a cycle to reach the code registers
  assign changed      = history[0] && early != last_early;
  assign changed_lag2 = history[1] && early != prior_early;
  assign window_changes = adapt_changes + {{ADAPT_BITS{1'b0}}, changed_lag2};

  // equal signs in a row, saturating
  assign run_next = history[0] && !changed ? (&run ? run : run + 1'b1) : 3'd0;
  assign stalled  = preloaded && run_next >= 3'(RELOCK_STALL) && gain <= stall_gain;

  // gear and gain
  always_comb begin
    gear_next     = gear;
    gain_next     = gain;
    released_next = released;
    case (gear)
      GEAR_RELOCK: begin
        // a relock from stored or written codes keeps its integrator until the
        // phase stalls at a small gain, because its swings at the large early
        // gains cost more cycles than the codes' error; a relock after the
        // frequency gear releases it at once, and one after a band move
        // (COMMAND_SLEW) starts with it released
        if (changed) begin
          gain_next     = gain >> 1;
          released_next = released || !preloaded;
          if ((gain >> 1) <= track_gain) begin
            gear_next = GEAR_TRACK;
            gain_next = track_gain;
          end
        end else if (stalled) begin
          released_next = 1'b1;
        end
      end
      GEAR_TRACK: begin
        // the change rate at a lag of two cycles, the loop delay, falls as the
        // gain rises, and unlike the lag-one rate it reads a slewing loop and a
        // clean limit cycle the right way
        if (&adapt_count) begin
          if (window_changes > (ADAPT_BITS + 1)'(ADAPT_TARGET))
            gain_next = gain - (gain >> ADAPT_SHIFT);
          else if (window_changes < (ADAPT_BITS + 1)'(ADAPT_TARGET))
            gain_next = gain + (gain >> ADAPT_SHIFT);
          if (gain_next < track_min)
            gain_next = track_min;
          else if (gain_next > track_max)
            gain_next = track_max;
        end
      end
      default: ;
    endcase
  end

  // integral step and code
  always_comb begin
    istep = '0;
    if (gear == GEAR_RELOCK && released_next)
      istep = gain_next >> (preloaded ? RELOCK_STALL_ISHIFT : RELOCK_ISHIFT);
    else if (gear == GEAR_TRACK)
      istep = gain_next >> (fresh ? ENTRY_ISHIFT : TRACK_ISHIFT);
    else if (gear == GEAR_FREQ)
      istep = freq_igain;

    integ_next = clamp_code(step(integ, istep, early));

    // the proportional step is cut to the integrator's distance from the nearer
    // rail, so that the two codes stay symmetric about it: a step clipped on one
    // side only would move the integrator's balance point off the centre code
    headroom = integ_next < 20'hfffff - integ_next ? integ_next : 20'hfffff - integ_next;
    swing    = gain_next < GAIN_BITS'(headroom) ? gain_next : GAIN_BITS'(headroom);

    if (gear == GEAR_HOLD)
      code = integ;
    else
      code = clamp_code(step(integ_next, swing, early));
  end

  // the frequency gear holds the phase with its large proportional step, so the
  // mean code over a window in which the signs keep changing is the centre code.
  // The window starts at the first sign change, so that the slew from the
  // starting phase does not bias the mean.
  assign freq_end          = freq_armed && &freq_count;
  assign freq_changes_next = freq_changes + {{FREQ_BITS{1'b0}}, changed};
  assign freq_sum_next     = freq_sum + SUM_BITS'(code);
  assign freq_exit         = gear == GEAR_FREQ && freq_end
                             && freq_changes_next >= (FREQ_BITS + 1)'(FREQ_CHANGES);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      gear          <= GEAR_HOLD;
      gain          <= GAIN_BITS'(RELOCK_GAIN);
      released      <= 1'b0;
      preloaded     <= 1'b0;
      fresh         <= 1'b0;
      integ         <= {FINE_RESET, 8'd0};
      last_early    <= 1'b0;
      prior_early   <= 1'b0;
      history       <= 2'b00;
      run           <= '0;
      adapt_count   <= '0;
      adapt_changes <= '0;
      freq_armed    <= 1'b0;
      freq_count    <= '0;
      freq_changes  <= '0;
      freq_sum      <= '0;
    end else begin
      last_early  <= early;
      prior_early <= last_early;

      case (command)
        COMMAND_HOLD: begin
          gear    <= GEAR_HOLD;
          history <= 2'b00;
        end
        COMMAND_FREQ: begin
          gear         <= GEAR_FREQ;
          gain         <= freq_gain;
          history      <= 2'b00;
          freq_armed   <= 1'b0;
          freq_count   <= '0;
          freq_changes <= '0;
          freq_sum     <= '0;
        end
        COMMAND_RELOCK: begin
          gear      <= GEAR_RELOCK;
          gain      <= relock_gain;
          released  <= 1'b0;
          preloaded <= 1'b1;
          history   <= 2'b00;
          run       <= '0;
        end
        COMMAND_SLEW: begin
          gear      <= GEAR_RELOCK;
          gain      <= relock_gain;
          released  <= 1'b1;
          preloaded <= 1'b0;
          history   <= 2'b00;
        end
        COMMAND_TRACK: begin
          gear          <= GEAR_TRACK;
          gain          <= track_gain;
          history       <= 2'b00;
          adapt_count   <= '0;
          adapt_changes <= '0;
          fresh         <= 1'b1;
        end
        default: begin
          if (gear != GEAR_HOLD) begin
            history <= {history[0], 1'b1};
            if (freq_exit) begin
              gear      <= GEAR_RELOCK;
              gain      <= relock_gain;
              released  <= 1'b0;
              preloaded <= 1'b0;
              history   <= 2'b00;
              integ     <= freq_sum_next[SUM_BITS-1:FREQ_BITS];
            end else begin
              gear     <= gear_next;
              gain     <= gain_next;
              released <= released_next;
              integ    <= integ_next;
              run      <= run_next;
            end
            // tracking starts with a larger integral gain for its first
            // adaptation window, to take out the relock's residual quickly
            if (gear == GEAR_RELOCK && gear_next == GEAR_TRACK) begin
              adapt_count   <= '0;
              adapt_changes <= '0;
              fresh         <= 1'b1;
            end
            if (gear == GEAR_TRACK) begin
              adapt_count   <= adapt_count + 1'b1;
              adapt_changes <= (&adapt_count) ? '0 : window_changes;
              fresh         <= fresh && !(&adapt_count);
            end
            if (gear == GEAR_FREQ && !freq_armed) begin
              freq_armed <= changed;
            end else if (gear == GEAR_FREQ) begin
              freq_count   <= freq_count + 1'b1;
              freq_changes <= freq_end ? '0 : freq_changes_next;
              freq_sum     <= freq_end ? '0 : freq_sum_next;
            end
          end
        end
      endcase

      if (load)
        integ <= load_value;
    end
  end

endmodule
