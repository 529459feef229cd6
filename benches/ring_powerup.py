#!/usr/bin/env python3
"""Power-up of bias and ring in both supply orders: the largest voltage across any two terminals of an lv device."""
import itertools
import os
import re
import subprocess
import sys
from pathlib import Path


RAMP_US = 1.0
GAP_US = 0.5
HOLD_US = 0.1
BAND = 63
FINE = 4095
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TOP = {"xbias": "bias", "xring": "ring"}
GROUND = ("gnd", "0")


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
    """Each lv device below an instance, as (device path, four node vectors)."""
    ports, elements = circuits[cell]
    devices = []
    for instance, nodes, model in elements:
        names = [mapping.get(node, node if node in ("gnd", "0") else f"{path}.{node}") for node in nodes]
        if model in LV_MODELS:
            devices.append((f"{path}.{instance}", names[:4]))
        elif model in circuits:
            inner = dict(zip(circuits[model][0], names))
            devices += lv_devices(circuits, model, f"{path}.{instance}", inner)
    return devices


def kit_cells(folder, names):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    text = library.read_text()
    found = [re.search(rf"(?ims)^\.subckt {name}\s.*?^\.ends", text) for name in names]
    if not all(found):
        die(f"no kit netlist for {names}")
    path = Path(folder) / "bench_cells.spice"
    path.write_text("\n".join(match[0] for match in found) + "\n")
    return path


def deck(header, netlist, order, pairs):
    band_pins = " ".join(f"band{k}" for k in range(5, -1, -1))
    fine_pins = " ".join(f"fine{k}" for k in range(11, -1, -1))
    first = f"pwl(0 0 {RAMP_US}u {{{{{order[0]}}}}})"
    second = f"pwl(0 0 {RAMP_US + GAP_US}u 0 {2 * RAMP_US + GAP_US}u {{{{{order[1]}}}}})"
    ramps = {order[0]: first, order[1]: second}
    stop = 2 * RAMP_US + GAP_US + HOLD_US
    lines = [f"* ring power-up, {order[0]} first", f'.include "{header}"', f'.include "{netlist}"',
             '.include "bench_cells.spice"',
             f"vcc vcc 0 {ramps['vcc']}", f"vdd vdd 0 {ramps['vdd']}",
             "xenbuf en vdd vdd 0 sg13g2_buf_1",
             f"xbias vcc vdd en {band_pins} vload vbn vbcml ibp_c2c bias_ok bias",
             f"xring vcc vdd {band_pins} {fine_pins} vload vbn t1p t1n t2p t2n ring",
             "xc2c ibp_c2c ibp_c2c vdd vdd sg13_lv_pmos w=4u l=0.5u"]
    lines += [f"c{net} {net} 0 10f" for net in ("t1p", "t1n", "t2p", "t2n")]
    for name, width, value in (("band", 6, BAND), ("fine", 12, FINE)):
        for bit in range(width):
            source = "vdd" if (value >> bit) & 1 else "0"
            lines.append(f"x{name}buf{bit} {name}{bit} {source} vdd 0 sg13g2_buf_1")
    lines += [".options method=trap gmin=1e-11", ".control", "set num_threads=1", f"tran 20p {stop}u 0 50p"]
    for index, (a, b) in enumerate(pairs):
        difference = f"v({a})" if b in GROUND else f"v({b})" if a in GROUND else f"v({a})-v({b})"
        lines += [f"let peak = vecmax(abs({difference}))", f"echo \"pair {index} $&peak\""]
    lines += [".endc", ".end"]
    return "\n".join(lines).replace("{{", "{").replace("}}", "}") + "\n"


def run(folder, header, netlist, order, devices):
    pairs = sorted({tuple(sorted(pair)) for _, terminals in devices for pair in itertools.combinations(terminals, 2)
                    if pair[0] != pair[1] and not (pair[0] in GROUND and pair[1] in GROUND)})
    deck_path = Path(folder) / f"powerup_{order[0]}_first.sp"
    deck_path.write_text(deck(header, netlist, order, pairs))
    done = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True, cwd=folder)
    log = deck_path.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).split("\n")
           if re.search(r"(?i)^\s*error\b|solution failed|op failed|timestep too small|aborted|\bmeas\w*\b.*failed", line)]
    if done.returncode != 0 or bad:
        die(f"{order[0]} first: ngspice failed: {(bad or ['exit code'])[0].strip()}; see {log}")
    peaks = {}
    for line in done.stdout.split("\n"):
        words = line.split()
        if words[:1] == ["pair"] and len(words) == 3:
            peaks[int(words[1])] = float(words[2])
    if len(peaks) != len(pairs):
        die(f"{order[0]} first: {len(pairs) - len(peaks)} terminal pairs gave no value; see {log}")
    index = max(peaks, key=peaks.get)
    owners = [name for name, terminals in devices if set(pairs[index]) <= set(terminals)]
    return peaks[index], f"{owners[0]} between {pairs[index][0]} and {pairs[index][1]}"


def main():
    folder, header, netlist = (os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not (folder and header and netlist):
        die("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    kit_cells(folder, ["sg13g2_buf_1"])
    circuits = subcircuits([netlist])
    for cell in TOP.values():
        if cell not in circuits:
            die(f"{cell} is not in {netlist}")
    top_nets = {"bias": "vcc vdd en band5 band4 band3 band2 band1 band0 vload vbn vbcml ibp_c2c bias_ok",
                "ring": "vcc vdd band5 band4 band3 band2 band1 band0 " + " ".join(f"fine{k}" for k in range(11, -1, -1)) +
                        " vload vbn t1p t1n t2p t2n"}
    devices = []
    for instance, cell in TOP.items():
        devices += lv_devices(circuits, cell, instance, dict(zip(circuits[cell][0], top_nets[cell].split())))
    if not devices:
        die("no lv devices found")
    for order in (("vdd", "vcc"), ("vcc", "vdd")):
        peak, where = run(folder, header, netlist, order, devices)
        print(f"ring_powerup: {order[0]} first, {peak:.3f} V at {where}", file=sys.stderr)
        print(f"lv_max_v_{order[0]}_first = {peak:.4f}")
    print(f"lv_devices = {len(devices)}")


if __name__ == "__main__":
    main()
