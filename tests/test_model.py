import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from whetgear import model  # noqa: E402
from whetgear.plant import PlantParameters, RatioNoise  # noqa: E402

PERIOD = 10e-9
PS = 1e-12
CASE = Path(__file__).resolve().parent / "cases" / "plant_typ.json"
# the gain register that the model bench writes at typ
SHIFT = 1


def quiet_typical():
    parameters = PlantParameters.load(CASE)
    return dataclasses.replace(parameters, noise=[RatioNoise(entry.n, 0.0, 0.0) for entry in parameters.noise])


def phase_with_offset(cycles, n, ppm_from):
    """Ring count at each ref edge: 100 ppm fast before each listed start, exact after it."""
    steps = np.full(cycles, float(n))
    steps[:ppm_from] *= 1 + 100e-6
    return np.concatenate([[0.0], np.cumsum(steps)])


def test_average_frequency_reads_the_offset():
    ppm = model.average_frequency_ppm(phase_with_offset(200, 32, 100), 32)
    assert ppm[0] == pytest.approx(100, abs=1e-6)
    assert ppm[-1] == pytest.approx(0, abs=1e-6)
    assert ppm[100 - 32 + 16] == pytest.approx(50, abs=1e-6)


def test_settling_waits_for_the_later_of_lock_and_frequency():
    phase = phase_with_offset(400, 20, 100)
    # 300 ppm before cycle 100: the average ending at edge k holds 100 - (k - 32) such steps, 21 of them are
    # 197 ppm, so it enters the band at edge 111
    steps = np.diff(phase)
    steps[:100] = 20 * (1 + 300e-6)
    phase = np.concatenate([[0.0], np.cumsum(steps)])
    lock_early = np.zeros(401, bool)
    lock_early[50:] = True
    lock_late = np.zeros(401, bool)
    lock_late[250:] = True
    assert model.settled_after(lock_early, phase, 20) == 111
    assert model.settled_after(lock_late, phase, 20) == 250
    assert model.settled_after(lock_late, phase, 20, start=10) == 240


def test_settling_is_none_when_lock_drops_at_the_end():
    phase = phase_with_offset(200, 16, 0)
    lock = np.ones(201, bool)
    lock[-1] = False
    assert model.settled_after(lock, phase, 16) is None
    with pytest.raises(ValueError):
        model.settled_after(lock[:20], phase[:20], 16)


def test_output_error_of_a_slow_ring_is_a_ramp_removed():
    phase = np.arange(100) * 32 * (1 - 1e-4) + 0.3
    phase[60:] += 0.032
    error = model.output_time_error(phase, 32, PERIOD)
    # a step of 0.032 ring cycles late in the phase is 10 ps of lead in time
    jump = error[60] - error[59]
    assert jump == pytest.approx(-10 * PS, abs=0.5 * PS)


def test_phase_noise_integral_of_white_noise_and_a_tone():
    random = np.random.default_rng(3)
    sigma = 2 * PS
    white = sigma * random.standard_normal(2 ** 17)
    total, _, _ = model.phase_noise_integral(white, PERIOD, band=(0, 50e6))
    assert total == pytest.approx(sigma, rel=0.05)
    half, _, _ = model.phase_noise_integral(white, PERIOD, band=(0, 25e6))
    assert half == pytest.approx(sigma / math.sqrt(2), rel=0.05)

    times = np.arange(2 ** 17) * PERIOD
    tone = 3 * PS * np.sin(2 * math.pi * 1.0e6 * times)
    inside, _, _ = model.phase_noise_integral(tone, PERIOD)
    assert inside == pytest.approx(3 * PS / math.sqrt(2), rel=0.05)
    outside, _, _ = model.phase_noise_integral(tone, PERIOD, band=(2e6, 50e6))
    assert outside < 0.05 * PS


def test_phase_noise_integral_refuses_a_short_record():
    with pytest.raises(ValueError):
        model.phase_noise_integral(np.zeros(1000), PERIOD)


