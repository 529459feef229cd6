import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import core  # noqa: E402
import osc  # noqa: E402

CORE = """.subckt ring_stage vcc inp inn outp outn cp cn tail vload vbn
.ends ring_stage
.subckt ring_unit col on hold x
.ends ring_unit
.subckt ring_core vcc vload vbn tail1 t1p t1n
xstage1 vcc o4n o4p t1p t1n c1p c1n tail1 vload vbn ring_stage
.ends ring_core
"""
BIAS = """.subckt bias vcc vdd en vload vbn
XM18 a vload vcc vcc sg13_hv_pmos w=22u l=0.4u ng=2 m=1
x3 b en vdd 0 sg13g2_inv_1
.ends bias
"""


def neighbours(**changed):
    texts = {cell: f".subckt {cell} vcc a\n.ends {cell}\n" for cell in core.NEIGHBOURS}
    texts["bias"] = BIAS
    texts.update(changed)
    return texts


# netlist under test and the neighbours' schematics

def test_the_core_follows_bias_and_every_neighbour_is_kept():
    text = core.cells_text(CORE, neighbours())
    assert core.defined(text) == ["bias", "ring_stage", "ring_unit", "ring_core"] + list(core.NEIGHBOURS[1:])


def test_a_netlist_under_test_without_the_core_is_refused():
    with pytest.raises(osc.BenchError, match="no subckt ring_core"):
        core.cells_text(BIAS, neighbours())


def test_a_netlist_under_test_that_holds_the_neighbours_is_refused():
    with pytest.raises(osc.BenchError, match="defines bias"):
        core.cells_text(CORE + BIAS, neighbours())


def test_a_schematic_that_defines_the_core_is_refused():
    ring_dac = ".subckt ring_dac a\n.ends ring_dac\n.subckt ring_unit col on hold x\n.ends ring_unit\n"
    with pytest.raises(osc.BenchError, match="ring_dac defines ring_unit"):
        core.cells_text(CORE, neighbours(ring_dac=ring_dac))


def test_a_schematic_without_its_cell_is_refused():
    with pytest.raises(osc.BenchError, match="outbuf has no subckt outbuf"):
        core.cells_text(CORE, neighbours(outbuf=".subckt outbuf_latch a\n.ends\n"))


def test_a_missing_schematic_netlist_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(core, "SCHEMATICS", tmp_path)
    netlist = tmp_path / "ring_core.spice"
    netlist.write_text(CORE)
    with pytest.raises(osc.BenchError, match="bias.spice is missing"):
        core.write_cells(tmp_path, netlist)


def test_kit_cells_are_read_from_instance_lines_only():
    text = BIAS + "* sg13g2_buf_8 in a comment\nx4 y\n+ a vdd 0 sg13g2_nand2_1\nXM2 a b 0 0 sg13_lv_nmos w=1u\n"
    assert core.kit_cells_used(text) == ["sg13g2_inv_1", "sg13g2_nand2_1"]


# deck

def test_the_core_deck_is_the_osc_anchor_without_inner_probes(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CORE + BIAS)
    anchor, hold = osc.anchor_deck(tmp_path / "header.spice", cells, 63, osc.TOP_CODE, 1.14, 0.81)
    deck, same_hold = osc.anchor_deck(tmp_path / "header.spice", cells, 63, osc.TOP_CODE, 1.14, 0.81, core.PROBES)
    assert same_hold == hold
    changed = [(old, new) for old, new in zip(anchor.splitlines(), deck.splitlines()) if old != new]
    assert [old.split()[0] for old, _ in changed] == ["save", "wrdata"]
    assert all("c1n" in old and "c1n" not in new for old, new in changed)
    assert all(new.split()[1:] == [word for word in old.split()[1:] if "c1n" not in word] for old, new in changed)
