#!/usr/bin/env python3
"""Power-up of bias and ring in both supply orders: the largest voltage across any two terminals of an lv device,
the ring's start and the release of the hold line."""
import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import osc  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from whetgear import codes, measure  # noqa: E402
from whetgear.netlist import fold_environment  # noqa: E402

RAMP_US = 0.1
GAP_US = 0.05
HOLD_US = 0.2
# the last part of the hold, where the ring must run and the hold line must be low
CHECK_US = 0.03
START_CYCLES = 20
START_SWING_V = 0.2
# well below the threshold of the hv clamps
RELEASED_V = 0.1
# after the check the fine code swings to 0 and back, so the peaks take in the switching of every fine switch.
# the band stays at 0: at band 63 the ring outruns the 50 ps step, and the bias npn stalled on it at slow
TOGGLE_US = (0.01, 0.025)
AFTER_US = 0.04
BAND = 0
FINE = 4095
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
INSTANCES = ("xbias", "xring_dac", "xring_core")
GROUND = ("gnd", "0")


class PowerupError(RuntimeError):
    pass


def die(message):
    print(f"ring_powerup: {message}", file=sys.stderr)
    sys.exit(1)


def subcircuits(paths):
    """{name: (ports, [(instance, nodes, model)])} from SPICE text, continuation lines joined."""
    found = {}
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text(errors="replace"))
        current = None
        for line in text.split("\n"):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1].lower()
                found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0] in "xX":
                plain = [word.lower() for word in words[1:] if "=" not in word]
                found[current][1].append((words[0].lower(), plain[:-1], plain[-1]))
    return found


def lv_devices(circuits, cell, path, mapping):
    """Each lv device below an instance, as (device path, four node names)."""
    ports, elements = circuits[cell]
    devices = []
    for instance, nodes, model in elements:
        names = [mapping.get(node, node if node in GROUND else f"{path}.{node}") for node in nodes]
        if model in LV_MODELS:
            devices.append((f"{path}.{instance}", names[:4]))
        elif model in circuits:
            inner = dict(zip(circuits[model][0], names))
            devices += lv_devices(circuits, model, f"{path}.{instance}", inner)
    return devices


def supplies(order):
    """vcc and vdd ramps, the first one from 0 and the second after the gap."""
    first = f"pwl(0 0 {RAMP_US}u {{{order[0]}}})"
    second = f"pwl(0 0 {RAMP_US + GAP_US}u 0 {2 * RAMP_US + GAP_US}u {{{order[1]}}})"
    ramps = {order[0]: first, order[1]: second}
    return [f"vcc vcc 0 {ramps['vcc']}", f"vdd vdd 0 {ramps['vdd']}"]


