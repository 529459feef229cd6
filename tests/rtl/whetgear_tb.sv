`timescale 1ns / 1ps

module whetgear_tb;

  localparam real   STEP_PS    = 0.5;
  localparam int    TRACK_GAIN = 2560;
  localparam int    TRACK_MIN  = 96;
  localparam int    TRACK_MAX  = 4096;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        early = 1'b0;
  logic        tap32 = 1'b0;
  logic        bias_ok = 1'b0;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  wire  [26:0] dout;
  wire  [25:0] lines;
  wire  [30:0] seg_lines;

  whetgear_cosim dut (
    .din      ({reg_wdata, reg_addr, reg_we, bias_ok, tap32, early, rst_n, ref_clk}),
    .dout     (dout),
    .lines    (lines),
    .seg_lines(seg_lines)
  );

  wire [5:0]  band  = dout[5:0];
  wire [11:0] fine  = dout[17:6];
  wire [2:0]  ratio = dout[20:18];
  wire        en    = dout[21];
  wire        lock  = dout[22];
  wire [1:0]  gear  = dout[24:23];

  always #5 ref_clk = ~ref_clk;

  // tap32 at N/32 of the reference, one edge at most each period, so that the
  // monitor sees a locked count
  int tap_phase = 0;

  always @(posedge ref_clk) begin
    tap_phase += int'(ratio) + 4;
    if (tap_phase >= 8) begin
      tap_phase -= 8;
      #3 tap32 = 1'b1;
      #2 tap32 = 1'b0;
    end
  end

  // delta-sigma on its own, driven directly

  logic [19:0] dsm_code = 20'd0;
  wire  [11:0] dsm_fine;

  whetgear_dsm dsm (
    .ref_clk(ref_clk),
    .rst_n  (rst_n),
    .code   (dsm_code),
    .fine   (dsm_fine)
  );

  int  cases = 0;
  int  failures = 0;
  int  unknown_outputs = 0;
  int  case_misses;
  int  seed;

  int  lock_cycles;
  int  fractions[5];
  real jitters_ps[2];
  real phase_ps;
  real centre;
  logic pending_early;

  // bookkeeping

  task automatic begin_case(input string name);
    cases++;
    case_misses = 0;
    $display("case %0d: %s", cases, name);
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      case_misses++;
      $display("  miss: %s", what);
    end
  endtask

  task automatic end_case();
    if (case_misses != 0)
      failures++;
    $display("  %s", case_misses == 0 ? "pass" : "FAIL");
  endtask

  // stimulus

  task automatic write_register(input logic [3:0] addr, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge ref_clk);
    reg_we    = 1'b0;
  endtask

  // unknown output bits are counted while rst_n is low and once after its release
  task automatic reset_dut();
    @(negedge ref_clk);
    rst_n = 1'b0;
    repeat (3) begin
      @(negedge ref_clk);
      unknown_outputs += count_unknown({seg_lines, lines, dout});
    end
    rst_n = 1'b1;
    @(negedge ref_clk);
    unknown_outputs += count_unknown({seg_lines, lines, dout});
  endtask

  task automatic preset(input int ratio_code, input int band_code, input int fine_code);
    write_register(4'd0, 16'd0);
    write_register(4'd1, 16'(ratio_code));
    write_register(4'd2, 16'(band_code));
    write_register(4'd3, 16'(fine_code));
    write_register(4'd0, 16'd1);
    repeat (2) @(negedge ref_clk);
  endtask

  task automatic start_relock();
    write_register(4'd0, 16'd3);
  endtask

  // one sign a cycle, set at the falling edge as the detector's retiming flop does
  task automatic drive_sign(input logic sign);
    early = sign;
    @(negedge ref_clk);
  endtask

  function automatic real gauss(input real sigma);
    return sigma * real'($dist_normal(seed, 0, 1000)) / 1000.0;
  endfunction

  // phase of fb against ref in ps, positive when fb leads. The code set at a
  // rising edge moves the phase up to the next edge, where the detector samples
  // it, and the sign reaches the logic one edge later.
  task automatic closed_loop(input int cycles, input real jitter_ps, input real wander_ps);
    repeat (cycles) begin
      early = pending_early;
      phase_ps += STEP_PS * (real'(fine) - centre) + gauss(wander_ps);
      if (phase_ps > 5000.0)
        phase_ps -= 10000.0;
      else if (phase_ps < -5000.0)
        phase_ps += 10000.0;
      pending_early = phase_ps + gauss(jitter_ps) > 0.0;
      @(negedge ref_clk);
    end
  endtask

  task automatic start_closed_loop(input real start_ps, input real centre_code);
    phase_ps      = start_ps;
    centre        = centre_code;
    pending_early = start_ps > 0.0;
    start_relock();
  endtask

  // N = 16 with the codes 0.78 % off moves the phase 78 ps a cycle, a wrap every 128
  function automatic logic slip_sign(input int cycle);
    return (cycle / 64) % 2 == 0;
  endfunction

  function automatic int count_unknown(input logic [83:0] value);
    int n = 0;
    for (int i = 0; i < 84; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        n++;
    return n;
  endfunction

  // code lines as the analog cells expect them, written apart from the RTL's decoder,
  // in the order {seg_lines, lines}
  function automatic logic [56:0] expected_lines(input logic [5:0] band_code, input logic [11:0] fine_code);
    logic [30:0] seg;
    logic [3:0]  low;
    logic        t1, t3;
    for (int k = 0; k < 31; k++)
      seg[k] = int'(fine_code[11:7]) <= k;
    low = band_code[3:0];
    t1  = band_code[5] | band_code[4];
    t3  = band_code[5] & band_code[4];
    return {seg, t3, band_code[5], t1, low & {4{t3}}, low & {4{band_code[5]}}, low & {4{t1}}, low,
            ~fine_code[6:0]};
  endfunction

  // cases

  initial begin
    int expected_gain, expected_fine, changes, cycle, lock_cycle, drop_cycle, integ_expected;
    logic last, saw_lock;
    longint sum;
    real gain_sum[2], loop_gain[2];
    real phase_sum, phase_peak;

    seed = 7919;
    fractions = '{1, 77, 128, 200, 255};
    jitters_ps = '{1.5, 6.0};
    #2;

    begin_case("every output known after reset");
    reset_dut();
    check(unknown_outputs == 0,
          $sformatf("%0d output bits unknown: %b %b %b", unknown_outputs, seg_lines, lines, dout));
    check(gear == 2'd0 && lock == 1'b0 && en == 1'b0, "reset state is hold, unlocked, disabled");
    check(fine == 12'd2048 && band == 6'd32 && ratio == 3'd0, $sformatf("reset codes band %0d fine %0d ratio %0d", band, fine, ratio));
    check({seg_lines, lines} === expected_lines(6'd32, 12'd2048),
          $sformatf("code lines %b %b after reset", seg_lines, lines));
    end_case();

    begin_case("register preset reaches the outputs");
    preset(4, 39, 1931);
    check(ratio == 3'd4, $sformatf("ratio %0d", ratio));
    check(band == 6'd39, $sformatf("band %0d", band));
    check(fine == 12'd1931, $sformatf("fine %0d", fine));
    check({seg_lines, lines} === expected_lines(6'd39, 12'd1931),
          $sformatf("code lines %b %b for band 39, fine 1931", seg_lines, lines));
    check(en == 1'b1 && gear == 2'd0, $sformatf("en %b gear %0d", en, gear));
    write_register(4'd3, 16'd77);
    repeat (2) @(negedge ref_clk);
    check(fine == 12'd77, $sformatf("fine rewritten to %0d", fine));
    write_register(4'd0, 16'd0);
    check(en == 1'b0 && ratio == 3'd4 && band == 6'd39, "clearing en keeps the codes");
    end_case();

    begin_case("relock gain halves at each sign change, integrator kept in a relock from preset codes");
    preset(4, 39, 2000);
    start_relock();
    expected_gain = 512;
    last = 1'b1;
    integ_expected = {12'd2000, 8'd0};
    // runs of 3, 2, 1 signs between changes, down to twice the tracking gain
    for (int run_index = 0; expected_gain > TRACK_GAIN / 128; run_index++) begin
      for (int k = 0; k < 3 - (run_index % 3) && expected_gain > TRACK_GAIN / 128; k++) begin
        drive_sign(last);
        expected_fine = last ? integ_expected / 256 - expected_gain : integ_expected / 256 + expected_gain;
        check(fine == 12'(expected_fine),
              $sformatf("gain %0d sign %b: fine %0d, expected %0d", expected_gain, last, fine, expected_fine));
        check(gear == 2'd1, $sformatf("gear %0d in relock", gear));
        check(dut.ctrl.filter.integ == 20'(integ_expected),
              $sformatf("integrator %0d/256 at gain %0d, expected %0d/256", dut.ctrl.filter.integ, expected_gain,
                        integ_expected));
      end
      last = ~last;
      expected_gain = expected_gain / 2;
      changes++;
    end
    end_case();

    begin_case("tracking reached at the tracking gain");
    for (int k = 0; k < 8 && gear != 2'd2; k++) begin
      last = ~last;
      drive_sign(last);
    end
    check(gear == 2'd2, $sformatf("gear %0d after alternating signs", gear));
    check(dut.ctrl.filter.gain == 18'(TRACK_GAIN), $sformatf("gain %0d/256 on entry", dut.ctrl.filter.gain));
    write_register(4'd0, 16'd1);
    @(negedge ref_clk);
    check(gear == 2'd0, $sformatf("gear %0d after run is cleared", gear));
    end_case();

    begin_case("delta-sigma mean equals the fraction over 256 cycles");
    begin
      foreach (fractions[i]) begin
        dsm_code = {12'd1000, 8'(fractions[i])};
        @(negedge ref_clk);
        sum = 0;
        for (int k = 0; k < 256; k++) begin
          @(negedge ref_clk);
          sum += dsm_fine;
          check(dsm_fine == 12'd1000 || dsm_fine == 12'd1001, $sformatf("output %0d out of the two codes", dsm_fine));
        end
        check(sum == 256 * 1000 + fractions[i],
              $sformatf("fraction %0d/256: sum %0d, expected %0d", fractions[i], sum, 256 * 1000 + fractions[i]));
      end
    end
    end_case();

    begin_case("code clamped at both ends");
    preset(4, 39, 4090);
    start_relock();
    repeat (6) drive_sign(1'b0);
    check(fine == 12'd4095, $sformatf("fine %0d under late signs from 4090", fine));
    write_register(4'd0, 16'd1);
    preset(4, 39, 5);
    start_relock();
    repeat (6) drive_sign(1'b1);
    check(fine == 12'd0, $sformatf("fine %0d under early signs from 5", fine));
    write_register(4'd0, 16'd1);
    end_case();

    begin_case("run with resume starts in tracking at the tracking gain");
    preset(4, 39, 1500);
    write_register(4'd0, 16'd7);
    check(gear == 2'd2, $sformatf("gear %0d after a resume", gear));
    check(dut.ctrl.filter.gain == TRACK_GAIN, $sformatf("gain %0d/256 after a resume", dut.ctrl.filter.gain));
    drive_sign(1'b0);
    drive_sign(1'b0);
    // the proportional step plus at most two integral steps
    check(fine >= 12'(1500 + TRACK_GAIN / 256) && fine <= 12'(1502 + TRACK_GAIN / 256),
          $sformatf("fine %0d after two late signs from 1500", fine));
    write_register(4'd0, 16'd1);
    end_case();

    begin_case("gain shift scales the relock and tracking gains");
    write_register(4'd4, 16'd2);
    preset(4, 39, 2048);
    start_relock();
    check(dut.ctrl.filter.gain == 4 * 512 * 256, $sformatf("relock gain %0d/256 with a shift of 2", dut.ctrl.filter.gain));
    drive_sign(1'b0);
    check(fine == 12'd2048 + 12'd2048 || fine == 12'd4095, $sformatf("fine %0d after a late sign at 2048 steps", fine));
    write_register(4'd0, 16'd1);
    preset(4, 39, 1500);
    write_register(4'd0, 16'd7);
    check(dut.ctrl.filter.gain == 4 * TRACK_GAIN, $sformatf("tracking gain %0d/256 with a shift of 2", dut.ctrl.filter.gain));
    write_register(4'd0, 16'd1);
    write_register(4'd4, 16'd0);
    end_case();

    begin_case("lock asserted on a seeded noisy loop and held");
    preset(4, 39, 1931);
    start_closed_loop(1000.0, 1931.3);
    lock_cycle = -1;
    for (cycle = 0; cycle < 2000 && lock_cycle < 0; cycle++) begin
      closed_loop(1, 2.0, 0.3);
      if (lock)
        lock_cycle = cycle;
    end
    check(lock_cycle >= 0, "no lock within 2000 cycles");
    $display("  lock after %0d cycles, gain %0d/256", lock_cycle, dut.ctrl.filter.gain);
    drop_cycle = -1;
    phase_sum = 0.0;
    phase_peak = 0.0;
    for (cycle = 0; cycle < 4000; cycle++) begin
      closed_loop(1, 2.0, 0.3);
      if (!lock && drop_cycle < 0)
        drop_cycle = cycle;
      phase_sum += phase_ps;
      if (phase_ps > phase_peak || -phase_ps > phase_peak)
        phase_peak = phase_ps > 0.0 ? phase_ps : -phase_ps;
    end
    check(drop_cycle < 0, $sformatf("lock dropped after %0d locked cycles", drop_cycle));
    $display("  mean phase %.2f ps, peak %.1f ps over 4000 locked cycles", phase_sum / 4000.0, phase_peak);
    // a loop of the wrong sign settles on the wrap, half a period away
    check(phase_peak < 30.0, $sformatf("phase reached %.1f ps in lock", phase_peak));
    end_case();

    begin_case("lock dropped on a 0.78 % slip at N = 16 after lock");
    saw_lock = lock;
    check(saw_lock, "loop was not locked before the slip");
    // starting 32 signs into the early half keeps every 128-cycle window within
    // a balance of 32, so only the sign-change count can drop lock
    drop_cycle = -1;
    for (cycle = 0; cycle < 600 && drop_cycle < 0; cycle++) begin
      drive_sign(slip_sign(cycle + 32));
      if (!lock)
        drop_cycle = cycle;
    end
    check(drop_cycle >= 0 && drop_cycle <= 256, $sformatf("lock dropped after %0d slipping cycles", drop_cycle));
    $display("  dropped after %0d cycles", drop_cycle);
    write_register(4'd0, 16'd1);
    end_case();

    begin_case("lock refused on a 0.78 % slip at N = 16 over 2560 cycles");
    preset(0, 39, 1931);
    start_relock();
    for (int k = 0; k < 12 && gear != 2'd2; k++)
      drive_sign(k % 2 == 0);
    check(gear == 2'd2, "tracking not reached");
    // 48 early signs first put each wrap in the middle of a 32-cycle window
    lock_cycles = 0;
    for (cycle = 0; cycle < 2560; cycle++) begin
      drive_sign(slip_sign(cycle + 16));
      lock_cycles += lock;
    end
    $display("  slip_lock_cycles = %0d", lock_cycles);
    check(lock_cycles == 0, "lock asserted on a slipping loop");
    check(gear == 2'd2, "left tracking during the slip");
    write_register(4'd0, 16'd1);
    end_case();

    begin_case("tracking gain holds the loop gain from 1.5 to 6 ps of detector jitter");
    begin
      foreach (jitters_ps[j]) begin
        preset(4, 39, 1931);
        start_closed_loop(200.0, 1931.3);
        closed_loop(3000, jitters_ps[j], 0.0);
        gain_sum[j] = 0.0;
        for (int k = 0; k < 4000; k++) begin
          closed_loop(1, jitters_ps[j], 0.0);
          gain_sum[j] += real'(dut.ctrl.filter.gain);
        end
        // linearised detector gain sqrt(2/pi)/sigma times the phase moved a cycle
        loop_gain[j] = 0.7979 * STEP_PS * gain_sum[j] / 4000.0 / 256.0 / jitters_ps[j];
        $display("  jitter %.1f ps: mean gain %.0f/256, loop gain %.3f, bandwidth %.2f MHz",
                 jitters_ps[j], gain_sum[j] / 4000.0, loop_gain[j], loop_gain[j] * 100.0 / 6.2832);
        check(loop_gain[j] > 0.126 && loop_gain[j] < 0.314,
              $sformatf("loop gain %.3f outside 2 to 5 MHz at %.1f ps", loop_gain[j], jitters_ps[j]));
        check(gain_sum[j] / 4000.0 >= TRACK_MIN && gain_sum[j] / 4000.0 <= TRACK_MAX, "gain outside its bounds");
        write_register(4'd0, 16'd1);
      end
    end
    end_case();

    begin_case("every output known after a second reset");
    reset_dut();
    check(unknown_outputs == 0,
          $sformatf("%0d output bits unknown: %b %b %b", unknown_outputs, seg_lines, lines, dout));
    check(gear == 2'd0 && lock == 1'b0, "reset state");
    end_case();

    $display("cases %0d failures %0d unknown_outputs %0d", cases, failures, unknown_outputs);
    $finish;
  end

  initial begin
    #2_000_000;
    $display("timeout");
    $display("cases %0d failures %0d unknown_outputs %0d", cases, failures + 1, unknown_outputs);
    $finish;
  end

endmodule
