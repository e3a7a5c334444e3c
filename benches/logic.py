#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py : logic bench, cocotb cases on the model and reset test
# ---------------------------------------------------------------------------
import argparse
import json
import os
import pathlib
import shutil
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
# cocotb's runner hands this path to the simulator's Python, which imports the cases from tb/
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "tb")]

from tercel import link, placement, reset, train  # noqa: E402

CASES_DIR    = ROOT / "tests" / "cases"
CASE         = CASES_DIR / "model_tt.json"
CLOSED_CASE  = CASES_DIR / "model_tt_closed.json"
CORNER_CASES = tuple(CASES_DIR / f"model_bench_{corner}.json" for corner in ("tt", "ss", "ss_lr", "ff_hr"))
MISSES       = CASES_DIR / "logic_misses.txt"
CASES = ("extreme_starts", "corners", "asymmetry", "marginal_eye", "closed_eye", "stuck_low", "dead_bits",
         "pinned_level", "word_phases", "drift")
EXTREME_STARTS = ("unstable_dac63", "early_dac63", "late_dac0", "mixed_22")
# cases whose bits must lock, so each live bit's final code is held to the placement limit
PLACED = ("extreme_starts", "corners", "asymmetry", "marginal_eye", "dead_bits", "word_phases", "drift")
PLACEMENT_LIMIT_S = 3e-12


class BenchError(RuntimeError):
    pass


def cocotb_cases(folder, corner_cases=CORNER_CASES):
    """Run every case in one Icarus simulation; their results by case name."""
    try:
        import cocotb  # noqa: F401
        from cocotb_tools.runner import get_runner  # noqa: F401
    except ImportError as error:
        raise BenchError("cocotb is not installed (make setup installs requirements.txt)") from error
    results_path = folder / "logic_results.json"
    results_path.unlink(missing_ok=True)
    job = {"case": str(CASE), "closed_case": str(CLOSED_CASE), "corner_cases": [str(path) for path in corner_cases],
           "extreme_starts": list(EXTREME_STARTS), "results": str(results_path)}
    job_path = folder / "logic_job.json"
    job_path.write_text(json.dumps(job, indent=1) + "\n")

    runner = train.simulator(folder)
    environment = {"TERCEL_LOGIC_JOB": str(job_path)}
    runner.test(test_module="logic_cases", hdl_toplevel="tercel_top", build_dir=folder / "sim_build",
                test_dir=folder, extra_env=environment, log_file=folder / "logic.log")
    if not results_path.is_file():
        raise BenchError(f"the cocotb cases wrote no results; see {folder / 'logic.log'}")
    results = json.loads(results_path.read_text())
    missing = [name for name in CASES if name not in results]
    if missing:
        raise BenchError(f"cases {', '.join(missing)} did not finish; see {folder / 'logic.log'}")
    return results


# ---------------------------------------------------------------------------
# Listed misses
# ---------------------------------------------------------------------------
def read_misses(path=MISSES):
    """Cases allowed to fail, by name, with the reason given on each line as "name: reason"."""
    if not pathlib.Path(path).is_file():
        raise BenchError(f"{path} is missing")
    misses = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, _, reason = line.partition(":")
        name, reason = name.strip(), reason.strip()
        if name not in CASES or not reason:
            raise BenchError(f"{path}:{number}: {line!r} is not 'case: reason' for a case of the bench")
        misses[name] = reason
    return misses


# ---------------------------------------------------------------------------
# Placement against each case's eye
# ---------------------------------------------------------------------------
def check_start(start, eyes_of):
    """Distance of every live bit's final code from its eye's centre, against 3 ps plus the midpoint error at the
    open-run lengths that the start's scan found.

    A drift case is judged with the clock delay it ends at. The figures are added to the start, and the start
    passes when every live bit is inside the limit. A start whose scan passed no bit has no limit and fails."""
    path = start["case_path"]
    case = link.load(path)
    seeds = [0 if dead else seed for dead, seed in zip(start.get("dead", [0] * link.BITS), train.SEEDS)]
    key = (path, tuple(seeds))
    if key not in eyes_of:
        eyes_of[key] = placement.case_eyes(case, seeds)
    eyes = eyes_of[key]
    lengths = sorted({start["open_codes"][bit] for bit in range(link.BITS)
                      if seeds[bit] and start["scan_passed"][bit]})
    start["scan_run_codes"] = lengths
    if not lengths:
        start["from_centre_ps"] = [None] * link.BITS
        start["placed"] = False
        return False
    midpoint = placement.midpoint_error(case["phase_s"], case["ui_s"], lengths)
    limit = PLACEMENT_LIMIT_S + abs(midpoint)
    distances = []
    for bit in range(link.BITS):
        if not seeds[bit]:
            distances.append(None)
            continue
        instant = case["phase_s"][start["phase"][bit]] + start.get("delay_s", 0.0)
        distances.append(placement.from_centre(instant, eyes[bit][2], case["ui_s"]))
    start["from_centre_ps"] = [None if value is None else value * 1e12 for value in distances]
    start["midpoint_error_ps"] = midpoint * 1e12
    start["placement_limit_ps"] = limit * 1e12
    # a live bit whose eye is shut gives NaN, which is never inside the limit
    start["placed"] = all(value is not None and abs(value) <= limit for value, seed in zip(distances, seeds) if seed)
    return start["placed"]


def place(results, eyes_of=None):
    """Every placed case's starts checked by check_start; a start outside the limit fails its case."""
    eyes_of = {} if eyes_of is None else eyes_of
    for name in PLACED:
        for start in results[name]["starts"]:
            if not check_start(start, eyes_of):
                results[name]["passed"] = False
    return results


