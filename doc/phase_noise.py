#!/usr/bin/env python3
"""Draws doc/phase_noise.png, the output phase noise at 3.2 GHz by source, from a file of noise sources.

usage: doc/phase_noise.py [SOURCES_JSON] [OUT_PNG], by default tests/cases/noise_slow.json and
doc/phase_noise.png. The PNG file is generated; this script is its source.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whetgear import noise  # noqa: E402

CARRIER_HZ = 3.2e9
COLOURS = {
    "ring thermal": "tab:red",
    "ring flicker": "tab:orange",
    "bias": "tab:purple",
    "detector": "tab:blue",
    "detector quantisation": "tab:cyan",
    "fine step": "tab:green",
    "delta-sigma": "tab:olive",
}


def draw(sources, out, transfer=None):
    """Output phase noise by source through transfer (see noise.output_noise), the linearised bang-bang
    loop by default."""
    offsets = np.geomspace(noise.BAND[0], noise.BAND[1], 400)
    output, sigma = noise.output_noise(sources, offsets, CARRIER_HZ, transfer)
    total = sum(output.values())
    jitter = noise.rms_jitter(offsets, total, CARRIER_HZ)

    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    for name, values in output.items():
        axes.semilogx(offsets, noise.dbc(values), color=COLOURS[name], label=name, linewidth=1.2)
    axes.semilogx(offsets, noise.dbc(total), color="black", linewidth=1.8,
                  label=f"total, {jitter * 1e12:.1f} ps rms")
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_ylim(-180, -70)
    axes.set_xlabel("offset from 3.2 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Output phase noise, {sources.corner} corner, linearised loop (estimate)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    return jitter, sigma


def shares(sources, transfer=None):
    """rms jitter of each source alone through the loop, which add in quadrature to the total."""
    offsets = np.geomspace(noise.BAND[0], noise.BAND[1], 400)
    output, _ = noise.output_noise(sources, offsets, CARRIER_HZ, transfer)
    return {name: noise.rms_jitter(offsets, values, CARRIER_HZ) for name, values in output.items()}


def main():
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "tests/cases/noise_slow.json"
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/phase_noise.png"
    sources = noise.NoiseSources.from_json(source.read_text())
    jitter, sigma = draw(sources, out)
    print(f"rj {jitter * 1e12:.2f} ps rms from 10 kHz to 50 MHz, detector input {sigma * 1e12:.2f} ps rms")
    for name, value in shares(sources).items():
        print(f"  {name}: {value * 1e12:.2f} ps")
    offsets = np.geomspace(noise.BAND[0], noise.BAND[1], 400)
    for bandwidth in (1e6, 2e6, 3e6, 5e6, 8e6):
        output, sigma = noise.output_noise(sources, offsets, CARRIER_HZ, noise.LinearisedLoop(bandwidth))
        rj = noise.rms_jitter(offsets, sum(output.values()), CARRIER_HZ)
        print(f"bandwidth {bandwidth / 1e6:g} MHz: rj {rj * 1e12:.2f} ps, detector input {sigma * 1e12:.2f} ps")


if __name__ == "__main__":
    main()
