import importlib.util
import json
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from figures import mean_error, rising_edges, worst_latency  # noqa: E402
from harness import expected_lines, pack_lines, unpack_lines  # noqa: E402

spec = importlib.util.spec_from_file_location("logic_bench", HERE.parents[1] / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def test_code_lines_are_packed_as_the_wrapper_packs_them():
    # lines is {bt, bd, bc, bb, ba, bitn} and seg_lines is seg
    # band 32 turns on t1 and band[5] only, fine 2048 segments 16 to 30
    assert pack_lines(32, 2048) == (0x7f | 0b011 << 23, 0x7fff << 16)
    assert pack_lines(63, 4095) == (0b111 << 23 | 0xffff << 7, 0)
    assert pack_lines(0, 0) == (0x7f, 0x7fff_ffff)
    for band, fine in [(0, 0), (21, 127), (48, 128), (63, 3967)]:
        assert unpack_lines(pack_lines(band, fine)) == expected_lines(band, fine)
        assert all(value >> 31 == 0 for value in pack_lines(band, fine))


def test_worst_latency_in_both_orders():
    assert worst_latency({"a": 97, "b": 289}, 712) == 289
    assert worst_latency({"b": 289, "a": 97}, 712) == 289


def test_a_run_without_a_flag_counts_as_the_cycles_waited():
    assert worst_latency({"a": 97, "b": None}, 712) == 712


@pytest.mark.parametrize("latencies", [{}, {"a": -1}, {"a": 2.5}, {"a": "97"}])
def test_worst_latency_refuses_garbled_input(latencies):
    with pytest.raises(ValueError):
        worst_latency(latencies, 712)


def test_mean_error_of_a_ring_200_ppm_fast_and_slow():
    fast = [k * 32 * 1.0002 for k in range(33)]
    slow = [100.0 + k * 32 * 0.9998 for k in range(33)]
    assert mean_error(fast, 32) == pytest.approx(2e-4, abs=1e-9)
    assert mean_error(slow, 32) == pytest.approx(-2e-4, abs=1e-9)
    # the same ring judged at half the ratio is 100 % fast, not 200 ppm
    assert mean_error(fast, 16) == pytest.approx(1.0004, abs=1e-9)


@pytest.mark.parametrize("phases", [[], [12.0], [0.0, None, 64.0], [0.0, "32", 64.0]])
def test_mean_error_refuses_a_missing_phase(phases):
    with pytest.raises(ValueError):
        mean_error(phases, 32)


def test_rising_edges_counts_rises_only():
    assert rising_edges([0, 1, 1, 0, 1, 0]) == 2
    assert rising_edges([1, 1, 0]) == 1
    assert rising_edges([1, 1, 0], before=1) == 0
    assert rising_edges([]) == 0
    with pytest.raises(ValueError):
        rising_edges([0, 2])


CASES_SOURCE = '''
import cocotb

@cocotb.test()
async def first(dut):
    pass

async def helper(bench):
    pass

@cocotb.test
async def second(dut):
    pass
'''


def test_case_names_reads_only_cocotb_tests_in_order():
    assert logic.case_names(CASES_SOURCE) == ["first", "second"]


def record(case, passed=True, unknown=0, **figures):
    return dict(case=case, passed=passed, misses=[] if passed else ["a miss"], figures=figures,
                unknown_outputs=unknown)


def records_text(*records):
    return "\n".join(json.dumps(entry) for entry in records) + "\n"


def test_records_round_trip():
    text = records_text(record("a", monitor_detect_cycles=289), record("b", passed=False))
    assert [entry["case"] for entry in logic.read_records(text)] == ["a", "b"]


@pytest.mark.parametrize("text", ['{"case": "a"\n', '{"case": "a", "passed": true}\n', "not json\n"])
def test_garbled_records_fail(text):
    with pytest.raises(logic.BenchFailure):
        logic.read_records(text)


XML = """<testsuites><testsuite>
<testcase name="first" classname="cases"/>
<testcase name="second" classname="cases"><failure message="boom"/></testcase>
<testcase name="third" classname="cases"><error message="crash"/></testcase>
</testsuite></testsuites>"""


def test_xml_outcomes():
    assert logic.read_xml(XML) == {"first": True, "second": False, "third": False}
    with pytest.raises(logic.BenchFailure):
        logic.read_xml("<testsuites><testsuite>")


def test_summary_counts_failures_unknowns_and_takes_the_figures():
    names = ["first", "second"]
    records = [record("a", unknown=3, monitor_detect_cycles=289),
               record("b", passed=False, monitor_false_flags=2)]
    figures = logic.summarise(names, {"first": True, "second": False}, records)
    assert figures == dict(failures=1, cases=2, unknown_outputs=3, monitor_detect_cycles=289,
                           monitor_false_flags=2)


def test_a_case_failing_in_its_record_only_still_counts():
    records = [record("a", monitor_detect_cycles=289), record("b", passed=False, monitor_false_flags=0)]
    assert logic.summarise(["first", "second"], {"first": True, "second": True}, records)["failures"] == 1


def test_summary_refuses_missing_pieces():
    records = [record("a", monitor_detect_cycles=289), record("b", monitor_false_flags=0)]
    with pytest.raises(logic.BenchFailure):
        logic.summarise(["first", "second"], {"first": True}, records)
    with pytest.raises(logic.BenchFailure):
        logic.summarise(["first", "second"], {"first": True, "second": True}, records[:1])
    with pytest.raises(logic.BenchFailure):
        logic.summarise(["first", "second"], {"first": True, "second": True},
                        [record("a", monitor_detect_cycles=289), record("b")])
    with pytest.raises(logic.BenchFailure):
        logic.summarise(["first", "second"], {"first": True, "second": True},
                        [record("a", monitor_detect_cycles=289, monitor_false_flags=0),
                         record("b", monitor_false_flags=0)])
    with pytest.raises(logic.BenchFailure):
        logic.summarise([], {}, [])
