import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from whetgear.measure import (  # noqa: E402
    MeasureError,
    average_power,
    crossings,
    limit_cycle,
    within_cycle_jitter,
    frequency,
    moving_frequency,
    periods,
    phase_error,
    read_operating_point,
    read_raw,
    read_wrdata,
    settle_time,
    tie,
    tie_peak_to_peak,
)

NS = 1e-9
PS = 1e-12


# raw and wrdata writers

def raw_text(time, vectors, binary=True, points=None, flags="real", plotname="Transient Analysis"):
    names = ["time"] + list(vectors)
    columns = np.column_stack([time] + list(vectors.values()))
    points = len(time) if points is None else points
    header = [
        "Title: measure test",
        "Date: none",
        f"Plotname: {plotname}",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    header += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    if binary:
        header.append("Binary:")
        return ("\n".join(header) + "\n").encode() + columns.astype("<f8").tobytes()
    header.append("Values:")
    body = []
    for index, row in enumerate(columns):
        body.append(f" {index}\t{float(row[0])!r}")
        body += [f"\t{float(value)!r}" for value in row[1:]]
        body.append("")
    return ("\n".join(header + body) + "\n").encode()


def wave():
    time = np.array([0.0, 1e-9, 2.5e-9, 4e-9])
    return time, {"v(out)": np.array([0.0, 0.25, -0.5, 1.2]), "i(vdd)": np.array([-1e-3, -2e-3, -3e-3, -4e-3])}


def write(path, data):
    path.write_bytes(data)
    return path


# raw reader

@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    time, vectors = wave()
    waves = read_raw(write(tmp_path / "w.raw", raw_text(time, vectors, binary)))
    assert np.array_equal(waves.time, time)
    assert waves.names == ["v(out)", "i(vdd)"]
    assert np.array_equal(waves["v(out)"], vectors["v(out)"])
    assert np.array_equal(waves["I(VDD)"], vectors["i(vdd)"])


def test_raw_plot_choice(tmp_path):
    time, vectors = wave()
    second = {"v(out)": vectors["v(out)"] * 2}
    blob = raw_text(time, vectors) + raw_text(time, second, binary=False)
    path = write(tmp_path / "two.raw", blob)
    with pytest.raises(MeasureError, match="2 transient plots"):
        read_raw(path)
    assert np.array_equal(read_raw(path, plot=1)["v(out)"], second["v(out)"])
    assert np.array_equal(read_raw(path, plot=0)["v(out)"], vectors["v(out)"])


def test_raw_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "absent.raw")


def test_raw_absent_vector(tmp_path):
    time, vectors = wave()
    waves = read_raw(write(tmp_path / "w.raw", raw_text(time, vectors)))
    assert "v(nope)" not in waves
    with pytest.raises(MeasureError, match=r"no vector 'v\(nope\)'"):
        waves["v(nope)"]


def garbled_raw():
    time, vectors = wave()
    good = raw_text(time, vectors)
    text = raw_text(time, vectors, binary=False)
    nan = dict(vectors, **{"v(out)": np.array([0.0, np.nan, 0.0, 0.0])})
    cases = {
        "empty": (b"", "empty"),
        "blank": (b"\n\n", "empty"),
        "binary-cut-short": (good[:-8], "truncated"),
        "header-cut-short": (good[:60], "header ends early"),
        "points-overstated": (raw_text(time, vectors, points=5), "truncated"),
        "trailing-bytes": (good + b"\x01\x02", "garbled raw file"),
        "ascii-cut-short": (text[: text.rindex(b"\t")], "truncated"),
        "ascii-bad-number": (text.replace(b"0.25", b"0.2x"), "garbled value"),
        "ascii-index-skipped": (text.replace(b"\n 2\t", b"\n 7\t"), "out of sequence"),
        "nan": (raw_text(time, nan), "NaN"),
        "unsorted-time": (raw_text(time[[0, 2, 1, 3]], vectors), "not increasing"),
        "repeated-time": (raw_text(time[[0, 1, 1, 3]], vectors), "not increasing"),
        "complex": (raw_text(time, vectors, flags="complex"), "only real"),
        "not-transient": (raw_text(time, vectors).replace(b"\ttime\ttime", b"\tfrequency\tfrequency"), "0 transient"),
        "no-points-line": (good.replace(b"No. Points", b"Points"), "no. points"),
    }
    return [pytest.param(blob, message, id=name) for name, (blob, message) in cases.items()]


