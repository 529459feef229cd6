#!/usr/bin/env python3
"""Ring core layout: four ECL stages with the fine DAC's capacitors and switches, from the kit's PCells and npn13G2."""
import os
import sys
from pathlib import Path

KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [str(KLAYOUT / "python"), str(KLAYOUT / "python/pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

PRIMITIVES = KLAYOUT.parents[1] / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

layout = pya.Layout()
layout.dbu = 0.001
library = pya.Layout()
library.read(str(PRIMITIVES))


# drawing

def layer(name):
    return layout.layer(*LAYERS[name])


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(cell, name, x1, x2, y, width):
    box(cell, name, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, name, x, y1, y2, width):
    box(cell, name, x - width / 2, y1, x + width / 2, y2)


def label(cell, name, text, x, y):
    number, _ = LAYERS[name]
    cell.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))


def place(cell, child, x, y, mirror_x=False, mirror_y=False):
    """Place child at (x, y), flipped left to right and or top to bottom about its origin."""
    rotation, mirror = {(False, False): (0, False), (False, True): (0, True),
                        (True, False): (2, True), (True, True): (2, False)}[(mirror_x, mirror_y)]
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rotation, mirror, x, y)))


def via(cell, bottom, top, x, y, pads=None):
    """Stacked cuts from one metal to another; each metal gets a pad of minimum area unless pads leaves it out."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high):
        cut = CUTS[level]
        size = 0.42 if cut == "TopVia1" else 0.19
        box(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for level in range(low, high + 1):
        metal = METALS[level]
        if pads is not None and metal not in pads:
            continue
        half = {"TopMetal1": 0.82, "Metal5": 0.31}.get(metal, 0.195)
        if metal == "Metal5" and level == low:
            half = 0.31
        box(cell, metal, x - half, y - half, x + half, y + half)


def contact(cell, x, y, on="GatPoly"):
    """One contact from poly or active to a Metal1 pad of minimum area."""
    box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, on, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, "Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


# devices

def device(name, **parameters):
    values = {key: value if isinstance(value, int) else str(value) for key, value in parameters.items()}
    return layout.create_cell(name, "SG13_dev", values)


def kit_cell(name):
    cell = layout.create_cell(name)
    cell.copy_tree(library.cell(name))
    return cell


# one stage, drawn with the npn block at the right edge and the row boundary at y = 0; the four stages are this
# cell flipped so that every link runs between neighbouring npn blocks

WIDTH = 44.0
COLUMN_A = WIDTH - 10.05          # pair Q1 under follower Q4
COLUMN_B = WIDTH - 3.35           # pair Q2 under follower Q3
PAIR_Y = 3.33
FOLLOWER_Y = 10.44
BASE_Y = PAIR_Y - 1.13
COLLECTOR_Y = PAIR_Y + 1.135
FOLLOWER_BASE_Y = FOLLOWER_Y - 1.13
FOLLOWER_COLLECTOR_Y = FOLLOWER_Y + 1.135
OUTP_Y = FOLLOWER_Y + 0.45        # outputs leave their emitters on two tracks
OUTN_Y = FOLLOWER_Y - 0.45
RUN_N = COLUMN_A - 1.0            # collector runs on Metal4
RUN_P = COLUMN_B + 1.0
SINK_LINE = 26.05                 # sink drains gathered on Metal4, the lower pairs for n and the upper for p
CASCODE_X = 27.2                  # cascodes in the channel between sinks and npn block, n below p
CASCODE_N_Y, CASCODE_P_Y = 4.0, 12.6
CASCODE_DRAIN = CASCODE_X + 0.98
VCAS_X = 26.6
GENERATOR_X, GENERATOR_Y = 25.6, 19.5
VCAS_CONTACT_Y = 10.3
VCC_JOG_X = 32.2
GND_X = 25.45
VBN_X = 0.6
SINK_X = 1.2
SINK_RAIL = 0.6
SINK_GAP = 0.83                   # rail to active, for 0.4 um from tap implant to hv gate
SINK_SPLIT = 0.7                  # between the rows of a pair, where the drains join
SINK_PITCH = 2 * SINK_GAP + 2.0 + SINK_SPLIT
VCC_RAIL = (14.35, 15.55)
PMOS_X = (COLUMN_A + COLUMN_B) / 2 - 1.71
PMOS_Y = 17.6
NTAP_Y = 16.0
HEAD_Y = 15.32


def npn_block(cell):
    npn = kit_cell("npn13G2")
    for x in (COLUMN_A, COLUMN_B):
        place(cell, npn, x, PAIR_Y)
        place(cell, npn, x, FOLLOWER_Y)

    # collectors: pair collector to follower base, then a jog to the Metal4 run
    for x, run in ((COLUMN_A, RUN_N), (COLUMN_B, RUN_P)):
        for y in (COLLECTOR_Y, FOLLOWER_BASE_Y):
            box(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        vwire(cell, "Metal2", x, COLLECTOR_Y - 0.1, FOLLOWER_BASE_Y + 0.1, 0.3)
        hwire(cell, "Metal2", min(x, run) - 0.15, max(x, run) + 0.15, 6.9, 0.3)
        via(cell, "Metal2", "Metal4", run, 6.9)

    # tail: both pair emitters
    hwire(cell, "Metal2", COLUMN_A, COLUMN_B, PAIR_Y, 0.5)

    # bases: a Metal2 strip below each pad takes the input down to Metal3
    for x in (COLUMN_A, COLUMN_B):
        box(cell, "Via1", x - 0.095, BASE_Y - 0.095, x + 0.095, BASE_Y + 0.095)
        box(cell, "Metal2", x - 0.145, 1.4, x + 0.145, BASE_Y + 0.1)
        box(cell, "Via2", x - 0.095, 1.5, x + 0.095, 1.69)
        box(cell, "Metal3", x - 0.195, 1.4, x + 0.195, 1.79)

    # follower collectors up to the vcc rail
    for x in (COLUMN_A, COLUMN_B):
        box(cell, "Via1", x - 0.095, FOLLOWER_COLLECTOR_Y - 0.095, x + 0.095, FOLLOWER_COLLECTOR_Y + 0.095)
        box(cell, "Metal2", x - 0.15, FOLLOWER_COLLECTOR_Y - 0.1, x + 0.15, VCC_RAIL[1])

    # emitters of the followers: outputs on Metal3 and Metal4
    via(cell, "Metal2", "Metal4", COLUMN_A, OUTN_Y, pads=["Metal3", "Metal4"])
    via(cell, "Metal2", "Metal4", COLUMN_B, OUTP_Y, pads=["Metal3", "Metal4"])
    hwire(cell, "Metal3", CASCODE_DRAIN - 0.15, COLUMN_A, OUTN_Y, 0.3)
    hwire(cell, "Metal3", CASCODE_DRAIN - 0.15, COLUMN_B, OUTP_Y, 0.3)


def sinks(cell):
    """Follower sinks: two rows a pair, drains joined on Metal1 between the rows, sources on the ground rails outside."""
    row = device("nmosHV", w="17u", l="1u", ng=17)
    length = 17 * 1.38 + 0.3
    strips = [SINK_X + 0.15 + index * 1.38 for index in range(18)]
    rails = [SINK_RAIL + index * SINK_PITCH for index in range(5)]
    for rail in rails:
        box(cell, "Activ", SINK_X, rail - 0.25, SINK_X + length, rail + 0.25)
        box(cell, "pSD", SINK_X - 0.03, rail - 0.28, SINK_X + length + 0.03, rail + 0.28)
        box(cell, "Metal1", SINK_X, rail - 0.25, GND_X + 0.2, rail + 0.25)
        for index in range(int(length / 0.6)):
            x = SINK_X + 0.3 + index * 0.6
            box(cell, "Cont", x - 0.08, rail - 0.08, x + 0.08, rail + 0.08)
        via(cell, "Metal1", "Metal2", GND_X, rail, pads=["Metal2"])
    vwire(cell, "Metal2", GND_X, rails[0] - 0.2, rails[-1] + 0.2, 0.3)

    for pair, net_x in enumerate((SINK_LINE,) * 4):
        lower = rails[pair] + SINK_GAP
        upper = lower + 1.0 + SINK_SPLIT
        drain_y = lower + 1.0 + SINK_SPLIT / 2
        place(cell, row, SINK_X, lower)
        place(cell, row, SINK_X, upper)
        for index, x in enumerate(strips):
            if index % 2 == 0:
                vwire(cell, "Metal1", x, rails[pair], lower, 0.16)
                vwire(cell, "Metal1", x, upper + 1.0, rails[pair + 1], 0.16)
            else:
                vwire(cell, "Metal1", x, lower + 1.0, upper, 0.16)
        # drains gathered on Metal3, well above the gates
        for index, x in enumerate(strips):
            if index % 2:
                box(cell, "Metal1", x - 0.145, drain_y - 0.195, x + 0.145, drain_y + 0.195)
                box(cell, "Via1", x - 0.095, drain_y - 0.095, x + 0.095, drain_y + 0.095)
                box(cell, "Metal2", x - 0.145, drain_y - 0.25, x + 0.145, drain_y + 0.25)
                box(cell, "Via2", x - 0.095, drain_y - 0.095, x + 0.095, drain_y + 0.095)
        hwire(cell, "Metal3", strips[1] - 0.15, net_x + 0.2, drain_y, 0.3)
        via(cell, "Metal3", "Metal4", net_x, drain_y)
        # gates: poly bars on the rail sides, contacted at the left end
        for bar in (lower - 0.48, upper + 1.18):
            box(cell, "GatPoly", VBN_X - 0.15, bar, strips[-1] - 0.15, bar + 0.3)
            contact(cell, VBN_X, bar + 0.15)
    box(cell, "ThickGateOx", VBN_X - 0.4, rails[0] + 0.1, SINK_X + length + 0.27, rails[-1] - 0.1)
    vwire(cell, "Metal1", VBN_X, rails[0] + SINK_GAP - 0.48, rails[-1] - SINK_GAP + 0.48, 0.3)
    for pairs, source_y in (((0, 1), SINK_RAIL + SINK_GAP + 1.0 + SINK_SPLIT / 2), ((2, 3), CASCODE_P_Y + 4.85)):
        ends = [rails[pair] + SINK_GAP + 1.0 + SINK_SPLIT / 2 for pair in pairs] + [source_y]
        vwire(cell, "Metal4", SINK_LINE, min(ends) - 0.2, max(ends) + 0.2, 0.3)
        hwire(cell, "Metal4", SINK_LINE - 0.15, CASCODE_DRAIN + 0.15, source_y, 0.3)


def cascodes(cell):
    """A cascode between each output and its sink, gates joined by poly between the two devices."""
    device_cell = device("nmosHV", w="8u", l="0.45u", ng=2)
    strips = [CASCODE_X + 0.15 + index * 0.83 for index in range(3)]   # source, drain, source
    for bottom, flip in ((CASCODE_N_Y, False), (CASCODE_P_Y, True)):
        place(cell, device_cell, CASCODE_X, bottom)
        top = bottom + 4.0
        # gate bar on the side facing the other cascode, sources joined on the far side
        bar = (top + 0.18, top + 0.48) if not flip else (bottom - 0.48, bottom - 0.18)
        box(cell, "GatPoly", CASCODE_X - 0.4, bar[0], strips[2] - 0.19, bar[1])
        source_y = SINK_RAIL + SINK_GAP + 1.0 + SINK_SPLIT / 2 if not flip else top + 0.85
        for x in (strips[0], strips[2]):
            vwire(cell, "Metal1", x, min(source_y, bottom), max(source_y, top) if flip else bottom, 0.16)
        hwire(cell, "Metal1", strips[0] - 0.08, strips[2] + 0.08, source_y, 0.3)
        via(cell, "Metal1", "Metal4", strips[1], source_y, pads=["Metal2", "Metal3", "Metal4"])
        # drain through the gate bar to its output track
        drain_y = top + 0.9 if not flip else bottom - 0.9
        vwire(cell, "Metal1", strips[1], min(drain_y, bottom), max(drain_y, top), 0.16)
        box(cell, "Metal1", strips[1] - 0.145, drain_y - 0.195, strips[1] + 0.145, drain_y + 0.195)
        via(cell, "Metal1", "Metal3", strips[1], drain_y, pads=["Metal2", "Metal3"])
        out_y = OUTN_Y if not flip else OUTP_Y
        vwire(cell, "Metal3", strips[1], min(drain_y, out_y), max(drain_y, out_y), 0.3)
    box(cell, "GatPoly", CASCODE_X - 0.4, CASCODE_N_Y + 4.18, CASCODE_X - 0.1, CASCODE_P_Y - 0.18)
    contact(cell, CASCODE_X - 0.25, VCAS_CONTACT_Y)
    hwire(cell, "Metal1", VCAS_X - 0.15, CASCODE_X - 0.1, VCAS_CONTACT_Y, 0.3)
    via(cell, "Metal1", "Metal2", VCAS_X, VCAS_CONTACT_Y, pads=["Metal2"])
    box(cell, "ThickGateOx", CASCODE_X - 0.65, CASCODE_N_Y - 0.55, CASCODE_X + 2.25, CASCODE_P_Y + 4.55)


def generator(cell):
    """The cascodes' gate line, one pMOS gate-source drop below vcc, fed by four tail units at vbn."""
    # pMOS diode in the channel, its n-well kept 2.2 um from the followers' buried layers
    pmos = device("pmosHV", w="10u", l="1u", ng=2)
    place(cell, pmos, GENERATOR_X, GENERATOR_Y)
    strips = [GENERATOR_X + 0.15 + index * 1.38 for index in range(3)]   # vcc, vcas, vcc
    top = GENERATOR_Y + 5.0
    place(cell, device("ntap1", w="1u", l="1u"), strips[1] - 0.5, top + 1.0)
    box(cell, "NWell", GENERATOR_X - 0.62, GENERATOR_Y - 0.62, GENERATOR_X + 3.06 + 0.62, top + 2.3)
    box(cell, "GatPoly", GENERATOR_X + 0.34, GENERATOR_Y - 0.48, GENERATOR_X + 2.72, GENERATOR_Y - 0.18)
    contact(cell, VCAS_X, GENERATOR_Y - 0.33)
    via(cell, "Metal1", "Metal2", VCAS_X, GENERATOR_Y - 0.33, pads=["Metal2"])
    # gate to drain
    vwire(cell, "Metal1", strips[1], GENERATOR_Y - 0.48, GENERATOR_Y, 0.16)
    hwire(cell, "Metal1", VCAS_X - 0.15, strips[1] + 0.08, GENERATOR_Y - 0.33, 0.3)
    vwire(cell, "Metal2", VCAS_X, VCAS_CONTACT_Y - 0.15, SINK_RAIL + 4 * SINK_PITCH + 1.8, 0.3)
    # sources and tap to vcc, over to the loads' vcc rail
    for x in (strips[0], strips[2]):
        vwire(cell, "Metal1", x, top, top + 0.6, 0.16)
    hwire(cell, "Metal1", strips[0] - 0.08, strips[2] + 0.08, top + 0.45, 0.3)
    box(cell, "Metal1", strips[1] - 0.42, top + 0.3, strips[1] + 0.42, top + 1.1)
    via(cell, "Metal1", "Metal2", strips[1], top + 1.5, pads=["Metal2"])
    hwire(cell, "Metal2", strips[1] - 0.15, VCC_JOG_X + 0.15, top + 1.5, 0.3)
    vwire(cell, "Metal2", VCC_JOG_X, VCC_RAIL[0], top + 1.65, 0.3)

    # four tail units at vbn above the sinks' last rail, by the vbn line
    rail = SINK_RAIL + 4 * SINK_PITCH
    units = device("nmosHV", w="4u", l="1u", ng=4)
    bottom = rail + 1.1
    place(cell, units, SINK_X, bottom)
    unit_strips = [SINK_X + 0.15 + index * 1.38 for index in range(5)]    # gnd, vcas, gnd, vcas, gnd
    for index, x in enumerate(unit_strips):
        if index % 2 == 0:
            vwire(cell, "Metal1", x, rail, bottom, 0.16)
        else:
            box(cell, "Metal1", x - 0.145, bottom + 0.3, x + 0.145, bottom + 0.7)
            via(cell, "Metal1", "Metal3", x, bottom + 0.5, pads=["Metal2", "Metal3"])
    hwire(cell, "Metal3", unit_strips[1] - 0.15, VCAS_X + 0.15, bottom + 0.5, 0.3)
    via(cell, "Metal2", "Metal3", VCAS_X, bottom + 0.5, pads=["Metal3"])
    box(cell, "GatPoly", VBN_X - 0.15, bottom + 1.18, unit_strips[-1] - 0.15, bottom + 1.48)
    contact(cell, VBN_X, bottom + 1.33)
    vwire(cell, "Metal1", VBN_X, rail - SINK_GAP, bottom + 1.48, 0.3)
    box(cell, "ThickGateOx", VBN_X - 0.4, rail - 0.2, unit_strips[-1] + 0.7, bottom + 1.8)


