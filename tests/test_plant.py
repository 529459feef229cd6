import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from whetgear.plant import Plant, PlantError, PlantParameters, RatioNoise  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "plant_typ.json"
PS = 1e-12
NS = 1e-9


def quiet(**changes):
    """A plant with a straight map (1.2 to 3.8 GHz over the bands, 10 % over the fine code) and no noise."""
    codes = [0, 4095]
    mid = [1.2e9 + 40e6 * band for band in range(64)]
    fields = dict(
        corner="typ", run="test", temperature_c=27, map_codes=codes,
        map_hz=[[f * 0.95, f * 1.05] for f in mid], drift_per_k=0.0, band_response=[[0.0, 1.0], [1e-9, 0.0]],
        divider_delay_s=0.0, duty={n: 0.5 for n in (16, 20, 24, 28, 32)},
        detector_offset_s=0.0, detector_noise_s=0.0,
        noise=[RatioNoise(n, 0.0, 0.0) for n in (16, 20, 24, 28, 32)], bias_ok_delay_s=300e-9,
        ring_start_delay_s=250e-9)
    fields.update(changes)
    return PlantParameters(**fields)


def fine_for(parameters, band, hz):
    low, high = parameters.map_hz[band]
    return 4095 * (hz - low) / (high - low)


def test_typical_case_reads_and_writes_back():
    parameters = PlantParameters.load(CASE)
    assert PlantParameters.from_json(parameters.to_json()).to_json() == parameters.to_json()
    assert 3.0e9 < parameters.frequency(44, 2488) < 3.4e9


def test_error_walks_by_the_period_difference():
    parameters = quiet()
    band, n = 50, 32
    fine = fine_for(parameters, band, 3.2e9 * (1 + 1e-4))
    hz = parameters.frequency(band, fine)
    plant = Plant(parameters, n, start_error_s=100 * PS)
    errors = [plant.cycle(band, fine, 4).phase_error_s for _ in range(10)]
    step = 10 * NS - n / hz
    assert errors[0] == pytest.approx(100 * PS - step, abs=0.01 * PS)
    assert np.diff(errors) == pytest.approx(np.full(9, -step), abs=0.01 * PS)


def test_a_later_ref_edge_leaves_fb_earlier():
    parameters = quiet()
    fine = fine_for(parameters, 50, 3.2e9)
    plant = Plant(parameters, 32, start_error_s=5 * PS)
    plant.cycle(50, fine, 4, ref_offset_s=3 * PS)
    assert plant.phase_error_s == pytest.approx(2 * PS, abs=0.01 * PS)
    plant.cycle(50, fine, 4, ref_offset_s=-1 * PS)
    assert plant.phase_error_s == pytest.approx(6 * PS, abs=0.01 * PS)


def test_fb_late_reads_late_and_early_reads_early():
    parameters = quiet(detector_offset_s=0.5 * PS)
    fine = fine_for(parameters, 50, 3.2e9)
    for start, sign in ((1 * NS, 0), (-1 * NS, 1), (0.2 * PS, 1), (0.8 * PS, 0)):
        plant = Plant(parameters, 32, start_error_s=start)
        assert plant.cycle(50, fine, 4).early == sign, start


def test_an_inverted_detector_reads_the_other_way():
    parameters = quiet(detector_polarity=-1)
    fine = fine_for(parameters, 50, 3.2e9)
    assert Plant(parameters, 32, start_error_s=1 * NS).cycle(50, fine, 4).early == 1
    assert Plant(parameters, 32, start_error_s=-1 * NS).cycle(50, fine, 4).early == 0
    with pytest.raises(PlantError):
        quiet(detector_polarity=0)


