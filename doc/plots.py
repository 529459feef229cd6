#!/usr/bin/env python3
"""Draws doc/tuning.png and doc/lock.png from the benches' own outputs.

usage: doc/plots.py RUN_FOLDER [tuning] [lock], where RUN_FOLDER holds spec/osc/CORNER/osc_CORNER.csv and
spec/loop/typ/settle.raw (build/signoff/whetgear after make test). The PNG files are generated; this script is
their source.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whetgear import codes, measure  # noqa: E402

REF_PERIOD = 10e-9
STEP_AT = 50e-9


def tuning(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, colour in (("slow", "tab:blue"), ("typ", "tab:green"), ("fast", "tab:red")):
        path = run / "spec" / "osc" / corner / f"osc_{corner}.csv"
        with open(path) as stream:
            rows = list(csv.DictReader(stream))
        band = [int(row["band"]) for row in rows]
        axes.fill_between(band, [float(row["f_fine0_ghz"]) for row in rows],
                          [float(row["f_fine4095_ghz"]) for row in rows], color=colour, alpha=0.35, label=corner)
    axes.axhspan(1.6, 3.2, color="grey", alpha=0.12)
    axes.set_xlabel("band code")
    axes.set_ylabel("f (GHz), fine 0 to 4095")
    axes.set_title("ring tuning, osc bench, extracted core")
    axes.legend(loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "tuning.png")


def lock(run, out):
    waves = measure.read_raw(run / "spec" / "loop" / "typ" / "settle.raw")
    vdd = float(np.max(waves["v(ref)"]))
    # the detector compares fb with ref after its copy of fb's last stage
    ref = measure.crossings(waves.time, waves["v(xtop.xbbpd.ref_matched)"], vdd / 2, "rise", hysteresis=0.1)
    fb = measure.crossings(waves.time, waves["v(xtop.fb)"], vdd / 2, "rise", hysteresis=0.1)
    # from the phase step on; the hold cycles before it have ref at an arbitrary place
    ref = ref[ref > STEP_AT]
    error = measure.phase_error(ref, fb)
    segments = [np.interp(ref + REF_PERIOD / 2, waves.time, waves[f"v(seg_in{bit})"]) > vdd / 2 for bit in range(31)]
    lower = [np.interp(ref + REF_PERIOD / 2, waves.time, waves[f"v(bitn_in{bit})"]) > vdd / 2 for bit in range(7)]
    code = np.array([codes.fine_from_lines([int(line[k]) for line in segments], [int(line[k]) for line in lower])
                     for k in range(len(ref))])
    locked = np.interp(ref, waves.time, waves["v(lock)"]) > vdd / 2

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    top.plot(ref * 1e9, error * 1e12, ".-", markersize=3)
    top.set_ylabel("t(fb) - t(ref_matched) (ps)")
    top.set_yscale("symlog", linthresh=20)
    top.grid(alpha=0.3)
    top.set_title("preloaded relock from 1 ns, settling run, typ, N = 32")
    bottom.step(ref * 1e9, code, where="post")
    bottom.fill_between(ref * 1e9, code.min(), code.max(), where=locked, color="tab:green", alpha=0.2,
                        step="post", label="lock")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="lower right")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "lock.png")


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    run = Path(sys.argv[1])
    for plot in sys.argv[2:] or ["tuning", "lock"]:
        {"tuning": tuning, "lock": lock}[plot](run, ROOT / "doc")


if __name__ == "__main__":
    main()