def loads(cell):
    """Triode loads on one n-well above the followers, with their gate resistors and the parallel loads beside."""
    pmos = device("pmosHV", w="22u", l="0.4u", ng=2)
    place(cell, pmos, PMOS_X, PMOS_Y)
    place(cell, pmos, PMOS_X + 1.56, PMOS_Y)
    strip = [PMOS_X + 0.15 + index * 0.78 for index in range(5)]   # vcc, cn, vcc, cp, vcc
    top = PMOS_Y + 11.0
    tap = device("ntap1", w="1u", l="1u")
    place(cell, tap, strip[2] - 0.5, NTAP_Y)
    box(cell, "NWell", PMOS_X - 0.62, NTAP_Y - 0.24, PMOS_X + 3.42 + 0.62, top + 0.62)

    # vcc: a Metal2 rail over the follower row, sources and tap dropped onto it
    hwire(cell, "Metal2", COLUMN_A - 1.6, COLUMN_B + 1.6, sum(VCC_RAIL) / 2, VCC_RAIL[1] - VCC_RAIL[0])
    for x in (strip[0], strip[2], strip[4]):
        vwire(cell, "Metal1", x, VCC_RAIL[0] + 0.3, PMOS_Y, 0.16)
        box(cell, "Metal1", x - 0.145, VCC_RAIL[0] + 0.3, x + 0.145, VCC_RAIL[0] + 0.7)
        box(cell, "Via1", x - 0.095, VCC_RAIL[0] + 0.405, x + 0.095, VCC_RAIL[0] + 0.595)

    # gates: each load's two fingers joined above the active, contacted over its drain
    for first, drain in ((0, strip[1]), (1.56, strip[3])):
        box(cell, "GatPoly", PMOS_X + first + 0.34, top + 0.18, PMOS_X + first + 1.52, top + 0.58)
        contact(cell, drain, top + 0.43)
        via(cell, "Metal1", "Metal2", drain, top + 0.43, pads=["Metal2"])

    # drains to the collector runs
    for drain, run in ((strip[1], RUN_N), (strip[3], RUN_P)):
        y = PMOS_Y + 5.5
        box(cell, "Metal1", drain - 0.145, y - 0.25, drain + 0.145, y + 0.25)
        box(cell, "Via1", drain - 0.095, y - 0.095, drain + 0.095, y + 0.095)
        hwire(cell, "Metal2", min(drain, run) - 0.15, max(drain, run) + 0.15, y, 0.3)
        via(cell, "Metal2", "Metal4", run, y, pads=["Metal3", "Metal4"])

    # parallel loads: vcc at the lower head, collector at the upper
    body = HEAD_Y + 0.28
    for x, run in ((RUN_N + 0.55, RUN_N), (RUN_P - 1.55, RUN_P)):
        resistor = device("rppd", w="1u", l="16.3u", b=0)
        place(cell, resistor, x, body)
        box(cell, "Via1", x + 0.405, HEAD_Y - 0.095, x + 0.595, HEAD_Y + 0.095)
        head = body + 16.3 + 0.28
        hwire(cell, "Metal1", min(x + 0.5, run) - 0.15, max(x + 0.5, run) + 0.15, head, 0.3)
        via(cell, "Metal1", "Metal4", run, head, pads=["Metal2", "Metal3", "Metal4"])

    # gate resistors: vload at the lower head on Metal3, the gate at the upper head
    for x, drain in ((COLUMN_A - 2.9, strip[1]), (COLUMN_B + 2.4, strip[3])):
        resistor = device("rppd", w="0.5u", l="19u", b=0)
        place(cell, resistor, x, body)
        via(cell, "Metal1", "Metal3", x + 0.25, HEAD_Y, pads=["Metal2", "Metal3"])
        head = body + 19.0 + 0.28
        via(cell, "Metal1", "Metal2", x + 0.25, head, pads=["Metal2"])
        hwire(cell, "Metal2", min(x + 0.25, drain) - 0.15, max(x + 0.25, drain) + 0.15, head, 0.3)
        vwire(cell, "Metal2", drain, top + 0.3, head + 0.15, 0.3)
    hwire(cell, "Metal3", COLUMN_A - 2.9, COLUMN_B + 2.9, HEAD_Y, 0.3)
    for x, top_y in ((RUN_N, body + 16.3 + 0.28), (RUN_P, body + 16.3 + 0.28)):
        vwire(cell, "Metal4", x, 6.75, top_y + 0.2, 0.3)


