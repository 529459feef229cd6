#!/usr/bin/env python3
"""Frequency at one fixed code (band 32, fine 2048), for the drift between two temperatures."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import fine_carry  # noqa: E402


def main():
    folder, header, netlist = (os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not (folder and header and netlist):
        fine_carry.die("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd = fine_carry.param(header, "vdd")
    fine_carry.kit_cells(folder, ["sg13g2_buf_1"])
    estimate = fine_carry.frequencies(folder, header, netlist, 32, [2048], 1.0, vdd, "estimate", warm_ns=0)[0]
    found = fine_carry.frequencies(folder, header, netlist, 32, [2048], 1.05e9 / estimate, vdd, "fixed_code")[0]
    print(f"f_b32_f2048_ghz = {found / 1e9:.6f}")


if __name__ == "__main__":
    main()
