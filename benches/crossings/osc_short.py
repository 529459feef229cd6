#!/usr/bin/env python3
"""Shortest form of the osc bench for the crossings: the end bands and their neighbours."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import osc  # noqa: E402

osc.BANDS = (0, 1, 2, 31, 32, 61, 62, 63)

if __name__ == "__main__":
    osc.main()
