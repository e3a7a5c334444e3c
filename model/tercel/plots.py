# ---------------------------------------------------------------------------
# plots.py : eye plot of a lane run
# ---------------------------------------------------------------------------
import argparse
import pathlib
import sys

import numpy as np

from . import eye, raw

UI = 62.5e-12


def eye_plot(run_folder, output, corner, vdd, skip=3e-9):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = raw.read(pathlib.Path(run_folder) / "lane.raw")
    t, v = data["time"], (data["v(dp)"] - data["v(dn)"]) * 1e3
    instants = np.sort(np.concatenate([eye.crossings(t, data["v(ck)"], vdd / 2, "rise"),
                                       eye.crossings(t, data["v(ckb)"], vdd / 2, "rise")]))
    instants = instants[(instants > skip) & (instants < t[-1] - UI)]
    if instants.size < 16:
        raise ValueError("too few sampling instants for an eye plot")
    offsets = np.linspace(-UI, UI, 201)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for instant in instants:
        axes.plot(offsets * 1e12, np.interp(instant + offsets, t, v), color="tab:blue", alpha=0.08, linewidth=0.8)
    axes.axvline(0.0, color="tab:red", linewidth=1.0, label="slicer clock edge")
    axes.axhline(0.0, color="black", linewidth=0.6)
    axes.set_xlabel("time from the slicer clock edge (ps)")
    axes.set_ylabel("slicer input, differential (mV)")
    axes.set_title(f"Lane eye at {corner}, transistors, {instants.size} edges (lane bench)")
    axes.legend(loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Eye plot of a lane run folder.")
    parser.add_argument("run_folder")
    parser.add_argument("output")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=0.7)
    args = parser.parse_args(argv)
    try:
        eye_plot(args.run_folder, args.output, args.corner, args.vdd)
    except (OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