# fine DAC: a row of units on each collector above the loads, the collector on a TopMetal1 strap over the
# capacitors' top plates; units of both rows in one column share a segment line

TILE = 3.0
TILE_HEIGHT = 3.8
FINE_X = 1.0
FINE_Y = 36.0
ROW_P = FINE_Y + TILE_HEIGHT + 2.0   # keeps the p row's strap 4 um from the n row's
TILES = 9
UNIT = "1.15u"                    # 1.3225 um2, the least MIM area that the kit allows
SEG_X = 1.305                     # segment line and switch gate in a tile
NODE_X, NODE_Y = 2.35, 2.35       # switch node, down from the capacitor's bottom plate
GATE_Y = 3.51
STRAP_Y = 1.9
FINE_GND_X = 28.3


def unit_switches(cell, x, y):
    """Switch and clamp of one unit under its capacitor: the switch node joins both drains to the bottom plate."""
    place(cell, device("nmos", w="0.5u", l="0.13u", ng=1), x + 0.9, y + 2.68)
    place(cell, device("nmosHV", w="0.3u", l="0.45u", ng=1), x + 1.0, y + 1.34)
    # sources to the ground rail
    box(cell, "Metal1", x + 0.97, y + 0.35, x + 1.23, y + 2.68)
    # switch node
    box(cell, "Metal1", x + 1.48, y + NODE_Y - 0.195, x + 1.64, y + 2.68)
    box(cell, "Metal1", x + 1.9, y + 1.64, x + 2.06, y + NODE_Y)
    box(cell, "Metal1", x + 1.48, y + NODE_Y - 0.195, x + NODE_X, y + NODE_Y + 0.1)
    via(cell, "Metal1", "Metal5", x + NODE_X, y + NODE_Y)
    # switch gate up to its segment line
    box(cell, "GatPoly", x + 1.24, y + 3.36, x + 1.37, y + GATE_Y)
    contact(cell, x + SEG_X, y + GATE_Y)
    via(cell, "Metal1", "Metal3", x + SEG_X, y + GATE_Y, pads=["Metal2", "Metal3"])


