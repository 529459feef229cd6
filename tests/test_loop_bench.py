import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

NS = 1e-9

# a co-simulation wrapper whose ports d_cosim reads whole
WRAPPER = """module whetgear_cosim (
  input  logic [25:0] din,
  output logic [26:0] dout,
  output logic [25:0] lines,
  output logic [30:0] seg_lines
);
  logic [5:0]  band;
  logic [11:0] fine;
  logic [2:0]  ratio;
  logic        en, lock, cal_fail, flag;
  logic [1:0]  gear;
  logic [30:0] seg;
  logic [6:0]  bitn;
  logic [3:0]  ba, bb, bc, bd;
  logic [2:0]  bt;
  assign dout      = {flag, cal_fail, gear, lock, en, ratio, fine, band};
  assign lines     = {bt, bd, bc, bb, ba, bitn};
  assign seg_lines = {seg};
endmodule
"""


def exponential_drift(start, tau):
    """Rate change and drift of a ring whose heating decays as exp(-t / tau), from a drift of start at t = 0."""
    def change(t):
        return start * tau * (1 - math.exp(-t / tau))

    def drift(t):
        return start * math.exp(-t / tau)

    return change, drift


@pytest.mark.parametrize("tau", [20 * NS, 60 * NS])
def test_heating_follows_a_decaying_drift(tau):
    change, drift = exponential_drift(-4e14, tau)
    between, after = loop.heating(drift(10 * NS), drift(40 * NS), 30 * NS, 30 * NS)
    assert between == pytest.approx(change(40 * NS) - change(10 * NS), rel=1e-9)
    assert after == pytest.approx(change(70 * NS) - change(40 * NS), rel=1e-9)


def test_heating_without_decay_is_a_straight_line():
    between, after = loop.heating(-1e14, -2e14, 30 * NS, 10 * NS)
    assert between == pytest.approx(-1.5e14 * 30 * NS)
    assert after == pytest.approx(-2e14 * 10 * NS)
    between, after = loop.heating(0.0, 1e14, 30 * NS, 10 * NS)
    assert after == pytest.approx(1e14 * 10 * NS)


def plan(**changes):
    fields = dict(loop.LOCKED, band=40, fine=2000, ratio=4, gain_shift=2, n=32, frequency_hz=3.2e9, gain_hz=1e5,
                  vdd=1.2)
    fields.update(changes)
    return loop.Plan(**fields)


def window(rows, column):
    """Start and end (s) of the rows in which a column of the register file is high."""
    times = [(float(row.split()[0][:-1]) * NS, row.split()[1:][column] == "1s") for row in rows]
    high = [t for t, on in times if on]
    after = [t for t, on in times if not on and t > high[0]]
    return high[0], after[0]


def test_first_correction_has_its_own_window_on_the_grid(tmp_path):
    locked = plan()
    path = tmp_path / "registers.txt"
    loop.register_file(path, locked)
    rows = path.read_text().splitlines()
    assert all(len(row.split()) == 1 + 27 for row in rows)
    start, end = window(rows, 26)
    assert (start, end) == (pytest.approx(locked.edge(6) - 5 * NS), pytest.approx(locked.edge(6) + 5 * NS))
    assert locked.first_stop_at < start < locked.stop_at
    logic = loop.register_logic(locked)
    assert "[w1 w0] wfix" in logic and "[fix0_d wfix] fix0_w" in logic


def test_settling_plan_has_no_first_correction(tmp_path):
    settle = loop.Plan(**loop.SETTLE, band=40, fine=2000, ratio=4, gain_shift=2, n=32, frequency_hz=3.2e9,
                       gain_hz=1e5, vdd=1.2)
    path = tmp_path / "registers.txt"
    loop.register_file(path, settle)
    assert all(len(row.split()) == 1 + 26 for row in path.read_text().splitlines())
    assert "wfix" not in loop.register_logic(settle)


def test_hold_rate_skips_a_code_change_before_since():
    locked = plan()
    # the ring steps from 3.18 to 3.20 GHz at 75 ns, with no drift on either side
    before = np.arange(0, 75 * NS, 1 / 3.18e9)
    edges = np.concatenate([before, before[-1] + np.arange(1, 64) / 3.20e9])
    now, drift = loop.hold_frequency(edges, locked, since=75.5 * NS)
    assert now == pytest.approx(3.20e9, rel=2e-4)
    assert abs(drift) * 10 * NS < 0.5e6
    now, drift = loop.hold_frequency(edges, locked)
    assert drift > 1e15
    with pytest.raises(loop.LoopError):
        loop.hold_frequency(edges, locked, since=80 * NS)


def test_hold_rate_waits_for_the_ring_to_settle_on_the_first_correction():
    locked = plan()
    # the new code reaches the ring 0.2 ns after the edge, and its rate moves from 3.18 to 3.20 GHz over 0.7 ns
    edge = locked.edge(locked.first_fine_edge + 1)
    times = [0.0]
    while times[-1] < locked.stop_at:
        t = times[-1]
        share = min(max((t - edge - 0.2 * NS) / (0.7 * NS), 0.0), 1.0)
        times.append(t + 1 / (3.18e9 + share * 0.02e9))
    edges = np.array(times[1:])
    now, drift = loop.hold_frequency(edges, locked, since=loop.correction_settled(locked))
    assert now == pytest.approx(3.20e9, rel=2e-5)
    assert abs(drift) < 2e13
    _, early = loop.hold_frequency(edges, locked, since=edge + 0.5 * NS)
    assert early > 5e13


def test_hold_rate_leaves_out_the_periods_at_the_stop_edge():
    locked = plan()
    # 3.20 GHz, flat, with periods 0.1 % short from 0.3 ns before the stop's reference edge
    edges = np.arange(0, locked.edge(locked.hold_edges) - 0.3 * NS, 1 / 3.20e9)
    edges = np.concatenate([edges, edges[-1] + np.arange(1, 8) / 3.2032e9])
    now, drift = loop.hold_frequency(edges, locked, since=75.5 * NS)
    assert now == pytest.approx(3.20e9, rel=2e-5)
    assert abs(drift) < 1e12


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