@pytest.mark.parametrize("blob, message", garbled_raw())
def test_raw_garbled(tmp_path, blob, message):
    with pytest.raises(MeasureError, match=message):
        read_raw(write(tmp_path / "bad.raw", blob))


# wrdata reader

WRDATA = {
    "paired-header": (" time v(out) time i(vdd)\n", lambda t, a, b: (t, a, t, b), None),
    "single-header": (" time v(out) i(vdd)\n", lambda t, a, b: (t, a, b), None),
    "paired-names": ("", lambda t, a, b: (t, a, t, b), ["v(out)", "i(vdd)"]),
    "single-names": ("", lambda t, a, b: (t, a, b), ["v(out)", "i(vdd)"]),
}


def wrdata_text(header, layout, rows=None):
    time, vectors = wave()
    table = np.column_stack(layout(time, vectors["v(out)"], vectors["i(vdd)"]))
    lines = [" ".join(f"{value: .8e}" for value in row) for row in table]
    return header + "\n".join(lines[:rows]) + "\n"


@pytest.mark.parametrize("header, layout, names", WRDATA.values(), ids=WRDATA.keys())
def test_wrdata_layouts(tmp_path, header, layout, names):
    path = tmp_path / "w.txt"
    path.write_text(wrdata_text(header, layout))
    waves = read_wrdata(path, names)
    time, vectors = wave()
    assert waves.names == ["v(out)", "i(vdd)"]
    assert np.allclose(waves.time, time, rtol=1e-8, atol=0)
    assert np.allclose(waves["v(out)"], vectors["v(out)"], rtol=1e-8, atol=0)
    assert np.allclose(waves["i(vdd)"], vectors["i(vdd)"], rtol=1e-8, atol=0)
    with pytest.raises(MeasureError, match="no vector"):
        waves["v(in)"]


def garbled_wrdata():
    paired = WRDATA["paired-header"]
    text = wrdata_text(paired[0], paired[1])
    lines = text.splitlines()
    cases = {
        "empty": ("", None, "empty"),
        "header-only": (lines[0] + "\n", None, "no data rows"),
        "short-row": (text[: text.rindex(" ")] + "\n", None, "columns"),
        "bad-number": (text.replace("2.50000000e-09", "2.5000000x-09", 1), None, "garbled number"),
        "nan": (text.replace("-5.00000000e-01", "nan"), None, "NaN"),
        "unsorted": ("\n".join([lines[0], lines[1], lines[3], lines[2], lines[4]]) + "\n", None, "not increasing"),
        "time-columns-differ": (wrdata_text(paired[0], lambda t, a, b: (t, a, 1.1 * t, b)), None, "time columns differ"),
        "no-names": (wrdata_text("", paired[1]), None, "must be given"),
        "names-do-not-fit": (wrdata_text("", paired[1]), ["v(out)"], "do not fit"),
        "names-disagree": (text, ["v(out)", "v(in)"], "differ from"),
    }
    return [pytest.param(body, names, message, id=name) for name, (body, names, message) in cases.items()]


@pytest.mark.parametrize("body, names, message", garbled_wrdata())
def test_wrdata_garbled(tmp_path, body, names, message):
    path = tmp_path / "bad.txt"
    path.write_text(body)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path, names)


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])


# files written by ngspice

RC_DECK = """rc step for the raw reader
v1 in 0 pulse(0 1 1n 1p 1p 100n 200n)
r1 in out 1k
c1 out 0 1p
.control
tran 5p 16n 0 5p
write rc.raw
set filetype=ascii
write rc_ascii.raw
set wr_vecnames
set wr_singlescale
wrdata rc.txt v(out) i(v1)
.endc
.end
"""


