#!/usr/bin/env python3
"""Ring core at band 63 and full fine code, on its own bias and tail DAC and loaded by the real dividers and buffer."""
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import osc  # noqa: E402
from whetgear import measure  # noqa: E402
from whetgear.netlist import fold_environment  # noqa: E402

SCHEMATICS = ROOT / "build/netlists"
BAND = 63
CORE = ("ring_core", "ring_stage", "ring_unit")
# the neighbours in the order that the osc bench's netlist holds them, the core after bias
NEIGHBOURS = ("bias", "ring_dac", "cml_div2", "cml_div2_c2c", "tspc_div", "bbpd", "outbuf")
# c1n is left out because an extracted core need not keep its inner nets
PROBES = "v(t1p) v(t1n) v(vload) i(vccr) i(vccb)"


def die(message):
    print(f"core: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        die("missing " + ", ".join(missing))
    return [os.environ[name] for name in names]


def defined(text):
    return [name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)]


def kit_cells_used(text):
    """The kit's standard cells that instance lines name."""
    names = set()
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX" and words[-1].lower().startswith("sg13g2_"):
            names.add(words[-1].lower())
    return sorted(names)


def cells_text(core, neighbours):
    """The core under test and the neighbours' schematics as one netlist. core is its text; neighbours maps each
    cell to its schematic's text."""
    have = defined(core)
    if "ring_core" not in have:
        raise osc.BenchError("the netlist under test has no subckt ring_core")
    extra = [cell for cell in NEIGHBOURS if cell in have]
    if extra:
        raise osc.BenchError(f"the netlist under test defines {', '.join(extra)} as well as ring_core")
    parts = []
    for cell in NEIGHBOURS:
        names = defined(neighbours[cell])
        if cell not in names:
            raise osc.BenchError(f"the schematic netlist of {cell} has no subckt {cell}")
        clash = [name for name in names if name in CORE]
        if clash:
            raise osc.BenchError(f"the schematic netlist of {cell} defines {', '.join(clash)}")
        parts.append(f"* {cell}\n{neighbours[cell]}")
        if cell == "bias":
            parts.append(f"* ring_core\n{core}")
    return "\n".join(parts) + "\n"


def write_cells(folder, netlist):
    neighbours = {}
    for cell in NEIGHBOURS:
        path = SCHEMATICS / f"{cell}.spice"
        if not path.is_file():
            raise osc.BenchError(f"{path} is missing: make netlists")
        neighbours[cell] = path.read_text(errors="replace")
    path = Path(folder) / "core_cells.spice"
    path.write_text(cells_text(Path(netlist).read_text(errors="replace"), neighbours))
    return path


def main():
    fold_environment()
    folder, header, netlist = environment()
    try:
        if not Path(netlist).is_file():
            raise osc.BenchError(f"{netlist} is missing")
        vdd = osc.param(header, "vdd")
        speed = osc.corner_speed(header)
        cells = write_cells(folder, netlist)
        osc.kit_cells(folder, sorted(set(kit_cells_used(cells.read_text())) | {"sg13g2_buf_1"}), cells)

        name = f"anchor_b{BAND}"
        deck, hold = osc.anchor_deck(header, cells, BAND, osc.TOP_CODE, vdd, speed, PROBES)
        osc.simulate(folder, name, deck, bench="core")
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        anchor = osc.read_anchor(folder, BAND, hold, vdd, speed)
        # wrdata writes every accepted time point
        points = measure.read_wrdata(Path(folder) / f"{name}.txt").time.size
    except (osc.BenchError, measure.MeasureError, OSError) as error:
        die(str(error))

    print(f"core: {points} time points, {anchor['count']} ring cycles in the last fb period", file=sys.stderr)
    figures = dict(
        f_high_ghz=anchor["held"] / 1e9,
        f_fine0_ghz=anchor["after"] / 1e9,
        cpu_min=(cpu.ru_utime + cpu.ru_stime) / 60,
    )
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")


if __name__ == "__main__":
    main()
