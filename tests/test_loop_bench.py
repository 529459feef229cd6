import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from whetgear.control import Parameters  # noqa: E402

NS = 1e-9
FINE_RESET = Parameters().fine_reset

# the co-simulation wrapper as built, whose ports d_cosim reads whole
WRAPPER = (ROOT / "rtl/whetgear_cosim.sv").read_text()


MAP_CODES = [0, 1024, 2048, 3072, 4095]
MAP_HZ = [3.017e9, 3.117e9, 3.2236e9, 3.3378e9, 3.4604e9]


def plan(**changes):
    fields = dict(loop.LOCKED, band=40, fine=1822, ratio=4, gain_shift=2, n=32, gain_hz=1.042e5, vdd=1.2,
                  map_codes=MAP_CODES, map_hz=MAP_HZ)
    fields.update(changes)
    fields.setdefault("frequency_hz", float(np.interp(fields["fine"], MAP_CODES, MAP_HZ)))
    return loop.Plan(**fields)


def settle_plan():
    return loop.Plan(**loop.SETTLE, band=40, fine=2000, ratio=4, gain_shift=2, n=32, frequency_hz=3.2e9,
                     gain_hz=1e5, vdd=1.2)


def window(rows, column):
    """Start and end (s) of the rows in which a column of the register file is high."""
    times = [(float(row.split()[0][:-1]) * NS, row.split()[1:][column] == "1s") for row in rows]
    high = [t for t, on in times if on]
    after = [t for t, on in times if not on and t > high[0]]
    return high[0], after[0]


def test_lock_run_corrects_once_after_the_presets_and_ends_at_170_ns(tmp_path):
    locked = plan()
    assert locked.end_at == pytest.approx(170 * NS)
    path = tmp_path / "registers.txt"
    loop.register_file(path, locked)
    rows = path.read_text().splitlines()
    assert all(len(row.split()) == 1 + 26 for row in rows)

    # the gain preset is the last write before the stop, and both window sets of the correction open after it
    _, preset_end = window(rows, 20)
    assert preset_end == pytest.approx(locked.edge(loop.PRESET_EDGES["gain"]) + 5 * NS)
    assert locked.stop_at < preset_end
    for column, edge, offset in [(22, 5, 0), (23, 5, 5 * NS), (24, 6, 0), (25, 6, 5 * NS)]:
        start, end = window(rows, column)
        assert (start, end) == (pytest.approx(locked.edge(edge) + offset - 5 * NS),
                                pytest.approx(locked.edge(edge) + offset + 5 * NS))
        assert start >= preset_end - 1e-15
    assert "[fix0_d w1] fix0_w" in loop.register_logic(locked)


def test_settling_plan_writes_no_fine_correction(tmp_path):
    path = tmp_path / "registers.txt"
    loop.register_file(path, settle_plan())
    assert all(len(row.split()) == 1 + 26 for row in path.read_text().splitlines())
    assert "fix0" not in loop.register_logic(settle_plan())


def ring_edges(rates, start=0.0):
    """Rising ring edges from start, the rate given as a function of time."""
    times = [start]
    while times[-1] < 60 * NS:
        times.append(times[-1] + 1 / rates(times[-1]))
    return np.array(times[1:])


def test_hold_rate_is_the_last_nanoseconds_before_the_stop_edge():
    locked = plan()
    # 3.18 GHz up to 38 ns, then 3.20 GHz with periods 0.1 % short from 0.3 ns before the stop's reference edge
    edge = locked.edge(locked.hold_edges)
    edges = ring_edges(lambda t: 3.18e9 if t < 38 * NS else 3.2032e9 if edge - 0.3 * NS < t < edge + NS else 3.2e9)
    assert loop.hold_frequency(edges, locked) == pytest.approx(3.20e9, rel=2e-5)
    with pytest.raises(loop.LoopError):
        loop.hold_frequency(edges[edges < 42 * NS], locked)


def test_reset_rate_follows_the_last_drift_to_the_preset_edge():
    locked = plan()
    # the ring still slows by 30 ppm/ns at the reset code, and steps to the preset at edge 2
    step = locked.edge(loop.PRESET_EDGES["fine"] + 1)
    edges = ring_edges(lambda t: 3.2051e9 * (1 - 30e-6 * (t - step) / NS) if t < step else 3.18e9, 5 * NS)
    assert loop.reset_frequency(edges, locked) == pytest.approx(3.2051e9, rel=5e-6)


