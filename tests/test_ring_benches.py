import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import fine_carry  # noqa: E402
import osc  # noqa: E402
import ring_powerup  # noqa: E402

NS = 1e-9


# osc: windows and divider count

def test_window_frequency_of_a_known_ring():
    edges = np.arange(0, 40) * 0.4 * NS + 0.05 * NS
    assert osc.window_frequency(edges, 1 * NS, 9 * NS, 10) == pytest.approx(2.5e9, rel=1e-9)


def test_window_with_too_few_cycles_fails():
    edges = np.arange(0, 5) * 1 * NS
    with pytest.raises(osc.BenchError):
        osc.window_frequency(edges, 0, 4 * NS, 5)


def test_divider_count_reads_the_last_fb_period():
    ring = np.arange(1, 200) * 0.25 * NS
    fb = np.array([1.1, 5.1, 9.1]) * NS
    assert osc.divider_count(ring, fb) == 16
    assert osc.divider_count(ring, np.array([1.1, 3.1]) * NS) == 8


def test_divider_count_needs_two_fb_edges():
    with pytest.raises(osc.BenchError):
        osc.divider_count(np.arange(10) * NS, np.array([2 * NS]))


# osc: band figures

def rows(table):
    return {band: dict(band=band, low=low, high=high) for band, (low, high) in table.items()}


def test_overlap_steps_and_ranges_of_known_bands():
    sweep = rows({1: (1.00e9, 1.20e9), 2: (1.05e9, 1.26e9), 3: (1.15e9, 1.38e9)})
    overlap, steps, ranges = osc.neighbour_figures(sweep)
    # 1 to 2: (1.20 - 1.05) / 0.20 = 75 %; 2 to 3: (1.26 - 1.15) / 0.21 = 52.4 %
    assert overlap == pytest.approx(100 * 0.11 / 0.21)
    assert max(steps) == pytest.approx(1.15 / 1.05 - 1)
    assert min(ranges) == pytest.approx(0.2)
    assert max(ranges) == pytest.approx(0.2)


def test_least_overlap_is_found_in_either_order():
    wide, narrow = (1.00e9, 1.30e9), (1.25e9, 1.55e9)
    first = osc.neighbour_figures(rows({1: wide, 2: narrow, 3: (1.30e9, 1.60e9)}))[0]
    second = osc.neighbour_figures(rows({1: (0.95e9, 1.25e9), 2: (1.00e9, 1.30e9), 3: narrow}))[0]
    assert first == pytest.approx(100 * 0.05 / 0.30)
    assert second == pytest.approx(100 * 0.05 / 0.30)


def test_bands_without_neighbours_fail():
    with pytest.raises(osc.BenchError):
        osc.neighbour_figures(rows({1: (1e9, 1.2e9), 15: (1.5e9, 1.8e9)}))


def test_signs_of_rising_falling_and_mixed_steps():
    assert osc.sign([0.01, 0.02]) == 1
    assert osc.sign([-0.01, -0.02]) == -1
    assert osc.sign([0.01, -0.02]) == 0


def test_sweep_is_scaled_to_the_settled_anchors():
    sweep = rows({1: (1.0e9, 1.2e9), 62: (3.0e9, 3.6e9)})
    anchors = {0: dict(early=1.02e9, held=1.00e9, after=1.15e9), 63: dict(early=3.80e9, held=3.70e9, after=3.10e9)}
    settled = osc.settled(sweep, anchors)
    low_scale, high_scale = 1.00 / 1.02, 3.70 / 3.80
    share = 1 / 63
    assert settled[1]["low"] == pytest.approx(1.0e9 * (low_scale * (1 - share) + high_scale * share))
    assert settled[0] == dict(band=0, low=1.00e9, high=1.15e9)
    assert settled[63] == dict(band=63, low=3.10e9, high=3.70e9)


def test_quantity_at_3g2_is_interpolated_between_bands():
    sweep = {band: dict(band=band, low=low, high=low * 1.21, power=power)
             for band, low, power in ((30, 2.8e9, 5.0), (40, 3.0e9, 7.0))}
    middle = [2.8 * 1.1, 3.0 * 1.1]
    value, band = osc.at_frequency(sweep, "power", 3.2)
    share = (3.2 - middle[0]) / (middle[1] - middle[0])
    assert value == pytest.approx(5.0 + 2.0 * share)
    assert band == pytest.approx(30 + 10 * share)
    with pytest.raises(osc.BenchError):
        osc.at_frequency(sweep, "power", 4.0)


