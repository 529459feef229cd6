import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from whetgear import characterise, codes  # noqa: E402
from whetgear.characterise import CharacteriseError  # noqa: E402

NS = 1e-9
PS = 1e-12
RING = {"t0": 0.19e-9, "k": 30e-9, "m": 1.2e-12, "units": 44.0}


def test_map_fit_recovers_a_known_ring():
    points = [(band, fine, characterise.map_frequency(RING, band, fine)) for band in (8, 20, 40, 56)
              for fine in (0, 4095)]
    fit = characterise.fit_map(points)
    assert fit["units"] == pytest.approx(44.0, abs=0.25)
    assert fit["worst_error"] < 1e-4
    for band, fine in ((0, 0), (63, 4095), (33, 1000)):
        assert characterise.map_frequency(fit, band, fine) == pytest.approx(
            characterise.map_frequency(RING, band, fine), rel=2e-3)


def test_band_units_follow_the_segmented_dac():
    assert [characterise.band_units(b) for b in (0, 1, 15, 16, 17, 31, 32, 33, 47, 48, 49, 63)] == \
        [0, 1, 15, 16, 18, 46, 48, 52, 108, 112, 120, 232]
    steps = [characterise.band_units(b + 1) - characterise.band_units(b) for b in range(63)]
    assert all(step > 0 for step in steps)


def test_map_fit_needs_three_bands():
    points = [(band, fine, characterise.map_frequency(RING, band, fine)) for band in (8, 56) for fine in (0, 4095)]
    with pytest.raises(CharacteriseError):
        characterise.fit_map(points)


def test_target_codes_land_on_the_target():
    band, fine = characterise.target_codes(RING, 32)
    assert characterise.map_frequency(RING, band, fine) == pytest.approx(3.2e9, rel=1e-9)
    low, high = characterise.map_frequency(RING, band, 0), characterise.map_frequency(RING, band, 4095)
    # the chosen band puts 3.2 GHz nearer the middle of its range, in log f, than either neighbour
    centre = abs(math.log(3.2e9 / math.sqrt(low * high)))
    for other in (band - 1, band + 1):
        a, b = characterise.map_frequency(RING, other, 0), characterise.map_frequency(RING, other, 4095)
        assert abs(math.log(3.2e9 / math.sqrt(a * b))) >= centre
    assert characterise.target_codes(RING, 16)[0] < band


def test_window_frequency_reads_the_last_cycles():
    edges = np.concatenate([np.arange(20) / 2e9, 10 * NS + np.arange(1, 20) / 3e9])
    frequency, middle = characterise.window_frequency(edges, 0.0, 9.6 * NS)
    assert frequency == pytest.approx(2e9, rel=1e-9)
    frequency, middle = characterise.window_frequency(edges, 10.1 * NS, 20 * NS)
    assert frequency == pytest.approx(3e9, rel=1e-9)
    assert middle == pytest.approx(10 * NS + 16.5 / 3e9, rel=1e-9)
    with pytest.raises(CharacteriseError):
        characterise.window_frequency(edges, 0.0, 2 * NS)


def test_band_response_is_normalised_to_the_step():
    times = np.array([1, 2, 3, 4]) * NS
    after, before = 3.0e9, 2.0e9
    values = np.array([1.5e9, 3.3e9, 2.9e9, 3.0e9])
    table = characterise.band_response(times, values, before, after)
    assert table[0] == [0.0, 1.0]
    assert table[1][1] == pytest.approx(math.log(0.5) / math.log(2 / 3))
    assert table[2][1] < 0
    assert table[-1] == [4 * NS, 0.0]


def test_settling_time_is_the_last_reading_outside():
    times = np.arange(10) * NS
    values = np.array([2.0, 3.5, 3.1, 3.01, 3.002, 3.0029, 3.0031, 3.0, 3.0, 3.0]) * 1e9
    assert characterise.settling_time(times, values, 3e9) == pytest.approx(6 * NS)
    assert characterise.settling_time(times, np.full(10, 3e9), 3e9) == 0.0


