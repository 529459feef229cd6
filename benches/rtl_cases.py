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


def main():
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    bench = ROOT / "tests/rtl/whetgear_tb.sv"
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "whetgear_tb.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources, str(bench)],
                               capture_output=True, text=True)
        if build.returncode != 0:
            sys.exit(f"rtl_cases: iverilog failed:\n{build.stdout}{build.stderr}")
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    summary = SUMMARY.search(run.stdout)
    figures = dict(FIGURE.findall(run.stdout))
    if run.returncode != 0 or not summary or "slip_lock_cycles" not in figures:
        sys.exit(f"rtl_cases: the testbench gave no summary or figure:\n{run.stdout[-2000:]}")
    cases, failures, unknown = summary.groups()
    print(f"slip_lock_cycles = {figures['slip_lock_cycles']}")
    print(f"rtl_cases = {cases}")
    print(f"rtl_failures = {failures}")


if __name__ == "__main__":
    main()
