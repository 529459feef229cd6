import copy
import math
from dataclasses import dataclass, field

import numpy as np

from whetgear.plant import Plant

AVERAGE_CYCLES = 32
FREQUENCY_PPM = 200
RJ_BAND_HZ = (10e3, 50e6)


@dataclass
class Trace:
    """One entry a reference cycle, taken at the ref edge that ends it."""

    ring_phase: list = field(default_factory=list)
    error_s: list = field(default_factory=list)
    early: list = field(default_factory=list)
    lock: list = field(default_factory=list)
    gear: list = field(default_factory=list)
    band: list = field(default_factory=list)
    fine: list = field(default_factory=list)
    ratio: list = field(default_factory=list)
    state: list = field(default_factory=list)

    def arrays(self):
        return {name: np.asarray(values) for name, values in self.__dict__.items()}


class Loop:
    """The controller and the plant closed one reference cycle at a time. At each ref edge the controller takes the
    sign, the tap32 count and bias_ok that the plant gives it, and the plant then runs one period on the new codes."""

    def __init__(self, controller, plant):
        self.controller = controller
        self.plant = plant
        self.trace = Trace()
        self.cycles = 0
        # fractional change of the ring's frequency each reference cycle
        self.drift = 0.0

    def step(self, ref_offset_s=0.0):
        controller, plant = self.controller, self.plant
        controller.step(plant.early, plant.tap32_edges, plant.bias_ok)
        if self.drift:
            plant.frequency_scale *= 1 + self.drift
        self.step_plant(ref_offset_s)

    def step_plant(self, ref_offset_s=0.0):
        """The plant's period after a controller step that was taken on its own."""
        controller, plant = self.controller, self.plant
        plant.cycle(controller.band, controller.fine, controller.ratio, controller.en, ref_offset_s=ref_offset_s)
        trace = self.trace
        trace.ring_phase.append(plant.phase)
        trace.error_s.append(plant.phase_error_s)
        trace.early.append(plant.early)
        trace.lock.append(controller.lock)
        trace.gear.append(controller.gear)
        trace.band.append(controller.band)
        trace.fine.append(controller.fine)
        trace.ratio.append(controller.ratio)
        trace.state.append(getattr(controller, "state", ""))
        self.cycles += 1

    def run(self, cycles, until=None):
        for _ in range(cycles):
            self.step()
            if until is not None and until(self):
                return True
        return until is None


def average_frequency_ppm(ring_phase, n, cycles=AVERAGE_CYCLES):
    """fb's frequency over the `cycles` reference periods that end at each edge, against f_ref, in ppm."""
    ring_phase = np.asarray(ring_phase, float)
    if ring_phase.size <= cycles:
        raise ValueError(f"{ring_phase.size} cycles cannot hold a {cycles}-cycle average")
    return ((ring_phase[cycles:] - ring_phase[:-cycles]) / (n * cycles) - 1) * 1e6


def settled_after(lock, ring_phase, n, start=0):
    """Cycles from `start` until lock is asserted and the 32-cycle average is within 200 ppm, both held to the end
    of the record; None when that never happens. ring_phase is the ring's count at each ref edge."""
    lock = np.asarray(lock, bool)
    ppm = average_frequency_ppm(ring_phase, n)
    inside = np.concatenate([np.zeros(AVERAGE_CYCLES, bool), np.abs(ppm) <= FREQUENCY_PPM])
    good = lock & inside
    if not good[-1]:
        return None
    last_bad = np.flatnonzero(~good[start:])
    first = start if last_bad.size == 0 else start + int(last_bad[-1]) + 1
    return first - start


def output_time_error(ring_phase, n, period, ref_offsets=None):
    """The output's time error against the ideal grid at each ref edge: ring cycles short of N a period, in
    seconds of ring time, plus the ref edge's own move off the grid (the ring was read there), with the mean
    frequency offset removed."""
    ring_phase = np.asarray(ring_phase, float)
    cycles = np.arange(ring_phase.size)
    error = (n * cycles - (ring_phase - ring_phase[0])) * period / n
    if ref_offsets is not None:
        error = error + np.asarray(ref_offsets, float)
    slope = np.polyfit(cycles, error, 1)
    return error - np.polyval(slope, cycles)


