import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from whetgear import noise  # noqa: E402
from whetgear.noise import NoiseError  # noqa: E402

PS = 1e-12
FC = 1e-15
PERIOD = 320 * PS


# synthetic ring: four differential stages an eighth of a period apart

def true_isf(phase):
    return 200 + 150 * np.cos(2 * np.pi * phase) - 80 * np.sin(4 * np.pi * phase)


def twin_waves(kicks, isf=true_isf, settle=0.08 * PERIOD, stop=None):
    """Stage differences of a quiet ring and of a copy whose delay steps by isf(phase) * charge at each
    kick, settling exponentially."""
    stop = stop or kicks[-1][0] + 2 * PERIOD
    time = np.arange(0, stop, PERIOD / 200)
    delay = np.zeros_like(time)
    for at, charge in kicks:
        phase = (at / PERIOD) % 1.0
        after = time > at
        delay[after] += isf(phase) * charge * (1 - np.exp(-(time[after] - at) / settle))
    quiet = [np.sin(2 * np.pi * (time / PERIOD - s / 8)) for s in range(4)]
    kicked = [np.sin(2 * np.pi * ((time - delay) / PERIOD - s / 8)) for s in range(4)]
    return time, quiet, kicked


def schedule(count=12, start=2 * PERIOD, charge=FC):
    return [(start + k * noise.kick_spacing(noise.KICKS_PER_RING) * PERIOD, charge if k % 4 < 2 else -charge) for k in range(count)]


def extract(kicks, time, quiet, kicked):
    times, shifts = noise.time_shift(time, quiet, kicked)
    jumps, spreads = noise.kick_jumps(times, shifts, [k[0] for k in kicks], PERIOD)
    rising, direction = noise.zero_crossings(time, quiet[0])
    phases = noise.cycle_phase(rising[direction > 0], [k[0] for k in kicks])
    return phases, jumps / np.array([k[1] for k in kicks]), spreads


def test_isf_recovers_known_kicks():
    kicks = schedule()
    phases, values, spreads = extract(kicks, *twin_waves(kicks))
    assert np.allclose(values, true_isf(phases), rtol=0.02, atol=2)
    assert np.all(spreads < 0.01 * PS)
    coefficients = noise.fit_fourier(phases, values, 2)
    assert coefficients[0] == pytest.approx(200, rel=0.02)
    assert coefficients[1] == pytest.approx(150, rel=0.02)
    assert coefficients[4] == pytest.approx(-80, rel=0.03)


def test_isf_sign_follows_the_delay():
    kicks = schedule()
    phases, values, _ = extract(kicks, *twin_waves(kicks, isf=lambda p: -true_isf(p)))
    assert np.allclose(values, -true_isf(phases), rtol=0.02, atol=2)


def test_isf_scales_with_charge():
    small = schedule(charge=FC)
    large = schedule(charge=2 * FC)
    _, values_small, _ = extract(small, *twin_waves(small))
    _, values_large, _ = extract(large, *twin_waves(large))
    assert np.allclose(values_small, values_large, rtol=0.01)


@pytest.mark.parametrize("count", [8, 10, 12, 14])
def test_isf_phases_cover_the_cycle(count):
    spacing = noise.kick_spacing(count)
    assert 1.3 < spacing < 1.5
    phases = [(k * spacing - 0.5 * (k % 2)) % 1.0 for k in range(count)]
    assert sorted(np.round(np.array(phases) * count).astype(int) % count) == list(range(count))


def test_odd_or_small_kick_counts_are_refused():
    for count in (7, 4):
        with pytest.raises(NoiseError):
            noise.kick_spacing(count)


def test_kicks_that_do_not_settle_are_refused():
    kicks = schedule()
    with pytest.raises(NoiseError):
        noise.kick_jumps(np.array([0.0, 1.0]), np.array([0.0, 0.0]),
                         [kicks[0][0], kicks[0][0] + 0.5 * PERIOD], PERIOD)


def test_twin_out_of_step_is_refused():
    kicks = schedule(4)
    time, quiet, kicked = twin_waves(kicks)
    kicked[2] = -kicked[2]
    with pytest.raises(NoiseError):
        noise.time_shift(time, quiet, kicked)


def test_glitch_pairs_are_dropped():
    times = np.array([0.0, 1.0, 1.02, 1.03, 2.0, 3.0]) * PERIOD / 2
    directions = np.array([1, -1, 1, -1, 1, -1])
    kept, ways = noise.drop_glitches(times, directions, 0.1 * PERIOD)
    assert kept.tolist() == pytest.approx((np.array([0.0, 1.03, 2.0, 3.0]) * PERIOD / 2).tolist())
    assert ways.tolist() == [1, -1, 1, -1]