# code lines of the ring benches

def sources(lines):
    return {line.split()[1]: " ".join(line.split()[3:]) for line in lines if line.startswith("v")}


def test_line_drivers_move_only_the_lines_that_the_fine_ramp_changes():
    lines = osc.line_drivers(40, 1000, 1.2, ramp=(2 * NS, 2024))
    levels = sources(lines)
    assert len(levels) == 57 and sum(line.startswith("xbuf") for line in lines) == 57
    assert "xbufseg7 seg7 seg_in7 vdd 0 sg13g2_buf_1" in lines
    assert [levels[f"bt_in{bit}"] for bit in range(3)] == ["1.2", "1.2", "0"]
    moved = sorted(pin for pin, source in levels.items() if source.startswith("pwl"))
    assert moved == sorted(f"seg_in{bit}" for bit in range(7, 15))
    assert levels["seg_in7"] == "pwl(0 1.2 2.0000e-09 1.2 2.0200e-09 0)"
    with pytest.raises(ValueError):
        osc.line_drivers(64, 0, 1.2)


def test_ring_lines_carry_the_wire_loads_of_the_segment_and_bit_lines():
    loads = osc.line_loads()
    assert len(loads) == 38 and all(load.endswith("cparasitic c=8f") for load in loads)
    assert set(loads) <= set(osc.ring_lines(1.2, 0, 0))