def phase_noise_integral(time_error, period, band=RJ_BAND_HZ, segment=16384):
    """rms of the time error within `band`, from a Hann-windowed Welch estimate of its one-sided spectrum."""
    time_error = np.asarray(time_error, float)
    if time_error.size < 2 * segment:
        raise ValueError(f"{time_error.size} samples are too few for segments of {segment}")
    window = np.hanning(segment)
    step = segment // 2
    spectra = []
    for start in range(0, time_error.size - segment + 1, step):
        part = time_error[start:start + segment]
        part = (part - part.mean()) * window
        spectra.append(np.abs(np.fft.rfft(part)) ** 2)
    density = 2 * period * np.mean(spectra, axis=0) / np.sum(window ** 2)
    frequencies = np.fft.rfftfreq(segment, period)
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    resolution = frequencies[1]
    return math.sqrt(float(np.sum(density[inside])) * resolution), frequencies, density


def tone_transfer(input_s, output_s, frequencies, period):
    """Complex gain from input to output at each tone, by correlating both with the tone over whole records."""
    input_s, output_s = np.asarray(input_s, float), np.asarray(output_s, float)
    times = np.arange(input_s.size) * period
    gains = []
    for frequency in frequencies:
        tone = np.exp(-2j * math.pi * frequency * times)
        gains.append(np.sum(output_s * tone) / np.sum(input_s * tone))
    return np.array(gains)