def test_sign_follows_the_sample_of_the_edge_before():
    parameters = quiet()
    hz = 3.2e9 * (1 + 1e-3)
    fine = fine_for(parameters, 50, hz)
    plant = Plant(parameters, 32, start_error_s=15 * PS)
    seen = [(plant.cycle(50, fine, 4).early, plant.phase_error_s) for _ in range(4)]
    # fb gains 10 ps a cycle, so the error runs 5, -5, -15 ps and the sign turns one edge after the error does
    assert [round(e / PS) for _, e in seen] == [5, -5, -15, -25]
    assert [early for early, _ in seen] == [0, 0, 1, 1]


def test_far_error_is_read_through_fb_duty():
    parameters = quiet(duty={16: 0.5, 20: 0.4, 24: 0.5, 28: 0.5, 32: 0.5})
    fine = fine_for(parameters, 20, 2.0e9)
    # fb is high for 4 ns of 10, so from 6 ns late or 4 ns early on its level gives the wrong sign
    for start, sign in ((5.8, 0), (6.2, 1), (-3.5, 1), (-4.5, 0)):
        assert Plant(parameters, 20, start_error_s=start * NS).cycle(20, fine, 1).early == sign, start


def test_tap32_counts_ring_cycles():
    parameters = quiet()
    fine = fine_for(parameters, 30, 2.4e9)
    plant = Plant(parameters, 24)
    counts = []
    for _ in range(100):
        plant.cycle(30, fine, 2)
        counts.append(len(plant.tap32_times_s))
        assert all(0 <= t <= 10 * NS for t in plant.tap32_times_s)
    assert plant.tap32_edges == sum(counts)
    assert plant.tap32_edges in (74, 75, 76)
    spacing = np.diff(plant.tap32_times_s)
    assert spacing == pytest.approx(np.full(len(spacing), 32 / 2.4e9), rel=1e-6)


def test_band_step_settles_along_its_response():
    parameters = quiet(band_response=[[0.0, 1.0], [20 * NS, 0.0]])
    plant = Plant(parameters, 32)
    plant.cycle(40, 2048, 4)
    phase = plant.phase
    plant.cycle(44, 2048, 4)
    old, new = parameters.frequency(40, 2048), parameters.frequency(44, 2048)
    # halfway down a straight response in log f, f is the geometric mean
    assert plant.frequency_hz == pytest.approx(math.sqrt(old * new), rel=1e-9)
    offset = math.log(old / new)
    cycles = new * 20 * NS / offset * (math.exp(offset) - math.exp(offset / 2))
    assert plant.phase - phase == pytest.approx(cycles, rel=1e-7)
    plant.cycle(44, 2048, 4)
    plant.cycle(44, 2048, 4)
    assert plant.frequency_hz == pytest.approx(new, rel=1e-12)


def test_band_step_overshoot_follows_the_table():
    parameters = quiet(band_response=[[0.0, 1.0], [10 * NS, -0.5], [30 * NS, 0.0]])
    plant = Plant(parameters, 32)
    plant.cycle(40, 2048, 4)
    plant.cycle(50, 2048, 4)
    old, new = parameters.frequency(40, 2048), parameters.frequency(50, 2048)
    assert plant.frequency_hz == pytest.approx(new * (new / old) ** 0.5, rel=1e-9)


def test_cold_plant_waits_for_bias_and_a_late_ring():
    parameters = quiet()
    plant = Plant(parameters, 32, ring_start_s=800 * NS)
    seen = []
    for cycle in range(100):
        plant.cycle(50, 2048, 4, en=int(cycle >= 2))
        seen.append((plant.bias_ok, plant.tap32_edges))
    first_ok = next(k for k, (ok, _) in enumerate(seen) if ok)
    first_tap = next(k for k, (_, taps) in enumerate(seen) if taps)
    assert first_ok == 31
    assert first_tap == 80
    assert all(ok for ok, _ in seen[first_ok:])


