#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# clock_crosstalk.py : slicer clock edge spread from the clock line's neighbours
# ---------------------------------------------------------------------------
import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from tercel import blocks, corners, eye, raw, sim  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slicer clock edges at one code, neighbours switching and quiet.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--code", type=int, required=True, help="interpolator code of both runs")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not 0 <= args.code < 64:
        parser.error(f"code {args.code} is not between 0 and 63")
    folder = pathlib.Path(args.dir) if args.dir else ROOT / "build" / "run" / f"crosstalk_{args.corner}"
    vdd = float(os.environ.get("SIGNOFF_VDD", corners.corner(args.corner)["vdd"]))
    runner = blocks.Runner(args.corner, folder)

    figures = blocks.clock_crosstalk(runner, vdd, args.code)
    for name, value in figures.items():
        print(f"{name}_ps = {value * 1e12:.6g}")
    print(f"crosstalk_ps = {max(figures['ck_crosstalk'], figures['ckb_crosstalk']) * 1e12:.6g}")
    for name, value in runner.cost_figures().items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, sim.SimError, raw.RawError, eye.EyeError, OSError, KeyError, ValueError) as error:
        print(f"crosstalk bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
