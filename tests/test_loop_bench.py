import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

NS = 1e-9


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
