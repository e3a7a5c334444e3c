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

from tercel import link, reset, train  # noqa: E402

CASE        = ROOT / "tests" / "cases" / "model_tt.json"
CLOSED_CASE = ROOT / "tests" / "cases" / "model_tt_closed.json"
CASES       = ("extreme_starts", "closed_eye", "stuck_low", "pinned_level", "word_phases", "drift")
EXTREME_STARTS = ("unstable_dac63", "early_dac63", "late_dac0", "mixed_22")


class BenchError(RuntimeError):
    pass


def cocotb_cases(folder):
    """Run every case in one Icarus simulation; their results by case name."""
    try:
        import cocotb  # noqa: F401
        from cocotb_tools.runner import get_runner  # noqa: F401
    except ImportError as error:
        raise BenchError("cocotb is not installed (make setup installs requirements.txt)") from error
    results_path = folder / "logic_results.json"
    results_path.unlink(missing_ok=True)
    job = {"case": str(CASE), "closed_case": str(CLOSED_CASE), "extreme_starts": list(EXTREME_STARTS),
           "results": str(results_path)}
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


def figures(results, unknown):
    found = {"failures": sum(0 if results[name]["passed"] else 1 for name in CASES),
             "closed_eye_flagged": 1 if results["closed_eye"]["passed"] else 0,
             "reset_unknown_outputs": sum(unknown.values())}
    for name in CASES:
        found[f"{name}_passed"] = 1 if results[name]["passed"] else 0

    # training figures of the starts that should lock
    starts = results["extreme_starts"]["starts"]
    found["extreme_lock_words_max"] = max(start["lock_words"] for start in starts)
    found["extreme_starts_failed"] = sum(1 for start in starts if start["lock_words"] > train.TIMEOUT_WORDS)
    found["dither_codes_pp_max"] = max(max(start["dither"]) for start in starts if start["trained"]) \
        if any(start["trained"] for start in starts) else float("nan")
    found["line_faults"] = sum(start["line_faults"] for name in CASES for start in results[name]["starts"])
    phases = results["word_phases"]["starts"]
    found["word_phase_edge_faults"] = sum(start["edge_faults"] for start in phases)
    found["word_phase_lock_words_max"] = max(start["lock_words"] for start in phases)
    moved = results["drift"]["starts"][0]
    found["drift_errors"] = sum(moved["rtl_errors"]) + sum(max(value, 0) for value in moved["decision_errors"])
    found["closed_eye_lock_words"] = results["closed_eye"]["starts"][0]["lock_words"]
    found["stuck_low_flagged"] = 1 if results["stuck_low"]["passed"] else 0
    found["pinned_level_locks"] = sum(sum(start["locked"]) for start in results["pinned_level"]["starts"])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench: cocotb cases on the model and the reset test.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.dir).resolve() if args.dir else ROOT / "build" / "run" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("vvp") is None:
        raise BenchError("vvp is not on PATH")
    for path in (CASE, CLOSED_CASE):
        link.load(path)

    before = os.times()
    begin = time.monotonic()
    unknown = reset.unknown_outputs(folder / "reset")
    results = cocotb_cases(folder)
    after = os.times()

    found = figures(results, unknown)
    for name, result in results.items():
        for start in result["starts"]:
            print(f"# {name} {start['name']}: lock_words {start['lock_words']} trained {int(start['trained'])} "
                  f"train_fail {int(start['train_fail'])} phase {start['phase']} dac {start['dac']} "
                  f"dither {start['dither']} rtl_errors {sum(start['rtl_errors'])}")
    found["cpu_s"] = after.children_user + after.children_system - before.children_user - before.children_system
    found["wall_s"] = time.monotonic() - begin
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        status = main()
    except (BenchError, train.TrainError, reset.ResetError, link.CaseError, OSError, KeyError, ValueError,
            SystemExit) as error:
        # cocotb's runner leaves by SystemExit when a simulator is missing
        print(f"logic bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        status = 1
    sys.exit(status)
