import dataclasses
import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from whetgear import characterise, model, noise  # noqa: E402
from whetgear.plant import PlantParameters  # noqa: E402

CASE = ROOT / "tests" / "cases" / "plant_typ.json"
RING = {"t0": 0.19e-9, "k": 30e-9, "m": 1.2e-12}

STATISTICS = """Total iterations = 9494
Transient iterations = 9490
Circuit Equations = 4571
Transient timepoints = 2689
Accepted timepoints = 2689
Rejected timepoints = 12
Total analysis time (seconds) = 6.4
"""


# decks and their statistics

def test_statistics_go_ahead_of_the_last_end():
    deck = "* title\nr1 a 0 1\n.subckt x a\n.ends\n.END\n"
    lines = loop.accounted(deck).splitlines()
    assert lines[-2:] == [".options acct", ".END"]
    assert lines[:-2] == deck.splitlines()[:-1]


def test_a_deck_without_end_is_refused():
    with pytest.raises(loop.LoopError, match="no .end"):
        loop.accounted("* title\nr1 a 0 1\n")


def test_counts_are_read_from_the_statistics():
    assert loop.deck_counts("* log\n" + STATISTICS) == {"steps": 2689, "rejected": 12, "iterations": 9490}


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("Rejected timepoints = 12\n", ""),
    lambda text: text.replace("Transient iterations = 9490", "Transient iterations = 94x0"),
    lambda text: text + "Accepted timepoints = 3000\n",
    lambda text: "",
])
def test_missing_or_garbled_statistics_fail(damage):
    with pytest.raises(loop.LoopError):
        loop.deck_counts(damage(STATISTICS))


def test_only_transient_noise_decks_take_statistics(monkeypatch):
    seen = {}

    def run(folder, name, text, environment, raw=True, finished=None):
        seen[name] = text
        return (STATISTICS if ".options acct" in text else "no statistics\n"), 1.0

    def measure(environment, band, fine):
        noise.run_ngspice("folder", "noise_isf", "* isf\n.tran 0.5p 5n\n.end\n", {})
        noise.run_ngspice("folder", "noise_bias", "* bias\n.control\nnoise v(y) v dec 5 1e4 1e8\n.endc\n.end\n", {})
        return "sources", 1

    monkeypatch.setattr(noise, "run_ngspice", run)
    monkeypatch.setattr(loop, "measure_noise", measure)
    counts = {}
    assert loop.counted_noise({}, 44, 912, counts) == ("sources", 1)
    assert ".options acct" in seen["noise_isf"] and ".options acct" not in seen["noise_bias"]
    assert counts == {"noise_isf": {"steps": 2689, "rejected": 12, "iterations": 9490}}
    assert noise.run_ngspice is run


# map and readings

def ring_points(units, bands, fines=(0, 4095)):
    fit = dict(RING, units=units)
    return [(band, fine, characterise.map_frequency(fit, band, fine)) for band in bands for fine in fines]


def test_bands_count_as_read_only_at_both_ends():
    points = ring_points(30.0, [8, 56]) + ring_points(30.0, [44], fines=(0, 2048))
    assert loop.read_bands(points) == {8, 56}
    assert loop.read_bands([]) == set()


def test_two_bands_take_the_dac_units_and_three_fit_them():
    two = loop.track_map(ring_points(characterise.FIRST_UNITS, [8, 56]))
    assert two["units"] == characterise.FIRST_UNITS
    assert two["worst_error"] < 1e-9
    three = loop.track_map(ring_points(30.0, [8, 44, 56]))
    assert three["units"] == pytest.approx(30.0)
    assert three["t0"] == pytest.approx(RING["t0"], rel=1e-6)


def test_one_band_is_refused():
    with pytest.raises(characterise.CharacteriseError):
        loop.track_map(ring_points(30.0, [44]))


# the model's figure

def test_a_crossing_bandwidth_is_no_bound():
    assert model.bounded_bandwidth(3e6, [1e6, 1e7], [1.0, 0.1]) == (3e6, 0)


@pytest.mark.parametrize("gains, expected", [([1.0, 0.9, 0.8], 30e6), ([0.3, 0.2, 0.1], 1e6)])
def test_a_bandwidth_that_never_crosses_is_bound_by_the_far_tone(gains, expected):
    assert model.bounded_bandwidth(None, [1e6, 10e6, 30e6], gains) == (expected, 1)


@pytest.fixture(scope="module")
def typical():
    return PlantParameters.load(CASE)


def test_track_figure_at_typ_is_inside_its_row(typical):
    figures = model.track_figures(typical, 44, 912)
    assert figures["bw_n32_bound"] == 0
    assert 2 < figures["bw_n32_mhz"] < 45
    assert figures["gain_shift"] == model.gain_shift(typical, 44, 912)


def test_a_crossed_detector_tracks_nothing(typical):
    crossed = dataclasses.replace(typical, detector_polarity=-1)
    figures = model.track_figures(crossed, 44, 912)
    assert figures["bw_n32_bound"] == 1
    assert figures["bw_n32_mhz"] == pytest.approx(model.tones(0.3e6, 45e6, 14, 10e-9, model.RECORD_CYCLES)[0] / 1e6)


def test_a_run_that_leaves_its_band_fails(typical, monkeypatch):
    def moved(parameters, band, fine, n, shift, seed):
        trace = types.SimpleNamespace(band=[band] * 10 + [band + 1])
        return 20e6, 8e-12, types.SimpleNamespace(trace=trace), [1e6], [1.0]

    monkeypatch.setattr(model, "tracking_bandwidth", moved)
    with pytest.raises(model.ModelError, match="left band 44"):
        model.track_figures(typical, 44, 912)

