#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# interp.py : interp bench, the 64-code phase table run
# ---------------------------------------------------------------------------
import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from tercel import blocks, sim  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase table of the eight interpolators at one corner.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.dir) if args.dir else ROOT / "build" / "run" / f"interp_{args.corner}"
    runner = blocks.Runner(args.corner, folder)

    # the model and lane benches make the same run, so whichever comes first stores it
    run_folder, log = runner.run("interp", "benches/interp.sp")
    figures = sim.figures(log)
    if "monotonic" not in figures or "max_step_ps" not in figures:
        raise blocks.BlockError(f"the interp deck printed no monotonic or max_step_ps; see {run_folder}")
    blocks.read_phase_table((run_folder / "interp_phase.txt").read_text())

    # every value that the deck prints, its measures' repeats as well
    for name, value in sim.printed(log):
        print(f"{name} = {value:.10g}")
    for name, value in runner.cost_figures().items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, sim.SimError, OSError, KeyError, ValueError) as error:
        print(f"interp bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
