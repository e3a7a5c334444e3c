#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py : model bench, block runs, eight-bit model and training
# ---------------------------------------------------------------------------
import argparse
import concurrent.futures
import os
import pathlib
import shlex
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from tercel import blocks, corners, drift, eye, lanemodel, logic, mismatch, peak, raw, rows, sim  # noqa: E402
from tercel.train import TrainError  # noqa: E402

UI = blocks.UI
MISMATCH_TABLE = ROOT / "tables" / "mismatch.txt"


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------
def own_runs(runner, vdd, edges):
    responses = blocks.pulses(runner, vdd)
    delays = blocks.crossings_and_edges(runner, vdd) if edges else None
    clock, _ = blocks.clock_and_aperture(runner, vdd)
    return responses, delays, clock


def block_runs(runner, vdd, workers=3, edges=False):
    """Pulse, phase table, clock and aperture and DAC runs, and the crossing run for the edge model if edges is set.

    The phase table comes back as a blocks.PhaseTable with the interp deck's figures, and the crossing run's
    (delays, crossings) as None without it."""
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        own = pool.submit(own_runs, runner, vdd, edges)
        table = pool.submit(blocks.interp_run, runner)
        transfer = pool.submit(blocks.dac_transfer, runner, vdd)
    responses, delays, clock = own.result()
    return responses, delays, clock, table.result(), transfer.result()


def channel_of(responses):
    return lanemodel.Channel(responses.time, responses.pulse, responses.asymmetry,
                             responses.neighbour_a / 2, responses.neighbour_b / 2, responses.midpoint)


def edges_of(responses, delays, crossings):
    """Edge model whose delays put every transition class where the crossing run found it at the slicer input."""
    edges = lanemodel.EdgeChannel(responses.time, responses.rise, responses.fall, responses.high, responses.low,
                                  delays, responses.neighbour_a, responses.neighbour_b)
    return edges.fitted(blocks.crossing_pattern(), crossings)


# ---------------------------------------------------------------------------
# Static offsets
# ---------------------------------------------------------------------------
# ss_lr and ff_hr take the rows of ss and ff, from which they differ only in rscale.
def static_offsets(path, corner):
    """Each bit's static offset and the 3-sigma random offset in volts, from the mismatch bench's table."""
    table = mismatch.load_table(path)
    process = corners.corner(corner)["process"]
    return mismatch.bit_offsets(table, process), mismatch.offset_extent(table, process)


# ---------------------------------------------------------------------------
# Case and training
# ---------------------------------------------------------------------------
# The budgets' random noise and jitter (1.0 mV and 0.4 ps rms), until a .noise run gives them.
NOISE_V_RMS  = 1.0e-3
JITTER_S_RMS = 0.4e-12


def write_case(responses, phases, thresholds, clock, corner, path, argv, statics):
    from tercel import case
    built = case.from_blocks(responses, phases, thresholds, corner=corner,
                             generator="python3 benches/model.py " + " ".join(shlex.quote(arg) for arg in argv),
                             duty_error_s=clock.duty_error, offsets_v=list(statics),
                             skews_s=tuple(float(skew) for skew in lanemodel.SKEWS),
                             noise_v_rms=NOISE_V_RMS, jitter_s_rms=JITTER_S_RMS)
    case.write(built, path)
    return built


def distance_from_centre(instant, result):
    """Signed distance of a sampling instant from the bit's eye centre, taken modulo one UI."""
    return (instant - result.eye.centre + UI / 2) % UI - UI / 2