def fine_row(cell, y, run, units, bit_at=None):
    """One collector's row: units at the tiles listed, the strap carried over to the collector's run."""
    capacitor = device("cmim", w=UNIT, l=UNIT)
    length = FINE_X + TILES * TILE
    # ground rail, clamp oxide and the hold bar along the row
    box(cell, "Activ", FINE_X, y + 0.15, length, y + 0.55)
    box(cell, "pSD", FINE_X - 0.03, y + 0.12, length + 0.03, y + 0.58)
    box(cell, "Metal1", FINE_X - 1.6, y + 0.15, FINE_GND_X + 0.15, y + 0.55)
    for index in range(int((length - FINE_X) / 0.6)):
        x = FINE_X + 0.3 + index * 0.6
        box(cell, "Cont", x - 0.08, y + 0.27, x + 0.08, y + 0.43)
    via(cell, "Metal1", "Metal2", FINE_GND_X, y + 0.35, pads=["Metal2"])
    box(cell, "ThickGateOx", FINE_X - 0.3, y + 0.82, length, y + 2.16)
    box(cell, "GatPoly", FINE_X - 0.5, y + 1.82, length - TILE + 1.79, y + 2.12)
    contact(cell, FINE_X - 0.35, y + 1.97)
    via(cell, "Metal1", "Metal2", FINE_X - 0.35, y + 1.97, pads=["Metal2"])
    for tile in units:
        x = FINE_X + tile * TILE
        place(cell, capacitor, x + 0.925, y + STRAP_Y - 0.575)
        if tile != bit_at:
            unit_switches(cell, x, y)
    # collector strap
    box(cell, "TopMetal1", FINE_X + 0.3, y + STRAP_Y - 0.82, run + 0.82, y + STRAP_Y + 0.82)
    via(cell, "Metal4", "TopMetal1", run, y + STRAP_Y, pads=["Metal4", "Metal5", "TopMetal1"])


