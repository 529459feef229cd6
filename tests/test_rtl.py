import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "rtl" / "whetgear_tb.sv"
SUMMARY = re.compile(r"^cases (\d+) failures (\d+) unknown_outputs (\d+)$", re.M)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the logic bench cannot run")
    return path


@pytest.fixture(scope="module")
def bench_log(tmp_path_factory):
    assert RTL, "no RTL sources in rtl/"
    image = tmp_path_factory.mktemp("icarus") / "whetgear_tb.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), *map(str, RTL), str(BENCH)],
        capture_output=True, text=True)
    assert build.returncode == 0, f"iverilog failed:\n{build.stdout}{build.stderr}"
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, f"vvp failed:\n{run.stdout}{run.stderr}"
    return run.stdout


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


def test_verilator_lint():
    lint = subprocess.run(
        [tool("verilator"), "--lint-only", "-Wall", "--top-module", "whetgear_cosim", *map(str, RTL)],
        capture_output=True, text=True)
    assert lint.returncode == 0, lint.stdout + lint.stderr
