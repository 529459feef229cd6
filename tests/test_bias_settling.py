import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from whetgear import bias_settling  # noqa: E402
from whetgear.bias_settling import SettlingError, deck_times, read_run, settling  # noqa: E402

NS = 1e-9
WRITE = 25 * NS
STOP = 85 * NS


def edges_of(frequency, stop=STOP):
    """Rising edges of a ring whose frequency follows frequency(t)."""
    times, t = [], 0.0
    while t < stop:
        t += 1 / frequency(t)
        times.append(t)
    return np.array(times)


def exponential(old, new, tau, write=WRITE):
    return lambda t: old if t < write else new + (old - new) * np.exp(-(t - write) / tau)


def test_exponential_settling_time():
    # 0.1 % of a 40 % step after ln(400) tau
    result = settling(edges_of(exponential(2.0e9, 2.8e9, 5 * NS)), WRITE, STOP)
    assert result["settle_ns"] == pytest.approx(5 * np.log(0.8 / (2.8 * 1e-3)), abs=1.0)
    assert result["dip_pct"] <= 0.1
    assert result["old_ghz"] == pytest.approx(2.0, rel=1e-3)
    assert result["new_ghz"] == pytest.approx(2.8, rel=1e-3)


def test_slower_step_takes_longer():
    fast = settling(edges_of(exponential(2.0e9, 2.8e9, 3 * NS)), WRITE, STOP)["settle_ns"]
    slow = settling(edges_of(exponential(2.0e9, 2.8e9, 6 * NS)), WRITE, STOP)["settle_ns"]
    assert slow == pytest.approx(2 * fast, rel=0.1)


def overshoot(old, new, dip, tau_dip=8 * NS):
    """f reaches new at once, then sags back toward old by dip and recovers."""
    def frequency(t):
        if t < WRITE:
            return old
        x = (t - WRITE) / tau_dip
        return new - (new - old) / abs(new - old) * dip * new * x * np.exp(1 - x)
    return frequency


@pytest.mark.parametrize("old, new", [(2.0e9, 2.8e9), (2.8e9, 2.0e9)])
def test_dip_back_toward_old_band_in_both_directions(old, new):
    result = settling(edges_of(overshoot(old, new, 0.004)), WRITE, STOP)
    assert result["dip_pct"] == pytest.approx(0.4, rel=0.1)
    assert result["settle_ns"] > 20


@pytest.mark.parametrize("old, new", [(2.0e9, 2.8e9), (2.8e9, 2.0e9)])
def test_overshoot_past_new_band_is_not_a_dip(old, new):
    sign = 1 if new > old else -1
    result = settling(edges_of(lambda t: old if t < WRITE else new * (1 + sign * 0.004 * np.exp(-(t - WRITE) / (3 * NS)))),
                      WRITE, STOP)
    assert result["dip_pct"] < 0.01


def test_unsettled_run_fails():
    with pytest.raises(SettlingError):
        settling(edges_of(lambda t: 2.0e9 if t < WRITE else 2.8e9 * (1 + 0.01 * np.sin(t / NS))), WRITE, STOP)


def test_no_step_fails():
    with pytest.raises(SettlingError):
        settling(edges_of(lambda t: 2.0e9), WRITE, STOP)


def test_deck_times(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.param before=8 after=56 fine=2048 twrite=25n tstop=85n\n")
    assert deck_times(deck) == (pytest.approx(25 * NS), pytest.approx(85 * NS))


def test_deck_without_write_time_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.param before=8 after=56 tstop=85n\n")
    with pytest.raises(SettlingError):
        deck_times(deck)


def test_missing_and_garbled_runs_fail(tmp_path, monkeypatch):
    with pytest.raises(OSError):
        read_run(tmp_path / "step_large.txt", WRITE, STOP)
    garbled = tmp_path / "step_large.txt"
    garbled.write_text("time v(t1p) v(t1n)\n0 1.2 nonsense\n")
    with pytest.raises(Exception):
        read_run(garbled, WRITE, STOP)
    (tmp_path / "run.sp").write_text("title\n.param twrite=25n tstop=85n\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias_settling.main() == 1


@pytest.mark.parametrize("old, new", [(2.0e9, 2.8e9), (2.8e9, 2.0e9)])
def test_wrong_way_excursion_after_the_write(old, new):
    sign = 1 if new > old else -1

    def frequency(t):
        if t < WRITE:
            return old
        if t < WRITE + 3 * NS:
            return old * (1 - sign * 0.2)
        return new

    result = settling(edges_of(frequency), WRITE, STOP)
    assert result["reverse_pct"] == pytest.approx(20, abs=1)
    monotonic = settling(edges_of(exponential(old, new, 5 * NS)), WRITE, STOP)
    assert monotonic["reverse_pct"] < 0.01