def test_a_kick_that_recrosses_zero_keeps_the_stages_in_step():
    kicks = schedule(4)
    time, quiet, kicked = twin_waves(kicks)
    # a short pulse back across zero just after a rising crossing of stage 1
    tq, dq = noise.zero_crossings(time, kicked[0])
    at = tq[np.flatnonzero(dq > 0)[3]] + 2 * PS
    kicked[0] = kicked[0] - 0.5 * ((time > at) & (time < at + 5 * PS))
    with pytest.raises(NoiseError):
        noise.time_shift(time, quiet, kicked)
    times, shifts = noise.time_shift(time, quiet, kicked, PERIOD)
    clean_times, clean_shifts = noise.time_shift(*twin_waves(kicks))
    assert times.size == clean_times.size
    assert np.allclose(shifts, clean_shifts, atol=8 * PS)
    assert np.sum(~np.isclose(shifts, clean_shifts, atol=0.01 * PS)) == 1


def test_crossings_refuse_nan():
    with pytest.raises(NoiseError):
        noise.zero_crossings([0.0, 1.0, 2.0], [1.0, math.nan, -1.0])


def test_cycle_phase_outside_cycles_is_refused():
    with pytest.raises(NoiseError):
        noise.cycle_phase([1.0, 2.0, 3.0], [0.5])


def test_phase_offset_known_delay():
    grid = np.arange(128) / 128
    wave = np.sin(2 * np.pi * grid) + 0.4 * np.sin(6 * np.pi * grid)
    for delay in (0.1, 0.5, 0.875):
        shifted = np.sin(2 * np.pi * (grid - delay)) + 0.4 * np.sin(6 * np.pi * (grid - delay))
        assert noise.phase_offset(wave, shifted) == pytest.approx(delay, abs=2e-3)
        assert noise.phase_offset(shifted, wave) == pytest.approx(1 - delay, abs=2e-3)


# terminal signs and picks

def test_terminal_signs_both_orders():
    signs, residue = noise.terminal_signs([2.5, 1.0, 3.5], 2)
    assert list(signs) == [-1, -1, 1] and residue < 1e-9
    signs, residue = noise.terminal_signs([3.5, 1.0, 2.5], 2)
    assert list(signs) == [-1, 1, 1] and residue < 1e-9


def test_terminal_signs_hold_the_reference_when_another_terminal_is_silent():
    for silent in (1e-9, -0.0):
        signs, _ = noise.terminal_signs([2.5, 1.0, 3.5, abs(silent)], 2)
        assert list(signs) == [-1, -1, 1, signs[3]] and signs[2] == 1


def test_terminal_signs_refuse_garbage():
    with pytest.raises(NoiseError):
        noise.terminal_signs([1.0, math.nan], 0)
    with pytest.raises(NoiseError):
        noise.terminal_signs([1.0], 0)
    with pytest.raises(NoiseError):
        noise.terminal_signs([1.0, 1.0], 5)


def sources(ring=None, **changes):
    values = dict(corner="slow", band=63, fine=4095, carrier_hz=3e9,
                  ring=ring or {"a": {"white": 1e3, "flicker": 0.0}, "b": {"white": 0.0, "flicker": 1e8}},
                  detector_rms_s=0.3 * PS, fine_step=15e-6)
    values.update(changes)
    return noise.NoiseSources(**values)


def test_largest_group_both_orders():
    first = sources({"a": {"white": 2e3, "flicker": 0.0}, "b": {"white": 1e3, "flicker": 0.0}})
    second = sources({"a": {"white": 1e3, "flicker": 0.0}, "b": {"white": 2e3, "flicker": 0.0}})
    assert first.largest_group(1e6) == "a"
    assert second.largest_group(1e6) == "b"
    flicker_wins = sources({"a": {"white": 1e3, "flicker": 0.0}, "b": {"white": 0.0, "flicker": 1e8}})
    assert flicker_wins.largest_group(1e4) == "b"
    assert flicker_wins.largest_group(1e6) == "a"


# phase noise and jitter

def test_jitter_of_white_fm_has_its_closed_form():
    white, carrier, low, high = 1e3, 3.2e9, 1e4, 5e7
    offsets = np.geomspace(low, high, 2000)
    expected = math.sqrt(2 * white * (1 / low - 1 / high)) / (2 * math.pi * carrier)
    assert noise.rms_jitter(offsets, white / offsets ** 2, carrier) == pytest.approx(expected, rel=1e-3)


def test_jitter_of_flicker_fm_has_its_closed_form():
    flicker, carrier, low, high = 1e8, 3.2e9, 1e4, 5e7
    offsets = np.geomspace(low, high, 2000)
    expected = math.sqrt(flicker * (1 / low ** 2 - 1 / high ** 2)) / (2 * math.pi * carrier)
    assert noise.rms_jitter(offsets, flicker / offsets ** 3, carrier) == pytest.approx(expected, rel=1e-3)