def test_bandwidth_of_a_known_low_pass():
    """y[k] = y[k-1] + a (x[k] - y[k-1]) has its -3 dB point where |1 - (1-a) z^-1| = sqrt(2) a."""
    a = 0.15
    cycles = 2 ** 15
    frequencies = model.tones(0.1e6, 20e6, 16, PERIOD, cycles)
    times = np.arange(cycles) * PERIOD
    x = sum(1e-12 * np.sin(2 * math.pi * f * times + k) for k, f in enumerate(frequencies))
    y = np.zeros(cycles)
    for k in range(1, cycles):
        y[k] = y[k - 1] + a * (x[k] - y[k - 1])
    gains = model.tone_transfer(x, y, frequencies, PERIOD)
    # exact corner of the sampled filter
    omega = math.acos(1 - a * a / (2 * (1 - a)))
    assert model.bandwidth(frequencies, gains) == pytest.approx(omega / (2 * math.pi * PERIOD), rel=0.05)
    assert model.bandwidth(frequencies[:3], gains[:3]) is None
    assert model.bandwidth(frequencies[-3:], gains[-3:]) is None
    # scattered readings about the same filter give the same corner once smoothed
    scatter = gains * (1 + 0.08 * np.cos(np.arange(len(gains)) * 2.0))
    assert model.bandwidth(frequencies, scatter, smooth=3) == pytest.approx(
        omega / (2 * math.pi * PERIOD), rel=0.1)


def test_tones_are_whole_cycles_of_the_record():
    frequencies = model.tones(0.3e6, 20e6, 10, PERIOD, 2 ** 16)
    record = 2 ** 16 * PERIOD
    assert np.allclose(frequencies * record, np.round(frequencies * record))
    assert len(frequencies) == 10


class RampLoop:
    """A stand-in loop that records the plant's temperature at each step and drops lock in chosen cycles."""

    def __init__(self, unlocked_at):
        self.plant = type("Plant", (), {"temperature_c": 125.0})()
        self.controller = type("Controller", (), {"lock": 1})()
        self.unlocked_at, self.seen, self.trace = unlocked_at, [], None

    def step(self):
        self.seen.append(self.plant.temperature_c)
        self.controller.lock = int(len(self.seen) not in self.unlocked_at)


@pytest.mark.parametrize("start, end", [(125.0, 27.0), (-40.0, 27.0)])
def test_temperature_ramp_is_a_straight_line_to_the_corner(start, end):
    loop = RampLoop({3, 7})
    loop.plant.temperature_c = start
    unlocked = model.ramp_temperature(loop, end, cycles=10)
    assert loop.seen == pytest.approx([start + (end - start) * k / 10 for k in range(1, 11)])
    assert loop.plant.temperature_c == end
    assert unlocked == 2
    assert isinstance(loop.trace, model.Trace) and loop.trace.lock == []


def test_search_counts_tap32_three_entries_back():
    parameters = quiet_typical()
    loop, _ = model.cold_start(parameters, 16, SHIFT, limit=1, done=lambda lp: True)
    origin = loop.plant.tap_origin
    counts = {}
    for _ in range(600):
        entry = len(loop.trace.lock)
        loop.step()
        counts[entry] = loop.controller.tap_counter.count
    phase = loop.trace.ring_phase
    for entry, count in counts.items():
        if entry > model.COUNT_LAG:
            edges = math.floor((phase[entry - model.COUNT_LAG] - origin) / 32) - math.floor(-origin / 32)
            # the first two edges fill the counter's reset synchroniser
            assert count == max(edges - 2, 0)


def test_worst_residual_keeps_a_band_almost_one_count_fast():
    parameters = quiet_typical()
    loop, start, scale, band, residual = model.worst_residual_start(parameters, 16, SHIFT)
    # 6P + 1 counts of 32 ring cycles, less one cycle, in 48 reference cycles
    assert parameters.frequency(band, 2048) * scale / 1.6e9 == pytest.approx(799 / 768, rel=1e-9)
    assert residual == pytest.approx(2048 - model.centre_code(parameters, band, scale, 1.6e9))
    assert residual > 600
    assert model.relock_time(loop, 16, start, limit=2500) is not None

    # with the seed's own tap32 phase the same ring leaves a band far nearer the target
    free, free_start = model.cold_start(parameters, 16, SHIFT, scale=scale)
    other = model.searched_band(free.trace, free_start)
    assert abs(2048 - model.centre_code(parameters, other, scale, 1.6e9)) < residual / 2


def test_band_move_in_service_relocks():
    figures = model.band_move_figures(quiet_typical(), SHIFT, drift=5e-6)
    assert figures["band_move_failed"] == 0
    assert figures["band_move_unlocked_cycles"] == 0
    assert figures["band_move_step_codes"] > 0
    assert 0 < figures["band_move_relock_ns"] < 15000