def figures(results, unknown, misses=None):
    misses = misses or {}
    failing = [name for name in CASES if not results[name]["passed"]]
    found = {"failures": sum(1 for name in failing if name not in misses),
             "listed_misses": sum(1 for name in failing if name in misses),
             "closed_eye_flagged": 1 if results["closed_eye"]["passed"] else 0,
             "reset_unknown_outputs": sum(unknown.values())}
    for name in CASES:
        found[f"{name}_passed"] = 1 if results[name]["passed"] else 0

    # placement of every live bit of the placed cases, worst by size with its sign
    distances = [value for name in PLACED for start in results[name]["starts"]
                 for value in start.get("from_centre_ps", []) if value is not None]
    if distances:
        found["placement_worst_ps"] = max(distances, key=abs)
    held = [value for name in PLACED if name != "drift" for start in results[name]["starts"]
            for value in start.get("from_centre_ps", []) if value is not None]
    if held:
        found["placement_worst_without_drift_ps"] = max(held, key=abs)
    limits = [start["placement_limit_ps"] for name in PLACED for start in results[name]["starts"]
              if "placement_limit_ps" in start]
    if limits:
        found["placement_limit_min_ps"] = min(limits)
    lengths = [length for name in PLACED for start in results[name]["starts"]
               for length in start.get("scan_run_codes", [])]
    if lengths:
        found["scan_run_codes_min"] = min(lengths)
        found["scan_run_codes_max"] = max(lengths)
    midpoints = [start["midpoint_error_ps"] for name in PLACED for start in results[name]["starts"]
                 if "midpoint_error_ps" in start]
    if midpoints:
        found["midpoint_error_worst_ps"] = max(midpoints, key=abs)

    # training figures of the starts that should lock
    starts = results["extreme_starts"]["starts"]
    found["extreme_lock_words_max"] = max(start["lock_words"] for start in starts)
    found["extreme_starts_failed"] = sum(1 for start in starts if start["lock_words"] > train.TIMEOUT_WORDS)
    locking = [start for name in ("extreme_starts", "corners", "asymmetry", "marginal_eye", "word_phases", "drift")
               for start in results[name]["starts"]]
    found["lock_words_max"] = max(start["lock_words"] for start in locking)
    trained = [start for start in starts if start["trained"]]
    found["dither_codes_pp_max"] = max(max(start["dither"]) for start in trained) if trained else float("nan")
    found["line_faults"] = sum(start["line_faults"] for name in CASES for start in results[name]["starts"])
    phases = results["word_phases"]["starts"]
    found["word_phase_edge_faults"] = sum(start["edge_faults"] for start in phases)
    found["word_phase_lock_words_max"] = max(start["lock_words"] for start in phases)
    for moved in results["drift"]["starts"]:
        found[f"{moved['name']}_rtl_errors"] = sum(moved["rtl_errors_after_trained"])
        found[f"{moved['name']}_decision_errors"] = sum(max(value, 0) for value in moved["decision_errors"])
    found["drift_errors"] = sum(found[f"{moved['name']}_rtl_errors"] + found[f"{moved['name']}_decision_errors"]
                                for moved in results["drift"]["starts"])
    found["closed_eye_lock_words"] = results["closed_eye"]["starts"][0]["lock_words"]
    found["stuck_low_flagged"] = 1 if results["stuck_low"]["passed"] else 0
    found["pinned_level_locks"] = sum(sum(start["locked"]) for start in results["pinned_level"]["starts"])
    return found


def report(results):
    for name, result in results.items():
        for start in result["starts"]:
            placed = ""
            if "placement_limit_ps" in start:
                values = " ".join("dead" if value is None else f"{value:+.1f}" for value in start["from_centre_ps"])
                placed = (f" runs {start['scan_run_codes']} midpoint_error_ps {start['midpoint_error_ps']:+.1f}"
                          f" from_centre_ps [{values}] limit {start['placement_limit_ps']:.1f}")
            elif "scan_run_codes" in start:
                placed = " no open run, so no placement limit"
            print(f"# {name} {start['name']}: lock_words {start['lock_words']} trained {int(start['trained'])} "
                  f"train_fail {int(start['train_fail'])} phase {start['phase']} dac {start['dac']} "
                  f"scan {start.get('scan_passed')} open_runs {start.get('open_runs')} track {start.get('tracking')} "
                  f"dither {start['dither']} rtl_errors {sum(start['rtl_errors'])} "
                  f"after_trained {sum(start['rtl_errors_after_trained'])}{placed}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench: cocotb cases on the model and the reset test.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.dir).resolve() if args.dir else ROOT / "build" / "run" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("vvp") is None:
        raise BenchError("vvp is not on PATH")
    for path in (CASE, CLOSED_CASE) + CORNER_CASES:
        link.load(path)
    misses = read_misses()

    before = os.times()
    begin = time.monotonic()
    unknown = reset.unknown_outputs(folder / "reset")
    results = place(cocotb_cases(folder))
    after = os.times()

    found = figures(results, unknown, misses)
    report(results)
    for name in CASES:
        if not results[name]["passed"]:
            print(f"# miss {name}: {misses.get(name, 'not listed')}")
    found["cpu_s"] = after.children_user + after.children_system - before.children_user - before.children_system
    found["wall_s"] = time.monotonic() - begin
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    (folder / "logic_placed.json").write_text(json.dumps(results, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    try:
        status = main()
    except (BenchError, train.TrainError, reset.ResetError, link.CaseError, placement.PlacementError, OSError,
            KeyError, ValueError, SystemExit) as error:
        # cocotb's runner leaves by SystemExit when a simulator is missing
        print(f"logic bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        status = 1
    sys.exit(status)
