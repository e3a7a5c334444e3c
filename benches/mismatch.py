#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# mismatch.py : seeded offset loops at tt, ss and ff
# ---------------------------------------------------------------------------
import argparse
import os
import pathlib
import resource
import shlex
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from tercel import mismatch, offsets, raw, sim  # noqa: E402

# tt, ss and ff are looped over here, so [[bench]] mismatch has no_corners


OFFSETS = (("slicer_offset", "slicer"), ("error_offset", "error"), ("amp_offset", "amp"))


def report(corner, found):
    figures = {}
    for key, part in OFFSETS:
        mean, sigma, extent = mismatch.spread([value * 1e3 for value in found[part].values()])
        figures[f"{key}_mean_mv_{corner}"] = mean
        figures[f"{key}_sigma_mv_{corner}"] = sigma
        figures[f"{key}_3sigma_mv_{corner}"] = extent
    figures[f"random_offset_rss_mv_{corner}"] = offsets.random_offset(figures[f"slicer_offset_3sigma_mv_{corner}"],
                                                                       figures[f"amp_offset_3sigma_mv_{corner}"])
    figures[f"error_threshold_mv_{corner}"] = -sum(found["error_nominal"]) / 2 * 1e3
    figures[f"error_code_{corner}"] = found["level"]["code"]
    figures[f"error_dac_output_mv_{corner}"] = output = found["level"]["dac_output"] * 1e3
    figures[f"error_threshold_gain_{corner}"] = figures[f"error_threshold_mv_{corner}"] / output
    figures[f"zero_level_mv_{corner}"] = found["level"]["zero"] * 1e3
    figures[f"lane_cm_v_{corner}"] = found["lane_cm"]
    if "pi" in found:
        largest, added, nominal = found["pi"]
        figures[f"interp_step_max_ps_{corner}"] = max(largest.values()) * 1e12
        figures[f"interp_step_added_ps_{corner}"] = max(added.values()) * 1e12
        figures[f"interp_step_nominal_ps_{corner}"] = nominal * 1e12
        mean, sigma, _ = mismatch.spread([value * 1e12 for value in largest.values()])
        figures[f"interp_step_mean_ps_{corner}"] = mean
        figures[f"interp_step_sigma_ps_{corner}"] = sigma
    return figures


def summary(figures, corner_names):
    worst = {}
    keys = ["slicer_offset_3sigma_mv", "error_offset_3sigma_mv", "amp_offset_3sigma_mv", "random_offset_rss_mv"]
    if all(f"interp_step_max_ps_{name}" in figures for name in corner_names):
        keys += ["interp_step_max_ps", "interp_step_added_ps"]
    for key in keys:
        corner_key, value = mismatch.worst({name: figures[f"{key}_{name}"] for name in corner_names})
        worst[f"{key}_worst"] = value
        worst[f"{key}_worst_corner_{corner_key}"] = 1
    return worst


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="Seeded mismatch loops at tt, ss and ff.")
    parser.add_argument("--corner", action="append", choices=offsets.CORNERS, help="one corner (default: all three)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seeds", type=int, default=len(offsets.SEEDS), help="number of seeds from 1")
    parser.add_argument("--phase-table", help="unseeded interp_phase.txt of the one corner given, to map steps by")
    parser.add_argument("--table", help="offset table to write for the model bench (tables/mismatch.txt)")
    parser.add_argument("--interp", action="store_true", help="also the interpolator's unit currents")
    args = parser.parse_args(argv)
    command = "python3 benches/mismatch.py " + shlex.join(sys.argv[1:] if argv is None else argv)
    if args.phase_table and not args.interp:
        print("error: --phase-table needs --interp", file=sys.stderr)
        return 1
    if args.phase_table and len(args.corner or []) != 1:
        print("error: --phase-table needs exactly one --corner, the table's own", file=sys.stderr)
        return 1
    if args.table and (args.corner or args.seeds < mismatch.TABLE_BITS):
        print(f"error: --table needs every corner and at least {mismatch.TABLE_BITS} seeds", file=sys.stderr)
        return 1
    folder = pathlib.Path(args.dir) if args.dir else ROOT / "build" / "run" / "mismatch"
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist is not None and not pathlib.Path(netlist).is_file():
        print(f"error: SIGNOFF_NETLIST names {netlist}, which does not exist", file=sys.stderr)
        return 1
    corner_names = args.corner or list(offsets.CORNERS)
    seeds = tuple(range(1, args.seeds + 1))
    figures = {}
    try:
        shifts = offsets.proof(folder, netlist)
        figures.update({f"delvtrand_{name}": value for name, value in shifts.items()})
        measured = offsets.read_phase_table(args.phase_table) if args.phase_table else None
        found, interp_cpu = {}, 0.0
        for corner in corner_names:
            found[corner] = offsets.measure(corner, folder, netlist, seeds)
            if args.interp:
                before = cpu_seconds()
                found[corner]["pi"] = offsets.interpolator_steps(folder, corner, netlist, list(seeds), measured)
                interp_cpu += cpu_seconds() - before
            figures.update(report(corner, found[corner]))
        figures.update(summary(figures, corner_names))
        if args.table:
            pathlib.Path(args.table).write_text(mismatch.table_text(found, command.strip()))
    except (sim.SimError, mismatch.MismatchError, raw.RawError, offsets.OffsetError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figures["mismatch_seeds"] = len(seeds)
    figures["mismatch_cpu_s"] = cpu_seconds()
    if args.interp:
        figures["mismatch_interp_cpu_s"] = interp_cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