def fine_rows(cell, units_n, units_p, top, bits_n=(), bits_p=()):
    fine_row(cell, FINE_Y, RUN_N, units_n, 0 if bits_n else None)
    fine_row(cell, ROW_P, RUN_P, units_p, 0 if bits_p else None)
    vwire(cell, "Metal4", RUN_N, 32.0, FINE_Y + STRAP_Y + 0.2, 0.3)
    vwire(cell, "Metal4", RUN_P, 32.0, ROW_P + STRAP_Y + 0.2, 0.3)
    vwire(cell, "Metal2", FINE_GND_X, FINE_Y + 0.2, ROW_P + 0.5, 0.3)
    vwire(cell, "Metal2", FINE_X - 0.35, FINE_Y + 1.8, ROW_P + 2.15, 0.3)
    lines = {}
    for tile in sorted((set(units_n) | set(units_p)) - {0}):
        x = FINE_X + tile * TILE + SEG_X
        vwire(cell, "Metal3", x, FINE_Y + GATE_Y - 0.2, top, 0.3)
        lines[tile] = (x, top - 0.3)
    if 0 in units_p and not bits_p:
        x = FINE_X + SEG_X
        vwire(cell, "Metal3", x, ROW_P + GATE_Y - 0.2, top, 0.3)
        lines[0] = (x, top - 0.3)
    return lines


# lower bits: the series capacitor stands in the row's first tile, and its switch, clamp and divider in a bay
# beyond the rows, reached on Metal4

BAY_Y = ROW_P + TILE_HEIGHT + 1.2
JOG_Y = BAY_Y - 0.45
HOLD_Y = BAY_Y - 0.75
BIT_NODE_Y = 2.25                 # below the far source of a two-finger switch
ROUTE_N = FINE_X + 0.7            # bit nodes leave the first tile on Metal4
ROUTE_P = FINE_X + NODE_X
BITS = {  # bit: (switch width, fingers, divider)
    5: ("1u", 1, "1.34u"), 4: ("2u", 1, "2.96u"), 3: ("4u", 2, "4.31u"), 2: ("8u", 2, "7.335u"),
    1: ("16u", 2, "9.97u"), 0: ("16u", 2, "16.64u"),
}


