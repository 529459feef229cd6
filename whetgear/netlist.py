"""The cells netlist that a bench simulates, with the drawn core's parallel fingers folded into one instance each.

An extracted transistor comes out finger by finger: the core's 68-finger sinks are 544 instances, each
evaluated at every time step. Instances of one MOS model on the same nets with the same parameters are one
device with m set to their number, which ngspice evaluates once. A finger listed with source and drain the
other way round is the same device when its source and drain diffusions are equal.
"""
import os
import re
from pathlib import Path

FOLDED_CELLS = ("ring_core",)
MOS = ("sg13_hv_nmos", "sg13_lv_nmos", "sg13_hv_pmos", "sg13_lv_pmos")
FOLDED_NAME = "cells_folded.spice"


def _logical(text):
    """Lines with their continuations joined."""
    return re.sub(r"\n\+", " ", text).split("\n")


def _key(line):
    words = line.split()
    split = next((i for i, word in enumerate(words) if "=" in word), len(words))
    nodes, model, params = words[1:split - 1], words[split - 1].lower(), words[split:]
    if model not in MOS or len(nodes) != 4:
        return None
    values = dict(word.split("=", 1) for word in params)
    if "m" in values:
        return None
    drain, gate, source, bulk = nodes
    if values.get("as") == values.get("ad") and values.get("ps") == values.get("pd"):
        drain, source = sorted((drain, source))
    return model, (drain, gate, source, bulk), " ".join(params)


def fold(text, cells=FOLDED_CELLS):
    """text with the parallel MOS instances of the named subcircuits folded; other lines are kept as they are."""
    out, inside, groups, order = [], None, {}, []
    for line in _logical(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() in cells:
            inside, groups, order = words[1], {}, []
            out.append(line)
            continue
        if inside and head == ".ends":
            for key in order:
                name, count = groups[key]
                model, nodes, params = key
                out.append(f"{name} {' '.join(nodes)} {model} {params} m={count}" if count > 1 else
                           f"{name} {' '.join(nodes)} {model} {params}")
            inside = None
            out.append(line)
            continue
        key = _key(line) if inside and head.startswith("x") else None
        if key is None:
            out.append(line)
        elif key in groups:
            groups[key][1] += 1
        else:
            groups[key] = [words[0], 1]
            order.append(key)
    return "\n".join(out) + "\n"


def fold_environment():
    """Points SIGNOFF_NETLIST at a folded copy in SIGNOFF_DIR, for this bench and the tools it runs."""
    netlist, folder = os.environ.get("SIGNOFF_NETLIST"), os.environ.get("SIGNOFF_DIR")
    if not netlist or not folder or not Path(netlist).is_file():
        return
    folded = Path(folder) / FOLDED_NAME
    folded.write_text(fold(Path(netlist).read_text(errors="replace")))
    os.environ["SIGNOFF_NETLIST"] = str(folded)