def test_map_scale_is_the_ring_step_from_the_reset_code_against_the_map():
    locked = plan()
    reset_map = float(np.interp(FINE_RESET, MAP_CODES, MAP_HZ))
    # the warm ring runs 0.64 % below the map at the preset and its fine DAC spans 7 % more than the map's
    hold = 0.9936 * locked.frequency_hz
    reset = hold + 1.07 * (reset_map - locked.frequency_hz)
    scale = loop.map_scale(locked, hold, reset)
    assert scale == pytest.approx(1.07)

    # on the scaled map the aimed code lands on f_ref N to within half a code
    fine = loop.aimed_fine(locked, hold, scale)
    reached = hold + scale * (loop.map_frequency(locked, fine) - locked.frequency_hz)
    gain = scale * (MAP_HZ[2] - MAP_HZ[1]) / 1024
    assert abs(reached - 3.2e9) <= gain / 2
    assert fine == 2005


def test_map_scale_leaves_the_map_where_the_step_tells_nothing():
    near = plan(fine=FINE_RESET - 40)
    assert loop.map_scale(near, 3.18e9, 3.1805e9) == 1.0
    locked = plan()
    half = locked.frequency_hz + 0.5 * (MAP_HZ[2] - locked.frequency_hz)
    assert loop.map_scale(locked, locked.frequency_hz, half) == 1.0


def test_aimed_code_stays_within_the_fine_range():
    locked = plan()
    assert loop.aimed_fine(locked, 2.9e9, 1.0) == 4095
    assert loop.aimed_fine(locked, 3.5e9, 1.0) == 0


@pytest.mark.parametrize("codes, sign", [([1080, 1088, 1088, 1072, 1071], 1), ([1080, 1080, 1072, 1090], -1),
                                         ([1080, 1080, 1080], 0)])
def test_first_correction_is_the_sign_of_the_first_move(codes, sign):
    assert loop.first_correction(codes) == sign


def test_lock_deck_keeps_the_default_truncation_error_and_settling_deck_does_not(tmp_path):
    environment = loop.Environment(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "typ", 1.2, 2.5,
                                   27.0)
    locked = loop.loop_deck(environment, plan(), tmp_path / "registers.txt", wrapper=WRAPPER)
    settle = loop.loop_deck(environment, loop.Plan(**loop.SETTLE, band=40, fine=2000, ratio=4, gain_shift=2, n=32,
                                                   frequency_hz=3.2e9, gain_hz=1e5, vdd=1.2),
                            tmp_path / "registers.txt", settle_parameters="code1=0 freq1=3.2e9", wrapper=WRAPPER)
    control = locked[locked.index(".control"):]
    assert control.index(loop.LOCK_ACCURACY) < control.index("tran 1p")
    assert control.count("wrdata") == 1 and "tran 1p 1.700000e-07 " in control
    assert loop.LOCK_ACCURACY not in settle and loop.SETTLE_ACCURACY in settle
    for deck in (locked, settle):
        assert len(list(loop.convergence.variants(deck))) == len(loop.convergence.OPTIONS)


def line_waves(times, fines, band=40, vdd=1.2, swap=None):
    """Waveforms of the segment and bit lines, the logic's fine output and its held copies, stepping through fines
    half a cycle after each time; swap = (a, b) exchanges two segment lines."""
    names = {}
    for k, fine in enumerate(fines):
        levels = loop.codes.line_levels(band, fine)
        if swap:
            a, b = swap
            levels["seg", a], levels["seg", b] = levels["seg", b], levels["seg", a]
        row = {f"v({group}_in{bit})": level for (group, bit), level in levels.items() if group in ("seg", "bitn")}
        row.update({f"v(fine_logic{bit})": (fine >> bit) & 1 for bit in range(12)})
        for name, level in row.items():
            names.setdefault(name, []).append(level * vdd)
    edges = np.repeat(np.asarray(times) + loop.REF_PERIOD / 4, 2) + np.tile([0, loop.REF_PERIOD / 2], len(times))
    vectors = {name: np.repeat(values, 2) for name, values in names.items()}
    return loop.measure.Waveforms(edges, vectors)


def test_fine_codes_are_read_from_the_lines():
    times = np.arange(4) * loop.REF_PERIOD
    fines = [1000, 1001, 1128, 4095]
    assert list(loop.fine_codes(line_waves(times, fines), times, 1.2)) == fines


