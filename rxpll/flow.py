# =============================================================================
# flow.py: logic layout through the stock flow, slack and routing
# =============================================================================

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from rxpll import spice

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "asap7"
DESIGN = "rxpll_logic"
VARIANT = "base"
CORNERS = ("slow", "fast")

CORNER_LINE = re.compile(r"^corner (\S+) setup_ps (\S+) hold_ps (\S+)$")
VIOLATION = re.compile(r"^\s*violation type:", re.M)

# The corner report is written to 0.01 ps.
AGREEMENT_PS = 0.02


class FlowError(RuntimeError):
    pass


def stage_folder(work, kind):
    return Path(work) / kind / PLATFORM / DESIGN / VARIANT


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} was not written")
    return path.read_text()


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error


def number(metrics, key, source):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{source} has no number under {key}")
    return float(value)


# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------

def corner_slacks(text, corners=CORNERS):
    """Setup and hold slack (ps) of each corner from the corner report."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if match is None:
            raise FlowError(f"unparsed line in the corner report: {line!r}")
        name = match.group(1)
        if name in found:
            raise FlowError(f"corner {name} appears twice in the corner report")
        try:
            found[name] = (float(match.group(2)), float(match.group(3)))
        except ValueError as error:
            raise FlowError(f"unparsed slack in the corner report: {line!r}") from error
    missing = [name for name in corners if name not in found]
    if missing:
        raise FlowError(f"the corner report lacks corner {', '.join(missing)}")
    extra = [name for name in found if name not in corners]
    if extra:
        raise FlowError(f"the corner report has unknown corner {', '.join(extra)}")
    return found


def worst_slacks(slacks):
    """Worst setup and worst hold slack (ps) over the corners, each with its corner."""
    setup = min(slacks.items(), key=lambda item: item[1][0])
    hold = min(slacks.items(), key=lambda item: item[1][1])
    return (setup[1][0], setup[0]), (hold[1][1], hold[0])


def route_violations(route_metrics, drc_text):
    """Violations left by the detailed router, from its metrics and its DRC report, which must agree."""
    counted = number(route_metrics, "detailedroute__route__drc_errors", "the route metrics")
    if counted != int(counted) or counted < 0:
        raise FlowError(f"the route metrics give {counted} violations")
    listed = len(VIOLATION.findall(drc_text))
    if listed != counted:
        raise FlowError(f"the route metrics give {int(counted)} violations and its DRC report lists {listed}")
    return int(counted)


def final_figures(metrics, slacks):
    """Cell count, areas and the final report's worst slack, checked against the corner report."""
    source = "the final report"
    figures = {"cells": number(metrics, "finish__design__instance__count__stdcell", source),
               "tap_cells": number(metrics, "finish__design__instance__count__class:tap_cell", source),
               "cell_area_um2": number(metrics, "finish__design__instance__area__stdcell", source),
               "core_area_um2": number(metrics, "finish__design__core__area", source),
               "die_area_um2": number(metrics, "finish__design__die__area", source)}
    (setup, _), (hold, _) = worst_slacks(slacks)
    for kind, worst in (("setup", setup), ("hold", hold)):
        reported = number(metrics, f"finish__timing__{kind}__ws", source)
        if abs(reported - worst) > AGREEMENT_PS:
            raise FlowError(f"the final report's worst {kind} slack {reported:.2f} ps differs from the corner "
                            f"report's {worst:.2f} ps")
    return figures


def read_results(work):
    """Every figure of the bench from the flow's reports under work."""
    logs, reports = stage_folder(work, "logs"), stage_folder(work, "reports")
    slacks = corner_slacks(read_text(reports / "6_corner_slack.rpt"))
    violations = route_violations(read_json(logs / "5_2_route.json"), read_text(reports / "5_route_drc.rpt"))
    figures = final_figures(read_json(logs / "6_report.json"), slacks)
    return slacks, violations, figures


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def run_flow(work, cores, log):
    """The project's layout target, which runs the stock flow into work."""
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    command = ["make", "--no-print-directory", "-C", str(ROOT), "layout", f"LAYOUT_DIR={Path(work).resolve()}",
               f"LAYOUT_CORES={cores}"]
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        raise FlowError(f"the flow stopped with exit {status}, see {log}")


def report(slacks, violations, figures, print=print):
    for name in CORNERS:
        setup, hold = slacks[name]
        print(f"setup_slack_{name}_ns = {setup / 1000:.4f}")
        print(f"hold_slack_{name}_ns = {hold / 1000:.4f}")
    (setup, setup_corner), (hold, hold_corner) = worst_slacks(slacks)
    print(f"# worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"setup_slack_ns = {setup / 1000:.4f}")
    print(f"hold_slack_ns = {hold / 1000:.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {figures['cells']:.0f}")
    print(f"tap_cells = {figures['tap_cells']:.0f}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.2f}")
    print(f"core_area_um2 = {figures['core_area_um2']:.2f}")
    print(f"die_area_um2 = {figures['die_area_um2']:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the logic through the stock flow, its slack and routing")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow")))
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)
    work = Path(args.folder) / "layout"

    # The stock flow skips every stage whose results exist, so a run always starts empty.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    start = spice.cpu_seconds()

    try:
        run_flow(work, args.cores, Path(args.folder) / "flow.log")
        slacks, violations, figures = read_results(work)
    except (FlowError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 2

    report(slacks, violations, figures)
    print(f"cpu_s = {spice.cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