def test_jitter_refuses_a_short_or_garbled_spectrum():
    offsets = np.geomspace(1e5, 5e7, 100)
    with pytest.raises(NoiseError):
        noise.rms_jitter(offsets, 1 / offsets ** 2, 3e9)
    offsets = np.geomspace(1e4, 5e7, 100)
    bad = 1 / offsets ** 2
    bad[10] = math.nan
    with pytest.raises(NoiseError):
        noise.rms_jitter(offsets, bad, 3e9)


def test_source_functions():
    s = sources()
    assert s.ring_white(1e6) == pytest.approx(1e3 / 1e12)
    assert s.ring_flicker(1e4) == pytest.approx(1e8 / 1e12)
    assert s.ring_white(1e6, carrier_hz=6e9) == pytest.approx(4e3 / 1e12)
    assert float(s.phase_noise_dbc("ring thermal", 1e6)) == pytest.approx(-90.0)
    period = 1 / s.reference_hz
    assert float(s.fine_step_noise(1e6)) == pytest.approx(
        (2 * math.pi * 3e9) ** 2 * (15e-6 * period) ** 2 * period / 12)
    jitter = noise.rms_jitter(np.geomspace(1, s.reference_hz / 2, 3000),
                              s.detector(np.geomspace(1, s.reference_hz / 2, 3000)), 3e9, 1, s.reference_hz / 2)
    assert jitter == pytest.approx(0.3 * PS, rel=1e-3)


def test_bias_stands_apart_from_the_ring_devices():
    s = sources({"a": {"white": 1e3, "flicker": 0.0}, "bias": {"white": 4e3, "flicker": 1e8, "pole_hz": 1e8}})
    assert float(s.devices_white(1e6)) == pytest.approx(1e3 / 1e12)
    assert float(s.bias(1e6)) == pytest.approx((4e3 / 1e12 + 1e8 / 1e18) / (1 + 1e-4))
    assert float(s.ring_total(1e6)) == pytest.approx(float(s.devices_white(1e6) + s.bias(1e6)))
    assert float(sources().bias(1e6)) == 0.0


def test_sources_round_trip_and_refuse_garbage():
    s = sources()
    again = noise.NoiseSources.from_json(s.to_json())
    assert again == s
    text = s.to_json().replace('"fine_step"', '"fine_steps"')
    with pytest.raises(NoiseError):
        noise.NoiseSources.from_json(text)
    broken = sources({"a": {"white": -1.0, "flicker": 0.0}})
    with pytest.raises(NoiseError):
        noise.NoiseSources.from_json(broken.to_json())
    with pytest.raises(ValueError):
        noise.NoiseSources.from_json("{not json")


def test_fit_white_flicker():
    frequency = np.geomspace(1e3, 1e8, 26)
    white, flicker, pole = noise.fit_white_flicker(frequency, 3e-15 + 2e-10 / frequency)
    assert white == pytest.approx(3e-15, rel=1e-3)
    assert flicker == pytest.approx(2e-10, rel=1e-3)
    assert pole >= 1e9
    with pytest.raises(NoiseError):
        noise.fit_white_flicker(frequency[:3], [1.0, 1.0, 1.0])


@pytest.mark.parametrize("pole", [noise.POLES[20], noise.POLES[40]])
def test_fit_white_flicker_finds_the_pole(pole):
    frequency = np.geomspace(1e4, 1e8, 21)
    density = (3e-15 + 2e-10 / frequency) / (1 + (frequency / pole) ** 2)
    white, flicker, found = noise.fit_white_flicker(frequency, density)
    assert found == pytest.approx(pole)
    assert white == pytest.approx(3e-15, rel=1e-3)
    assert flicker == pytest.approx(2e-10, rel=1e-3)


def test_pole_rolls_off_a_group():
    s = sources({"a": {"white": 1e3, "flicker": 0.0, "pole_hz": 1e7}})
    assert s.ring_white(1e7) == pytest.approx(0.5 * 1e3 / 1e14)
    assert noise.NoiseSources.from_json(s.to_json()) == s


# the linearised loop