def test_sweep_moves_the_fine_lines_and_sets_the_band_lines_of_each_band(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt bias vcc vload\nXM18 a vload vcc vcc sg13_hv_pmos w=22u l=0.4u\n.ends\n")
    deck = osc.sweep_deck(tmp_path / "header.spice", cells, (1, 48), 1.2, 1.0)
    alters = [line for line in deck.splitlines() if line.startswith("alter")]
    assert len(alters) == 2 * 57
    assert "alter vbt_in0 dc = 0" in alters[:57] and "alter vbt_in0 dc = 1.2" in alters[57:]
    assert any(line.startswith("alter @vseg_in30[pwl] = [ 0 1.2 ") and line.endswith(" 0 ]") for line in alters)
    assert any(line.startswith("alter @vbitn_in0[pwl] = [ 0 1.2 ") and line.endswith(" 0 ]") for line in alters)


def test_fine_carry_steps_the_fine_lines_through_its_codes(tmp_path):
    assert fine_carry.levels(0, 1.2) == [1.2] * 38
    assert fine_carry.levels(127, 1.2) == [1.2] * 31 + [0] * 7
    assert fine_carry.levels(4095, 1.2) == [0] * 38
    deck = fine_carry.deck(tmp_path / "header.spice", tmp_path / "cells.spice", 0, [0, 129, 4095], 1.2, 1e9)
    assert "compose level_seg0 values 1.2 0 0" in deck and "compose level_bitn0 values 1.2 0 0" in deck
    assert "compose level_bitn1 values 1.2 1.2 0" in deck and "compose level_seg1 values 1.2 1.2 0" in deck
    assert "  alter vseg_in30 dc = level_seg30[index]" in deck


def test_powerup_toggles_every_fine_line_and_holds_the_band_lines():
    deck = ring_powerup.deck("header.spice", "cells.spice", ("vdd", "vcc"), [], [])
    buffers = {line.split()[1]: line.split()[2] for line in deck.splitlines() if line.startswith("xbuf")}
    assert len(buffers) == 57
    assert {buffers[f"seg{bit}"] for bit in range(31)} | {buffers[f"bitn{bit}"] for bit in range(7)} == {"toggle"}
    assert {level for net, level in buffers.items() if not net.startswith(("seg", "bitn"))} == {"0"}
    assert sum(line.startswith("xwseg") or line.startswith("xwbitn") for line in deck.splitlines()) == 38


# fine_carry: weights and carries

def summed_capacitance(segments, bits, base=1000e-15):
    values = []
    for code in fine_carry.codes():
        upper, lower = code >> fine_carry.LOWER_BITS, code & (fine_carry.SEGMENT - 1)
        removed = sum(segments[:upper]) + sum(weight for bit, weight in enumerate(bits) if (lower >> bit) & 1)
        values.append(base - removed)
    return values


LSB = 50e-18
BITS = [LSB * (1 << bit) * 0.97 for bit in range(fine_carry.LOWER_BITS)]
SEGMENTS = [LSB * fine_carry.SEGMENT] * (fine_carry.TOP_CODE // fine_carry.SEGMENT)


def test_weights_of_a_known_dac():
    segments, bits, boundaries, error, _ = fine_carry.weights(summed_capacitance(SEGMENTS, BITS))
    assert segments == pytest.approx(SEGMENTS, abs=1e-24)
    assert bits == pytest.approx(BITS, abs=1e-24)
    assert boundaries == pytest.approx([SEGMENTS[0] - sum(BITS)] * 31, abs=1e-24)
    assert error == pytest.approx(0, abs=1e-24)


def test_every_segment_boundary_and_binary_carry_is_judged():
    _, _, boundaries, _, bit_falls = fine_carry.weights(summed_capacitance(SEGMENTS, BITS))
    falls = fine_carry.carry_falls(boundaries, bit_falls)
    names = [name for name, _ in falls]
    assert names == [f"segment {index}" for index in range(31)] + [f"bit {bit}" for bit in range(7)]
    assert all(fall > 0 for _, fall in falls)
    assert dict(falls)["segment 0"] == pytest.approx(SEGMENTS[0] - sum(BITS))
    assert dict(falls)["bit 6"] == pytest.approx(BITS[6] - sum(BITS[:6]))


@pytest.mark.parametrize("index", [0, 30])
def test_a_light_segment_reverses_its_carry(index):
    segments = list(SEGMENTS)
    segments[index] = sum(BITS) - 5e-18
    _, _, boundaries, _, bit_falls = fine_carry.weights(summed_capacitance(segments, BITS))
    falls = dict(fine_carry.carry_falls(boundaries, bit_falls))
    assert falls[f"segment {index}"] == pytest.approx(-5e-18)
    assert sum(fall <= 0 for fall in falls.values()) == 1


def test_a_boundary_is_read_from_its_own_codes():
    values = summed_capacitance(SEGMENTS, BITS)
    # the last code of segment count 7 reads 10 aF low, as a decoder that dropped a cell there would
    last = len(values) - 32 + 7
    values[last] -= SEGMENTS[0] - sum(BITS) + 10e-18
    _, _, boundaries, error, bit_falls = fine_carry.weights(values)
    falls = dict(fine_carry.carry_falls(boundaries, bit_falls))
    assert falls["segment 7"] == pytest.approx(-10e-18)
    assert falls["segment 6"] > 0
    assert error == pytest.approx(SEGMENTS[0] - sum(BITS) + 10e-18)


def test_a_heavy_low_bit_reverses_the_next_carry():
    bits = list(BITS)
    bits[2] = BITS[3] - BITS[0] - BITS[1] + 2e-18
    _, _, boundaries, _, bit_falls = fine_carry.weights(summed_capacitance(SEGMENTS, bits))
    assert dict(fine_carry.carry_falls(boundaries, bit_falls))["bit 3"] == pytest.approx(-2e-18)


def test_a_carry_is_read_from_its_own_codes_where_the_cells_do_not_add_up():
    values = summed_capacitance(SEGMENTS, BITS)
    # code 31 reads 3 aF low, as a switch node coupled to its neighbours' would, so the carry to 32 falls less
    values[fine_carry.codes().index(31)] -= 3e-18
    _, bits, boundaries, error, bit_falls = fine_carry.weights(values)
    falls = dict(fine_carry.carry_falls(boundaries, bit_falls))
    assert falls["bit 5"] == pytest.approx(BITS[5] - sum(BITS[:5]) - 3e-18)
    assert bits == pytest.approx(BITS, abs=1e-24)


def test_a_dac_that_does_not_add_up_is_seen():
    values = summed_capacitance(SEGMENTS, BITS)
    values[-2] -= 30e-18
    assert fine_carry.weights(values)[3] == pytest.approx(30e-18)


def test_wrong_number_of_codes_fails():
    with pytest.raises(fine_carry.CarryError):
        fine_carry.weights(summed_capacitance(SEGMENTS, BITS)[:-1])


def sp_output(count, omega_c=2e-15):
    lines = []
    for index in range(count):
        lines.append(f"code {index}")
        lines.append("frequency = 1.000000e+09,0.000000e+00")
        for number in range(1, 9):
            lines.append(f"y_{number}_{number} = 1.0e-03,{omega_c * 2 * np.pi * 1e9 * (1 + index):.9e}")
    return "\n".join(lines) + "\n"


def test_parse_reads_capacitance_from_admittance():
    found = fine_carry.parse(sp_output(2), 2, "log")
    assert found[0][0] == pytest.approx(1e9)
    assert found[0][1] == pytest.approx([2e-15] * 8)
    assert found[1][1] == pytest.approx([4e-15] * 8)


def test_parse_fails_on_a_missing_code():
    with pytest.raises(fine_carry.CarryError):
        fine_carry.parse(sp_output(2), 3, "log")


def test_parse_fails_on_a_garbled_line():
    with pytest.raises(fine_carry.CarryError):
        fine_carry.parse(sp_output(2).replace("y_3_3 = 1.0e-03,", "y_3_3 = nan,"), 2, "log")
    with pytest.raises(fine_carry.CarryError):
        fine_carry.parse(sp_output(2) + "y_1_1 = broken\n", 2, "log")


# ring_powerup: devices, pairs and readings

NETLIST = """\
.subckt inner a b c
XM1 a b c 0 sg13_lv_nmos w=1u l=0.13u
XM2 a b vcc vcc sg13_hv_pmos w=1u l=0.4u
.ends
.subckt outer p q
xi p q n1 inner
XM3 n1 q 0 0 sg13_lv_pmos w=1u l=0.13u
.ends
"""


def test_lv_devices_follow_the_hierarchy(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    circuits = ring_powerup.subcircuits([path])
    devices = ring_powerup.lv_devices(circuits, "outer", "xtop", {"p": "vcc", "q": "en"})
    assert devices == [("xtop.xi.xm1", ["vcc", "en", "xtop.n1", "0"]), ("xtop.xm3", ["xtop.n1", "en", "0", "0"])]


def test_terminal_pairs_leave_out_ground_to_ground():
    pairs = ring_powerup.terminal_pairs([("m", ["d", "g", "0", "0"])])
    assert pairs == [("0", "d"), ("0", "g"), ("d", "g")]


def test_peaks_must_all_be_read():
    assert ring_powerup.read_peaks("pair 0 1.1\npair 1 0.4\n", 2, "here") == {0: 1.1, 1: 0.4}
    with pytest.raises(ring_powerup.PowerupError):
        ring_powerup.read_peaks("pair 0 1.1\n", 2, "here")
    with pytest.raises(ring_powerup.PowerupError):
        ring_powerup.read_peaks("pair 0 1.1 V\npair 1 0.4\n", 2, "here")


def test_a_running_ring_and_a_released_hold_are_read_in_their_window():
    time = np.linspace(0, 100 * NS, 20001)
    ring = np.where(time > 40 * NS, 0.3 * np.sin(2 * np.pi * 1.5e9 * time), 0.0)
    hold = np.where(time > 30 * NS, 0.02, 2.5)
    cycles, swing, level = ring_powerup.after_powerup(time, ring, hold, 50.2 * NS, 90.2 * NS)
    assert cycles == 59
    assert swing == pytest.approx(0.6, rel=1e-3)
    assert level == pytest.approx(0.02)
    assert ring_powerup.after_powerup(time, ring, hold, 10 * NS, 35 * NS)[2] == pytest.approx(2.5)


def test_a_ring_that_never_started_has_no_cycles():
    time = np.linspace(0, 100 * NS, 2001)
    cycles, swing, _ = ring_powerup.after_powerup(time, 0.001 * np.sin(2 * np.pi * 1e9 * time), 0 * time, 0, 90 * NS)
    assert cycles == 0
    assert swing < 0.01


def test_an_empty_window_fails():
    time = np.linspace(0, 10 * NS, 11)
    with pytest.raises(ring_powerup.PowerupError):
        ring_powerup.after_powerup(time, time, time, 20 * NS, 30 * NS)


def test_triode_is_read_from_the_top_band_down():
    rows = [dict(band=band, replica_vds=0.28, replica_vdss=vdss)
            for band, vdss in ((0, 0.13), (16, 0.2), (32, 0.3), (48, 0.4), (63, 0.5))]
    assert osc.triode_from(rows) == 32
    assert osc.triode_from(list(reversed(rows))) == 32
    rows[1]["replica_vdss"] = 0.35
    assert osc.triode_from(rows) == 16
    rows[3]["replica_vdss"] = 0.2
    assert osc.triode_from(rows) == 63


def test_a_replica_out_of_triode_at_the_top_fails():
    with pytest.raises(osc.BenchError):
        osc.triode_from([dict(band=63, replica_vds=0.3, replica_vdss=0.25)])
