#!/usr/bin/env python3
"""Runs the cocotb bench of the control logic on Icarus around the loop model and prints its figures."""

import ast
import resource
import json
import os
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "logic"
HARNESS = BENCH / "whetgear_bench.sv"
CASES = BENCH / "cases.py"


class BenchFailure(Exception):
    pass


def case_names(source):
    """Names of the cocotb tests in the cases module, in file order."""
    names = []
    try:
        tree = ast.parse(source)
    except SyntaxError as error:
        raise BenchFailure(f"the cases module does not parse: {error}") from None
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if isinstance(target, ast.Attribute) and target.attr == "test":
                    names.append(node.name)
    return names


def read_records(text):
    records = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise BenchFailure(f"results line {number} is not JSON: {error}") from None
        for key in ("case", "passed", "misses", "figures", "unknown_outputs"):
            if key not in record:
                raise BenchFailure(f"results line {number} has no {key}")
        records.append(record)
    return records


def read_xml(text):
    """Outcome of each cocotb test in the results file: True when it passed."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BenchFailure(f"results.xml does not parse: {error}") from None
    outcomes = {}
    for case in root.iter("testcase"):
        outcomes[case.get("name")] = case.find("failure") is None and case.find("error") is None \
            and case.find("skipped") is None
    return outcomes


def figure(records, name):
    found = [record["figures"][name] for record in records if name in record["figures"]]
    if len(found) != 1 or not isinstance(found[0], int) or isinstance(found[0], bool):
        raise BenchFailure(f"figure {name} appears {len(found)} times or is not a count: {found}")
    return found[0]


def summarise(names, outcomes, records):
    """The bench's figures from the test names, the simulator's outcomes and the cases' own records."""
    if not names:
        raise BenchFailure("the cases module holds no cocotb test")
    missing = [name for name in names if name not in outcomes]
    if missing:
        raise BenchFailure(f"no outcome for {', '.join(missing)}")
    if len(records) != len(names):
        raise BenchFailure(f"{len(records)} case records for {len(names)} tests")
    failures = sum(1 for name in names if not outcomes[name])
    failures = max(failures, sum(1 for record in records if not record["passed"]))
    return dict(failures=failures, cases=len(names),
                unknown_outputs=sum(record["unknown_outputs"] for record in records),
                monitor_detect_cycles=figure(records, "monitor_detect_cycles"),
                monitor_false_flags=figure(records, "monitor_false_flags"))


def run(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchFailure(f"{tool} is not installed")
    from cocotb_tools.runner import get_runner

    sources = sorted((ROOT / "rtl").glob("*.sv")) + [HARNESS]
    results = folder / "cases.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="whetgear_bench", build_dir=folder / "sim_build",
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    sys.path[:0] = [str(ROOT), str(BENCH)]
    xml = runner.test(test_module="cases", hdl_toplevel="whetgear_bench", build_dir=folder / "sim_build",
                      test_dir=folder, results_xml=str(folder / "results.xml"), seed=1, log_file=folder / "run.log",
                      extra_env={"WHETGEAR_LOGIC_RESULTS": str(results)})
    if not Path(xml).is_file():
        raise BenchFailure("cocotb wrote no results.xml")
    records = read_records(results.read_text()) if results.is_file() else []
    return read_xml(Path(xml).read_text()), records


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        names = case_names(CASES.read_text())
        outcomes, records = run(folder)
        figures = summarise(names, outcomes, records)
    except BenchFailure as error:
        sys.exit(f"logic: {error}")
    for record in records:
        state = "pass" if record["passed"] else "FAIL"
        print(f"# {state} {record['case']}: {json.dumps(record['figures'])}")
        for miss in record["misses"]:
            print(f"#   miss: {miss}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"# cpu {cpu:.0f} s, this script and the simulator")


if __name__ == "__main__":
    main()
