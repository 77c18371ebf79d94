#!/usr/bin/env python3
# ----------------------------------------------------------------------
# run_logic.py   Logic bench: cocotb cases and the reset test
# ----------------------------------------------------------------------
import argparse
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent

# The runner hands sys.path to the simulator, so the plant imports this
# tree's loop model even where another copy is installed.
sys.path.insert(0, str(ROOT / "model"))
TB = ROOT / "tb"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "pll_ctrl_tb"
RESET_TOP = "pll_ctrl_reset_test"


def build_folder(name):
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build"))
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# ----------------------------------------------------------------------
# cocotb cases
# ----------------------------------------------------------------------
def run_cases(folder, environment, testcase=None):
    runner = get_runner("icarus")
    runner.build(sources=RTL + [TB / "pll_ctrl_tb.sv"], hdl_toplevel=TOP,
                 build_dir=folder, build_args=["-g2012"], timescale=("1fs", "1fs"),
                 always=True, log_file=folder / "build.log")
    summary = folder / "summary.jsonl"
    summary.unlink(missing_ok=True)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    runner.test(test_module="test_pll_ctrl", hdl_toplevel=TOP, build_dir=folder,
                test_dir=TB, results_xml=str(results), seed=1, test_filter=testcase,
                extra_env={**environment, "LOGIC_SUMMARY": str(summary)},
                log_file=folder / "run.log")
    if not results.exists():
        raise RuntimeError(f"no results from the cocotb run (see {folder / 'run.log'})")

    cases = []
    for case in ElementTree.parse(results).iter("testcase"):
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        message = None if failure is None else (failure.get("message") or "failed")
        # cocotb names parametrised cases key=value; keep only the values
        # so that no case line reads as a printed figure
        name = re.sub(r"\w+=", "", case.get("name"))
        if message:
            message = message.splitlines()[0].replace("==", " equals ").replace("=", " ")
        cases.append((name, message))
    figures = []
    if summary.exists():
        figures = [json.loads(line) for line in summary.read_text().splitlines() if line]
    return cases, figures


# ----------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------
def run_reset_test(folder):
    image = folder / "reset_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", RESET_TOP, "-o", str(image),
                    *map(str, RTL), str(TB / "pll_ctrl_reset_test.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    (folder / "reset_test.log").write_text(result.stdout + result.stderr)
    counts = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(unknown_outputs|bypass_errors) = (\d+)", line.strip())
        if match:
            counts[match[1]] = int(match[2])
    for name in ("unknown_outputs", "bypass_errors"):
        if name not in counts:
            raise RuntimeError(f"reset test printed no {name} (see {folder / 'reset_test.log'})")
    return counts["unknown_outputs"], counts["bypass_errors"]


# ----------------------------------------------------------------------
# Modes
# ----------------------------------------------------------------------
def cold_start(params, ratio, half=False):
    if ratio not in (24, 28, 32):
        raise SystemExit(f"ratio must be 24, 28 or 32, not {ratio}")
    folder = build_folder("logic_cold_start_half" if half else "logic_cold_start")
    cases, figures = run_cases(folder, {"LOGIC_COLD_PARAMS": str(Path(params).resolve()),
                                        "LOGIC_COLD_RATIO": str(ratio),
                                        "LOGIC_COLD_HALF": "1" if half else "0"})
    lock_us = figures[-1].get("lock_us") if figures else None
    if lock_us is None or len(cases) != 1 or cases[0][1] is not None:
        reason = cases[0][1] if cases else "no case ran"
        print(f"cold start did not lock: {reason}", file=sys.stderr)
        return 1
    print(f"lock_us = {lock_us:.3f}")
    return 0


def whole_bench(case_folder, testcase=None):
    folder = build_folder("logic")
    cases, figures = run_cases(folder, {"LOGIC_CASES": str(Path(case_folder).resolve())}, testcase)
    unknown, bypass_errors = run_reset_test(folder)

    for name, message in cases:
        print(f"case {name}: {'pass' if message is None else 'FAIL ' + message}")
    print(f"case reset_test: {'pass' if unknown == 0 else 'FAIL unknown outputs'}")
    print(f"case reset_bypass: {'pass' if bypass_errors == 0 else 'FAIL bypass errors'}")
    for entry in figures:
        print("figures " + json.dumps(entry))

    failures = sum(message is not None for _, message in cases) + (unknown != 0) + (bypass_errors != 0)
    print(f"failures = {failures}")
    print(f"cases = {len(cases) + 2}")
    print(f"unknown_outputs = {unknown}")
    print(f"bypass_errors = {bypass_errors}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="pll_ctrl cocotb cases and reset test")
    parser.add_argument("--cold-start", metavar="PARAMS.json")
    parser.add_argument("--ratio", type=int, default=32)
    parser.add_argument("--half", action="store_true", help="cold start in half-integer mode")
    parser.add_argument("--cases", default=str(ROOT / "tests" / "cases"),
                        help="folder of loop_CORNER.json parameter sets")
    parser.add_argument("--case", help="run only the cases whose names match this pattern")
    args = parser.parse_args()
    if args.cold_start:
        return cold_start(args.cold_start, args.ratio, args.half)
    return whole_bench(args.cases, args.case)


if __name__ == "__main__":
    sys.exit(main())