@pytest.fixture(scope="module")
def ngspice_run(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("ngspice")
    (folder / "rc.cir").write_text(RC_DECK)
    run = subprocess.run(["ngspice", "-b", "rc.cir"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


def test_ngspice_binary_raw(ngspice_run):
    assert (ngspice_run / "rc.raw").read_bytes().count(b"Binary:\n") == 1
    waves = read_raw(ngspice_run / "rc.raw")
    assert set(waves.names) == {"v(in)", "v(out)", "i(v1)"}
    assert waves.time[0] == 0 and waves.time[-1] == pytest.approx(16 * NS)

    # 1 ns time constant, step at 1 ns
    half = crossings(waves.time, waves["v(out)"], 0.5)
    assert half == pytest.approx([1 * NS + 0.5 * PS + math.log(2) * NS], abs=2 * PS)
    assert np.interp(3 * NS, waves.time, waves["v(out)"]) == pytest.approx(1 - math.exp(-2), abs=2e-3)

    # the source delivers C V^2 while charging, and reports negative current
    assert waves["i(v1)"].min() == pytest.approx(-1e-3, rel=2e-2)
    assert average_power(waves.time, waves["v(in)"], waves["i(v1)"]) == pytest.approx(1e-12 / (16 * NS), rel=1e-2)


def test_ngspice_ascii_and_wrdata_agree(ngspice_run):
    binary = read_raw(ngspice_run / "rc.raw")
    ascii = read_raw(ngspice_run / "rc_ascii.raw")
    table = read_wrdata(ngspice_run / "rc.txt")
    assert np.allclose(ascii.time, binary.time, rtol=1e-14, atol=0)
    assert np.allclose(ascii["v(out)"], binary["v(out)"], rtol=1e-14, atol=0)
    assert np.allclose(table.time, binary.time, rtol=1e-7, atol=0)
    assert np.allclose(table["v(out)"], binary["v(out)"], rtol=1e-7, atol=1e-15)
    assert np.allclose(table["i(v1)"], binary["i(v1)"], rtol=1e-7, atol=1e-18)


# crossings

def test_crossings_sine_irregular_steps():
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0.1 * NS, 5.1 * NS, 20000))
    signal = np.sin(2 * np.pi * 1e9 * time)
    rise = crossings(time, signal, 0.5, "rise")
    fall = crossings(time, signal, 0.5, "fall")
    assert rise == pytest.approx((np.arange(1, 6) + 1 / 12) * NS, abs=0.01 * PS)
    assert fall == pytest.approx((np.arange(5) + 5 / 12) * NS, abs=0.01 * PS)


RING_T = np.arange(15.0)
RING_V = np.array([0, 0.45, 0.55, 0.45, 0.55, 0.48, 0.60, 1.0, 1.0, 1.0, 0.55, 0.45, 0.52, 0.30, 0.0])


def test_crossings_plain_count_every_pass():
    assert crossings(RING_T, RING_V, 0.5, "rise") == pytest.approx([1.5, 3.5, 5 + 1 / 6, 11 + 5 / 7])
    assert crossings(RING_T, RING_V, 0.5, "fall") == pytest.approx([2.5, 4 + 5 / 7, 10.5, 12 + 1 / 11])


def test_crossings_hysteresis_one_per_transition():
    assert crossings(RING_T, RING_V, 0.5, "rise", hysteresis=0.2) == pytest.approx([5 + 1 / 6])
    assert crossings(RING_T, RING_V, 0.5, "fall", hysteresis=0.2) == pytest.approx([12 + 1 / 11])
    assert crossings(RING_T, RING_V, 0.5, "rise", hysteresis=1.5).size == 0


def test_crossings_sample_on_level_counts_once():
    time = np.arange(5.0)
    assert crossings(time, [0, 0.5, 1, 0.5, 0], 0.5, "rise") == pytest.approx([1.0])
    assert crossings(time, [0, 0.5, 1, 0.5, 0], 0.5, "fall") == pytest.approx([3.0])


@pytest.mark.parametrize(
    "time, values, edge, message",
    [
        pytest.param([0, 1, 2], [0, np.nan, 1], "rise", "NaN", id="nan"),
        pytest.param([0, 2, 1], [0, 1, 0], "rise", "not increasing", id="unsorted"),
        pytest.param([0, 1, 2], [0, 1], "rise", "2 values", id="length"),
        pytest.param([0, 1, 2], [0, 1, 0], "up", "edge must be", id="edge-name"),
    ],
)
def test_crossings_bad_input(time, values, edge, message):
    with pytest.raises(MeasureError, match=message):
        crossings(time, values, 0.5, edge)


# frequency

STEP_EDGES = np.concatenate([np.arange(11) * NS, 10 * NS + np.arange(1, 21) * 0.5 * NS])


def test_frequency_window():
    assert frequency(STEP_EDGES, 0, 10 * NS) == pytest.approx(1e9, rel=1e-12)
    assert frequency(STEP_EDGES, 12 * NS, 20 * NS) == pytest.approx(2e9, rel=1e-12)
    assert frequency(STEP_EDGES) == pytest.approx(30 / (20 * NS), rel=1e-12)


def test_moving_frequency_and_periods():
    times, values = moving_frequency(STEP_EDGES, 4)
    assert np.array_equal(times, STEP_EDGES[4:])
    assert values[:7] == pytest.approx(np.full(7, 1e9), rel=1e-12)
    assert values[8] == pytest.approx(4 / (3 * NS), rel=1e-12)
    assert values[-1] == pytest.approx(2e9, rel=1e-12)
    assert periods(STEP_EDGES)[[0, 9, 10, -1]] == pytest.approx([NS, NS, 0.5 * NS, 0.5 * NS], rel=1e-12)


@pytest.mark.parametrize(
    "call",
    [
        pytest.param(lambda: frequency(STEP_EDGES, 3.5 * NS, 4.5 * NS), id="frequency-one-edge"),
        pytest.param(lambda: moving_frequency(STEP_EDGES[:4], 4), id="moving-short"),
        pytest.param(lambda: periods([1 * NS]), id="periods-one-edge"),
        pytest.param(lambda: tie([1 * NS], NS), id="tie-one-edge"),
        pytest.param(lambda: frequency(STEP_EDGES[::-1]), id="frequency-unsorted"),
        pytest.param(lambda: tie([0, NS, np.nan], NS), id="tie-nan"),
    ],
)
def test_edge_series_rejected(call):
    with pytest.raises(MeasureError):
        call()


# time-interval error

@pytest.mark.parametrize("offsets", [[0, 5, -2, 1], [1, -2, 5, 0], [0, -5, 2, -1]])
def test_tie_against_ideal_clock(offsets):
    offsets = np.array(offsets, dtype=float) * PS
    edges = 0.3 * NS + np.arange(4) * NS + offsets
    assert tie(edges, NS) == pytest.approx(offsets - offsets.mean(), abs=1e-3 * PS)
    assert tie(edges, NS, phase=0.3 * NS) == pytest.approx(offsets, abs=1e-3 * PS)
    assert tie(edges, NS, phase=7.3 * NS) == pytest.approx(offsets, abs=1e-3 * PS)
    assert tie(edges, NS, phase=0.05 * NS) == pytest.approx(offsets + 0.25 * NS, abs=1e-3 * PS)
    assert tie_peak_to_peak(edges, NS) == pytest.approx(7 * PS, abs=1e-3 * PS)


def test_tie_missed_edge_shows_as_period_jump():
    edges = np.delete(np.arange(6) * NS, 3)
    assert tie(edges, NS, phase=0) == pytest.approx([0, 0, 0, NS, NS], abs=1e-3 * PS)


# phase error

REFERENCE = np.arange(1, 6) * 10 * NS
SKEW = np.array([20, -30, 5, 0, -1]) * PS


def test_phase_error_sign():
    assert phase_error(REFERENCE, REFERENCE + SKEW) == pytest.approx(SKEW, abs=1e-6 * PS)
    assert phase_error(REFERENCE + SKEW, REFERENCE) == pytest.approx(-SKEW, abs=1e-6 * PS)


def test_phase_error_ignores_spare_feedback_edges():
    feedback = np.concatenate([[2 * NS], REFERENCE + SKEW, [58 * NS]])
    assert phase_error(REFERENCE, feedback) == pytest.approx(SKEW, abs=1e-6 * PS)


@pytest.mark.parametrize(
    "feedback, max_distance, message",
    [
        pytest.param(np.delete(REFERENCE + SKEW, 2), None, "no feedback edge within", id="missing-edge"),
        pytest.param((REFERENCE + SKEW)[:3], None, "first at t = 4e-08", id="short-record"),
        pytest.param(REFERENCE + 100 * PS, 50 * PS, "5 reference edges", id="beyond-limit"),
        pytest.param(np.delete(REFERENCE + SKEW, 2), 20 * NS, "pairs with two", id="edge-claimed-twice"),
        pytest.param(np.array([]), None, "0 edges", id="no-feedback"),
    ],
)
def test_phase_error_missing_edges(feedback, max_distance, message):
    with pytest.raises(MeasureError, match=message):
        phase_error(REFERENCE, feedback, max_distance)


# supply power

US = 1e-6
POWER_T = np.arange(5) * US


def test_average_power_window():
    voltage = np.full(5, 1.2)
    current = np.array([-1, -1, -3, -3, -3]) * 1e-3
    assert average_power(POWER_T, voltage, current, 0.5 * US, 3.5 * US) == pytest.approx(2.8e-3, rel=1e-12)
    assert average_power(POWER_T, voltage, current) == pytest.approx(2.7e-3, rel=1e-12)
    assert average_power(POWER_T, voltage, -current) == pytest.approx(-2.7e-3, rel=1e-12)


def test_average_power_uses_voltage():
    voltage = np.array([1.0, 1.0, 2.0, 2.0, 2.0])
    current = np.full(5, -1e-3)
    assert average_power(POWER_T, voltage, current, 1 * US, 2 * US) == pytest.approx(1.5e-3, rel=1e-12)


@pytest.mark.parametrize(
    "start, stop",
    [(-1 * US, 2 * US), (1 * US, 5 * US), (2 * US, 2 * US), (3 * US, 1 * US)],
    ids=["before-record", "after-record", "empty", "reversed"],
)
def test_average_power_bad_window(start, stop):
    with pytest.raises(MeasureError, match="window"):
        average_power(POWER_T, np.ones(5), np.ones(5), start, stop)


def test_average_power_bad_current():
    with pytest.raises(MeasureError, match="NaN"):
        average_power(POWER_T, np.ones(5), [0, 0, np.nan, 0, 0])
    with pytest.raises(MeasureError, match="4 values"):
        average_power(POWER_T, np.ones(5), np.ones(4))


# settling

@pytest.mark.parametrize(
    "values, expected",
    [
        pytest.param([0, 0.5, 1.0, 1.2, 0.96, 1.01, 1.0, 0.99], 3.625, id="overshoot"),
        pytest.param([2, 1.5, 1.0, 0.8, 1.04, 0.99, 1.0, 1.01], 3.625, id="undershoot"),
        pytest.param([0, 1.2, 1.0, 1.0, 1.07, 1.0, 1.0, 1.0], 4 + 2 / 7, id="large-then-small"),
        pytest.param([0, 1.07, 1.0, 1.0, 1.2, 1.0, 1.0, 1.0], 4.75, id="small-then-large"),
        pytest.param([1.0, 1.02, 0.97, 1.0, 1.0, 1.0, 1.0, 1.0], 0.0, id="always-inside"),
        pytest.param([0, 0.5, 1.0, 1.0, 1.0, 1.0, 1.0, 1.06], None, id="leaves-at-the-end"),
    ],
)
def test_settle_time_cases(values, expected):
    result = settle_time(np.arange(8.0), values, 1.0, 0.05)
    assert result == (None if expected is None else pytest.approx(expected, rel=1e-12))


def test_settle_time_exponential():
    time = np.linspace(0, 10 * US, 100001)
    values = 1 - np.exp(-time / US)
    assert settle_time(time, values, 1.0, 0.01) == pytest.approx(math.log(100) * US, rel=1e-6)


def test_settle_time_bad_input():
    with pytest.raises(MeasureError, match="not increasing"):
        settle_time([0, 2, 1], [1, 1, 1], 1.0, 0.1)
    with pytest.raises(MeasureError, match="tolerance"):
        settle_time([0, 1, 2], [1, 1, 1], 1.0, -0.1)


# deterministic jitter

def loop_with_step(limit_cycle_pp, step, settle_cycles, cycles=80):
    """fb against ref, one value a reference cycle: a step at cycle 1 settling exponentially, and a square
    limit cycle of 4 reference cycles."""
    cycle = np.arange(cycles)
    square = np.where((cycle // 2) % 2 == 0, limit_cycle_pp / 2, -limit_cycle_pp / 2)
    tail = step * np.exp(-np.maximum(cycle - 1, 0) / settle_cycles) * (cycle >= 1)
    return square + tail


def test_limit_cycle_is_read_after_the_step():
    # the straight line removed over 120 cycles takes up to 5 % of a square limit cycle with it
    errors = loop_with_step(5e-12, 15e-12, 4.0, 160)
    assert limit_cycle(errors[40:]) == pytest.approx(5e-12, abs=0.3e-12)
    # a window across the step carries it
    assert limit_cycle(errors) > 12e-12
    assert limit_cycle(loop_with_step(2e-12, 15e-12, 4.0, 160)[40:]) == pytest.approx(2e-12, abs=0.15e-12)


def test_limit_cycle_refuses_a_short_or_broken_record():
    with pytest.raises(MeasureError):
        limit_cycle(np.zeros(5))
    with pytest.raises(MeasureError):
        limit_cycle(np.array([0.0, 1.0, np.nan] * 4))


def clocks_with_blips(blip, n=32, cycles=12):
    """fb follows a stepped loop with a limit cycle; the output's first edge in every cycle is late by blip."""
    reference = 10e-9
    trajectory = loop_with_step(5e-12, 15e-12, 3.0, cycles + 1)
    feedback = np.arange(cycles + 1) * reference + trajectory
    output = []
    for a, b in zip(feedback[:-1], feedback[1:]):
        places = a + np.arange(n) * (b - a) / n + 0.2e-9
        places[0] += blip
        output.append(places)
    return np.concatenate(output), feedback, reference


def test_within_cycle_jitter_ignores_the_loop_trajectory():
    output, feedback, reference = clocks_with_blips(3e-12)
    # the window includes the step and the limit cycle, which fb carries too
    assert within_cycle_jitter(output, feedback, 32, 0.0, 12 * reference) == pytest.approx(3e-12, abs=0.05e-12)
    output, feedback, reference = clocks_with_blips(1e-12)
    assert within_cycle_jitter(output, feedback, 32, 0.0, 12 * reference) == pytest.approx(1e-12, abs=0.05e-12)


def test_within_cycle_jitter_needs_whole_cycles_of_n_edges():
    output, feedback, reference = clocks_with_blips(3e-12)
    with pytest.raises(MeasureError):
        within_cycle_jitter(output, feedback, 31, 0.0, 12 * reference)
    with pytest.raises(MeasureError):
        within_cycle_jitter(output, feedback, 32, 0.0, 1.5 * reference)
    with pytest.raises(MeasureError):
        within_cycle_jitter(np.delete(output, 40), feedback, 32, 0.0, 12 * reference)


def test_operating_point_is_read_by_name(tmp_path):
    path = tmp_path / "op.raw"
    path.write_bytes(raw_text(np.array([0.7]), {"v(xtop.vbn)": np.array([0.78])}, plotname="Operating Point"))
    point = read_operating_point(path)
    assert point["v(xtop.vbn)"] == pytest.approx(0.78)
    assert point["time"] == pytest.approx(0.7)
    two = tmp_path / "two.raw"
    two.write_bytes(raw_text(np.array([0.0, 1.0]), {"v(a)": np.array([1.0, 2.0])}))
    with pytest.raises(MeasureError):
        read_operating_point(two)
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(MeasureError):
        read_operating_point(tmp_path / "empty.raw")
