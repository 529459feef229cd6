import pytest

from whetgear import codes


def test_segments_leave_in_index_order():
    assert codes.segment_lines(0) == [1] * 31
    assert codes.segment_lines(127) == [1] * 31
    assert codes.segment_lines(128) == [0] + [1] * 30
    assert codes.segment_lines(5 * 128 + 3) == [0] * 5 + [1] * 26
    assert codes.segment_lines(4095) == [0] * 31


def test_lower_bits_are_active_low():
    assert codes.bit_lines(0) == [1] * 7
    assert codes.bit_lines(0b1000001) == [0, 1, 1, 1, 1, 1, 0]
    assert codes.bit_lines(128) == [1] * 7


def test_band_lines_follow_the_tail_dac_groups():
    assert codes.band_lines(0) == {"ba": [0] * 4, "bb": [0] * 4, "bc": [0] * 4, "bd": [0] * 4, "bt": [0, 0, 0]}
    assert codes.band_lines(0b010011) == {"ba": [1, 1, 0, 0], "bb": [1, 1, 0, 0], "bc": [0] * 4, "bd": [0] * 4,
                                          "bt": [1, 0, 0]}
    assert codes.band_lines(0b100101) == {"ba": [1, 0, 1, 0], "bb": [1, 0, 1, 0], "bc": [1, 0, 1, 0],
                                          "bd": [0] * 4, "bt": [1, 1, 0]}
    assert codes.band_lines(63) == {"ba": [1] * 4, "bb": [1] * 4, "bc": [1] * 4, "bd": [1] * 4, "bt": [1, 1, 1]}


def test_lines_give_back_every_code():
    for fine in range(4096):
        assert codes.fine_from_lines(codes.segment_lines(fine), codes.bit_lines(fine)) == fine


def test_a_broken_thermometer_is_refused():
    segments = codes.segment_lines(10 * 128)
    segments[20] = 0
    with pytest.raises(ValueError):
        codes.fine_from_lines(segments, [1] * 7)


def test_line_levels_hold_every_line_of_the_top():
    levels = codes.line_levels(0b100101, 5 * 128 + 3)
    assert sorted(levels) == sorted(codes.LINES) and len(set(codes.LINES)) == 57
    assert [levels["ba", bit] for bit in range(4)] == [1, 0, 1, 0]
    assert [levels["bc", bit] for bit in range(4)] == [1, 0, 1, 0]
    assert [levels["bd", bit] for bit in range(4)] == [0] * 4
    assert [levels["bt", bit] for bit in range(3)] == [1, 1, 0]
    assert [levels["seg", bit] for bit in range(31)] == [0] * 5 + [1] * 26
    assert [levels["bitn", bit] for bit in range(7)] == [0, 0, 1, 1, 1, 1, 1]


@pytest.mark.parametrize("band, fine", [(64, 0), (0, 4096), (-1, 0), (0, -1)])
def test_line_levels_refuse_codes_out_of_range(band, fine):
    with pytest.raises(ValueError):
        codes.line_levels(band, fine)


WRAPPER = """module whetgear_cosim (
  input  logic [25:0] din,
  output logic [4:0]  dout,
  output logic [8:0]  lines
);
  logic [1:0] gear;
  logic       lock, flag;
  logic [6:0] bitn;
  logic [1:0] bt;
  logic       ready;
  assign dout  = {flag, gear, lock, ready};
  assign lines = {bt, bitn};
endmodule
"""


def test_cosim_outputs_follow_the_ports_and_their_concatenations():
    assert codes.cosim_outputs(WRAPPER) == ["flag", "gear[1]", "gear[0]", "lock", "ready", "bt[1]", "bt[0]"] + [
        f"bitn[{bit}]" for bit in reversed(range(7))]


@pytest.mark.parametrize("change", [("[8:0]  lines", "[40:0] lines"), ("ready}", "bt[0]}"), ("{bt, bitn}", "{bitn}"),
                                    ("assign lines = {bt, bitn};", "assign lines = bitn;")])
def test_cosim_outputs_refuse_a_port_they_cannot_name(change):
    with pytest.raises(ValueError):
        codes.cosim_outputs(WRAPPER.replace(*change))
