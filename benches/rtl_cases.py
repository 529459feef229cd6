#!/usr/bin/env python3
"""Builds and runs the logic testbench in Icarus and prints its figures for the project's own rows."""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*(slip_lock_cycles) = (\d+)$", re.M)
SUMMARY = re.compile(r"^cases (\d+) failures (\d+) unknown_outputs (\d+)$", re.M)


class BenchFailure(Exception):
    pass


def figures(log):
    summary = SUMMARY.search(log)
    found = dict(FIGURE.findall(log))
    if not summary or "slip_lock_cycles" not in found:
        raise BenchFailure(f"the testbench gave no summary or figure:\n{log[-2000:]}")
    cases, failures, unknown = map(int, summary.groups())
    return dict(slip_lock_cycles=int(found["slip_lock_cycles"]), rtl_cases=cases, rtl_failures=failures,
                rtl_unknown_outputs=unknown)


def run():
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    bench = ROOT / "tests/rtl/whetgear_tb.sv"
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "whetgear_tb.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources, str(bench)],
                               capture_output=True, text=True)
        if build.returncode != 0:
            raise BenchFailure(f"iverilog failed:\n{build.stdout}{build.stderr}")
        simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    if simulation.returncode != 0:
        raise BenchFailure(f"vvp failed:\n{simulation.stdout[-2000:]}{simulation.stderr}")
    return simulation.stdout


def main():
    try:
        result = figures(run())
    except BenchFailure as error:
        sys.exit(f"rtl_cases: {error}")
    for name, value in result.items():
        print(f"{name} = {value}")
    # no row judges an unknown output, so it fails the bench, and with it false_lock_slip
    if result["rtl_unknown_outputs"]:
        sys.exit(f"rtl_cases: {result['rtl_unknown_outputs']} output bits unknown during or after reset")


if __name__ == "__main__":
    main()