def deck(header, netlist, order, pairs, instances):
    lines = [f"* ring power-up, {order[0]} first", f'.include "{header}"', f'.include "{netlist}"',
             '.include "bench_cells.spice"']
    lines += supplies(order)
    lines += ["xenbuf en vdd vdd 0 sg13g2_buf_1"]

    # codes held at band 0 and fine 4095 through the ramps, then the fine code toggled to 0 and back
    settled = 2 * RAMP_US + GAP_US + HOLD_US
    on, off = (settled + toggle for toggle in TOGGLE_US)
    lines += [f"vtoggle toggle 0 pwl(0 0 {on}u 0 {on + 5e-5}u {{vdd}} {off}u {{vdd}} {off + 5e-5}u 0)",
              "xtoggleinv togglen toggle vdd 0 sg13g2_inv_1"]
    held, toggled = codes.line_levels(BAND, FINE), codes.line_levels(BAND, 0)
    for group, bit in codes.LINES:
        level = {(0, 0): "0", (1, 1): "vdd", (1, 0): "togglen", (0, 1): "toggle"}[held[group, bit], toggled[group, bit]]
        lines.append(f"xbuf{group}{bit} {group}{bit} {level} vdd 0 sg13g2_buf_1")
    lines += instances + osc.line_loads()
    lines += [f"c{net} {net} 0 {load:g}" for net, load in osc.TAP_LOADS.items()]
    # the c2c sink of the bias cell sees its load's diode, as in the top
    lines += ["xc2c ibp_c2c ibp_c2c vdd vdd sg13_lv_pmos w=4u l=0.5u"]
    stop = settled + AFTER_US
    lines += [".options method=trap", ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              f"tran 20p {stop}u 0 50p", f"wrdata {order[0]}_first.txt v(t1p) v(t1n) v(hold)"]
    for index, (a, b) in enumerate(pairs):
        # quoted, because names from bus instances carry brackets
        difference = f'v("{a}")' if b in GROUND else f'v("{b}")' if a in GROUND else f'v("{a}")-v("{b}")'
        lines += [f"let peak = vecmax(abs({difference}))", f"echo \"pair {index} $&peak\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def terminal_pairs(devices):
    return sorted({tuple(sorted(pair)) for _, terminals in devices for pair in itertools.combinations(terminals, 2)
                   if pair[0] != pair[1] and not (pair[0] in GROUND and pair[1] in GROUND)})


def read_peaks(stdout, count, where):
    peaks = {}
    for line in stdout.split("\n"):
        words = line.split()
        if words[:1] == ["pair"]:
            if len(words) != 3:
                raise PowerupError(f"{where}: unread line '{line.strip()}'")
            peaks[int(words[1])] = float(words[2])
    if len(peaks) != count:
        raise PowerupError(f"{where}: {count - len(peaks)} terminal pairs gave no value")
    return peaks


def run(folder, header, netlist, order, devices, instances):
    pairs = terminal_pairs(devices)
    deck_path = Path(folder) / f"powerup_{order[0]}_first.sp"
    deck_path.write_text(deck(header, netlist, order, pairs, instances))
    done = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True, cwd=folder)
    log = deck_path.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).split("\n")
           if re.search(r"(?i)^\s*error\b|solution failed|op failed|timestep too small|aborted|\bmeas\w*\b.*failed", line)]
    if done.returncode != 0 or bad:
        raise PowerupError(f"{order[0]} first: ngspice failed: {(bad or ['exit code'])[0].strip()}; see {log}")
    peaks = read_peaks(done.stdout, len(pairs), f"{order[0]} first, {log}")
    index = max(peaks, key=peaks.get)
    owners = [name for name, terminals in devices if set(pairs[index]) <= set(terminals)]
    waves = measure.read_wrdata(Path(folder) / f"{order[0]}_first.txt")
    settled = (2 * RAMP_US + GAP_US + HOLD_US) * 1e-6
    return (peaks[index], f"{owners[0]} between {pairs[index][0]} and {pairs[index][1]}",
            *after_powerup(waves.time, waves["v(t1p)"] - waves["v(t1n)"], waves["v(hold)"],
                           settled - CHECK_US * 1e-6, settled))


def after_powerup(time, ring, hold, start, stop):
    """Cycles and peak-to-peak swing of the ring between start and stop, and the highest hold level there."""
    span = (time >= start) & (time <= stop)
    if span.sum() < 2:
        raise PowerupError(f"no points between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    swing = float(ring[span].max() - ring[span].min())
    edges = measure.crossings(time[span], ring[span], 0.0, "rise", hysteresis=START_SWING_V / 2)
    return max(edges.size - 1, 0), swing, float(hold[span].max())


def main():
    fold_environment()
    folder, header, netlist = (os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not (folder and header and netlist):
        die("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    try:
        osc.kit_cells(folder, ["sg13g2_buf_1", "sg13g2_inv_1"], netlist)
        instances = osc.top_instances(INSTANCES)
        circuits = subcircuits([netlist])
        devices = []
        for line in instances:
            words = [word.lower() for word in line.split() if "=" not in word]
            name, nets, cell = words[0], words[1:-1], words[-1]
            if cell not in circuits:
                raise PowerupError(f"{cell} is not in {netlist}")
            devices += lv_devices(circuits, cell, name, dict(zip(circuits[cell][0], nets)))
        if not devices:
            raise PowerupError("no lv devices found")
        results = [(order, *run(folder, header, netlist, order, devices, instances))
                   for order in (("vdd", "vcc"), ("vcc", "vdd"))]
    except (PowerupError, osc.BenchError, measure.MeasureError) as error:
        die(str(error))
    for order, peak, where, cycles, swing, hold in results:
        name = f"{order[0]}_first"
        print(f"ring_powerup: {order[0]} first, {peak:.3f} V at {where}; {cycles} ring cycles of {swing:.3f} V "
              f"and hold at {hold:.3f} V or below in the last {CHECK_US * 1e3:.0f} ns", file=sys.stderr)
        print(f"lv_max_v_{name} = {peak:.4f}")
        print(f"ring_started_{name} = {int(cycles >= START_CYCLES and swing >= START_SWING_V)}")
        print(f"hold_released_{name} = {int(hold <= RELEASED_V)}")
        print(f"hold_max_v_{name} = {hold:.4f}")
    print(f"lv_devices = {len(devices)}")


if __name__ == "__main__":
    main()