def bandwidth(frequencies, gains, smooth=1):
    """The lowest frequency where |H| falls through 1/sqrt(2), interpolated in log f; None if it never does, or
    if it is below 1/sqrt(2) at the first tone. With smooth = 3, |H| is first averaged over each tone and its
    neighbours, because tones measured in a noisy loop scatter."""
    magnitude = np.abs(np.asarray(gains))
    frequencies = np.asarray(frequencies, float)
    if smooth > 1:
        padded = np.pad(magnitude, smooth // 2, mode="edge")
        magnitude = np.convolve(padded, np.ones(smooth) / smooth, "valid")
    below = np.flatnonzero(magnitude < 1 / math.sqrt(2))
    if below.size == 0 or below[0] == 0:
        return None
    k = int(below[0])
    a, b = magnitude[k - 1], magnitude[k]
    fraction = (a - 1 / math.sqrt(2)) / (a - b)
    return float(np.exp(np.log(frequencies[k - 1]) + fraction * (np.log(frequencies[k]) - np.log(frequencies[k - 1]))))


def tones(low=0.3e6, high=20e6, count=10, period=10e-9, cycles=2 ** 16):
    """Log-spaced tone frequencies, each a whole number of cycles in the record so the tones stay apart."""
    record = cycles * period
    wanted = np.geomspace(low, high, count)
    return np.unique(np.round(wanted * record)) / record


# sequences of the control logic, as software drives its registers

ADDR_CTRL, ADDR_RATIO, ADDR_BAND, ADDR_FINE, ADDR_GAIN = range(5)
CTRL_EN, CTRL_RUN, CTRL_RESUME, CTRL_AUTO = 1, 2, 4, 8
STATE_LOCKED = 5
RATIOS = (16, 20, 24, 28, 32)
DESIGN_STEP_PPM = 50


def gain_shift(parameters, band, fine):
    """The gain register: every gain of the logic assumes a fine step of 50 ppm and scales by a power of two."""
    low, high = parameters.frequency(band, max(fine - 64, 0)), parameters.frequency(band, min(fine + 64, 4095))
    step_ppm = (high / low - 1) / (min(fine + 64, 4095) - max(fine - 64, 0)) * 1e6
    return int(min(max(round(math.log2(DESIGN_STEP_PPM / step_ppm)), 0), 3))


def write(loop, address, data, ref_offset_s=0.0):
    loop.controller.write(address, data)
    loop.step(ref_offset_s)


def run_until(loop, done, limit):
    """Steps until done(loop) or the limit; returns the cycles taken, or None."""
    for cycle in range(limit):
        loop.step()
        if done(loop):
            return cycle + 1
    return None


def cold_start(parameters, n, shift, seed=1, ring_start_s=0.0, scale=1.0, limit=2500, tap_origin=None,
               done=None):
    """From reset with the ring off: the ratio write, then en with automatic mode, run until done(loop), by default
    the locked state. Returns the loop and the cycle of the enabling write within its trace."""
    from whetgear.control import Controller

    plant = Plant(parameters, n, seed=seed, ring_start_s=ring_start_s, cold=True)
    plant.frequency_scale = scale
    if tap_origin is not None:
        plant.tap_origin = tap_origin
    loop = Loop(Controller(), plant)
    write(loop, ADDR_GAIN, shift)
    write(loop, ADDR_RATIO, n // 4 - 4)
    start = len(loop.trace.lock)
    write(loop, ADDR_CTRL, CTRL_EN | CTRL_AUTO)
    run_until(loop, done or (lambda lp: lp.controller.sequencer.state == STATE_LOCKED), limit)
    return loop, start


def relock_time(loop, n, start, hold=64, limit=1500):
    """Cycles from the write at `start` until lock and a 32-cycle average within 200 ppm hold for `hold` cycles."""
    for _ in range(limit // 50):
        if len(loop.trace.lock) - start > hold + AVERAGE_CYCLES:
            trace = loop.trace
            settled = settled_after(trace.lock[start:], trace.ring_phase[start:], n)
            if settled is not None and len(trace.lock) - start - settled >= hold:
                return settled
        loop.run(50)
    return None


def visit_all(parameters, shift, seed=1, temperature_c=None):
    """Cold start at N = 16, then every other ratio in turn, each locked, so the store holds all five."""
    from whetgear.control import Controller

    plant = Plant(parameters, RATIOS[0], seed=seed, cold=True)
    if temperature_c is not None:
        plant.temperature_c = temperature_c
    loop = Loop(Controller(), plant)
    write(loop, ADDR_GAIN, shift)
    write(loop, ADDR_RATIO, 0)
    write(loop, ADDR_CTRL, CTRL_EN | CTRL_AUTO)
    for n in RATIOS:
        if n != RATIOS[0]:
            write(loop, ADDR_RATIO, n // 4 - 4)
        if run_until(loop, lambda lp: lp.controller.sequencer.state == STATE_LOCKED, 4000) is None:
            raise ModelError(f"the model did not lock at N = {n} while visiting the ratios")
        loop.run(100)
    return loop


class ModelError(RuntimeError):
    pass


def settle_into(base, n):
    """A copy of the visited loop relocked into ratio n and left 100 cycles in lock."""
    base.trace = Trace()
    loop = copy.deepcopy(base)
    write(loop, ADDR_RATIO, n // 4 - 4)
    if run_until(loop, lambda lp: lp.controller.sequencer.state == STATE_LOCKED, 3000) is None:
        raise ModelError(f"the model did not relock into N = {n}")
    loop.run(100)
    # the history is not needed by the copies and would make each copy slow
    loop.trace = Trace()
    return loop


# 0.5 ms for the whole range: far faster than a die warms, and slow enough for the tracking gear to follow (it
# loses lock on the 3 % of typ in 0.05 ms)
TEMPERATURE_RAMP_CYCLES = 50000


def ramp_temperature(loop, temperature_c, cycles=TEMPERATURE_RAMP_CYCLES):
    """Moves the plant's temperature in a straight line to temperature_c over `cycles` reference cycles. Returns
    the cycles in which lock was low."""
    start = loop.plant.temperature_c
    unlocked = 0
    for k in range(1, cycles + 1):
        loop.plant.temperature_c = start + (temperature_c - start) * k / cycles
        loop.step()
        unlocked += not loop.controller.lock
    loop.trace = Trace()
    return unlocked


def relock_case(settled, target, error_s, scale=1.0, temperature_c=None):
    """Changes the ring's scale or temperature, writes the target ratio with fb error_s from the edge that takes
    it, and times the relock in cycles (None if it never comes)."""
    loop = copy.deepcopy(settled)
    loop.plant.frequency_scale = scale
    if temperature_c is not None:
        loop.plant.temperature_c = temperature_c
    start = len(loop.trace.lock)
    loop.controller.write(ADDR_RATIO, target // 4 - 4)
    loop.controller.step(loop.plant.early, loop.plant.tap32_edges, loop.plant.bias_ok)
    loop.plant.align(error_s, target)
    loop.step_plant()
    return relock_time(loop, target, start)


RELOCK_ERRORS = (-6e-9, -3e-9, 0.0, 3e-9, 6e-9)


def relock_figures(parameters, targets, shift, far_temperature_c, seed=1, limit=1500):
    """Worst relock over every ordered pair of ratios and start error, with the stored codes exact, two fine steps
    either way off, and stored at the far end of the temperature range. Codes stored at the far end are carried
    back by the store: the loop stays locked at the source ratio while the temperature returns to the corner's,
    and the ratio write moves every stored integrator by the drift seen there. A loop that cannot lock at every
    ratio to store the codes counts as a relock that never comes."""
    period = parameters.ref_period_s
    worst, worst_case, count = 0, None, 0
    here, unlocked = {}, 0
    for label_far in (False, True):
        if label_far:
            here = {"relock_stored_here_ns": worst * period * 1e9}
        try:
            visited = visit_all(parameters, shift, seed, temperature_c=far_temperature_c if label_far else None)
        except ModelError as error:
            figures = relock_result(limit, (0, 0, 0.0, f"visit failed: {error}"), count, period, failed=1)
            figures["relock_visit_failed_far"] = int(label_far)
            return figures | here
        for source in RATIOS:
            try:
                settled = settle_into(visited, source)
            except ModelError:
                return relock_result(limit, (source, source, 0.0, "relock into the source failed"), count, period,
                                     failed=1) | here
            if label_far:
                unlocked += ramp_temperature(settled, parameters.temperature_c)
                here["relock_ramp_unlocked_cycles"] = unlocked
            for target in RATIOS:
                if target == source:
                    continue
                band, fine = targets[target]
                step = parameters.frequency(band, fine + 1) / parameters.frequency(band, fine) - 1
                if label_far:
                    cases = [("stored at the far temperature", 1.0, None)]
                else:
                    cases = [("exact", 1.0, None), ("two steps high", 1 + 2 * step, None),
                             ("two steps low", 1 - 2 * step, None)]
                for label, scale, temperature in cases:
                    for error in RELOCK_ERRORS:
                        cycles = relock_case(settled, target, error, scale, temperature)
                        count += 1
                        if cycles is None:
                            # nothing can be worse than no relock, so the search stops at the first
                            return relock_result(limit, (source, target, error, label), count, period,
                                                 failed=1) | here
                        if cycles > worst:
                            worst, worst_case = cycles, (source, target, error, label)
    return relock_result(worst, worst_case, count, period) | here


def relock_result(cycles, case, count, period, failed=0):
    source, target, error, label = case
    return {"relock_ns": cycles * period * 1e9, "relock_cases": count, "relock_failed": failed,
            "relock_worst_from_n": source, "relock_worst_to_n": target, "relock_worst_error_ns": error * 1e9,
            "relock_worst_case": label}


# the band search's worst residual

TAP_DIVIDE = 32
# the count that the logic takes at an edge is tap32's count at the ring phase of the trace entry three edges
# before, one of them the plant's own and two the synchroniser's
COUNT_LAG = 3


def centre_code(parameters, band, scale, frequency):
    """Fractional fine code at which band runs at frequency with the ring scaled."""
    low, high = 0.0, 4095.0
    for _ in range(40):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if parameters.frequency(band, middle) * scale < frequency else (low, middle)
    return 0.5 * (low + high)


def searched_band(trace, start):
    """The band that the search left, read at the first settle state from start; None if it never left one."""
    states = trace.state[start:]
    return trace.band[start + states.index("settle")] if "settle" in states else None


def worst_residual_start(parameters, n, shift, seed=1, limit=2500):
    """Cold start in which the band search leaves the widest error it can. A coarse step keeps its band when it
    counts at most 6P tap32 edges over 48 cycles, and a band almost one count fast still does so when its window
    opens just after an edge. The ring is scaled so that an even band, at mid-scale, runs one ring cycle short of
    6P + 1 counts, and tap32 is placed half a ring cycle past the window's opening. The odd band above it is then
    too fast at step 6, and step 7 keeps the even band. Returns the loop, the cycle of the enabling write, the
    scale, the band the search left and the residual in fine codes below mid-scale."""
    from whetgear.control import Parameters

    logic = Parameters()
    period = parameters.ref_period_s
    target = n / period
    expected = n // 4 * (logic.coarse_cycles // 8)
    cycles = TAP_DIVIDE * (expected + 1) - 1
    # band 0 is never counted by a coarse step, so the even bands from 2 up are the ones a step can keep
    scales = {band: cycles / (logic.coarse_cycles * period * parameters.frequency(band, logic.fine_reset))
              for band in range(2, 64, 2)}

    def clear_path(band):
        # every coarse step before the band's own must keep or drop its band whatever tap32's phase
        tested = [(band & -(2 * mask)) | mask for mask in (32, 16, 8, 4, 2)]
        return all(parameters.frequency(other, logic.fine_reset) * scales[band] <= target
                   for other in tested if other < band)

    band = min([b for b in scales if clear_path(b)] or scales, key=lambda b: abs(math.log(scales[b])))
    scale = scales[band]

    def window_opens(loop):
        search = loop.controller.search
        return search.phase == search.COUNT and search.timer == 0 and search.step < 5 and loop.controller.band == band

    # a first run finds the ring phase at which the window opens, and the second, from the same seed, runs the
    # same way up to there
    probe, _ = cold_start(parameters, n, shift, seed, scale=scale, limit=limit, done=window_opens)
    origin = (probe.trace.ring_phase[-1 - COUNT_LAG] - 0.5) % TAP_DIVIDE if window_opens(probe) else None
    loop, start = cold_start(parameters, n, shift, seed, scale=scale, limit=limit, tap_origin=origin)
    chosen = searched_band(loop.trace, start)
    residual = math.nan if chosen is None else logic.fine_reset - centre_code(parameters, chosen, scale, n / period)
    return loop, start, scale, chosen, residual


def cold_start_figures(parameters, targets, shift, seed=1, ring_late_s=1e-6, limit=2500):
    """Worst cold start over N, with the target at mid band and scaled to fine 256 and 3840 of its band, and with
    the ring starting at once after the bias or ring_late_s after power-up, and at N = 16 with the widest residual
    that the band search can leave."""
    period = parameters.ref_period_s
    worst, worst_case, count = 0, None, 0
    for n in RATIOS:
        band, fine = targets[n]
        target = n / period
        scales = [1.0] + [target / parameters.frequency(band, code) for code in (256, 3840)]
        for scale, late in [(scale, 0.0) for scale in scales] + [(1.0, ring_late_s)]:
            loop, start = cold_start(parameters, n, shift, seed, late, scale, limit)
            cycles = relock_time(loop, n, start, limit=limit)
            count += 1
            cycles = limit if cycles is None else cycles
            if cycles > worst:
                worst, worst_case = cycles, (n, scale, late)

    loop, start, scale, band, residual = worst_residual_start(parameters, RATIOS[0], shift, seed, limit)
    cycles = relock_time(loop, RATIOS[0], start, limit=limit)
    count += 1
    cycles = limit if cycles is None else cycles
    if cycles > worst:
        worst, worst_case = cycles, (RATIOS[0], scale, 0.0)
    n, worst_scale, late = worst_case
    return {"cold_start_ns": worst * period * 1e9, "cold_start_cases": count, "cold_start_worst_n": n,
            "cold_start_worst_scale": worst_scale, "cold_start_worst_ring_late_ns": late * 1e9,
            "cold_start_residual_ns": cycles * period * 1e9, "cold_start_residual_fine": residual,
            "cold_start_residual_band": band, "cold_start_residual_scale": scale}


# a band move in service

# 2 ppm a reference cycle (200 ppm/us) is far faster than a die drifts, and a third of the rate at which tracking
# was seen to lose lock
BAND_MOVE_DRIFT = 2e-6


def band_move_figures(parameters, shift, n=16, seed=1, drift=BAND_MOVE_DRIFT, limit=1500):
    """A cold start at ratio n, then the ring slowing by `drift` each cycle until the integrator reaches the top
    eighth of the fine range and the band moves up. The drift goes on through the relock, which is timed from the
    move as relock_time times a ratio write."""
    period = parameters.ref_period_s
    failed = {"band_move_relock_ns": limit * period * 1e9, "band_move_failed": 1}
    loop, _ = cold_start(parameters, n, shift, seed)
    if loop.controller.sequencer.state != STATE_LOCKED:
        return failed

    loop.trace = Trace()
    loop.drift = -drift
    band = loop.controller.band
    unlocked = 0
    # a fifth of the frequency is more than the fine range holds
    for cycle in range(int(0.2 / drift)):
        loop.step()
        if loop.controller.band != band:
            break
        unlocked += not loop.controller.lock
    else:
        return failed | {"band_move_unlocked_cycles": unlocked}

    moved = len(loop.trace.lock) - 1
    controller = loop.controller
    landing = controller.integ / 256 - centre_code(parameters, controller.band, loop.plant.frequency_scale, n / period)
    cycles = relock_time(loop, n, moved, limit=limit)
    return {"band_move_relock_ns": (limit if cycles is None else cycles) * period * 1e9,
            "band_move_failed": int(cycles is None), "band_move_drift_cycles": cycle + 1,
            "band_move_unlocked_cycles": unlocked, "band_move_from_band": band,
            "band_move_step_codes": controller.sequencer.band_step, "band_move_landing_codes": landing}


def phase_step(parameters, band, fine, n, shift, error_s, run_word, cycles, scale=1.0):
    """The loop bench's runs in the model: presets written with the ring held, fb error_s from the edge that takes
    the run write, then `cycles` reference cycles. Returns fb's error at that edge and at each one after it, and
    the lock flag at each."""
    from whetgear.control import Controller

    controller = Controller()
    for address, data in ((ADDR_FINE, fine), (ADDR_RATIO, n // 4 - 4), (ADDR_BAND, band), (ADDR_GAIN, shift)):
        controller.write(address, data)
        controller.step(0, 0, 1)
    plant = Plant(parameters, n, start_error_s=error_s)
    plant.frequency_scale = scale
    loop = Loop(controller, plant)
    controller.write(ADDR_CTRL, run_word)
    loop.run(cycles)
    return np.concatenate([[error_s], loop.trace.error_s]), np.asarray(loop.trace.lock), loop.trace


def settled_within(errors, bound=20e-12):
    """Reference cycles until |error| stays within bound; None if it never does."""
    outside = np.flatnonzero(np.abs(np.asarray(errors)) > bound)
    if outside.size == 0:
        return 0
    return None if outside[-1] == len(errors) - 1 else int(outside[-1]) + 1


TRAJECTORY_CYCLES = 40


def compare(parameters, settle_plan, settle_figures, settle_errors, lock_plan, lock_errors, lock_decided):
    """The model beside the loop bench's runs: the settling run's phase step and the lock run's ten cycles."""
    period = parameters.ref_period_s
    errors, lock, _ = phase_step(parameters, settle_plan.band, settle_plan.fine, settle_plan.n,
                                 settle_plan.gain_shift, settle_figures["settle_start_error_ps"] * 1e-12,
                                 settle_plan.run_word, settle_plan.cycles)
    figures = {}
    # the two trajectories over the relock, cycle by cycle, as a share of the step
    length = min(TRAJECTORY_CYCLES, len(errors), len(settle_errors))
    difference = np.asarray(errors[:length]) - np.asarray(settle_errors[:length])
    figures["model_trajectory_error_pct"] = float(np.sqrt(np.mean(difference ** 2)) / abs(settle_errors[0]) * 100)
    cycles = settled_within(errors)
    if cycles is not None:
        figures["model_settle_phase_ns"] = cycles * period * 1e9
    if cycles is not None and "settle_phase_ns" in settle_figures and settle_figures["settle_phase_ns"] > 0:
        transistor = settle_figures["settle_phase_ns"]
        figures["model_error_pct"] = abs(cycles * period * 1e9 - transistor) / transistor * 100

    # the lock run's start: its corrected fine code and the ring's rate there from the hold
    fine = lock_decided["fine"]
    wanted = lock_decided["predicted_hz"] + (fine - lock_decided["base_fine"]) * lock_decided["gain_hz"]
    scale = wanted / parameters.frequency(lock_plan.band, fine)
    errors, _, _ = phase_step(parameters, lock_plan.band, fine, lock_plan.n, lock_plan.gain_shift,
                              lock_errors[0], lock_plan.run_word, len(lock_errors) - 1, scale)
    for k, value in enumerate(errors):
        figures[f"model_locked_error{k}_ps"] = value * 1e12
    return figures


def bench_figures(parameters, targets, far_temperature_c):
    """The model bench's figures at the corner whose parameters these are."""
    band, fine = targets[32]
    shift = gain_shift(parameters, band, round(fine))
    targets = {n: (band, int(round(fine))) for n, (band, fine) in targets.items()}
    figures = {"gain_shift": shift}
    figures.update(cold_start_figures(parameters, targets, shift))
    figures.update(band_move_figures(parameters, shift))
    figures.update(relock_figures(parameters, targets, shift, far_temperature_c))
    if any(entry.white_fm_s or entry.flicker_fm for entry in parameters.noise):
        figures.update(noise_figures(parameters, targets, shift))
    return figures


# noise: bandwidth, random jitter and the lock detector's windows

SETTLE_CYCLES = 3000
RECORD_CYCLES = 2 ** 17
RJ_CYCLES = 2 ** 17
# the tones together carry 0.4 of the loop's own rms error, which adds 16 % to its variance; smaller tones
# drown in the ring's noise within the record
TONE_SHARE = 0.4


def noisy_loop(parameters, band, fine, n, shift, seed):
    """A warm loop started in tracking at the target codes, with the plant's noise, run until its gain settles."""
    from whetgear.control import Controller

    controller = Controller()
    for address, data in ((ADDR_FINE, fine), (ADDR_RATIO, n // 4 - 4), (ADDR_BAND, band), (ADDR_GAIN, shift)):
        controller.write(address, data)
        controller.step(0, 0, 1)
    loop = Loop(controller, Plant(parameters, n, seed=seed))
    controller.write(ADDR_CTRL, CTRL_EN | CTRL_RUN | CTRL_RESUME)
    loop.run(SETTLE_CYCLES)
    return loop


def window_counts(early, width):
    """Early signs and sign changes in every window of `width` consecutive cycles."""
    early = np.asarray(early, int)
    changes = np.concatenate([[0], np.abs(np.diff(early))])
    kernel = np.ones(width, int)
    return np.convolve(early, kernel, "valid"), np.convolve(changes[1:], kernel[:-1], "valid")


def tracking_bandwidth(parameters, band, fine, n, shift, seed):
    """Jitter transfer from ref to the output at tones placed on ref's phase, sized at a fifth of the loop's own
    rms error so that the loop's gain stays its own."""
    loop = noisy_loop(parameters, band, fine, n, shift, seed)
    own = float(np.std(loop.trace.error_s[-1000:]))
    frequencies = tones(0.3e6, 45e6, 14, parameters.ref_period_s, RECORD_CYCLES)
    amplitude = TONE_SHARE * own / math.sqrt(len(frequencies) / 2)
    phases = np.random.default_rng(seed).uniform(0, 2 * math.pi, len(frequencies))
    times = np.arange(1, RECORD_CYCLES + 1) * parameters.ref_period_s
    offsets = amplitude * np.sin(2 * math.pi * np.outer(times, frequencies) + phases).sum(axis=1)
    start = len(loop.trace.ring_phase)
    for offset in offsets:
        loop.step(float(offset))
    output = output_time_error(loop.trace.ring_phase[start - 1:], n, parameters.ref_period_s,
                               np.concatenate([[0.0], offsets]))[1:]
    gains = tone_transfer(offsets, output, frequencies, parameters.ref_period_s)
    return bandwidth(frequencies, gains, smooth=3), own, loop, frequencies, gains


def bounded_bandwidth(found, frequencies, gains):
    """The bandwidth as a figure, and 1 where it is only a bound. Where |H| never crossed within the tones, the
    tone at the end that it stayed on the far side of bounds the bandwidth and is given."""
    if found is not None:
        return found, 0
    return (frequencies[-1] if abs(gains[0]) >= 1 / math.sqrt(2) else frequencies[0]), 1


def track_figures(parameters, band, fine, n=32, seed=1):
    """The tracking bandwidth at one ratio alone, as noise_figures takes it there. The run must hold its band,
    because a plant that has not measured the band step cannot model one."""
    shift = gain_shift(parameters, band, fine)
    found, own, loop, frequencies, gains = tracking_bandwidth(parameters, band, fine, n, shift, seed + n)
    left = sorted(set(loop.trace.band) - {band})
    if left:
        raise ModelError(f"the tracking run at N = {n} left band {band} for {left}")
    found, bound = bounded_bandwidth(found, frequencies, gains)
    return {"gain_shift": shift, f"bw_n{n}_mhz": found / 1e6, f"bw_n{n}_bound": bound,
            f"locked_rms_error_n{n}_ps": own * 1e12}


def noise_figures(parameters, targets, shift, seed=1):
    figures = {}
    bandwidths = {}
    balances, changes = {32: [], 128: []}, {32: [], 128: []}
    for n in RATIOS:
        band, fine = targets[n]
        found, own, loop, frequencies, gains = tracking_bandwidth(parameters, band, fine, n, shift, seed + n)
        found, bound = bounded_bandwidth(found, frequencies, gains)
        if bound:
            figures[f"bw_n{n}_bound"] = 1
        bandwidths[n] = found
        figures[f"bw_n{n}_mhz"] = found / 1e6
        figures[f"locked_rms_error_n{n}_ps"] = own * 1e12
        for width in (32, 128):
            early, change = window_counts(loop.trace.early[SETTLE_CYCLES:], width)
            balances[width].append(np.max(np.abs(2 * early - width)))
            changes[width].append(np.min(change))
    figures["bw_min_mhz"] = min(bandwidths.values()) / 1e6
    figures["bw_max_mhz"] = max(bandwidths.values()) / 1e6

    band, fine = targets[32]
    loop = noisy_loop(parameters, band, fine, 32, shift, seed)
    start = len(loop.trace.ring_phase)
    loop.run(RJ_CYCLES)
    output = output_time_error(loop.trace.ring_phase[start:], 32, parameters.ref_period_s)
    rj, _, _ = phase_noise_integral(output, parameters.ref_period_s)
    figures["rj_ps"] = rj * 1e12

    # the lock detector's windows: the largest balance and the fewest changes seen in lock, with a quarter more
    # room, bound the thresholds that never drop a locked loop
    for width, name in ((32, "acquire"), (128, "hold")):
        figures[f"{name}_balance_seen"] = int(max(balances[width]))
        figures[f"{name}_changes_seen"] = int(min(changes[width]))
        figures[f"{name}_balance_proposed"] = int(min(width, 2 * math.ceil(0.625 * max(balances[width]))))
        figures[f"{name}_changes_proposed"] = int(math.floor(0.75 * min(changes[width])))
    return figures
