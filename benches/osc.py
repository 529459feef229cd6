#!/usr/bin/env python3
"""Oscillator bench: band coverage, overlap, code signs and the divider chain at the ring's extremes."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from whetgear import convergence  # noqa: E402

BANDS = range(64)
FINE_CODES = (0, 4095)
SETTLE_NS = 1.5
ANCHOR_NS = 40.0
ANCHORS = (0, 63)
STEP_PS = 5
FB_EDGES = (2, 3)
# The band sweep loads each tap with 10 fF, because cml_div2, cml_div2_c2c and outbuf make it eight times slower.
# Its readings are scaled to the end bands run with those cells in place.
TAP_LOAD_FF = 10


def die(message):
    print(f"osc: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        die("missing " + ", ".join(missing))
    return [os.environ[name] for name in names]


def defined(netlist, cell):
    return re.search(rf"(?im)^\.subckt\s+{cell}\s", Path(netlist).read_text(errors="replace")) is not None


def code_sources(name, width, value):
    """1.2 V sources and the kit buffers between them and the cell, as the product drives its codes."""
    lines = []
    for bit in range(width):
        level = "{vdd}" if (value >> bit) & 1 else "0"
        lines.append(f"v{name}{bit} {name}_in{bit} 0 dc {level}")
        lines.append(f"x{name}buf{bit} {name}{bit} {name}_in{bit} vdd 0 sg13g2_buf_1")
    return lines


def floor_ghz(band):
    """A frequency below the ring's at any corner, to size the transients."""
    return 0.7 + 2.1 * (band / 63) ** 0.6


def ring_lines(load_taps, divider):
    band = " ".join(f"band{k}" for k in range(5, -1, -1))
    fine = " ".join(f"fine{k}" for k in range(11, -1, -1))
    lines = [
        "vccr vccr 0 {vcc}",
        "vccb vccb 0 {vcc}",
        "vccl vccl 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "vdl vdl 0 {vdd}",
        "ven en_in 0 dc {vdd}",
        "xenbuf en en_in vdd 0 sg13g2_buf_1",
        f"xbias vccb vdd en {band} vload vbn vbcml ibp_c2c bias_ok bias",
        f"xring vccr vdd {band} {fine} vload vbn t1p t1n t2p t2n ring",
    ]
    if load_taps:
        lines += [
            "xdiv vccl vbcml t1p t1n q2p q2n cml_div2",
            "xc2c vccl vdl vbcml ibp_c2c q2p q2n d4 cml_div2_c2c",
            "xbuf vccl vbcml t2p t2n clkp clkn outbuf",
            "rclkp clkp clkp_tree 100",
            "rclkn clkn clkn_tree 100",
            "cclkp clkp_tree 0 200f",
            "cclkn clkn_tree 0 200f",
        ]
        if divider:
            lines += [
                "vratio ratio_in 0 dc 0",
                "xratiobuf ratio ratio_in vdl 0 sg13g2_buf_1",
                "xtspc vdl d4 ratio ratio ratio fb tap32 tspc_div",
                "cfb fb 0 5f",
                "ctap tap32 0 5f",
            ]
        else:
            lines += ["cd4 d4 0 5f"]
    else:
        lines += [f"c{net} {net} 0 {TAP_LOAD_FF}f" for net in ("t1p", "t1n", "t2p", "t2n")]
    lines += [".ic v(t1p)=1.4 v(t1n)=1.7"]
    return lines


