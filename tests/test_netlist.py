import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from whetgear import netlist  # noqa: E402

CELLS = """.subckt bias vcc vbn
XM1 a vbn 0 0 sg13_hv_nmos w=1u l=1u
XM2 a vbn 0 0 sg13_hv_nmos w=1u l=1u
.ends
.subckt ring_core vcc vbn out
X0 out vbn gnd gnd sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u
X1 gnd vbn out gnd sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u
X2 out vbn gnd gnd sg13_hv_nmos ad=0.19p pd=1.38u
+ as=0.19p ps=1.38u w=1u l=1u
X3 gnd vbn out gnd sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u
X4 out vbn gnd gnd sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u
X5 vcc out gnd rppd w=1u l=2u
X6 vcc out gnd rppd w=1u l=2u
Cw0 out gnd 1e-15
.ends
"""


def instances(text, cell):
    body = text.split(f".subckt {cell}")[1].split(".ends")[0]
    return [line for line in body.split("\n")[1:] if line.strip()]


def test_equal_fingers_either_way_round_fold_into_one_instance():
    folded = instances(netlist.fold(CELLS), "ring_core")
    mos = [line for line in folded if "sg13_hv_nmos" in line]
    assert sum(1 for line in mos if "m=3" in line) == 1
    assert len(mos) == 3


def test_unequal_diffusions_keep_their_order():
    folded = instances(netlist.fold(CELLS), "ring_core")
    assert any(line.startswith("X3 gnd vbn out gnd") for line in folded)
    assert any(line.startswith("X4 out vbn gnd gnd") for line in folded)


def test_other_devices_and_other_cells_are_kept():
    folded = netlist.fold(CELLS)
    assert len([line for line in instances(folded, "ring_core") if "rppd" in line]) == 2
    assert "Cw0 out gnd 1e-15" in folded
    assert len(instances(folded, "bias")) == 2
