"""Python twin of the control logic whetgear_ctrl, equal to the RTL bit for bit at every rising edge of ref_clk.

Each class below follows one RTL module: ``evaluate`` forms the module's combinational signals from its registers
and inputs, and ``commit`` takes the register values at the edge. Controller.step orders the modules as their
signals flow within one edge.
"""

from dataclasses import dataclass, fields

GEAR_HOLD, GEAR_RELOCK, GEAR_TRACK, GEAR_FREQ = 0, 1, 2, 3
COMMAND_NONE, COMMAND_HOLD, COMMAND_FREQ, COMMAND_RELOCK, COMMAND_TRACK, COMMAND_SLEW = 0, 1, 2, 3, 4, 5
STATE_NAMES = ("idle", "bias", "search", "settle", "acquire", "locked", "failed")
STATE_IDLE, STATE_BIAS, STATE_SEARCH, STATE_SETTLE, STATE_ACQUIRE, STATE_LOCKED, STATE_FAILED = range(7)

ADDR_CTRL, ADDR_RATIO, ADDR_BAND, ADDR_FINE, ADDR_GAIN, ADDR_STORE, ADDR_STEP, ADDR_CARRY = range(8)

CODE_MAX = (1 << 20) - 1
COUNT_BITS = 10
COUNT_MASK = (1 << COUNT_BITS) - 1


@dataclass
class Parameters:
    band_reset: int = 32
    fine_reset: int = 2048
    step_reset: int = 800
    freq_gain: int = 1024 * 256
    freq_igain: int = 8 * 256
    freq_bits: int = 6
    freq_changes: int = 8
    relock_gain: int = 512 * 256
    relock_ishift: int = 3
    relock_stall: int = 4
    relock_stall_gain: int = 64 * 256
    relock_stall_ishift: int = 4
    track_gain: int = 2560
    track_min: int = 96
    track_max: int = 4096
    track_ishift: int = 6
    entry_ishift: int = 4
    adapt_bits: int = 6
    adapt_target: int = 35
    adapt_shift: int = 4
    acquire_cycles: int = 32
    acquire_balance: int = 16
    acquire_changes: int = 6
    hold_cycles: int = 128
    hold_balance: int = 64
    hold_changes: int = 16
    bias_cycles: int = 16
    settle_cycles: int = 5
    timeout_cycles: int = 2000
    moves: int = 3
    activity_cycles: int = 16
    activity_min: int = 4
    coarse_cycles: int = 48
    fine_cycles: int = 96
    step_scale: int = 1667
    reach_shift: int = 4
    reach_margin: int = 2
    preset_limit: int = 1536
    monitor_tolerance: int = 2
    average_shift: int = 8


def clamp_code(value):
    return min(max(value, 0), CODE_MAX)


def gray(value):
    return value ^ (value >> 1)


def binary(code):
    value = 0
    while code:
        value ^= code
        code >>= 1
    return value


class Registers:
    def __init__(self):
        self.en = self.run = self.auto_mode = 0
        self.gain_shift = 0

    def evaluate(self, we, address, data):
        ctrl = we and address == ADDR_CTRL
        self.start = int(ctrl and bool(data & 2) and not self.run)
        self.resume = int(self.start and bool(data & 4))
        self.cold = int(ctrl and bool(data & 8) and not self.auto_mode)
        self.ratio_write = int(we and address == ADDR_RATIO)
        self.band_write = int(we and address == ADDR_BAND)
        self.fine_write = int(we and address == ADDR_FINE)
        self.store_clear = int(we and address == ADDR_STORE and bool(data & 1))
        self.step_write = int(we and address == ADDR_STEP)
        self.weight_write = int(we and address == ADDR_CARRY)
        self.next = (self.en, self.run, self.auto_mode, self.gain_shift)
        if we and address == ADDR_CTRL:
            self.next = (data & 1, (data >> 1) & 1, (data >> 3) & 1, self.gain_shift)
        elif we and address == ADDR_GAIN:
            self.next = (self.en, self.run, self.auto_mode, data & 3)

    def commit(self):
        self.en, self.run, self.auto_mode, self.gain_shift = self.next