def sweep_deck(header, netlist, fine):
    lines = ["* osc band sweep", f'.include "{header}"', f'.include "{netlist}"', '.include "bench_cells.spice"']
    lines += ring_lines(False, divider=False)
    lines += code_sources("band", 6, 0) + code_sources("fine", 12, fine)
    # 100 Mohm on every node lets the operating point converge at the fast corner and moves f by 0.02 %.
    lines += [".options method=trap gmin=1e-11 rshunt=1e8", ".control", "set num_threads=1"]
    for band in BANDS:
        stop = SETTLE_NS + 3.2 / floor_ghz(band)
        for bit in range(6):
            level = param(header, "vdd") if (band >> bit) & 1 else 0
            lines.append(f"alter vband{bit} dc = {level}")
        lines += [
            f"tran {STEP_PS}p {stop:.3f}n 0 {STEP_PS}p",
            f"meas tran ta when v(t1p)=v(t1n) rise=1 from={SETTLE_NS}n",
            f"meas tran tb when v(t1p)=v(t1n) rise=3 from={SETTLE_NS}n",
            "meas tran chi max v(xring.c1n) from=ta to=tb",
            "meas tran clo min v(xring.c1n) from=ta to=tb",
            "meas tran thi max v(t1p) from=ta to=tb",
            "meas tran tlo min v(t1p) from=ta to=tb",
            "meas tran iring avg i(vccr) from=ta to=tb",
            "meas tran ibias avg i(vccb) from=ta to=tb",
            f"echo \"row {band} $&ta $&tb $&chi $&clo $&thi $&tlo $&iring $&ibias\"",
        ]
        lines += [
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def anchor_deck(header, netlist, fine):
    """The end bands with their real loads (cml_div2, cml_div2_c2c, outbuf and the tree), run until settled."""
    lines = [f"* osc anchors at fine {fine}", f'.include "{header}"', f'.include "{netlist}"',
             '.include "bench_cells.spice"']
    lines += ring_lines(True, divider=False)
    lines += code_sources("band", 6, 0) + code_sources("fine", 12, fine)
    lines += [".options method=trap", convergence.options_block(), ".control", "set num_threads=1"]
    for band in ANCHORS:
        for bit in range(6):
            level = param(header, "vdd") if (band >> bit) & 1 else 0
            lines.append(f"alter vband{bit} dc = {level}")
        lines += [
            f"tran {STEP_PS}p {ANCHOR_NS + 12 / floor_ghz(band):.3f}n 0 {STEP_PS}p",
            f"meas tran sa when v(t1p)=v(t1n) rise=1 from={ANCHOR_NS}n",
            f"meas tran sb when v(t1p)=v(t1n) rise=9 from={ANCHOR_NS}n",
            f"echo \"anchor {band} $&sa $&sb\"",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def divider_deck(header, netlist, band, fine, ring_ghz):
    lines = [f"* osc divider at band {band} fine {fine}", f'.include "{header}"', f'.include "{netlist}"',
             '.include "bench_cells.spice"']
    lines += ring_lines(True, divider=True)
    lines += code_sources("band", 6, band) + code_sources("fine", 12, fine)
    length = 3 + (FB_EDGES[1] + 2.3) * 16 / ring_ghz
    lines += [
        # a shunt on every node lets the free-running dividers settle on an operating point. A raised gmin
        # stops the bias cell's operating point at typ, so these decks keep the default.
        ".options method=trap", convergence.options_block(), ".control", "set num_threads=1",
        f"tran {STEP_PS}p {length:.2f}n 0 {STEP_PS}p",
        f"meas tran f1 when v(fb)=0.6 rise={FB_EDGES[0]} from=2n",
        f"meas tran f2 when v(fb)=0.6 rise={FB_EDGES[1]} from=2n",
        "meas tran r1 when v(t1p)=v(t1n) rise=1 from=f1",
        "meas tran r2 when v(t1p)=v(t1n) rise=17 from=f1",
        "echo \"div $&r1 $&r2 $&f1 $&f2\"",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    attempts = convergence.variants(text) if convergence.OPTIONS_MARK in text else [("", text)]
    for options, variant in attempts:
        deck.write_text(variant)
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
        log.write_text(done.stdout + done.stderr)
        if not convergence.failed_operating_point(done.stdout + done.stderr):
            break
        print(f"osc: {name}: no operating point with {options}", file=sys.stderr)
    bad = [line for line in (done.stdout + done.stderr).split("\n")
           if re.search(r"(?i)^\s*error\b|solution failed|op failed|timestep too small|aborted|\bmeas\w*\b.*failed", line)]
    if done.returncode != 0 or bad:
        die(f"{name}: ngspice failed: {(bad or ['exit code %d' % done.returncode])[0].strip()}; see {log}")
    return done.stdout


def rows(text, tag, width):
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words[:1] == [tag] and len(words) == width + 1:
            found[words[1] if tag == "row" else tag] = [float(word) for word in words[2:]] if tag == "row" else \
                [float(word) for word in words[1:]]
    return found


def sweep(folder, header, netlist, fine):
    """f of every band from the first cycles after start-up with light tap loads, scaled to the settled f of the
    anchor bands with their real loads.

    The HBTs heat for some 30 ns after start-up, and the loads of the top slow the ring by 3 to 5 % at band 63."""
    text = simulate(folder, f"sweep_fine{fine}", sweep_deck(header, netlist, fine))
    table = rows(text, "row", 9)
    settled = {}
    for line in simulate(folder, f"anchors_fine{fine}", anchor_deck(header, netlist, fine)).split("\n"):
        words = line.split()
        if words[:1] == ["anchor"] and len(words) == 4:
            settled[int(words[1])] = 8 / (float(words[3]) - float(words[2])) / 1e9
    result = {}
    for band in BANDS:
        values = table.get(str(band))
        if values is None:
            die(f"band {band} fine {fine}: no result row")
        ta, tb, chi, clo, thi, tlo, iring, ibias = values
        if not 0 < ta < tb:
            die(f"band {band} fine {fine}: the ring did not oscillate")
        result[band] = dict(f=2 / (tb - ta) / 1e9, swing=chi - clo, tap_high=thi, tap_low=tlo,
                            ring_mw=-iring * 1e3 * param(header, "vcc"), bias_mw=-ibias * 1e3 * param(header, "vcc"))
    if sorted(settled) != sorted(ANCHORS) or not all(value > 0 for value in settled.values()):
        die(f"fine {fine}: an anchor band gave no settled f")
    first, last = ANCHORS
    scale = {band: settled[band] / result[band]["f"] for band in ANCHORS}
    for band in BANDS:
        share = (band - first) / (last - first)
        result[band]["f"] *= scale[first] * (1 - share) + scale[last] * share
    return result


def kit_cells(folder, names):
    """The kit's own netlists of the standard cells that the bench adds around the cells under test."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    text = library.read_text()
    found = [re.search(rf"(?ims)^\.subckt {name}\s.*?^\.ends", text) for name in names]
    if not all(found):
        die(f"no kit netlist for {names}")
    path = Path(folder) / "bench_cells.spice"
    path.write_text("\n".join(match[0] for match in found) + "\n")
    return path


def param(header, name):
    match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*([0-9.eE+-]+)", Path(header).read_text())
    if not match:
        die(f"the header sets no {name}")
    return float(match[1])


def divider(folder, header, netlist, band, fine, ring_ghz):
    text = simulate(folder, f"divider_b{band}_f{fine}", divider_deck(header, netlist, band, fine, ring_ghz))
    values = rows(text, "div", 4).get("div")
    if values is None:
        die(f"divider at band {band}: no result row")
    r1, r2, f1, f2 = values
    if not (0 < r1 < r2 and 0 < f1 < f2):
        return 0, float("nan")
    ring_period = (r2 - r1) / 16
    fb_period = (f2 - f1) / (FB_EDGES[1] - FB_EDGES[0])
    ratio = fb_period / ring_period
    return int(abs(ratio / 16 - 1) < 0.02), ratio


def sign(values):
    if all(value > 0 for value in values):
        return 1
    if all(value < 0 for value in values):
        return -1
    return 0


def main():
    folder, header, netlist, corner = environment()
    kit_cells(folder, ["sg13g2_buf_1"])
    chain = all(defined(netlist, cell) for cell in ("cml_div2", "cml_div2_c2c", "outbuf", "tspc_div"))

    low = sweep(folder, header, netlist, 0)
    high = sweep(folder, header, netlist, 4095)
    f_low = min(low[band]["f"] for band in BANDS)
    f_high = max(high[band]["f"] for band in BANDS)
    neighbours = [band for band in BANDS if band + 1 in BANDS]
    overlap = min((high[band]["f"] - low[band + 1]["f"]) / (high[band]["f"] - low[band]["f"]) * 100
                  for band in neighbours)
    band_steps = [low[band + 1]["f"] / low[band]["f"] - 1 for band in neighbours]
    band_steps += [high[band + 1]["f"] / high[band]["f"] - 1 for band in neighbours]
    fine_ranges = [high[band]["f"] / low[band]["f"] - 1 for band in BANDS]

    if chain:
        top_ok, top_ratio = divider(folder, header, netlist, 63, 4095, high[63]["f"])
        bottom_ok, bottom_ratio = divider(folder, header, netlist, 0, 0, low[0]["f"])
        divider_ok = top_ok * bottom_ok
        print(f"osc: divider ratio {top_ratio:.4f} at the top, {bottom_ratio:.4f} at the bottom", file=sys.stderr)
    else:
        print("osc: the divider chain is missing, so divider_ok is 0", file=sys.stderr)
        divider_ok = 0

    nearest = min(BANDS, key=lambda band: abs((low[band]["f"] * high[band]["f"]) ** 0.5 - 3.2))
    at = {key: (low[nearest][key] + high[nearest][key]) / 2 for key in ("swing", "tap_high", "tap_low", "ring_mw", "bias_mw")}

    figures = dict(
        f_low_ghz=f_low,
        f_high_ghz=f_high,
        overlap_min_pct=overlap,
        divider_ok=divider_ok,
        dfdband_sign=sign(band_steps),
        dfdfine_sign=sign([high[band]["f"] - low[band]["f"] for band in BANDS]),
        band_step_max_pct=max(abs(step) for step in band_steps) * 100,
        fine_range_min_pct=min(fine_ranges) * 100,
        fine_range_max_pct=max(fine_ranges) * 100,
        band_3g2=nearest,
        swing_3g2_v=at["swing"],
        tap_high_3g2_v=at["tap_high"],
        tap_low_3g2_v=at["tap_low"],
        ring_power_3g2_mw=at["ring_mw"],
        bias_power_3g2_mw=at["bias_mw"],
    )
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    table = Path(folder) / f"osc_{corner}.csv"
    table.write_text("band,f_fine0_ghz,f_fine4095_ghz,swing_v\n" + "".join(
        f"{band},{low[band]['f']:.6f},{high[band]['f']:.6f},{low[band]['swing']:.4f}\n" for band in BANDS))


if __name__ == "__main__":
    main()