def test_ladder_threshold_brackets_the_flip():
    errors = np.array([4, -4, 2, -2, 0, 1, -1]) * PS
    early = errors < -0.5 * PS
    offset, below, above, polarity = characterise.ladder_threshold(errors, early)
    assert (below, above, polarity) == (-1 * PS, 0.0, 1)
    assert offset == pytest.approx(-0.5 * PS)
    # a detector that reads late as early is measured as inverted, not passed as right
    offset, below, above, polarity = characterise.ladder_threshold(errors, errors > 1.5 * PS)
    assert (below, above, polarity) == (1 * PS, 2 * PS, -1)
    with pytest.raises(CharacteriseError):
        characterise.ladder_threshold(errors, np.ones(7, bool))
    with pytest.raises(CharacteriseError):
        characterise.ladder_threshold(errors, np.array([1, 0, 1, 0, 1, 0, 1], bool))


def test_ladder_runs_from_its_ends_inwards():
    ladder = characterise.detector_offsets(-1 * PS, 6 * PS, 7)
    assert sorted(np.round(ladder / PS, 6)) == [-7, -5, -3, -1, 1, 3, 5]
    assert list(np.round(ladder[:2] / PS, 6)) == [5, -7]
    assert ladder[-1] == pytest.approx(-1 * PS)


def test_ring_top_drops_the_static_cells_and_keeps_the_rest():
    text = (Path(__file__).resolve().parents[1] / "spice/whetgear.spice").read_text()
    top = characterise.ring_top(text, ["vcode_en en 0 1.2"])
    inside = top[top.index(".subckt whetgear vcc"):]
    live = [line.split()[0] for line in inside.splitlines() if line.strip() and not line.startswith(("*", "+"))]
    for name in ("xdrv", "xdivp", "xdtap", "xbbpd"):
        assert name not in live
    for name in ("xbias", "xring_core", "xring_dac", "xdiv2", "xdiv4", "xout", "xcharload", "vcode_en"):
        assert name in live
    assert not any(line.startswith("+") and "whetgear_drivers" in line for line in inside.splitlines())


def top_words(text, first):
    """The words of the top's line that starts with first, continuations joined."""
    joined = text.replace("\n+", " ")
    return next(line.split() for line in joined.splitlines() if line.startswith(first))


def test_top_takes_the_code_pins_and_passes_each_to_its_line():
    text = (Path(__file__).resolve().parents[1] / "spice/whetgear.spice").read_text()
    pins = characterise.code_pins()
    assert len(pins) == 1 + 19 + 31 + 7 + 3
    assert top_words(text, ".subckt whetgear ")[2:] == ["vcc", "vdd", "ref", *pins, "early", "tap32", "bias_ok",
                                                        "clk_p", "clk_n"]
    drivers = top_words(text, "xdrv ")[1:-1]
    assert drivers[1:1 + len(pins)] == pins
    assert drivers[1 + len(pins):] == [pin.replace("_in", "") for pin in pins]
    core = top_words(text, "xring_core ")
    assert core[9:47] == [f"seg{bit}" for bit in reversed(range(31))] + [f"bitn{bit}" for bit in reversed(range(7))]
    band = [f"{group}{bit}" for group, bit in codes.LINES if group not in codes.FINE_GROUPS]
    assert top_words(text, "xring_dac ")[3:22] == band and top_words(text, "xbias ")[4:23] == band
    for net in core[9:47]:
        assert f"xw{net} {net} 0 cparasitic c=8f" in text