class TapCounter:
    """Gray counter in the tap32 domain, whose reset release is synchronised to tap32, read through two ref flops."""

    def __init__(self, edges_at_release=0):
        self.base = edges_at_release
        self.meta = self.sync = 0

    def counter(self, tap32_edges):
        # the first two tap32 edges after the release fill the reset synchroniser
        return max(tap32_edges - self.base - 2, 0) & COUNT_MASK

    def evaluate(self):
        self.count = binary(self.sync)

    def commit(self, tap32_edges):
        self.meta, self.sync = gray(self.counter(tap32_edges)), self.meta


class Search:
    IDLE, ACTIVITY, SETTLE, COUNT = range(4)

    def __init__(self, p):
        self.p = p
        self.phase = self.IDLE
        self.step = self.timer = self.start_count = 0
        self.decided, self.tested = 0, 32
        self.measured = self.measured_count = 0

    def per_count(self, divide):
        return (self.p.step_scale // divide) & 0xFFF

    def end_preset(self, band, window, expected, divide):
        # at band 0 or 63 the target can lie beyond what the frequency gear pulls in from mid-scale, so the
        # fine code starts from the band's own count, at 5e-5 of f a code without the gain shift and less one
        # count for the counting's own error
        outward = (band == 0 and window > expected) or (band == 63 and window < expected)
        counts = min(abs(window - expected), 15)
        offset = min((counts - 1) * self.per_count(divide), self.p.preset_limit) if outward else 0
        self.preset = int(outward)
        self.preset_code = self.p.fine_reset - offset if band == 0 else self.p.fine_reset + offset

    def evaluate(self, start, check, abort, ratio, gain_shift, count):
        p = self.p
        divide = ratio + 4
        coarse = self.step < 5
        expected = (divide * ((p.coarse_cycles if coarse else p.fine_cycles) // 8)) & COUNT_MASK
        last = (p.coarse_cycles if coarse else p.fine_cycles) - 1
        window = (count - self.start_count) & COUNT_MASK
        slow_enough = window <= expected
        bit_mask = 32 >> self.step

        after = dict(phase=self.phase, step=self.step, timer=self.timer, start_count=self.start_count,
                   decided=self.decided, tested=self.tested, measured=self.measured,
                   measured_count=self.measured_count)
        reach_limit = (expected >> p.reach_shift) + p.reach_margin
        self.set_band, self.set_value = 0, self.tested
        self.done, self.result, self.reach, self.step_valid, self.step_codes = 0, self.tested, 0, 0, 0
        self.preset, self.preset_code = 0, p.fine_reset

        if self.phase == self.ACTIVITY:
            if self.timer == p.activity_cycles - 1:
                after.update(timer=0, start_count=count)
                if window >= p.activity_min:
                    after["phase"] = self.SETTLE
            else:
                after["timer"] = self.timer + 1
        elif self.phase == self.SETTLE:
            if self.timer == p.settle_cycles:
                after.update(phase=self.COUNT, timer=0, start_count=count)
            else:
                after["timer"] = self.timer + 1
        elif self.phase == self.COUNT:
            if self.timer != last:
                after["timer"] = self.timer + 1
            else:
                after.update(timer=0, phase=self.SETTLE)
                if self.step < 5:
                    decided = self.tested if slow_enough else self.decided
                    tested = decided | (bit_mask >> 1)
                    after.update(decided=decided, tested=tested, step=self.step + 1)
                    self.set_band, self.set_value = 1, tested
                elif self.step == 5:
                    after.update(measured=self.tested, measured_count=window)
                    if slow_enough and self.tested == 63:
                        after["phase"] = self.IDLE
                        self.done, self.result = 1, 63
                        self.reach = int(abs(window - expected) <= reach_limit)
                        self.end_preset(63, window, expected, divide)
                    else:
                        tested = (self.tested + 1 if slow_enough else self.tested - 1) & 63
                        after.update(tested=tested, step=6)
                        self.set_band, self.set_value = 1, tested
                else:
                    upper_tested = self.tested > self.measured
                    upper_band = self.tested if upper_tested else self.measured
                    lower_band = self.measured if upper_tested else self.tested
                    upper_count = window if upper_tested else self.measured_count
                    lower_count = self.measured_count if upper_tested else window
                    upper_error = abs(upper_count - expected)
                    lower_error = abs(lower_count - expected)
                    if upper_count <= lower_count:
                        counts = 1
                    else:
                        counts = min(upper_count - lower_count, 63)
                    product = ((counts * self.per_count(divide)) << gain_shift) & ((1 << 21) - 1)
                    after["phase"] = self.IDLE
                    self.done = 1
                    self.result = upper_band if upper_error < lower_error else lower_band
                    self.reach = int(min(upper_error, lower_error) <= reach_limit)
                    self.step_valid = 1
                    self.step_codes = 0xFFF if product >> 12 else product
                    self.end_preset(self.result, upper_count if upper_error < lower_error else lower_count,
                                    expected, divide)

        if abort:
            after["phase"] = self.IDLE
        elif start:
            after.update(phase=self.ACTIVITY if check else self.SETTLE, step=0, timer=0, start_count=count,
                       decided=0, tested=32)
        self.next = after

    def commit(self):
        for name, value in self.next.items():
            setattr(self, name, value)


class Store:
    """Valid, band and integrator of each ratio. An update carries its drift d to every other entry M as
    d out[N] in[M] / 2^17, N the ratio being left. The reset weights, 2048 / P^0.7 out and 64 P^0.7 in, give
    d (M / N)^0.7."""

    OUT_WEIGHTS = (776, 664, 584, 525, 478, 440, 409, 382)
    IN_WEIGHTS = (169, 197, 224, 250, 274, 298, 321, 343)
    SCALE_BITS = 17

    def __init__(self):
        self.valid = [0] * 8
        self.band = [0] * 8
        self.integ = [0] * 8
        self.out_weight = list(self.OUT_WEIGHTS)
        self.in_weight = list(self.IN_WEIGHTS)

    def read(self, ratio):
        return self.valid[ratio], self.band[ratio], self.integ[ratio]

    def moved(self, ratio, band, integ, carry=1):
        """Each entry as an update of ratio with band and integ would leave it."""
        follow = carry and self.valid[ratio] and self.band[ratio] == band
        per_divide = (integ - self.integ[ratio]) * self.out_weight[ratio]
        return [clamp_code(self.integ[index] + ((per_divide * self.in_weight[index]) >> self.SCALE_BITS))
                if follow and self.valid[index] and index != ratio else self.integ[index] for index in range(8)]

    def evaluate(self, clear, update, carry, ratio, band, integ, weight_write=0, data=0):
        self.now_moved = self.moved(ratio, band, integ, carry)
        self.next = (list(self.valid), list(self.band), list(self.integ))
        valid, bands, integs = self.next
        if clear:
            self.next = ([0] * 8, bands, integs)
        elif update:
            for index in range(8):
                if index == ratio:
                    valid[index], bands[index], integs[index] = 1, band, integ
                else:
                    integs[index] = self.now_moved[index]
        self.next_weights = (list(self.out_weight), list(self.in_weight))
        if weight_write:
            self.next_weights[(data >> 12) & 1][(data >> 13) & 7] = data & 0xFFF

    def commit(self):
        self.valid, self.band, self.integ = self.next
        self.out_weight, self.in_weight = self.next_weights


class Sequencer:
    NEAR_LOW, NEAR_HIGH = 512, 3584

    def __init__(self, p):
        self.p = p
        self.state = STATE_IDLE
        self.band, self.ratio, self.band_step = p.band_reset, 0, p.step_reset
        self.timer = self.wait_count = self.retried = self.moves = 0
        self.settle_command = COMMAND_FREQ
        self.bias_meta = self.bias_ready = 0

    def evaluate(self, regs, data, gear, integ, average, lock, flag, good, search, store):
        p = self.p
        whole = integ >> 8
        near_low, near_high = whole < self.NEAR_LOW, whole >= self.NEAR_HIGH
        at_end = (near_high and self.band == 63) or (near_low and self.band == 0)
        rail = at_end and whole in (0xFFF, 0)
        timing = self.state in (STATE_BIAS, STATE_SEARCH, STATE_SETTLE, STATE_ACQUIRE)
        timeout = timing and self.timer == p.timeout_cycles - 1
        new_ratio = regs.ratio_write and (data & 7) != self.ratio
        self.store_ratio = data & 7 if regs.ratio_write else self.ratio
        store_valid, store_band, store_integ = store.read(self.store_ratio)
        store_moved = store.moved(self.ratio, self.band, average)[self.store_ratio]

        step_integ = self.band_step << 8
        moved_down = CODE_MAX if integ > CODE_MAX - step_integ else integ + step_integ
        moved_up = 0 if integ < step_integ else integ - step_integ

        state, band, ratio, band_step = self.state, self.band, self.ratio, self.band_step
        timer = self.timer + 1 if timing else 0
        wait, retried, moves, settle_command = self.wait_count, self.retried, self.moves, self.settle_command
        command, load, load_value = COMMAND_NONE, 0, p.fine_reset << 8
        search_start = search_check = search_abort = store_update = store_carry = 0

        if regs.ratio_write:
            ratio = data & 7
        if regs.band_write:
            band = data & 63
        if regs.step_write:
            band_step = data & 0xFFF

        if regs.cold:
            state, timer, wait, retried, moves = STATE_BIAS, 0, 0, 0, 0
            command, search_abort = COMMAND_HOLD, 1
        elif not regs.auto_mode:
            if self.state != STATE_IDLE:
                state, command, search_abort = STATE_IDLE, COMMAND_HOLD, 1
        elif self.state in (STATE_IDLE, STATE_FAILED):
            pass
        elif timeout:
            command, timer = COMMAND_HOLD, 0
            if self.retried:
                state, search_abort = STATE_FAILED, 1
            else:
                state, retried, moves = STATE_SEARCH, 1, 0
                search_start = search_check = load = 1
        elif new_ratio and self.state != STATE_BIAS:
            command, timer, retried, moves = COMMAND_HOLD, 0, 0, 0
            if lock:
                store_update, store_carry = 1, int(self.state == STATE_LOCKED)
            if self.state != STATE_SEARCH and store_valid:
                state, wait, settle_command = STATE_SETTLE, 0, COMMAND_RELOCK
                band, load, load_value = store_band, 1, store_moved if store_carry else store_integ
            else:
                state, search_start, load = STATE_SEARCH, 1, 1
                search_check = int(self.state == STATE_SEARCH)
        elif self.state == STATE_BIAS:
            wait = self.wait_count + 1 if self.bias_ready else 0
            if self.bias_ready and self.wait_count == p.bias_cycles - 1:
                state = STATE_SEARCH
                search_start = search_check = load = 1
        elif self.state == STATE_SEARCH:
            if search.set_band:
                band = search.set_value
            if search.done and not search.reach:
                timer = 0
                if self.retried:
                    state = STATE_FAILED
                else:
                    retried, search_start, search_check, load = 1, 1, 1, 1
            elif search.done:
                band, state, wait, settle_command = search.result, STATE_SETTLE, 0, COMMAND_FREQ
                if search.step_valid:
                    band_step = search.step_codes
                if search.preset:
                    load, load_value = 1, search.preset_code << 8
        elif self.state == STATE_SETTLE:
            wait = self.wait_count + 1
            if self.wait_count == p.settle_cycles - 1:
                state = STATE_ACQUIRE
                command = self.settle_command
        elif self.state in (STATE_ACQUIRE, STATE_LOCKED):
            if gear == GEAR_TRACK and rail:
                state, command = STATE_FAILED, COMMAND_HOLD
            elif gear in (GEAR_FREQ, GEAR_TRACK) and (near_high or near_low) and not at_end:
                command = COMMAND_HOLD
                if self.moves == p.moves:
                    state = STATE_FAILED
                else:
                    state, wait, settle_command, moves, load = STATE_SETTLE, 0, COMMAND_SLEW, self.moves + 1, 1
                    band = (self.band + 1 if near_high else self.band - 1) & 63
                    load_value = moved_up if near_high else moved_down
            elif flag and gear == GEAR_TRACK:
                state, command = STATE_ACQUIRE, COMMAND_FREQ
            elif self.state == STATE_ACQUIRE and lock:
                store_update = int(not store_valid or good)
                if good:
                    state, timer, retried, moves = STATE_LOCKED, 0, 0, 0
            elif self.state == STATE_LOCKED and not lock:
                state = STATE_ACQUIRE

        if search_start:
            band = 32

        self.command, self.load, self.load_value = command, load, load_value
        self.search_start, self.search_check, self.search_abort = search_start, search_check, search_abort
        self.store_update, self.store_carry = store_update, store_carry
        self.restart = int(band != self.band or ratio != self.ratio)
        self.next = dict(state=state, band=band, ratio=ratio, band_step=band_step,
                         timer=timer & ((1 << max(p.timeout_cycles, 1).bit_length()) - 1),
                         wait_count=wait, retried=retried, moves=moves & 3, settle_command=settle_command)

    def commit(self, bias_ok):
        for name, value in self.next.items():
            setattr(self, name, value)
        self.bias_meta, self.bias_ready = int(bool(bias_ok)), self.bias_meta

    @property
    def cal_fail(self):
        return int(self.state == STATE_FAILED)


class Filter:
    def __init__(self, p):
        self.p = p
        self.gear = GEAR_HOLD
        self.gain = p.relock_gain
        self.released = 0
        self.preloaded = 0
        self.integ = p.fine_reset << 8
        self.last_early = self.prior_early = 0
        self.history = 0
        self.run = 0
        self.adapt_count = self.adapt_changes = 0
        self.fresh = 0
        self.freq_armed = self.freq_count = self.freq_changes = self.freq_sum = 0

    def evaluate(self, early, command, gain_shift, load, load_value):
        p = self.p
        gain_mask = (1 << 22) - 1
        freq_gain = (p.freq_gain << gain_shift) & gain_mask
        freq_igain = (p.freq_igain << gain_shift) & gain_mask
        relock_gain = (p.relock_gain << gain_shift) & gain_mask
        stall_gain = (p.relock_stall_gain << gain_shift) & gain_mask
        track_gain = (p.track_gain << gain_shift) & gain_mask
        track_min = (p.track_min << gain_shift) & gain_mask
        track_max = (p.track_max << gain_shift) & gain_mask

        changed = bool(self.history & 1) and early != self.last_early
        changed_lag2 = bool(self.history & 2) and early != self.prior_early
        window_changes = self.adapt_changes + changed_lag2
        adapt_end = self.adapt_count == (1 << p.adapt_bits) - 1

        run_next = min(self.run + 1, 7) if self.history & 1 and not changed else 0
        stalled = self.preloaded and run_next >= p.relock_stall and self.gain <= stall_gain

        gear_next, gain_next, released_next = self.gear, self.gain, self.released
        if self.gear == GEAR_RELOCK:
            if changed:
                gain_next, released_next = self.gain >> 1, int(self.released or not self.preloaded)
                if self.gain >> 1 <= track_gain:
                    gear_next, gain_next = GEAR_TRACK, track_gain
            elif stalled:
                released_next = 1
        elif self.gear == GEAR_TRACK and adapt_end:
            if window_changes > p.adapt_target:
                gain_next = self.gain - (self.gain >> p.adapt_shift)
            elif window_changes < p.adapt_target:
                gain_next = self.gain + (self.gain >> p.adapt_shift)
            gain_next = min(max(gain_next, track_min), track_max)

        istep = 0
        if self.gear == GEAR_RELOCK and released_next:
            istep = gain_next >> (p.relock_stall_ishift if self.preloaded else p.relock_ishift)
        elif self.gear == GEAR_TRACK:
            istep = gain_next >> (p.entry_ishift if self.fresh else p.track_ishift)
        elif self.gear == GEAR_FREQ:
            istep = freq_igain
        direction = -1 if early else 1
        integ_next = clamp_code(self.integ + direction * istep)
        swing = min(gain_next, integ_next, CODE_MAX - integ_next)
        self.code = self.integ if self.gear == GEAR_HOLD else clamp_code(integ_next + direction * swing)

        freq_mask = (1 << p.freq_bits) - 1
        freq_end = bool(self.freq_armed) and self.freq_count == freq_mask
        freq_changes_next = self.freq_changes + changed
        freq_sum_next = (self.freq_sum + self.code) & ((1 << (20 + p.freq_bits)) - 1)
        freq_exit = self.gear == GEAR_FREQ and freq_end and freq_changes_next >= p.freq_changes

        after = dict(gear=self.gear, gain=self.gain, released=self.released, preloaded=self.preloaded,
                   integ=self.integ, run=self.run,
                   last_early=int(early), prior_early=self.last_early, history=self.history,
                   adapt_count=self.adapt_count, adapt_changes=self.adapt_changes, fresh=self.fresh,
                   freq_armed=self.freq_armed, freq_count=self.freq_count, freq_changes=self.freq_changes,
                   freq_sum=self.freq_sum)
        if command == COMMAND_HOLD:
            after.update(gear=GEAR_HOLD, history=0)
        elif command == COMMAND_FREQ:
            after.update(gear=GEAR_FREQ, gain=freq_gain, history=0, freq_armed=0, freq_count=0, freq_changes=0,
                       freq_sum=0)
        elif command == COMMAND_RELOCK:
            after.update(gear=GEAR_RELOCK, gain=relock_gain, released=0, preloaded=1, history=0, run=0)
        elif command == COMMAND_SLEW:
            after.update(gear=GEAR_RELOCK, gain=relock_gain, released=1, preloaded=0, history=0)
        elif command == COMMAND_TRACK:
            after.update(gear=GEAR_TRACK, gain=track_gain, history=0, adapt_count=0, adapt_changes=0, fresh=1)
        elif self.gear != GEAR_HOLD:
            after["history"] = ((self.history << 1) | 1) & 3
            if freq_exit:
                after.update(gear=GEAR_RELOCK, gain=relock_gain, released=0, preloaded=0, history=0,
                           integ=freq_sum_next >> p.freq_bits)
            else:
                after.update(gear=gear_next, gain=gain_next, released=released_next, integ=integ_next, run=run_next)
                if self.gear == GEAR_RELOCK and gear_next == GEAR_TRACK:
                    after.update(adapt_count=0, adapt_changes=0, fresh=1)
            if self.gear == GEAR_TRACK:
                after["adapt_count"] = (self.adapt_count + 1) & ((1 << p.adapt_bits) - 1)
                after["adapt_changes"] = 0 if adapt_end else window_changes
                after["fresh"] = int(self.fresh and not adapt_end)
            if self.gear == GEAR_FREQ and not self.freq_armed:
                after["freq_armed"] = int(changed)
            elif self.gear == GEAR_FREQ:
                after["freq_count"] = (self.freq_count + 1) & freq_mask
                after["freq_changes"] = 0 if freq_end else freq_changes_next
                after["freq_sum"] = 0 if freq_end else freq_sum_next
        if load:
            after["integ"] = load_value
        self.next = after

    def commit(self):
        for name, value in self.next.items():
            setattr(self, name, value)


class Average:
    """Mean of the integrator since tracking began, which the store takes; it follows the integrator in every other
    gear. The weight of each new value halves as the count of tracking cycles doubles, down to 2^-average_shift."""

    def __init__(self, p):
        self.p = p
        self.average = p.fine_reset << 8
        self.count = 0

    def evaluate(self, tracking, integ):
        limit = 1 << self.p.average_shift
        shift = min((self.count + 1).bit_length() - 1, self.p.average_shift)
        if tracking:
            self.next = (self.average + ((integ - self.average) >> shift), min(self.count + 1, limit))
        else:
            self.next = (integ, 0)

    def commit(self):
        self.average, self.count = self.next


class DeltaSigma:
    def __init__(self, p):
        self.residue = 0
        self.fine = p.fine_reset

    def evaluate(self, code):
        total = self.residue + (code & 0xFF)
        whole = code >> 8
        self.next = (total & 0xFF, 0xFFF if whole == 0xFFF else whole + (total >> 8))

    def commit(self):
        self.residue, self.fine = self.next


class LockDetector:
    def __init__(self, p):
        self.p = p
        self.lock = self.last_early = self.valid = 0
        self.early_history = [0] * p.acquire_cycles
        self.change_history = [0] * p.acquire_cycles
        self.filled = self.early_window = self.change_window = 0
        self.count = self.early_count = self.change_count = 0

    def evaluate(self, early, tracking, flag):
        p = self.p
        early = int(early)
        changed = int(bool(self.valid) and early != self.last_early)
        if not tracking:
            self.next = dict(lock=0, last_early=self.last_early, valid=0, early_history=[0] * p.acquire_cycles,
                             change_history=[0] * p.acquire_cycles, filled=0, early_window=0, change_window=0,
                             count=0, early_count=0, change_count=0)
            return
        acquire_low = (p.acquire_cycles - p.acquire_balance) // 2
        acquire_high = (p.acquire_cycles + p.acquire_balance) // 2
        hold_low = (p.hold_cycles - p.hold_balance) // 2
        hold_high = (p.hold_cycles + p.hold_balance) // 2
        early_window = self.early_window + early - self.early_history[-1]
        change_window = self.change_window + changed - self.change_history[-1]
        acquire_ok = (self.filled >= p.acquire_cycles - 1 and acquire_low <= early_window <= acquire_high
                      and change_window >= p.acquire_changes)
        early_total = self.early_count + early
        change_total = self.change_count + changed
        hold_ok = hold_low <= early_total <= hold_high and change_total >= p.hold_changes

        after = dict(last_early=early, valid=1,
                   early_history=[early] + self.early_history[:-1],
                   change_history=[changed] + self.change_history[:-1],
                   early_window=early_window, change_window=change_window,
                   filled=min(self.filled + 1, p.acquire_cycles))
        if not self.lock or flag:
            after.update(lock=int(acquire_ok and not flag), count=0, early_count=0, change_count=0)
        elif self.count == p.hold_cycles - 1:
            after.update(lock=int(hold_ok), count=0, early_count=0, change_count=0)
        else:
            after.update(lock=self.lock, count=self.count + 1, early_count=early_total, change_count=change_total)
        self.next = after

    def commit(self):
        for name, value in self.next.items():
            setattr(self, name, value)


class Monitor:
    def __init__(self, p):
        self.p = p
        self.phase = self.filled = self.sample = self.older = 0
        self.flag = self.good = 0

    def evaluate(self, enable, restart, ratio, count):
        after = dict(phase=self.phase, filled=self.filled, sample=self.sample, older=self.older, flag=self.flag,
                   good=self.good)
        if restart or not enable:
            after.update(phase=0, filled=0, flag=0, good=0)
        else:
            after["phase"] = (self.phase + 1) & 127
            if self.phase == 0:
                if self.filled == 2:
                    window = (count - self.older) & COUNT_MASK
                    expected = 32 * (ratio + 4)
                    after["flag"] = int(abs(window - expected) >= self.p.monitor_tolerance)
                    after["good"] = 1 - after["flag"]
                else:
                    after["filled"] = self.filled + 1
                after.update(older=self.sample, sample=count)
        self.next = after

    def commit(self):
        for name, value in self.next.items():
            setattr(self, name, value)


class Controller:
    """The control logic at the reference rate. write() queues a register write for the next step."""

    def __init__(self, **parameters):
        names = {field.name for field in fields(Parameters)}
        unknown = set(parameters) - names
        if unknown:
            raise TypeError(f"unknown parameters: {', '.join(sorted(unknown))}")
        self.parameters = Parameters(**parameters)
        self.reset()

    def reset(self, tap32_edges=0):
        """As rst_n held low. tap32_edges is the cumulative tap32 count when rst_n is released."""
        p = self.parameters
        self.registers = Registers()
        self.tap_counter = TapCounter(tap32_edges)
        self.search = Search(p)
        self.store = Store()
        self.sequencer = Sequencer(p)
        self.filter = Filter(p)
        self.average = Average(p)
        self.delta_sigma = DeltaSigma(p)
        self.lock_detector = LockDetector(p)
        self.monitor = Monitor(p)
        self.pending = None

    def write(self, address, data):
        if not 0 <= address < 16 or not 0 <= data < 1 << 16:
            raise ValueError(f"register write out of range: address {address}, data {data}")
        self.pending = (address, data)

    def step(self, early, tap32_edges, bias_ok):
        """One rising edge of ref_clk."""
        we, address, data = (1, *self.pending) if self.pending else (0, 0, 0)
        self.pending = None
        early = int(bool(early))
        regs, sequencer, filt = self.registers, self.sequencer, self.filter

        regs.evaluate(we, address, data)
        self.tap_counter.evaluate()
        count = self.tap_counter.count

        # the search's outputs do not depend on start or abort, which the sequencer forms from them, so the
        # search is evaluated once for its outputs and again for its next state
        self.search.evaluate(0, 0, 0, sequencer.ratio, regs.gain_shift, count)
        sequencer.evaluate(regs, data, filt.gear, filt.integ, self.average.average, self.lock_detector.lock,
                           self.monitor.flag, self.monitor.good, self.search, self.store)
        self.search.evaluate(sequencer.search_start, sequencer.search_check, sequencer.search_abort,
                             sequencer.ratio, regs.gain_shift, count)

        if sequencer.command != COMMAND_NONE:
            command = sequencer.command
        elif sequencer.state == STATE_IDLE:
            if regs.start:
                command = COMMAND_TRACK if regs.resume else COMMAND_RELOCK
            else:
                command = COMMAND_HOLD if not regs.run else COMMAND_NONE
        else:
            command = COMMAND_NONE
        load = sequencer.load or regs.fine_write
        load_value = sequencer.load_value if sequencer.load else (data & 0xFFF) << 8

        filt.evaluate(early, command, regs.gain_shift, load, load_value)
        self.delta_sigma.evaluate(filt.code)
        self.monitor.evaluate(filt.gear == GEAR_TRACK, sequencer.restart, sequencer.ratio, count)
        self.lock_detector.evaluate(early, filt.gear == GEAR_TRACK, self.monitor.flag)
        self.average.evaluate(filt.gear == GEAR_TRACK, filt.integ)
        self.store.evaluate(regs.store_clear, sequencer.store_update, sequencer.store_carry, sequencer.ratio,
                            sequencer.band, self.average.average, regs.weight_write, data)

        regs.commit()
        self.tap_counter.commit(tap32_edges)
        self.search.commit()
        sequencer.commit(bias_ok)
        filt.commit()
        self.average.commit()
        self.delta_sigma.commit()
        self.monitor.commit()
        self.lock_detector.commit()
        self.store.commit()

    # outputs after the last step

    @property
    def band(self):
        return self.sequencer.band

    @property
    def fine(self):
        return self.delta_sigma.fine

    @property
    def ratio(self):
        return self.sequencer.ratio

    @property
    def en(self):
        return self.registers.en

    @property
    def lock(self):
        return self.lock_detector.lock

    @property
    def gear(self):
        return self.filter.gear

    @property
    def cal_fail(self):
        return self.sequencer.cal_fail

    @property
    def flag(self):
        return self.monitor.flag

    @property
    def integ(self):
        return self.filter.integ

    @property
    def state(self):
        return STATE_NAMES[self.sequencer.state]