def phase_of_code(phases, code):
    """Sampling instant of a fractional code counted across turns, each turn of 64 codes two UIs later."""
    low = int(np.floor(code))

    def instant(whole):
        return phases[whole % len(phases)] + (whole // len(phases)) * 2 * UI

    return instant(low) + (instant(low + 1) - instant(low)) * (code - low)


# placement limit beside the phase table's midpoint error
PLACEMENT_LIMIT_PS = 3.0


def train(case_path, folder, phases, results, simulator="verilator"):
    from tercel import link, placement, train as trainer
    case = link.load(case_path)
    starts = trainer.starts(case)
    outcomes = trainer.run(case_path, starts, folder, simulator_name=simulator)
    figures = {"training_starts": len(outcomes),
               "lock_words": max(outcome["lock_words"] for outcome in outcomes)}

    # midpoint error at the open-run lengths that the scan found, over every start and bit that passed it
    lengths = sorted({outcome["open_codes"][bit] for outcome in outcomes for bit in range(link.BITS)
                      if outcome["scan_passed"][bit]})
    if lengths:
        midpoint = placement.midpoint_error(phases, UI, lengths)
        figures["scan_run_codes_min"] = lengths[0]
        figures["scan_run_codes_max"] = lengths[-1]
        figures["phase_midpoint_error_ps"] = midpoint * 1e12
        figures["placement_limit_ps"] = PLACEMENT_LIMIT_PS + abs(midpoint) * 1e12

    # codes of the first start that trained, dither and distance from the centre over every start that trained
    trained = [outcome for outcome in outcomes if outcome["trained"]]
    if not trained:
        return figures
    worst = []
    for result in results:
        bit = result.bit
        figures[f"trained_bit{bit}_pi_code"] = trained[0]["phase"][bit]
        figures[f"trained_bit{bit}_dac_code"] = trained[0]["dac"][bit]
        figures[f"trained_bit{bit}_dither_codes"] = max(outcome["dither"][bit] for outcome in trained)
        figures[f"trained_bit{bit}_tracking"] = trained[0]["tracking"][bit]
        figures[f"trained_bit{bit}_rtl_vote_slope"] = trained[0]["vote_slope"][bit]
        if result.eye.is_open:
            distances = [distance_from_centre(phases[outcome["phase"][bit]], result) for outcome in trained]
            figures[f"trained_bit{bit}_from_centre_ps"] = max(distances, key=abs) * 1e12
            worst.append(figures[f"trained_bit{bit}_from_centre_ps"])

            means = [distance_from_centre(phase_of_code(phases, outcome["mean_code"][bit]), result)
                     for outcome in trained]
            figures[f"trained_bit{bit}_mean_from_centre_ps"] = max(means, key=abs) * 1e12
    if worst:
        figures["placement_worst_ps"] = max(worst, key=abs)

    # Mueller-Muller vote against code about the first trained start's codes, with its DAC codes held
    curve = placement.vote_curve(case, trained[0]["phase"], trained[0]["dac"], trainer.SEEDS)
    for bit in range(link.BITS):
        for offset, votes in zip(placement.SWEEP_OFFSETS, curve[bit]):
            figures[f"bit{bit}_mm_votes_{offset:+d}"] = votes
        figures[f"bit{bit}_mm_vote_slope"] = placement.vote_slope(curve[bit:bit + 1])[0]
    return figures


def case_results(case):
    """Lock and eye of every bit from a case's own pulse responses, each bit with its own offset and skew.

    The pulse model takes one set of responses for the eight bits, so a case whose bits' responses differ is
    refused."""
    entry = case["bits"][0]
    same = all(bit["t0_s"] == entry["t0_s"] and all(np.array_equal(bit[name], entry[name]) for name in
                                                    ("pulse_v", "asym_v", "xtalk_a_v", "xtalk_b_v"))
               for bit in case["bits"])
    if not same:
        raise BenchError("the case's bits differ in time origin or responses, which the pulse model does not take")
    time = entry["t0_s"] + case["dt_s"] * np.arange(entry["pulse_v"].size)
    channel = lanemodel.Channel(time, entry["pulse_v"], entry["asym_v"], entry["xtalk_a_v"], entry["xtalk_b_v"])
    skews = [bit["skew_s"] for bit in case["bits"]]
    offsets = [bit["offset_v"] for bit in case["bits"]]
    return lanemodel.analyse(channel, case["phase_s"], case["dac_v"], case["duty_error_s"], skews=skews,
                             offsets=offsets)


def train_case(path, folder, simulator):
    from tercel import link
    case = link.load(path)
    results = case_results(case)
    before = os.times()
    figures = train(path, folder / "train", case["phase_s"], results, simulator)
    after = os.times()
    figures["cpu_training_s"] = (after.children_user + after.children_system
                                 - before.children_user - before.children_system)
    return figures


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def model_figures(results, responses, clock):
    figures = {}
    for result in results:
        name = f"bit{result.bit}"
        figures[f"{name}_lock_ps"] = result.lock * 1e12
        figures[f"{name}_pi_code"] = result.code
        figures[f"{name}_dac_code"] = result.dac
        figures[f"{name}_eye_height_mv"] = result.height * 1e3
        figures[f"{name}_eye_width_ps"] = result.eye.width * 1e12
        if result.eye.is_open:
            figures[f"{name}_eye_early_ps"] = result.eye.early * 1e12
            figures[f"{name}_eye_late_ps"] = result.eye.late * 1e12
            figures[f"{name}_lock_from_centre_ps"] = result.lock_from_centre * 1e12
        if result.timing_margin is not None:
            figures[f"{name}_timing_margin_ps"] = result.timing_margin * 1e12
        if result.voltage_margin is not None:
            figures[f"{name}_voltage_margin_mv"] = result.voltage_margin * 1e3

    figures["eye_height_mv"] = min(result.height for result in results) * 1e3
    figures["eye_width_ui"] = min(result.eye.width for result in results) / UI
    timing = lanemodel.worst(result.timing_margin for result in results)
    voltage = lanemodel.worst(result.voltage_margin for result in results)
    if timing is not None:
        figures["timing_margin_ps"] = timing * 1e12
    figures["timing_allowance_ps"] = lanemodel.MODEL_TIMING_ALLOWANCE * 1e12
    figures["clock_crosstalk_ps"] = lanemodel.CLOCK_CROSSTALK * 1e12
    if voltage is not None:
        figures["voltage_margin_mv"] = voltage * 1e3
    distances = [result.lock_from_centre for result in results if result.eye.is_open]
    if distances:
        figures["lock_from_centre_ps"] = max(distances, key=abs) * 1e12
    figures.update(aperture_ps=clock.aperture * 1e12, aperture_window_ps=clock.window * 1e12, duty_error_ps=clock.duty_error * 1e12,
                   duty_ck_pct=clock.duty_ck * 100, duty_ckb_pct=clock.duty_ckb * 100,
                   pulse_asymmetry_pct=responses.asymmetry_pct,
                   h0_mv=float(responses.pulse.max()) * 2e3)
    return figures


def bench_cpu():
    """User and system seconds of this process and every child it has waited for."""
    spent = os.times()
    return spent.user + spent.system + spent.children_user + spent.children_system


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Model bench at one corner.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--reuse", action="store_true",
                        help="measure again from the finished runs in this bench's own --dir (never in sign-off)")
    parser.add_argument("--no-training", action="store_true", help="stop after the model and the case file")
    parser.add_argument("--case", help="train on this case file alone, with the eye from its pulse responses")
    parser.add_argument("--simulator", default="verilator", choices=("verilator", "icarus"))
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("TERCEL_JOBS", 3)),
                        help="block runs at a time")
    parser.add_argument("--mismatch-table", default=str(MISMATCH_TABLE), help="static offsets of the mismatch bench")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.dir) if args.dir else ROOT / "build" / "run" / f"model_{args.corner}"
    if args.case:
        for name, value in train_case(pathlib.Path(args.case).resolve(), folder, args.simulator).items():
            print(f"{name} = {value:.6g}")
        return 0
    vdd = float(os.environ.get("SIGNOFF_VDD", corners.corner(args.corner)["vdd"]))
    statics, random_offset = static_offsets(args.mismatch_table, args.corner)
    runner = blocks.Runner(args.corner, folder, args.reuse)

    # block runs
    responses, _, clock, table, thresholds = block_runs(runner, vdd, args.jobs)
    phases = table.delays + clock.aperture

    # model of the eight bits, lock and eye from the pulses as the case holds them
    channel = channel_of(responses)
    results = lanemodel.analyse(channel, phases, thresholds, clock.duty_error, random_offset=random_offset)
    figures = model_figures(results, responses, clock)
    figures.update(table.figures)
    largest = max(abs(lanemodel.data_level(channel, result.lock, result.skew)) for result in results)
    figures.update(blocks.dac_figures(thresholds, largest))
    figures.update(blocks.dac_settling(runner, vdd))
    figures["random_offset_mv"] = random_offset * 1e3
    figures.update({f"bit{bit}_static_offset_mv": static * 1e3 for bit, static in enumerate(statics)})

    # case file and training
    problems = [f"bit {result.bit}: the eye is closed, so it has no margin"
                for result in results if not result.eye.is_open]
    case_path = folder / f"case_{args.corner}.json"
    try:
        write_case(responses, phases, thresholds, clock, args.corner, case_path, argv, statics)
    except ImportError as error:
        problems.append(f"no case file written: {error}")
        case_path = None
    if case_path is not None and not args.no_training:
        before = os.times()
        try:
            figures.update(train(case_path, folder / "train", phases, results, args.simulator))
        except ImportError as error:
            problems.append(f"no training run: {error}")
        after = os.times()
        figures["cpu_training_s"] = (after.children_user + after.children_system
                                     - before.children_user - before.children_system)

    # clock-path drift from 0 to 105 C against the holding bits' margins
    figures.update(drift.bench_figures(runner, vdd, results, figures))
    figures.update(runner.cost_figures())
    figures["cpu_bench_s"] = bench_cpu()

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    rows.summary("model", args.corner, figures)
    for problem in problems:
        print(f"model bench: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, blocks.BlockError, lanemodel.ModelError, sim.SimError, raw.RawError, peak.ModelError,
            eye.EyeError, logic.LogicError, mismatch.MismatchError, TrainError, drift.DriftError, rows.RowError,
            OSError, KeyError, ValueError) as error:
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