def size(text):
    return float(text.rstrip("u"))


def bit_cell(bit):
    """Switch, clamp and divider of a lower bit; its node is reached at (NODE_X, NODE_Y)."""
    width, fingers, divider = BITS[bit]
    cell = layout.create_cell(f"bit{bit}")
    side = size(divider)
    finger = size(width) / fingers
    top = 2.68 + finger
    # ground rail, clamp and its hold contact
    plate = NODE_X + 1.0
    box(cell, "Activ", 0.2, 0.15, plate + 0.8, 0.55)
    box(cell, "pSD", 0.17, 0.12, plate + 0.83, 0.58)
    box(cell, "Metal1", 0.2, 0.15, plate + 0.8, 0.55)
    for x in (0.5, 1.1, 1.7, 2.3, 2.9, 3.5, 4.0):
        box(cell, "Cont", x - 0.08, 0.27, x + 0.08, 0.43)
    place(cell, device("nmosHV", w="0.3u", l="0.45u", ng=1), 1.0, 1.34)
    box(cell, "ThickGateOx", 0.0, 0.82, 2.4, 2.16)
    box(cell, "GatPoly", 0.2, 1.82, 1.79, 2.12)
    contact(cell, 0.35, 1.97)
    via(cell, "Metal1", "Metal2", 0.35, 1.97, pads=["Metal2"])
    # switch, sources to ground, drain to the node
    place(cell, device("nmos", w=width, l="0.13u", ng=fingers), 0.9, 2.68)
    box(cell, "Metal1", 0.97, 0.35, 1.23, 2.68)
    box(cell, "Metal1", 1.48, BIT_NODE_Y - 0.195, 1.64, 2.68)
    box(cell, "Metal1", 1.9, 1.64, 2.06, BIT_NODE_Y)
    box(cell, "Metal1", 1.48, BIT_NODE_Y - 0.195, NODE_X, BIT_NODE_Y + 0.1)
    via(cell, "Metal1", "TopMetal1", NODE_X, BIT_NODE_Y)
    for index in range(fingers):
        box(cell, "GatPoly", 1.24 + 0.51 * index, top + 0.18, 1.37 + 0.51 * index, top + 0.48)
    box(cell, "GatPoly", 1.24, top + 0.18, 1.37 + 0.51 * (fingers - 1), top + 0.48)
    contact(cell, SEG_X, top + 0.33)
    if fingers == 2:
        # the far source over the gate bar to a second rail
        box(cell, "Metal1", 1.99, top, 2.15, top + 1.05)
        box(cell, "Activ", 1.6, top + 0.9, 3.2, top + 1.3)
        box(cell, "pSD", 1.57, top + 0.87, 3.23, top + 1.33)
        box(cell, "Metal1", 1.6, top + 0.9, 3.2, top + 1.3)
        for x in (1.9, 2.5, 2.9):
            box(cell, "Cont", x - 0.08, top + 1.02, x + 0.08, top + 1.18)
        box(cell, "Metal1", 2.9, 0.35, 3.2, top + 1.3)
    # divider to ground, its top plate carried to the node on TopMetal1
    place(cell, device("cmim", w=divider, l=divider), plate + 0.6, 0.6)
    box(cell, "TopMetal1", NODE_X - 0.82, BIT_NODE_Y - 0.82, plate + 0.6 + max(side, 1.64) + 0.055, BIT_NODE_Y + 0.82)
    box(cell, "TopMetal1", plate + 0.545, 0.545, plate + 0.6 + max(side, 1.64) + 0.055, 0.655 + max(side, 1.64))
    via(cell, "Metal1", "Metal5", plate + 0.4, 0.35, pads=["Metal2", "Metal3", "Metal4"])
    label_at = (SEG_X, top + 0.33)
    return cell, label_at, plate + 1.2 + side


def bay(cell, bits):
    """Bit cells beyond the rows: bits is [(bit, row, route x)], row 0 for the n collector, 1 for the p."""
    hold_x = FINE_X - 0.35
    vwire(cell, "Metal2", hold_x, ROW_P + 2.0, HOLD_Y + 0.15, 0.3)
    x = None
    labels = {}
    for bit, row, route in bits:
        drawn, gate, width = bit_cell(bit)
        if x is None:
            x = route - NODE_X
        else:
            # keep the cell's two stacks clear of the segment lines
            x = x + 0.5

            def clear(position):
                return abs((position - FINE_X - SEG_X + TILE / 2) % TILE - TILE / 2) >= 0.56

            def between_units(position):
                return (position - FINE_X) % TILE >= 2.875 or (position - FINE_X) % TILE <= 0.64

            while not (clear(x + NODE_X) and clear(x + NODE_X + 1.4) and between_units(x + 0.35)):
                x = round(x + 0.005, 3)
        place(cell, drawn, x, BAY_Y)
        node = x + NODE_X
        tile_y = (ROW_P if row else FINE_Y) + NODE_Y
        via(cell, "Metal4", "Metal5", route, tile_y)
        if abs(node - route) < 1e-6:
            vwire(cell, "Metal4", route, tile_y, BAY_Y + BIT_NODE_Y, 0.3)
        else:
            vwire(cell, "Metal4", route, tile_y, JOG_Y + 0.15, 0.3)
            hwire(cell, "Metal4", min(route, node) - 0.15, max(route, node) + 0.15, JOG_Y, 0.3)
            vwire(cell, "Metal4", node, JOG_Y - 0.15, BAY_Y + BIT_NODE_Y, 0.3)
        # hold and ground
        hwire(cell, "Metal2", min(hold_x, x + 0.35) - 0.15, max(hold_x, x + 0.35) + 0.15, HOLD_Y, 0.3)
        vwire(cell, "Metal2", x + 0.35, HOLD_Y - 0.15, BAY_Y + 1.97, 0.3)
        vwire(cell, "Metal1", x + 0.35, ROW_P + 0.35, BAY_Y + 0.35, 0.3)
        labels[bit] = (x + gate[0], BAY_Y + gate[1])
        x += width
    return labels