def test_temperature_moves_the_ring():
    parameters = quiet(drift_per_k=-1e-4)
    plant = Plant(parameters, 32)
    plant.temperature_c = 127
    plant.cycle(50, 2048, 4)
    assert plant.frequency_hz == pytest.approx(parameters.frequency(50, 2048) * 0.99, rel=1e-9)


def test_ratio_change_keeps_the_count():
    parameters = quiet()
    fine = fine_for(parameters, 50, 3.2e9)
    plant = Plant(parameters, 32, start_error_s=-2 * NS)
    plant.cycle(50, fine, 4)
    before = plant.phase_error_s
    plant.cycle(50, fine, 3)
    # 12.8 of 32 ring cycles past fb's edge stay 12.8 of 28, so fb's next edge moves 4 cycles earlier
    assert plant.phase_error_s == pytest.approx(before - 4 / 3.2e9, abs=0.01 * PS)


def test_white_fm_walks_with_its_variance():
    white = 1e-16
    parameters = quiet(noise=[RatioNoise(n, white, 0.0) for n in (16, 20, 24, 28, 32)])
    fine = fine_for(parameters, 50, 3.2e9)
    plant = Plant(parameters, 32, seed=3)
    walk = []
    for _ in range(20000):
        plant.cycle(50, fine, 4)
        walk.append(plant.noise_time_s)
    assert np.var(np.diff(walk)) == pytest.approx(white * 10 * NS, rel=0.05)


def test_flicker_fm_has_its_spectrum():
    flicker = 1e-11
    parameters = quiet(noise=[RatioNoise(n, 0.0, flicker) for n in (16, 20, 24, 28, 32)])
    fine = fine_for(parameters, 50, 3.2e9)
    plant = Plant(parameters, 32, seed=5)
    walk = []
    for _ in range(2 ** 16):
        plant.cycle(50, fine, 4)
        walk.append(plant.noise_time_s)
    fractional = np.diff(walk) / (10 * NS)

    # one-sided spectrum of the fractional frequency, averaged over segments
    segment = 4096
    parts = fractional[: len(fractional) // segment * segment].reshape(-1, segment)
    spectrum = np.mean(np.abs(np.fft.rfft(parts - parts.mean(axis=1, keepdims=True), axis=1)) ** 2, axis=0)
    spectrum *= 2 * 10 * NS / segment
    frequencies = np.fft.rfftfreq(segment, 10 * NS)
    band = (frequencies > 1e5) & (frequencies < 3e6)
    ratio = spectrum[band] * frequencies[band] / flicker
    assert np.median(ratio) == pytest.approx(1.0, rel=0.25)


def test_seed_repeats_and_differs():
    parameters = quiet(noise=[RatioNoise(n, 1e-16, 1e-11) for n in (16, 20, 24, 28, 32)], detector_noise_s=2 * PS)
    runs = []
    for seed in (1, 1, 2):
        plant = Plant(parameters, 32, seed=seed)
        runs.append([plant.cycle(50, 2048, 4).phase_error_s for _ in range(50)])
    assert runs[0] == runs[1]
    assert runs[0] != runs[2]


def test_garbled_or_missing_parameters_fail():
    text = CASE.read_text()
    with pytest.raises(PlantError):
        PlantParameters.from_json(text[:-40])
    fields = json.loads(text)
    del fields["band_response"]
    with pytest.raises(PlantError):
        PlantParameters.from_json(json.dumps(fields))
    fields = json.loads(text)
    fields["map_hz"][7] = list(reversed(fields["map_hz"][7]))
    with pytest.raises(PlantError):
        PlantParameters.from_json(json.dumps(fields))
    fields = json.loads(text)
    fields["map_hz"] = fields["map_hz"][:63]
    with pytest.raises(PlantError):
        PlantParameters.from_json(json.dumps(fields))
    with pytest.raises(PlantError):
        Plant(PlantParameters.from_json(text), 30)
    with pytest.raises(PlantError):
        Plant(PlantParameters.from_json(text), 32).cycle(64, 0, 4)
