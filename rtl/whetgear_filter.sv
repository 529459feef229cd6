`timescale 1ns / 1ps

// gains are in 1/256 of a fine step, the weight of the integrator's least bit
module whetgear_filter #(
  parameter logic [11:0] FINE_RESET    = 12'd2048,
  parameter int          RELOCK_GAIN   = 512 * 256,
  parameter int          RELEASE_GAIN  = 8 * 256,
  parameter int          RELOCK_ISHIFT = 4,
  parameter int          TRACK_GAIN    = 512,
  parameter int          TRACK_MIN     = 96,
  parameter int          TRACK_MAX     = 1024,
  parameter int          TRACK_ISHIFT  = 6,
  parameter int          ADAPT_BITS    = 6,
  parameter int          ADAPT_TARGET  = 35,
  parameter int          ADAPT_SHIFT   = 4
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        start,
  input  logic        resume,
  input  logic [1:0]  gain_shift,
  input  logic        run,
  input  logic        load,
  input  logic [11:0] load_code,
  output logic [19:0] code,
  output logic [1:0]  gear
);

  localparam logic [1:0] GEAR_HOLD   = 2'd0;
  localparam logic [1:0] GEAR_RELOCK = 2'd1;
  localparam logic [1:0] GEAR_TRACK  = 2'd2;

  localparam int GAIN_BITS = 21;
  localparam logic signed [21:0] CODE_MAX = 22'sd1048575;

  logic [19:0]            integ;
  logic [GAIN_BITS-1:0]   gain;
  logic                   last_early, prior_early;
  logic [1:0]             history;
  logic [ADAPT_BITS-1:0]  adapt_count;
  logic [ADAPT_BITS:0]    adapt_changes;

  logic [GAIN_BITS-1:0]   relock_gain, release_gain, track_gain, track_min, track_max;
  logic                   changed, changed_lag2;
  logic [1:0]             gear_next;
  logic [GAIN_BITS-1:0]   gain_next, istep;
  logic [19:0]            integ_next;
  logic [ADAPT_BITS:0]    window_changes;

  function automatic logic [19:0] clamp_code(input logic signed [21:0] value);
    if (value < 0)
      return 20'd0;
    else if (value > CODE_MAX)
      return 20'hfffff;
    else
      return value[19:0];
  endfunction

  function automatic logic signed [21:0] step(input logic [19:0] base,
                                               input logic [GAIN_BITS-1:0] amount,
                                               input logic down);
    logic signed [21:0] wide_base, wide_amount;
    wide_base   = $signed({2'b00, base});
    wide_amount = $signed({1'b0, amount});
    return down ? wide_base - wide_amount : wide_base + wide_amount;
  endfunction

  // every gain scales with the fine step, which the calibration measures
  assign relock_gain  = GAIN_BITS'(RELOCK_GAIN) << gain_shift;
  assign release_gain = GAIN_BITS'(RELEASE_GAIN) << gain_shift;
  assign track_gain   = GAIN_BITS'(TRACK_GAIN) << gain_shift;
  assign track_min    = GAIN_BITS'(TRACK_MIN) << gain_shift;
  assign track_max    = GAIN_BITS'(TRACK_MAX) << gain_shift;

  // early is retimed by the detector at the falling edge of ref, so it is used
  // here without a synchroniser and has half a cycle to reach the code registers
  assign changed      = history[0] && early != last_early;
  assign changed_lag2 = history[1] && early != prior_early;
  assign window_changes = adapt_changes + {{ADAPT_BITS{1'b0}}, changed_lag2};

  // gear and gain
  always_comb begin
    gear_next = gear;
    gain_next = gain;
    case (gear)
      GEAR_RELOCK: begin
        if (changed) begin
          gain_next = gain >> 1;
          if ((gain >> 1) <= track_gain) begin
            gear_next = GEAR_TRACK;
            gain_next = track_gain;
          end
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
    if (gear == GEAR_RELOCK && gain_next <= release_gain)
      istep = gain_next >> RELOCK_ISHIFT;
    else if (gear == GEAR_TRACK)
      istep = gain_next >> TRACK_ISHIFT;

    integ_next = clamp_code(step(integ, istep, early));

    if (gear == GEAR_HOLD)
      code = integ;
    else
      code = clamp_code(step(integ_next, gain_next, early));
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      gear          <= GEAR_HOLD;
      gain          <= GAIN_BITS'(RELOCK_GAIN);
      integ         <= {FINE_RESET, 8'd0};
      last_early    <= 1'b0;
      prior_early   <= 1'b0;
      history       <= 2'b00;
      adapt_count   <= '0;
      adapt_changes <= '0;
    end else begin
      last_early  <= early;
      prior_early <= last_early;

      // start comes with the write that sets run, so it is taken first
      if (start) begin
        gear          <= resume ? GEAR_TRACK : GEAR_RELOCK;
        gain          <= resume ? track_gain : relock_gain;
        history       <= 2'b00;
        adapt_count   <= '0;
        adapt_changes <= '0;
      end else if (!run) begin
        gear    <= GEAR_HOLD;
        history <= 2'b00;
      end else if (gear != GEAR_HOLD) begin
        gear    <= gear_next;
        gain    <= gain_next;
        integ   <= integ_next;
        history <= {history[0], 1'b1};
        if (gear == GEAR_TRACK) begin
          adapt_count   <= adapt_count + 1'b1;
          adapt_changes <= (&adapt_count) ? '0 : window_changes;
        end
      end

      if (load)
        integ <= {load_code, 8'd0};
    end
  end

endmodule