# the four slices: stage, fine rows and bay; segment j sits on stage (j mod 4) + 1

SLICES = {  # stage: (bit on the n collector, bit on the p collector, units, bit 6 as a unit on the p row, tap dummy)
    1: (3, 4, 8, False, None), 2: (1, 2, 8, False, None), 3: (None, 0, 8, False, "3.87u"),
    4: (5, None, 7, True, "3.325u"),
}
DUMMY_N = (18.6, 20.4)            # the dummies' capacitors above the sinks, n and p
DUMMY_P = (11.6, 20.4)
DUMMY_N_TAP = OUTN_Y              # the dummies' feeds leave the outputs at the cascodes
DUMMY_P_TAP = 29.6
DUMMY_TURN = 19.9


def slice_cell(stage):
    bit_n, bit_p, count, bit6, dummy = SLICES[stage]
    cell = layout.create_cell(f"slice{stage}")
    npn_block(cell)
    sinks(cell)
    cascodes(cell)
    generator(cell)
    loads(cell)
    bits = [(bit, row, route) for bit, row, route in ((bit_n, 0, ROUTE_N), (bit_p, 1, ROUTE_P)) if bit is not None]
    height = max([size(BITS[bit][2]) + 1.2 for bit, _, _ in bits] + [0.0])
    top = BAY_Y + max(height, 14.0) + 0.6
    units = list(range(1, count + 1))
    rows_n = units + ([0] if bit_n is not None else [])
    rows_p = units + ([0] if bit_p is not None or bit6 else [])
    lines = fine_rows(cell, rows_n, rows_p, top, bits_n=[bit_n] if bit_n is not None else [],
                      bits_p=[bit_p] if bit_p is not None else [])
    bit_labels = bay(cell, bits)
    segments = {f"seg[{4 * (tile - 1) + stage - 1}]": point for tile, point in lines.items() if tile}
    if bit6:
        segments["bit[6]"] = lines[0]
    segments.update({f"bit[{bit}]": point for bit, point in bit_labels.items()})

    # ground: sink rails to the fine rows
    vwire(cell, "Metal2", GND_X, 17.0, 35.75, 0.3)
    hwire(cell, "Metal2", GND_X - 0.15, FINE_GND_X + 0.15, 35.6, 0.3)
    vwire(cell, "Metal2", FINE_GND_X, 35.45, FINE_Y + 0.5, 0.3)
    if dummy:
        tap_dummies(cell, dummy)
    return cell, segments




def tap_dummies(cell, side):
    """Stages 3 and 4 carry on each output the load that a tap's next stage puts on stages 1 and 2."""
    capacitor = device("cmim", w=side, l=side)
    side = size(side)
    last_rail = SINK_RAIL + 4 * SINK_PITCH
    for (x, y), net in ((DUMMY_N, "n"), (DUMMY_P, "p")):
        place(cell, capacitor, x, y)
        # bottom plate down to the last ground rail of the sinks
        box(cell, "Metal5", x - 0.6, last_rail - 0.31, x, y)
        via(cell, "Metal1", "Metal5", x - 0.3, last_rail, pads=["Metal2", "Metal3", "Metal4", "Metal5"])
        # top plate fed from below on Metal4, from the output at its cascode
        feed_x, feed_y = round(x + side / 2, 2), y - 1.2
        if net == "n":
            via(cell, "Metal3", "Metal4", CASCODE_DRAIN, DUMMY_N_TAP)
            hwire(cell, "Metal4", feed_x - 0.15, CASCODE_DRAIN + 0.15, DUMMY_N_TAP, 0.3)
            vwire(cell, "Metal4", feed_x, DUMMY_N_TAP - 0.15, feed_y, 0.3)
        else:
            via(cell, "Metal3", "Metal4", DUMMY_P_TAP, OUTP_Y)
            vwire(cell, "Metal4", DUMMY_P_TAP, OUTP_Y, DUMMY_TURN + 0.15, 0.3)
            hwire(cell, "Metal4", feed_x - 0.15, DUMMY_P_TAP + 0.15, DUMMY_TURN, 0.3)
            vwire(cell, "Metal4", feed_x, feed_y, DUMMY_TURN + 0.15, 0.3)
        via(cell, "Metal4", "TopMetal1", feed_x, feed_y, pads=["Metal4", "Metal5", "TopMetal1"])
        box(cell, "TopMetal1", x - 0.055, feed_y - 0.82, x + side + 0.055, y + side + 0.055)


# the core: stages 1 and 2 above, 4 and 3 below, each slice flipped so that its npn block faces the middle

CORE = 2 * WIDTH
LINK_N, LINK_P = 7.6, 8.8         # tracks of the links between neighbouring stages on Metal3
CROSS = 0.3                       # stage 2 to stage 3, where the two outputs cross
PLACES = {1: (False, False), 2: (True, False), 3: (True, True), 4: (False, True)}