def test_ring_deck_holds_every_line_of_each_segment(tmp_path):
    environment = characterise.Environment(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "typ",
                                           1.2, 2.5, 27.0)
    segments = [characterise.Segment(0.0, 40, 1000, 1 * NS), characterise.Segment(5 * NS, 40, 2024, 1 * NS)]
    deck = characterise.ring_deck(environment, "ring_test", segments, 9 * NS)
    top = (tmp_path / "ring_test_top.spice").read_text()
    sources = {line.split()[1]: " ".join(line.split()[3:]) for line in top.splitlines()
               if line.startswith("vcode_")}
    assert len(sources) == 1 + 57 and sources["en"] == "1.2"
    # band 40: band[3:0] = 8 from bands 16 and 32, base from bands 16 and 32
    assert [sources[f"{group}3"] for group in ("ba", "bb", "bc", "bd")] == ["1.2", "1.2", "1.2", "0"]
    assert [sources[f"bt{bit}"] for bit in range(3)] == ["1.2", "1.2", "0"]
    # fine 1000 to 2024 takes segments 7 to 14 off and leaves the lower bits
    moved = sorted(net for net, source in sources.items() if source.startswith("pwl"))
    assert moved == sorted(f"seg{bit}" for bit in range(7, 15))
    assert sources["seg7"] == "pwl(0.00000e+00 1.2 5.00000e-09 1.2 5.05000e-09 0)"
    assert f"xtop vcc vdd 0 {' '.join(['0'] * len(characterise.code_pins()))} early" in deck
    with pytest.raises(ValueError):
        characterise.ring_deck(environment, "ring_bad", [characterise.Segment(0.0, 64, 0, 1 * NS)], 9 * NS)


def test_far_temperature_is_the_farther_end():
    assert characterise.far_temperature(27) == 125
    assert characterise.far_temperature(125) == -40
    assert characterise.far_temperature(-40) == 125


def test_plant_target_takes_a_band_that_was_read():
    import sys
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from whetgear.plant import PlantParameters
    parameters = PlantParameters.load(Path(__file__).resolve().parent / "cases" / "plant_typ.json")
    band, fine = characterise.plant_target(parameters, 32)
    assert parameters.frequency(band, fine) == pytest.approx(3.2e9, rel=1e-9)
    # a neighbour that holds the target well inside its range is taken when it was read and the other was not
    for other in (band - 1, band + 1):
        low, high = parameters.frequency(other, 0), parameters.frequency(other, 4095)
        if low < 3.2e9 < high and abs(math.log(3.2e9 / math.sqrt(low * high)) / math.log(high / low)) < 0.375:
            assert characterise.plant_target(parameters, 32, {other})[0] == other
            break
    else:
        pytest.fail("no neighbour of the N = 32 band holds 3.2 GHz in the middle of its range")
    assert characterise.plant_target(parameters, 32, {band})[0] == band


def child(tmp_path, script):
    log = tmp_path / "run.log"
    stream = open(log, "w")
    process = subprocess.Popen([sys.executable, "-c", script], stdout=stream, stderr=subprocess.STDOUT)
    return process, log, stream


FALLS_BACK = ("import sys, time\nsys.stderr.write('Warning: source stepping failed\\nNote: Transient op started\\n')\n"
              "time.sleep(30)\n")


def test_a_watched_run_stops_at_the_transient_operating_point(tmp_path):
    process, log, stream = child(tmp_path, FALLS_BACK)
    started = time.monotonic()
    usage, stopped = characterise.finish(process, log, watch=True, poll=0.05)
    stream.close()
    assert stopped and time.monotonic() - started < 10
    assert process.returncode != 0
    assert "next option set" in log.read_text()


def test_the_last_option_set_runs_to_its_end(tmp_path):
    process, log, stream = child(tmp_path, "import sys\nsys.stderr.write('Note: Transient op started\\n')\n")
    usage, stopped = characterise.finish(process, log, watch=False)
    stream.close()
    assert not stopped and process.returncode == 0
    process, log, stream = child(tmp_path, "print('Total analysis time (seconds) = 1.0')\n")
    usage, stopped = characterise.finish(process, log, watch=True, poll=0.05)
    stream.close()
    assert not stopped and process.returncode == 0 and usage.ru_utime >= 0
