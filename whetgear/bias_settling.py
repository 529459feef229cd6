#!/usr/bin/env python3
"""Band-step settling of the ring on its bias cell, read from the runs of benches/bias_step.sp."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from whetgear import measure  # noqa: E402

TOLERANCE = 1e-3
CYCLES = 2
BEFORE_WINDOW = 10e-9
FINAL_WINDOW = 10e-9
HYSTERESIS = 0.05
RUNS = {"large": "step_large.txt", "one": "step_one.txt"}


class SettlingError(ValueError):
    pass


def deck_times(deck):
    """twrite and tstop from the deck's .param lines."""
    text = Path(deck).read_text()
    found = {}
    for name in ("twrite", "tstop"):
        match = re.search(rf"(?im)^\.param\b.*\b{name}\s*=\s*([0-9.eE+-]+)(n?)\b", text)
        if not match:
            raise SettlingError(f"{deck}: no {name}")
        found[name] = float(match[1]) * (1e-9 if match[2] else 1.0)
    if not found["tstop"] > found["twrite"] + FINAL_WINDOW:
        raise SettlingError(f"{deck}: the run ends too soon after the write")
    return found["twrite"], found["tstop"]


def settling(edges, write, stop, tolerance=TOLERANCE):
    """Settling time after the write into the tolerance of the final f, and the depth of f below its final
    value, on the side of the old f, once f has first come within the tolerance (a fraction of the final f).
    A depth within the tolerance is no dip. reverse is how far f first moves past the old f, away from the
    new one (a fraction of the old f)."""
    times, freqs = measure.moving_frequency(edges, CYCLES)
    before = (times >= write - BEFORE_WINDOW) & (times <= write)
    final = times >= stop - FINAL_WINDOW
    if before.sum() < 3 or final.sum() < 3:
        raise SettlingError("too few cycles before the write or at the end of the run")
    old = float(freqs[before].mean())
    new = float(freqs[final].mean())
    after = times > write
    settled = measure.settle_time(times[after], freqs[after], new, tolerance * new)
    if settled is None:
        raise SettlingError("f is outside its tolerance at the end of the run")
    if abs(new - old) < 10 * tolerance * new:
        raise SettlingError(f"a step of {abs(new / old - 1) * 100:.3g} % is too small to read")
    direction = np.sign(new - old)
    error = (freqs[after] - new) / new
    reached = np.flatnonzero(np.abs(error) <= tolerance)
    if reached.size == 0:
        raise SettlingError("f never reaches its final value")
    dip = max(0.0, float(np.max(-direction * error[reached[0]:])))
    reverse = max(0.0, float(np.max(direction * (old - freqs[after]) / old)))
    return dict(settle_ns=(settled - write) * 1e9, dip_pct=dip * 100, reverse_pct=reverse * 100,
                old_ghz=old / 1e9, new_ghz=new / 1e9)


def read_run(path, write, stop):
    waves = measure.read_wrdata(path)
    edges = measure.crossings(waves.time, waves["v(t1p)"] - waves["v(t1n)"], 0.0, "rise", hysteresis=HYSTERESIS)
    return settling(edges, write, stop)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("bias_settling: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder)
    try:
        write, stop = deck_times(folder / "run.sp")
        for name, file in RUNS.items():
            figures = read_run(folder / file, write, stop)
            for key, value in figures.items():
                print(f"{name}_{key} = {value:.6g}")
    except (OSError, SettlingError, measure.MeasureError, KeyError) as error:
        print(f"bias_settling: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