def at(stage, x, y):
    flip_x, flip_y = PLACES[stage]
    return (CORE - x if flip_x else x, -y if flip_y else y)


def core():
    cell = layout.create_cell("ring_core")
    labels = []
    for stage, (flip_x, flip_y) in PLACES.items():
        drawn, segments = slice_cell(stage)
        place(cell, drawn, CORE if flip_x else 0.0, 0.0, mirror_x=flip_x, mirror_y=flip_y)
        for text, (x, y) in segments.items():
            labels.append(("Metal3" if text.startswith("seg") or text == "bit[6]" else "Metal1", text, *at(stage, x, y)))
        labels.append(("Metal2", f"tail{stage}", *at(stage, (COLUMN_A + COLUMN_B) / 2, PAIR_Y)))
    a, b = COLUMN_A, COLUMN_B
    a2, b2 = CORE - a, CORE - b

    # stage 1 to 2 and stage 3 to 4 on Metal3: each output drops to a track and runs to the facing pair
    for sign in (1, -1):
        for start, end, track, out_y in ((b, a2, LINK_P, OUTP_Y), (a, b2, LINK_N, OUTN_Y)):
            if sign < 0:
                start, end = CORE - start, CORE - end
            vwire(cell, "Metal3", start, sign * track, sign * out_y, 0.3)
            hwire(cell, "Metal3", min(start, end) - 0.15, max(start, end) + 0.15, sign * track, 0.3)
            vwire(cell, "Metal3", end, sign * track, sign * 1.5, 0.3)

    # stage 2 to 3: Metal4 down from the emitters, crossing on Metal3 and Metal4 at the row boundary
    vwire(cell, "Metal4", b2, CROSS, OUTP_Y, 0.3)
    via(cell, "Metal3", "Metal4", b2, CROSS)
    hwire(cell, "Metal3", b2 - 0.15, a2 + 0.15, CROSS, 0.3)
    vwire(cell, "Metal3", a2, -1.5, CROSS, 0.3)
    vwire(cell, "Metal4", a2, -CROSS, OUTN_Y, 0.3)
    hwire(cell, "Metal4", b2 - 0.15, a2 + 0.15, -CROSS, 0.3)
    vwire(cell, "Metal4", b2, -1.6, -CROSS, 0.3)
    via(cell, "Metal3", "Metal4", b2, -1.6)

    # stage 4 to 1, straight up on Metal4: the ring's inversion
    for x, out_y in ((a, OUTN_Y), (b, OUTP_Y)):
        vwire(cell, "Metal4", x, -out_y, 1.6, 0.3)
        via(cell, "Metal3", "Metal4", x, 1.6)

    # supplies and biases shared by the slices
    middle = (COLUMN_A + COLUMN_B) / 2
    for sign in (1, -1):
        for x in (middle, CORE - middle):
            via(cell, "Metal2", "Metal5", x, sign * 14.6, pads=["Metal3", "Metal4", "Metal5"])
        hwire(cell, "Metal5", middle - 0.31, CORE - middle + 0.31, sign * 14.6, 0.62)
        hwire(cell, "Metal3", WIDTH - 0.5, WIDTH + 0.5, sign * HEAD_Y, 0.3)
        via(cell, "Metal3", "Metal4", WIDTH, sign * HEAD_Y)
        hwire(cell, "Metal3", FINE_X - 0.35, CORE - FINE_X + 0.35, sign * 28.0, 0.3)
        hwire(cell, "Metal3", GND_X, CORE - GND_X, sign * 30.0, 0.3)
        for x in (GND_X, CORE - GND_X):
            via(cell, "Metal2", "Metal3", x, sign * 30.0, pads=["Metal2", "Metal3"])
    vwire(cell, "Metal5", WIDTH, -14.6, 14.6, 0.62)
    vwire(cell, "Metal4", WIDTH, -HEAD_Y, HEAD_Y, 0.3)
    for x in (VBN_X, CORE - VBN_X):
        vwire(cell, "Metal1", x, -1.2, 1.2, 0.3)
        via(cell, "Metal1", "Metal2", x, 0.0, pads=["Metal2"])
    hwire(cell, "Metal2", VBN_X, CORE - VBN_X, 0.0, 0.3)
    for x in (FINE_X - 0.35, CORE - FINE_X + 0.35):
        vwire(cell, "Metal3", x, -(FINE_Y + 1.97), FINE_Y + 1.97, 0.3)
        for sign in (1, -1):
            via(cell, "Metal2", "Metal3", x, sign * (FINE_Y + 1.97), pads=["Metal3"])
    for x in (GND_X, CORE - GND_X):
        vwire(cell, "Metal3", x, -0.6, 0.6, 0.3)
        for sign in (1, -1):
            via(cell, "Metal2", "Metal3", x, sign * 0.5, pads=["Metal3"])

    labels += [("Metal5", "vcc", WIDTH, 0.0), ("Metal4", "vload", WIDTH, 0.0), ("Metal2", "vbn", WIDTH - 5.0, 0.0),
               ("Metal3", "hold", FINE_X - 0.35, 20.0), ("Metal2", "GND", GND_X, 5.0),
               ("Metal3", "t1p", b, OUTP_Y), ("Metal3", "t1n", a, OUTN_Y),
               ("Metal3", "t2p", b2, OUTP_Y), ("Metal3", "t2n", a2, OUTN_Y)]
    for metal, text, x, y in labels:
        label(cell, metal, text, x, y)
    return cell


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ring_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.select_cell(core().cell_index())
    layout.write(str(out), options)
