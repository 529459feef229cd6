import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "rtl" / "whetgear_tb.sv"
SUMMARY = re.compile(r"^cases (\d+) failures (\d+) unknown_outputs (\d+)$", re.M)

spec = importlib.util.spec_from_file_location("rtl_cases", ROOT / "benches" / "rtl_cases.py")
rtl_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rtl_cases)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the logic bench cannot run")
    return path


def run_bench(sources, folder):
    image = folder / "whetgear_tb.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), *map(str, sources), str(BENCH)],
                           capture_output=True, text=True)
    assert build.returncode == 0, f"iverilog failed:\n{build.stdout}{build.stderr}"
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, f"vvp failed:\n{run.stdout}{run.stderr}"
    return run.stdout


@pytest.fixture(scope="module")
def bench_log(tmp_path_factory):
    assert RTL, "no RTL sources in rtl/"
    return run_bench(RTL, tmp_path_factory.mktemp("icarus"))


def test_bench_passes(bench_log):
    summary = SUMMARY.search(bench_log)
    assert summary, f"the bench printed no summary:\n{bench_log}"
    cases, failures, unknown = map(int, summary.groups())
    misses = [line for line in bench_log.splitlines() if "miss:" in line or "FAIL" in line]
    assert failures == 0, "\n".join(misses)
    assert unknown == 0
    assert cases == BENCH.read_text().count('begin_case("')


def test_bench_reports_every_case(bench_log):
    names = re.findall(r'begin_case\("([^"]+)"\)', BENCH.read_text())
    for number, name in enumerate(names, start=1):
        assert f"case {number}: {name}" in bench_log
    assert "timeout" not in bench_log


# ngspice's Verilator shim reads an output bit as name & (1 << i) with an int shift
def test_cosim_ports_fit_the_shim():
    text = (ROOT / "rtl" / "whetgear_cosim.sv").read_text()
    ports = re.findall(r"^\s*(input|output)\s+logic\s+(?:\[(\d+):0\]\s+)?(\w+)", text, re.M)
    assert [(direction, name) for direction, _, name in ports] == [
        ("input", "din"), ("output", "dout"), ("output", "lines"), ("output", "seg_lines")]
    assert all(int(msb or 0) <= 30 for _, msb, _ in ports)
    assert sum(int(msb or 0) + 1 for direction, msb, _ in ports if direction == "output") == 84


# whetgear_ctrl is the top that synthesis sees
@pytest.mark.parametrize("top", ["whetgear_cosim", "whetgear_ctrl"])
def test_verilator_lint(top):
    sources = [path for path in RTL if top == "whetgear_cosim" or path.stem != "whetgear_cosim"]
    lint = subprocess.run(
        [tool("verilator"), "--lint-only", "-Wall", "--top-module", top, *map(str, sources)],
        capture_output=True, text=True)
    assert lint.returncode == 0, lint.stdout + lint.stderr


# one line of each port, lines and seg_lines
@pytest.mark.parametrize("line, broken_line", [
    ("assign bitn = ~fine[6:0];", "assign bitn = ~fine[6:0] ^ {6'd0, 1'bx};"),
    ("seg[k] = fine[11:7] <= 5'(k);", "seg[k] = k == 30 ? 1'bx : fine[11:7] <= 5'(k);"),
])
def test_bench_sees_an_unknown_code_line(tmp_path, line, broken_line):
    decoder = ROOT / "rtl" / "whetgear_code_lines.sv"
    broken = tmp_path / decoder.name
    text = decoder.read_text()
    assert text.count(line) == 1
    broken.write_text(text.replace(line, broken_line))
    log = run_bench([broken if path == decoder else path for path in RTL], tmp_path)
    cases, failures, unknown = map(int, SUMMARY.search(log).groups())
    assert unknown > 0 and failures > 0, log


LOG = """case 1: every output known after reset
  pass
  slip_lock_cycles = 0
cases 13 failures 0 unknown_outputs {unknown}
"""


def test_rtl_cases_reads_its_figures():
    assert rtl_cases.figures(LOG.format(unknown=0)) == dict(slip_lock_cycles=0, rtl_cases=13, rtl_failures=0,
                                                            rtl_unknown_outputs=0)
    with pytest.raises(rtl_cases.BenchFailure):
        rtl_cases.figures("cases 13 failures 0 unknown_outputs 0\n")


def test_rtl_cases_fails_on_an_unknown_output(monkeypatch, capsys):
    monkeypatch.setattr(rtl_cases, "run", lambda: LOG.format(unknown=3))
    with pytest.raises(SystemExit) as stop:
        rtl_cases.main()
    assert "3 output bits unknown" in str(stop.value.code)
    assert "rtl_unknown_outputs = 3" in capsys.readouterr().out
    monkeypatch.setattr(rtl_cases, "run", lambda: LOG.format(unknown=0))
    rtl_cases.main()
    assert "rtl_unknown_outputs = 0" in capsys.readouterr().out
