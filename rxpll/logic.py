# =============================================================================
# logic.py: logic testbenches in Icarus around the core model
# =============================================================================

import argparse
import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from rxpll import plant, spice

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TESTS = RTL / "tests"
PLANT_TT = ROOT / "tests" / "cases" / "plant_tt.json"
TOP = "rxpll_logic_tb"
N_VALUES = range(13, 20)
CASES = 27


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Icarus through cocotb
# -----------------------------------------------------------------------------

def run(module, folder, plant_path, results, extra_env=None, testcase=None):
    """Build the logic and run one cocotb module; the test outcomes from its results file."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = Path(results)
    results.unlink(missing_ok=True)
    xml = folder / f"{module}.xml"
    xml.unlink(missing_ok=True)

    env = {"LOGIC_PLANT": str(Path(plant_path).resolve()), "LOGIC_RESULTS": str(results.resolve()),
           "PYTHONPATH": os.pathsep.join([str(ROOT), str(TESTS)])}
    env.update(extra_env or {})
    runner = get_runner("icarus")
    try:
        runner.build(sources=sorted(RTL.glob("*.sv")) + [TESTS / f"{TOP}.sv"], hdl_toplevel=TOP, build_dir=folder / "build",
                     timescale=("1ps", "1ps"), build_args=["-g2012"], always=True, log_file=folder / "build.log")
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder / "build", test_dir=TESTS,
                    results_xml=str(xml), extra_env=env, log_file=folder / f"{module}.log", seed=1,
                    testcase=testcase)
    except Exception as error:
        raise BenchError(f"Icarus or cocotb did not run {module}: {error}") from error
    if not xml.is_file():
        raise BenchError(f"{module} left no results file")

    outcomes = {}
    for case in ElementTree.parse(xml).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcomes[case.get("name")] = not failed
    if not outcomes:
        raise BenchError(f"{module} ran no test")
    return outcomes


# -----------------------------------------------------------------------------
# Calibration for the blocks bench
# -----------------------------------------------------------------------------

def calibrate(plant_dict, n_values, folder):
    """Run the logic around one plant record at each N; the codes and flags it leaves."""
    plant.Plant(plant_dict)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plant_path = folder / "plant.json"
    plant_path.write_text(json.dumps(plant_dict))
    results = folder / "calibrate.json"
    n_values = [int(n) for n in n_values]
    run("test_calibrate", folder, plant_path, results, {"LOGIC_N": ",".join(map(str, n_values))})
    found = json.loads(results.read_text()) if results.is_file() else {}
    missing = [n for n in n_values if str(n) not in found]
    problems = [f"N = {n}: {'; '.join(found[str(n)]['problems'])}" for n in n_values
                if "problems" in found.get(str(n), {})]
    if missing or problems:
        raise BenchError(f"the calibration did not finish: {'; '.join(problems) or f'no result at N = {missing}'}")
    return {n: found[str(n)] for n in n_values}


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="logic testbenches in Icarus around the core model")
    parser.add_argument("--plant", default=str(PLANT_TT))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    start = spice.cpu_seconds()

    try:
        plant.load(args.plant)
        reset = run("test_reset", folder / "reset", args.plant, folder / "reset.json")
        cases = run("test_logic", folder / "cases", args.plant, folder / "cases.json")
        records = {}
        for path in (folder / "reset.json", folder / "cases.json"):
            if not path.is_file():
                raise BenchError(f"{path} was not written")
            records.update(json.loads(path.read_text()))
    except (BenchError, plant.PlantError, OSError, json.JSONDecodeError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 2

    outcomes = dict(reset, **cases)
    if len(outcomes) < CASES:
        print(f"logic bench: {len(outcomes)} of {CASES} cases ran", file=sys.stderr)
        return 2
    failures = 0
    for name, passed in outcomes.items():
        record = records.get(name)
        if record is None:
            record = {"passed": False, "detail": "ended before recording its result"}
        ok = passed and record["passed"]
        failures += not ok
        print(f"case {name:<24} {'pass' if ok else 'FAIL'}  {record['detail']}")

    if "reset" not in records or "unknown_bits" not in records["reset"]:
        print("logic bench: the reset test gave no count of unknown bits", file=sys.stderr)
        return 2
    monitor = [record["monitor_error_pct"] for record in records.values() if "monitor_error_pct" in record]
    expected_monitor = len(N_VALUES) + 2
    if len(monitor) < expected_monitor:
        print(f"logic bench: {len(monitor)} monitor readings, {expected_monitor} needed", file=sys.stderr)
        return 2
    flag_cases = [record for record in records.values() if "range_flag_miss" in record]

    print(f"failures = {failures}")
    print(f"monitor_error_pct = {max(monitor):.4f}")
    print(f"range_flag_misses = {sum(record['range_flag_miss'] for record in flag_cases)}")
    print(f"reset_unknown_bits = {records['reset']['unknown_bits']}")
    print(f"CPU time {spice.cpu_seconds() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