def test_linearised_loop_bandwidth_and_split():
    loop = noise.LinearisedLoop(bandwidth_hz=3e6)
    assert abs(loop.closed(np.array([3e6]))[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    offsets = np.geomspace(1e4, 5e7, 50)
    oscillator, detector = loop(offsets)
    assert np.allclose(oscillator + detector, 1)
    assert abs(oscillator[0]) < 0.01 and abs(detector[0]) == pytest.approx(1, abs=0.02)
    assert abs(detector[-1]) < 0.15


def test_output_noise_routes_each_source():
    s = sources({"a": {"white": 1e3, "flicker": 0.0}})
    offsets = np.geomspace(1e4, 5e7, 50)
    output, sigma = noise.output_noise(s, offsets, 3e9)
    oscillator, detector = noise.LinearisedLoop()(offsets)
    assert np.allclose(output["ring thermal"], s.ring_white(offsets) * abs(oscillator) ** 2)
    assert np.allclose(output["detector"], s.detector(offsets) * abs(detector) ** 2)
    assert sigma > s.detector_rms_s
    louder, sigma_louder = noise.output_noise(sources({"a": {"white": 4e3, "flicker": 0.0}}), offsets, 3e9)
    assert sigma_louder > sigma
    assert np.all(louder["detector quantisation"] > output["detector quantisation"])


# ngspice output

def noise_raw(names, rows, flags="real", cut=0):
    header = ["Title: test", "Date: none", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    header.append("Binary:")
    data = np.array(rows, dtype="<f8").tobytes()
    return ("\n".join(header) + "\n").encode() + data[:len(data) - cut]


NAMES = ["frequency", "inoise_spectrum", "onoise_n.xzload0k0.nsg13_hv_pmos",
         "onoise_n.xzload0k0.nsg13_hv_pmos_flicker", "onoise_n.xzload0k0.nsg13_hv_pmos_idid",
         "onoise_n.xzload1k0.nr1", "onoise_n.xzload1k0.nr1_body 1/f noise", "onoise_spectrum"]
ROWS = [[1e5, 0, 5.0, 4.0, 3.0, 2.0, 1.0, 0], [1e9, 0, 3.0, 0.0, 3.0, 2.0, 0.0, 0]]


def test_noise_raw_and_device_spectra(tmp_path):
    path = tmp_path / "n.raw"
    path.write_bytes(noise_raw(NAMES, ROWS))
    frequency, columns = noise.read_noise_raw(path)
    assert list(frequency) == [1e5, 1e9]
    totals, flicker = noise.device_spectra(frequency, columns, lambda p: p.split(".")[1])
    assert list(totals["xzload0k0"]) == [25.0, 9.0]
    assert list(flicker["xzload0k0"]["flicker"]) == [16.0, 0.0]
    assert list(flicker["xzload1k0"]["body 1/f noise"]) == [1.0, 0.0]


@pytest.mark.parametrize("damage", ["truncated", "header", "complex", "missing", "nan"])
def test_noise_raw_refuses_damage(tmp_path, damage):
    path = tmp_path / "n.raw"
    rows = [list(r) for r in ROWS]
    if damage == "nan":
        rows[1][2] = math.nan
    blob = noise_raw(NAMES, rows, flags="complex" if damage == "complex" else "real",
                     cut=8 if damage == "truncated" else 0)
    if damage == "header":
        blob = blob.replace(b"No. Points: 2", b"No. Points: two")
    if damage != "missing":
        path.write_bytes(blob)
    with pytest.raises(NoiseError):
        noise.read_noise_raw(path)


def copy(label, weights, count=8, model="sg13_hv_pmos", terminals=None):
    device = noise.Device("xq.x1", model, ["a", "b", "vcc", "vcc"], "")
    return noise.Copy(label, "load", device, 0.0, count, weights, terminals or {s: 0 for s in weights})


def test_combine_devices_white_and_flicker_signs():
    index = noise._at(noise.FLICKER_AT), noise._at(noise.WHITE_AT)
    phases = noise.PHASES
    copies, totals, flicker = [], {}, {}
    for k in range(phases):
        label = f"xzload0k{k}"
        weight = 100.0 if k % 2 == 0 else -100.0
        copies.append(copy(label, {f"vs{k}": weight}))
        density = np.zeros(len(noise.NOISE_FREQUENCIES))
        density[index[1]] = 4.0
        fl = np.zeros_like(density)
        fl[index[0]] = 9.0
        totals[label] = density + fl
        flicker[label] = {"flicker": fl}
    spectra = {"w": (totals, flicker)}
    white, coefficients, _ = noise.combine_devices(copies, spectra)
    group = noise.group_name("load", "sg13_hv_pmos")
    assert white[group] == pytest.approx(8 * 4.0)
    assert coefficients[group] == pytest.approx(0.0, abs=1e-12)

    for k, c in enumerate(copies):
        c.weights = {f"vs{k}": 100.0}
    white, coefficients, _ = noise.combine_devices(copies, spectra)
    assert coefficients[group] == pytest.approx(8 * 9.0 * noise.FLICKER_AT)


def test_combine_devices_keeps_hbt_flicker_signs_across_phases():
    at = noise._at(noise.FLICKER_AT)
    weights = {"vsc": 100.0, "vsb": 600.0, "vse": -30.0, "vss": 0.0}
    terminals = {"vsc": 0, "vsb": 1, "vse": 2, "vss": 3}
    sizes = {"c": 2.5, "b": 1.0, "e": 3.5}
    copies, totals, flicker, unit = [], {}, {}, {name: ({}, {}) for name in "cbes"}
    for k in range(noise.PHASES):
        label = f"xzpair0k{k}"
        device = noise.Device("xq.xq1", "npn13g2", ["c", "b", "e", "0"], "")
        copies.append(noise.Copy(label, "pair", device, k / noise.PHASES, 8, weights, terminals))
        signed = -2.5 * 100.0 - 1.0 * 600.0 + 3.5 * -30.0
        density = np.zeros(len(noise.NOISE_FREQUENCIES))
        density[at] = signed ** 2
        totals[label] = density.copy()
        flicker[label] = {"1overfbe": density.copy()}
        # a small imbalance of changing sign among the terminals, as the runs give
        imbalance = {"e": (-1) ** k * 1e-6, "s": 1e-7}
        for name, size in {**sizes, "s": 0.0}.items():
            size += imbalance.get(name, 0.0)
            values = np.zeros(len(noise.NOISE_FREQUENCIES))
            values[at] = size ** 2
            unit[name][1][label] = {"1overfbe": values}
    spectra = {"w": (totals, flicker), **unit}
    _, coefficients, mismatch = noise.combine_devices(copies, spectra)
    group = noise.group_name("pair", "npn13g2")
    assert coefficients[group] == pytest.approx(8 * (2.5 * 100 + 600 + 105) ** 2 * noise.FLICKER_AT, rel=1e-6)
    assert mismatch < 1e-6


def test_combine_devices_refuses_signs_that_miss_the_weighted_run():
    at = noise._at(noise.FLICKER_AT)
    device = noise.Device("xq.xq1", "npn13g2", ["c", "b", "e", "0"], "")
    terminals = {"vsc": 0, "vsb": 1, "vse": 2, "vss": 3}
    copy_ = noise.Copy("xzpair0k0", "pair", device, 0.0, 8, {"vsc": 1.0, "vsb": 1.0, "vse": 1.0, "vss": 0.0},
                       terminals)
    density = np.zeros(len(noise.NOISE_FREQUENCIES))
    density[at] = 4.0
    unit = {}
    for name, size in zip("cbes", (2.5, 1.0, 3.5, 0.0)):
        values = np.zeros(len(noise.NOISE_FREQUENCIES))
        values[at] = size ** 2
        unit[name] = ({}, {"xzpair0k0": {"1overfbe": values}})
    spectra = {"w": ({"xzpair0k0": density}, {"xzpair0k0": {"1overfbe": density}}), **unit}
    with pytest.raises(NoiseError):
        noise.combine_devices([copy_], spectra)


def test_combine_devices_refuses_a_missing_copy():
    with pytest.raises(NoiseError):
        noise.combine_devices([copy("xzload0k0", {"vs0": 1.0})], {"w": ({}, {})})


# netlists and simulator

RING = """
.subckt stage vcc inp inn outp outn cp cn tail vload vbn
xq1 cn inp tail 0 npn13G2 Nx=1
xq2 cp inn tail 0 npn13G2 Nx=1
xm1 cn vload vcc vcc sg13_hv_pmos w=6u l=0.4u m=16
xm2 cp vload vcc vcc sg13_hv_pmos w=6u l=0.4u m=16
xr1 vcc cn 0 rppd w=0.5e-6 l=28e-6 m=16
xr2 vcc cp 0 rppd w=0.5e-6 l=28e-6 m=16
xq3 vcc cp outp 0 npn13G2 Nx=1
xq4 vcc cn outn 0 npn13G2 Nx=1
xm3 outp vbn 0 0 sg13_hv_nmos w=1u l=1u m=80
xm4 outn vbn 0 0 sg13_hv_nmos w=1u l=1u m=80
xc1 cp 0 cap_cmim w=1.5e-6 l=1.5e-6
.ends
.subckt ring_core vcc vload vbn tail1 tail2 t1p t1n
xs1 vcc o2n o2p t1p t1n c1p c1n tail1 vload vbn stage
xs2 vcc t1p t1n o2p o2n c2p c2n tail2 vload vbn stage
.ends
.subckt ring_dac vcc vbn en tail1 tail2
xm5 tail1 vbn 0 0 sg13_hv_nmos w=1u l=1u m=192
xm6 tail1 vbn s0 0 sg13_hv_nmos w=1u l=1u m=16
xm7 tail1 vbn s0 0 sg13_hv_nmos w=1u l=1u m=16
xm8 tail2 vbn 0 0 sg13_hv_nmos w=1u l=1u m=192
xm9 tail2 vbn s0 0 sg13_hv_nmos w=1u l=1u m=16
xm10 tail2 vbn s0 0 sg13_hv_nmos w=1u l=1u m=16
xm11 s0 en 0 0 sg13_lv_nmos w=4u l=0.13u
.ends
.subckt div vcc inp inn outp outn
xq1 outn inp dt 0 npn13G2 Nx=1
xq2 outp inn dt 0 npn13G2 Nx=1
xr1 vcc outn 0 rppd w=1e-6 l=10e-6
xr2 vcc outp 0 rppd w=1e-6 l=10e-6
xm1 dt vbn 0 0 sg13_hv_nmos w=1u l=1u m=20
.ends
.subckt top vcc vload vbn en t1p t1n
xring_dac vcc vbn en tail1 tail2 ring_dac
xring_core vcc vload vbn tail1 tail2 t1p t1n ring_core
xdiv2 vcc t1p t1n d2p d2n div
.ends
"""
PINS = ["vcc", "xq.vload", "xq.vbn", "xq.en", "xq.t1p", "xq.t1n"]


def split_ring(text=RING, only=noise.RING_CELLS):
    return noise.find_ring(noise.flatten(noise.parse_subckts(text), "top", PINS, "xq", only=only), "vcc")


def test_find_ring_roles_and_counts():
    ring = split_ring()
    assert ring.tail == "xq.tail1"
    assert {ring.collector, ring.partner} == {"xq.xring_core.c1n", "xq.xring_core.c1p"}
    assert ring.taps[ring.collector] in ("xq.t1n", "xq.t1p")
    assert sorted(d.model for d in ring.roles["load"]) == ["rppd", "sg13_hv_pmos"]
    assert [d.path for d in ring.roles["tail"]] == ["xq.xring_dac.xm5", "xq.xring_dac.xm6", "xq.xring_dac.xm7"]
    assert [ring.counts[d.path] for d in ring.roles["tail"]] == [2, 2, 2]
    assert all(ring.counts[d.path] == 4 for d in ring.roles["load"] + ring.roles["pair"] + ring.roles["sink"])


def test_a_cascoded_sink_drawn_finger_by_finger_stands_for_the_tap():
    # the sink of each follower under a cascode, each extracted finger by finger, and the fingers' ends listed
    # either way round, as an extractor may
    fingers = "".join(f"xm3{side}{k} {ends} vbn {other} 0 sg13_hv_nmos w=1u l=1u ad=0.19p\n"
                      for side in "pn" for k, (ends, other) in enumerate([(f"m{side}", "0"), ("0", f"m{side}")] * 2))
    cascodes = ("xm5a outp vcas mp 0 sg13_hv_nmos w=4u l=0.45u\nxm5b mp vcas outp 0 sg13_hv_nmos w=4u l=0.45u\n"
                "xm6a outn vcas mn 0 sg13_hv_nmos w=4u l=0.45u\nxm6b mn vcas outn 0 sg13_hv_nmos w=4u l=0.45u\n")
    text = RING.replace("xm3 outp vbn 0 0 sg13_hv_nmos w=1u l=1u m=80\nxm4 outn vbn 0 0 sg13_hv_nmos w=1u l=1u m=80\n",
                        cascodes + fingers)
    ring = split_ring(text)
    tap = ring.taps[ring.collector]
    sinks = ring.roles["sink"]
    assert {d.params for d in sinks} == {"w=1u l=1u ad=0.19p"}
    assert all(ring.aliases[(set(d.nodes[::2]) - {"0"}).pop()] == tap for d in sinks)
    assert sum(ring.counts[d.path] for d in sinks) == 16


def test_flatten_takes_only_the_ring_cells():
    devices = noise.flatten(noise.parse_subckts(RING), "top", PINS, "xq", only=noise.RING_CELLS)
    assert {d.path.split(".")[1] for d in devices} == {"xring_core", "xring_dac"}
    everything = noise.flatten(noise.parse_subckts(RING), "top", PINS, "xq")
    assert any(d.path.startswith("xq.xdiv2.") for d in everything)
    with pytest.raises(NoiseError):
        noise.find_ring(everything, "vcc")


def test_ring_without_its_dac_is_refused():
    with pytest.raises(NoiseError, match="tail"):
        split_ring(only=("xring_core",))


def fed_ring():
    text = RING.replace("xm1 cn vload vcc vcc", "xm1 cn gn vcc vcc").replace("xm2 cp vload vcc vcc", "xm2 cp gp vcc vcc")
    text = text.replace("xc1 cp 0 cap_cmim", "xr3 vload gn 0 rppd w=0.5e-6 l=19e-6\nxr4 vload gp 0 rppd w=0.5e-6 "
                        "l=19e-6\nxc1 cp 0 cap_cmim")
    return split_ring(text)


def test_find_ring_finds_the_fed_gates():
    ring = fed_ring()
    gate = ring.collector.replace("xq.xring_core.c1", "xq.xring_core.xs1.g")
    assert ring.gates[ring.collector] == gate and ring.feeds[gate] == "xq.vload"
    assert len(ring.feeds) == 4
    assert [d.path for d in ring.roles["gate"]] == [f"xq.xring_core.xs1.xr{3 if ring.collector.endswith('n') else 4}"]
    assert ring.counts[ring.roles["gate"][0].path] == 4
    plain = split_ring()
    assert plain.gates == {} and plain.feeds == {} and plain.roles["gate"] == []


def test_fed_gates_add_to_their_net_and_bring_their_resistor_noise():
    ring = fed_ring()
    setting = type("Setting", (), {"ring": ring})()
    white_at, flicker_at = noise._at(noise.WHITE_AT), noise._at(noise.FLICKER_AT)
    total = np.zeros(len(noise.NOISE_FREQUENCIES))
    total[white_at] = 1.6e-16
    spectra = {"gate0": ({"xzgate0": total}, {})}
    bias, (white, flicker) = noise.fed_gates(setting, spectra, {"xq.vload": 0.5, "xq.vbn": -0.9, "gate": 0.8})
    assert bias == pytest.approx({"xq.vload": 1.3, "xq.vbn": -0.9})
    loads = sum(ring.counts[d.path] for d in ring.roles["load"] if d.nodes[1] in ring.feeds)
    assert loads == 4
    assert white == pytest.approx(4 * (0.8 / 4) ** 2 * 1.6e-16)
    assert flicker == 0.0
    plain, none = noise.fed_gates(setting, spectra, {"xq.vload": 0.5, "xq.vbn": -0.9})
    assert plain == {"xq.vload": 0.5, "xq.vbn": -0.9} and none is None


def test_mos_flicker_ignores_the_gate_weight():
    at = noise._at(noise.FLICKER_AT)
    copies, totals, flicker = [], {}, {}
    for k in range(noise.PHASES):
        label = f"xzload0k{k}"
        copies.append(noise.Copy(label, "load", noise.Device("xq.x1", "sg13_hv_pmos", ["c", "g", "vcc", "vcc"], ""),
                                 0.0, 8, {"vsd": 100.0, "vsg": -300.0}, {"vsd": 0, "vsg": 1}))
        values = np.zeros(len(noise.NOISE_FREQUENCIES))
        values[at] = 9.0
        totals[label] = values.copy()
        flicker[label] = {"flicker": values.copy()}
    _, coefficients, _ = noise.combine_devices(copies, {"w": (totals, flicker)})
    assert coefficients[noise.group_name("load", "sg13_hv_pmos")] == pytest.approx(8 * 9.0 * noise.FLICKER_AT)


def test_find_ring_refuses_a_ring_without_pairs():
    devices = noise.flatten(noise.parse_subckts(RING.replace("npn13G2", "npn13G2l")), "top", PINS, "xq",
                            only=noise.RING_CELLS)
    with pytest.raises(NoiseError):
        noise.find_ring([d for d in devices if d.model != "npn13g2l"], "vcc")


DETECTOR = """
.subckt inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt nand y a b vdd vss
xp1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xp2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u
xn1 y a mid vss sg13_lv_nmos w=1u l=0.13u
xn2 mid b vss vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt det vdd ref fb early
x1 ref_n ref vdd 0 inv
x2 ref_int ref_n vdd vdd 0 nand
x3 clk ref_int vdd 0 inv
x4 fb1 fb vdd 0 inv
x5 fb_t fb1 vdd 0 inv
x6 fb_c fb_t vdd 0 inv
x7 dummy fb_c vdd 0 inv
xm0 tail clk 0 0 sg13_lv_nmos w=6u l=0.13u
xm1 x_p fb_t tail 0 sg13_lv_nmos w=3u l=0.13u
xm2 x_n fb_c tail 0 sg13_lv_nmos w=3u l=0.13u
xm3 x_p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm4 x_n clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
x8 early x_p vdd 0 inv
.ends
"""


def test_find_detector_follows_inverters_and_a_nand():
    devices = noise.flatten(noise.parse_subckts(DETECTOR), "det", ["vdd", "ref", "fb", "early"], "xd")
    pair, clock, data, reference, stages = noise.find_detector(devices)
    assert sorted(d.path for d in pair) == ["xd.xm1", "xd.xm2"] and clock == "xd.clk"
    assert data == ["xd.fb1", "xd.fb_t", "xd.fb_c"]
    assert reference == ["xd.ref_n", "xd.ref_int", "xd.clk"]
    assert len(stages["xd.ref_int"][1]) == 3


def test_find_detector_refuses_a_detector_without_a_path():
    text = DETECTOR.replace("x3 clk ref_int vdd 0 inv", "vclk clk 0 0")
    devices = noise.flatten(noise.parse_subckts(text), "det", ["vdd", "ref", "fb", "early"], "xd")
    with pytest.raises(NoiseError):
        noise.find_detector(devices)


def test_setting_refuses_a_missing_environment(tmp_path):
    with pytest.raises(NoiseError):
        noise.Setting({"SIGNOFF_CORNER": "slow"}, tmp_path, 63, 4095)


def test_setting_refuses_codes_out_of_range(tmp_path):
    environment = {name: "x" for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")}
    environment.update(SIGNOFF_VDD="1.2", SIGNOFF_VCC="2.5")
    for band, fine in ((64, 0), (0, 4096), (-1, 0)):
        with pytest.raises(NoiseError):
            noise.Setting(environment, tmp_path, band, fine)


def held_setting(band, fine):
    """A setting with only what the code sources read, as the top's nets give them."""
    setting = object.__new__(noise.Setting)
    setting.vdd, setting.band, setting.fine = 1.2, band, fine
    setting.ports = ["vcc", "vdd", "ref", "en_in", "early", "tap32", "bias_ok", "clk_p", "clk_n"]
    setting.codes = [net for net in noise.CODE_NETS if not net.startswith("ratio")]
    return setting


def test_code_sources_hold_the_lines_and_toggle_only_those_that_move():
    setting = held_setting(40, 1000)
    assert setting.code_level("en") == 1.2 and setting.code_level("bt2") == 0 and setting.code_level("bt1") == 1.2
    assert setting.code_level("seg6") == 0 and setting.code_level("seg7") == 1.2
    assert setting.code_level("bitn3") == 0 and setting.code_level("bitn2") == 1.2
    lines = setting.instance("q", toggle=(1.1e-9, 1000 ^ (1 << noise.FINE_BIT)))
    moved = sorted(line.split()[1] for line in lines if "pwl(" in line)
    assert moved == sorted(f"xq.seg{bit}" for bit in range(7, 15))
    assert "vq_seg7 xq.seg7 0 pwl(0.000000e+00 1.2 1.100000e-09 1.2 1.150000e-09 0)" in lines
    assert not any("pwl(" in line for line in setting.instance("q"))
    with pytest.raises(ValueError):
        held_setting(40, 1000).code_level("seg7", fine=4096)


def test_ngspice_error_fails(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a 0 nomodel_here\n.control\nop\necho \"done\"\n.endc\n.end\n"
    with pytest.raises(NoiseError):
        noise.run_ngspice(tmp_path, "broken", deck, {}, raw=False, finished="done")


def test_ngspice_stopping_early_fails(tmp_path):
    deck = "* short\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(NoiseError):
        noise.run_ngspice(tmp_path, "short", deck, {}, raw=False, finished="done")


def test_ngspice_finishing_passes(tmp_path):
    deck = "* fine\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"done\"\n.endc\n.end\n"
    text, cpu = noise.run_ngspice(tmp_path, "fine", deck, {}, raw=False, finished="done")
    assert "done" in text and cpu >= 0


def test_recorded_slow_sources_read_back():
    text = (Path(__file__).resolve().parent / "cases/noise_slow.json").read_text()
    recorded = noise.NoiseSources.from_json(text)
    assert recorded.corner == "slow" and "generated_by" in recorded.detail
    assert recorded.ring_total(1e6) > recorded.devices_white(1e6)


# start run: the fine step against a held twin

class StartSetting:
    """A stand-in setting whose simulate leaves nothing; the waves come from the patched raw reader."""

    vdd = 1.2
    folder = Path("start")

    def __init__(self, fine):
        self.fine = fine
        self.decks = []

    def instance(self, label, toggle=None):
        return [f"x{label}"]

    def deck(self, title, body):
        return "\n".join(body)

    def simulate(self, name, text):
        self.decks.append(text)


def start_waves(change, stop=2.8e-9, toggle=1.1e-9, f0=3.2e9):
    """Both copies heat alike, and the moved one takes its change over 0.5 ns from the toggle."""
    time = np.arange(0, stop, 0.5 * PS)
    heating = 1 - 2e-3 * time / 1e-9
    share = np.clip((time - toggle) / 0.5e-9, 0, 1)
    phases = {label: np.cumsum(f0 * heating * (1 + change * share * moved)) * 0.5 * PS
              for label, moved in (("q", 1), ("r", 0))}
    columns = {f"v(x{label}.a)": np.sin(2 * np.pi * phase) for label, phase in phases.items()}
    columns.update({f"v(x{label}.b)": np.zeros_like(time) for label in phases})

    class Waves(dict):
        pass

    waves = Waves(columns)
    waves.time = time
    return waves


@pytest.mark.parametrize("fine, change", [(0, 1024 * 40e-6), (1024, -1024 * 40e-6)])
def test_start_run_reads_the_step_against_the_twin(monkeypatch, fine, change):
    monkeypatch.setattr(noise, "_start", lambda setting, labels: [])
    monkeypatch.setattr(noise, "_differentials", lambda setting, label: [(f"x{label}.a", f"x{label}.b")])
    monkeypatch.setattr(noise, "read_raw", lambda path: start_waves(change))
    setting = StartSetting(fine)
    period, step = noise.start_run(setting)
    assert step == pytest.approx(abs(change) / 1024, rel=0.01)
    assert 1 / period == pytest.approx(3.2e9 * (1 - 2.2e-3), rel=2e-3)
    assert "xq" in setting.decks[0] and "xr" in setting.decks[0]


def test_start_run_too_short_after_the_move_is_refused(monkeypatch):
    monkeypatch.setattr(noise, "_start", lambda setting, labels: [])
    monkeypatch.setattr(noise, "_differentials", lambda setting, label: [(f"x{label}.a", f"x{label}.b")])
    monkeypatch.setattr(noise, "read_raw", lambda path: start_waves(40e-3, stop=2.0e-9))
    with pytest.raises(NoiseError, match="too few cycles after the fine move"):
        noise.start_run(StartSetting(0))
