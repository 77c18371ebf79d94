# ----------------------------------------------------------------------
# flow_bench.py   OpenROAD flow of pll_ctrl and its figures
# ----------------------------------------------------------------------
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run.sh"

PLATFORM = "ihp-sg13g2"
DESIGN   = "pll_ctrl"
VARIANT  = "base"
CORNERS  = ("slow", "fast")
CHECKS   = ("setup", "hold")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Rules of the kit's deck that judge a whole chip after its fill inside
# the seal ring, such as "Global Metal1 density" or "Activ coverage ratio
# for any 800 x 800 um2 chip area"
CHIP_DENSITY = re.compile(r"global\b.*\bdensity|coverage ratio for any", re.IGNORECASE)


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------
def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def metric(path, key):
    """One figure of an ORFS metrics file (logs/*.json), which must be a number."""
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: no number under {key}")
    return value


def route_violations(route_json):
    """Detailed router's DRC count and the nets that break the antenna rule."""
    drc = metric(route_json, "detailedroute__route__drc_errors")
    antenna = metric(route_json, "detailedroute__antenna__violating__nets")
    for name, value in (("drc", drc), ("antenna", antenna)):
        if value != int(value) or value < 0:
            raise FlowError(f"{route_json}: {name} count {value} is not a count")
    return int(drc), int(antenna)


def drc_results(lyrdb):
    """KLayout's results of the final GDS: (block rule count, chip density rule count)."""
    try:
        root = ElementTree.fromstring(read(lyrdb))
    except ElementTree.ParseError as error:
        raise FlowError(f"{lyrdb}: not a KLayout report database ({error})") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowError(f"{lyrdb}: not a KLayout report database")

    rules = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name:
            rules[name] = category.findtext("description") or ""

    block = density = 0
    for item in root.find("items").iter("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if name not in rules:
            raise FlowError(f"{lyrdb}: result of an unknown rule {name!r}")
        if CHIP_DENSITY.search(rules[name]):
            density += 1
        else:
            block += 1
    return block, density


def corner_slack(slack_report):
    """{(corner, check): slack in ns} from 6_corner_slack.rpt, every corner and check."""
    slacks = {}
    for number, line in enumerate(read(slack_report).splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*(\w+)\s+(setup|hold)\s+({NUMBER})\s*", line)
        if not match:
            raise FlowError(f"{slack_report}:{number}: can't read {line!r}")
        slacks[(match.group(1), match.group(2))] = float(match.group(3))
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{slack_report}: no slack for {', '.join(missing)}")
    return slacks


def corner_power(finish_report):
    """{corner: total power in W} from the report_power tables of 6_finish.rpt."""
    power = {}
    corner = None
    for line in read(finish_report).splitlines():
        heading = re.fullmatch(r"Corner:\s*(\S+)\s*", line)
        if heading:
            corner = heading.group(1)
            continue
        if corner and line.startswith("Total"):
            fields = line.split()
            if len(fields) < 6 or not all(re.fullmatch(NUMBER, field) for field in fields[1:5]):
                raise FlowError(f"{finish_report}: can't read the power total of {corner}: {line!r}")
            power[corner] = float(fields[4])
            corner = None
    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise FlowError(f"{finish_report}: no power total for {', '.join(missing)}")
    return power


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
def folders(work):
    return {kind: Path(work) / kind / PLATFORM / DESIGN / VARIANT for kind in ("logs", "reports")}


def figures(work):
    """Every printed figure of a finished flow in work, in print order."""
    logs, reports = folders(work).values()
    route, antenna = route_violations(logs / "5_2_route.json")
    drc, density = drc_results(reports / "6_drc.lyrdb")
    slacks = corner_slack(reports / "6_corner_slack.rpt")
    power = corner_power(reports / "6_finish.rpt")
    area = metric(logs / "6_report.json", "finish__design__core__area")

    values = {
        "violations":         route + antenna + drc,
        "setup_slack_ns":     min(slacks[(corner, "setup")] for corner in CORNERS),
        "hold_slack_ns":      min(slacks[(corner, "hold")] for corner in CORNERS),
        "core_area_um2":      area,
        "power_mw":           max(power.values()) * 1e3,
        "route_violations":   route,
        "antenna_violations": antenna,
        "drc_violations":     drc,
        "density_violations": density,
    }
    for corner in CORNERS:
        for check in CHECKS:
            values[f"{check}_slack_{corner}_ns"] = slacks[(corner, check)]
        values[f"power_{corner}_mw"] = power[corner] * 1e3
    return values


def print_figures(values):
    for name, value in values.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")


# ----------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------
def work_folder():
    """build/flow, or a folder of the signoff run when signoff starts the bench."""
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def run_flow(work, cores):
    """A clean run of flow/run.sh into work, logged in work/flow.log."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "flow.log"
    environment = dict(os.environ, WORK_HOME=str(work), NUM_CORES=str(cores))
    start = time.monotonic()
    with log.open("w") as output:
        result = subprocess.run([str(FLOW_SCRIPT)], cwd=ROOT, env=environment,
                                stdout=output, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    if result.returncode != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"flow/run.sh exited with {result.returncode} (log {log}):\n{tail}")
    return minutes


def main():
    parser = argparse.ArgumentParser(description="Run the OpenROAD flow of pll_ctrl and print its figures.")
    parser.add_argument("--work", type=Path, default=None, help="flow folder (build/flow)")
    parser.add_argument("--no-run", action="store_true", help="read a finished flow in the folder")
    arguments = parser.parse_args()

    work = arguments.work or work_folder()
    minutes = None
    if not arguments.no_run:
        minutes = run_flow(work, int(os.environ.get("NUM_CORES", "2")))

    values = figures(work)
    if minutes is not None:
        values["flow_minutes"] = minutes
    print_figures(values)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