def test_lines_out_of_order_or_apart_from_the_logic_fail():
    times = np.arange(3) * loop.REF_PERIOD
    with pytest.raises(loop.LoopError, match="thermometer"):
        loop.fine_codes(line_waves(times, [1000, 1001, 1128], swap=(5, 20)), times, 1.2)
    waves = line_waves(times, [1000, 1001, 1128])
    waves.vectors["v(fine_logic0)"] = 1.2 - waves.vectors["v(fine_logic0)"]
    with pytest.raises(loop.LoopError, match="logic holds"):
        loop.fine_codes(waves, times, 1.2)


def preset_waves(locked, band_lines):
    vectors = {"v(en_logic)": 1.2}
    vectors.update({f"v(band_logic{bit})": 1.2 * ((locked.band >> bit) & 1) for bit in range(6)})
    vectors.update({f"v(ratio_logic{bit})": 1.2 * ((locked.ratio >> bit) & 1) for bit in range(3)})
    vectors.update({f"v({group}_logic{bit})": 1.2 * level for group, levels in band_lines.items()
                    for bit, level in enumerate(levels)})
    time = np.array([0.0, 2 * locked.end_at])
    return loop.measure.Waveforms(time, {name: np.full(2, value) for name, value in vectors.items()})


def test_presets_and_band_lines_of_the_logic_are_checked():
    locked = plan(band=37)
    lines = loop.codes.band_lines(37)
    loop.check_presets(preset_waves(locked, lines), locked)
    reversed_lines = dict(lines, bt=lines["bt"][::-1])
    with pytest.raises(loop.LoopError, match="band lines"):
        loop.check_presets(preset_waves(locked, reversed_lines), locked)


def test_lock_deck_holds_the_band_lines_and_takes_the_logic_outputs_in_order(tmp_path):
    environment = loop.Environment(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "typ", 1.2, 2.5,
                                   27.0)
    deck = loop.loop_deck(environment, plan(band=40), tmp_path / "registers.txt", wrapper=WRAPPER)
    sources = {line.split()[1]: line.split()[3] for line in deck.splitlines() if line.startswith("vc_")}
    assert sorted(sources) == sorted(["en_in", "ratio_in2", "ratio_in1", "ratio_in0"]
                                     + [f"{group}_in{bit}" for group in ("ba", "bb", "bc", "bd") for bit in range(4)]
                                     + [f"bt_in{bit}" for bit in range(3)])
    assert [sources[f"bt_in{bit}"] for bit in range(3)] == ["1.2", "1.2", "0"]
    assert [sources[f"{group}_in3"] for group in ("ba", "bb", "bc", "bd")] == ["1.2", "1.2", "1.2", "0"]
    logic = next(line for line in deck.splitlines() if line.startswith("alogic"))
    bridged = next(line for line in deck.splitlines() if line.startswith("aout"))
    outputs = bridged[bridged.index("] [") + 3:bridged.rindex("]")].split()
    assert logic[logic.index("] [") + 3:logic.rindex("]")].split() == [f"{name}_d" for name in outputs]
    assert len(outputs) == 27 + 57
    assert outputs[5:10] == ["en_logic", "ratio_logic2", "ratio_logic1", "ratio_logic0", "fine_logic11"]
    assert outputs[27:30] == ["bt_logic2", "bt_logic1", "bt_logic0"]
    assert outputs[27 + 16:27 + 19] == ["ba_logic2", "ba_logic1", "ba_logic0"]
    assert outputs[46] == "bitn_in6" and outputs[53] == "seg_in30" and outputs[-1] == "seg_in0"


def test_lock_deck_refuses_a_wrapper_that_leaves_out_lines(tmp_path):
    environment = loop.Environment(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "typ", 1.2, 2.5,
                                   27.0)
    for wrapper in (WRAPPER.replace("{bt, bd, bc, bb, ba, bitn}", "{bt, bd, bc, bb, ba, bitn[6:0]}"),
                    WRAPPER.replace("output logic [25:0] lines,", "output logic [18:0] lines,").replace(
                        "{bt, bd, bc, bb, ba, bitn}", "{bt, bd, bc, bb, ba}")):
        with pytest.raises(loop.LoopError):
            loop.loop_deck(environment, plan(), tmp_path / "registers.txt", wrapper=wrapper)
