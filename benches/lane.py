#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lane.py : lane bench, model, training and transistor lane
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import importlib.util
import os
import pathlib
import re
import shlex
import sys
import threading

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import numpy as np  # noqa: E402

from tercel import agreement, blocks, case, corners, energy, eye, lanemodel, link, logic, peak, prbs, raw  # noqa: E402
from tercel import picode, rows, sim, txbench, words  # noqa: E402
from tercel.blocks import EDGE, NEIGHBOUR_LEAD, level, serial_pwl  # noqa: E402

UI = blocks.UI
PERIOD = 2 * UI
START = blocks.START

# seeds of the victim, its neighbours and the clock line's neighbours
SEED_VICTIM, SEED_A, SEED_B, SEED_CA, SEED_CB = 0x7F, 0x35, 0x5A, 0x1B, 0x66

# decisions are read once the dividers and clocks have settled
SETTLE = 1.5e-9
# copies are read late enough that every bit they hold was decided after SETTLE
DES_FROM = 2e-9
# A word shown on a ck05 fall holds the 32 decisions made 2.09 to 0.16 ns before
# it (tt), so falls are read from 2.5 ns after SETTLE.
WORDS_FROM = 4e-9
# Word outputs change 34 ps after the fall at tt. They are read 0.5 ns after it,
# not midway, because that last half nanosecond would otherwise be simulated.
WORD_READ = 0.5e-9
# The first fall read lies anywhere in the 2 ns after WORDS_FROM, set by the
# dividers' start, and 456 UI leave twelve words (384 bits) at every phase.
FRAMES = 57
COMPARED = 381
# START register values after reset, phase and DAC
RESET_CODES = (0, 31)
LOAD_AT = 50e-12


class LaneError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------
def transmit_sources(victim, neighbour_a, neighbour_b, vdd, shifts=(0.0, 0.0), smooth=False):
    """Serialiser and neighbour sources, the neighbours with smooth edges if smooth is set."""
    lines = [line.replace("{vdd}", f"{vdd}") for line in txbench.source_block(list(victim))]
    lead = START - NEIGHBOUR_LEAD
    lines.append(serial_pwl("na", "na_src", neighbour_a, lead + shifts[0], vdd, breakpoints=not smooth))
    lines.append(serial_pwl("nb", "nb_src", neighbour_b, lead + shifts[1], vdd, breakpoints=not smooth))
    return lines


def register_loads(code, dac, vdd, start=RESET_CODES):
    """Register inputs, the complement of each line, stepping from the reset codes to code and dac at LOAD_AT.

    At tt the operating point of the lane fails at codes 14 and 18 (timestep too small at the initial
    timepoint) but is found at the reset codes, so the registers are loaded as the logic would, after reset."""
    def lines(code, dac):
        therm, si, sq = picode.code_lines(code)
        named = [(f"t{j}", bit) for j, bit in enumerate(therm)] + [("si", si), ("sq", sq)]
        return named + [(f"dac{j}", (dac >> j) & 1) for j in range(6)]

    found = []
    for (name, before), (_, after) in zip(lines(*start), lines(code, dac)):
        if before == after:
            found.append(level(f"{name}_b", f"{name}_b", not after, vdd))
            continue
        first, last = (0 if before else vdd), (0 if after else vdd)
        body = f"0 {first} {LOAD_AT * 1e12:.0f}p {first} {(LOAD_AT + EDGE) * 1e12:.0f}p {last}"
        found.append(f"V{name + '_b':<9} {name + '_b':<8} 0  pwl({body})")
    return found


def bench_sources(vdd, code, dac, skews=(0.0, 0.0, 0.0), stop=None):
    """Sources of the lane deck, skews being the data arrival of the victim and its two neighbours against the
    forwarded clock. The forwarded clock and its line's neighbours are sent the victim's skew early, so that the
    victim's serialiser keeps the timing of the pulse runs. With stop, the neighbours, the forwarded clock and its
    line's neighbours have smooth edges up to stop and set no breakpoints."""
    bits = 8 * FRAMES
    victim = prbs.prbs7(bits, SEED_VICTIM)
    own, skew_a, skew_b = skews
    smooth = stop is not None
    lines = transmit_sources(victim, prbs.prbs7(bits, SEED_A), prbs.prbs7(bits, SEED_B), vdd,
                             (skew_a - own, skew_b - own), smooth)
    lines.append(txbench.clock_pulse("fc", "fc_src", START - own, PERIOD, vdd=f"{vdd}", stop=stop))
    lead = START - NEIGHBOUR_LEAD - own
    lines.append(serial_pwl("ca", "ca_src", prbs.prbs7(bits, SEED_CA), lead, vdd, breakpoints=not smooth))
    lines.append(serial_pwl("cb", "cb_src", prbs.prbs7(bits, SEED_CB), lead, vdd, breakpoints=not smooth))
    lines += register_loads(code, dac, vdd)
    return lines, victim


# Largest lane step. Without the deck's 10 aF on every node, 4 ps steps stopped the ff and ff_hr
# transients in the line ladder at 6.6 and 1.5 ns (timestep too small). With 3 ps the ff and ff_hr lanes
# of the 456 UI deck stopped between 16.6 and 26.9 ns in the line ladder under seven numerical settings,
# and with 2.5 ps both ran through, so the fast corners take 2.5 ps.
STEP = 3e-12
FAST_STEP = 2.5e-12
FAST_CORNERS = ("ff", "ff_hr")
# A lane that still stops with timestep too small is run once more on this step.
RETRY_STEP = 2e-12


def lane_step(corner):
    return FAST_STEP if corner in FAST_CORNERS else STEP


def lane_sources(vdd, code, dac, stop, skews=(0.0, 0.0, 0.0), step=STEP):
    # The skewed sources have smooth edges and set no breakpoints, so that only the victim's serialiser
    # sources, whose corners share one grid, set them. As ramps each skew added its own corners to every UI,
    # and ngspice restarts with small steps after each one. Without breakpoints at the serialiser's clock
    # corners the ff_hr lane stopped at 2.73 ns at the mid node of the p0 buffer (timestep too small, with
    # the trapezoidal and the Gear rule alike), and the register steps as B sources stopped it at 0.25 ns.
    lines, victim = bench_sources(vdd, code, dac, skews, stop)
    lines.append(f".tran 2p {stop * 1e12:.0f}p 0 {step * 1e12:g}p")
    lines += run_control(stop)
    return "\n".join(lines) + "\n", victim


# ---------------------------------------------------------------------------
# Lane measurements
# ---------------------------------------------------------------------------
@dataclasses.dataclass
class LaneResult:
    errors: int
    compared: int
    height: float
    width: eye.EyeWidth
    margin: float | None
    per_bit: energy.EnergyPerBit
    checks: dict
    instants: np.ndarray
    sent: np.ndarray


def slicer_stream(record, prefix, vdd):
    t = record["time"]
    return words.merge([words.decisions(t, record[f"v({prefix}0)"], record["v(ck)"], vdd, SETTLE, t[-1]),
                        words.decisions(t, record[f"v({prefix}1)"], record["v(ckb)"], vdd, SETTLE, t[-1])])


# deserialiser outputs whose word register the deck runs in full, behind each data slicer
FULL_WORDS = (0,)


def slicer_copies(record, kind, vdd):
    """Deserialiser and word-register copies of the data (kind d) or error (kind e) slicers.

    The deck runs the error slicers' word registers as pin loads, so their copies end at rx_des. Of the data
    slicers' word registers only those behind the outputs in FULL_WORDS are run in full, and the others are
    pin loads, so the word copies hold the decisions of those outputs only."""
    t = record["time"]
    nets = [f"v(q{kind}{number}_{j})" for number in (0, 1) for j in range(4)]
    if kind == "d":
        nets += [f"v(w{kind}{number}_{j}{k})" for number in (0, 1) for j in FULL_WORDS for k in range(4)]
    missing = [name for name in nets + ["v(ck2)", "v(ck05)"] if name not in record]
    if missing:
        raise LaneError(f"the lane record holds no {', '.join(missing)}")

    copies = {"des": [words.des_bits(t, [record[f"v(q{kind}{number}_{j})"] for j in range(4)], record["v(ck2)"],
                                     vdd, DES_FROM) for number in (0, 1)]}
    if kind == "d":
        copies["word"] = [words.word_bits(t, [[record[f"v(w{kind}{number}_{j}{k})"] for k in range(4)]
                                              if j in FULL_WORDS else None for j in range(4)],
                                          record["v(ck05)"], vdd, WORDS_FROM, WORD_READ)
                          for number in (0, 1)]
    return copies


def measure_lane(record, victim, vdd, threshold, guard, aperture):
    """Errors, eye and energy of a lane record.

    Every decision in the record is compared with the sent bit at the slicer and at each copy
    that holds it, and each copy of an error sample with that sample. The eye, the margin and the
    error samples are read at each slicer clock's mid-rail crossing plus the slicer's aperture
    offset. The error slicer reads 1 where the slicer input lies above -threshold, and only the
    samples of decisions of 0 that lie outside +-guard of it are judged. Those that disagree with
    it are counted on their own."""
    missing = [name for name in ("time", "v(dp)", "v(dn)", "v(ck)", "v(ckb)") if name not in record]
    if missing:
        raise LaneError(f"the lane record holds no {', '.join(missing)}")
    if not np.isfinite(aperture) or not 0 <= aperture < UI / 2:
        raise LaneError(f"aperture offset {aperture * 1e12:.3g} ps is not between 0 and half a UI")
    t = record["time"]
    v = record["v(dp)"] - record["v(dn)"]

    # decisions of the data and error slicers, each with the bit sent
    stream = slicer_stream(record, "sd", vdd)
    samples = slicer_stream(record, "se", vdd)
    if not np.array_equal(samples.times, stream.times):
        raise LaneError("the error slicers did not decide on the data slicers' edges")
    slicer_check = prbs.compare(stream.bits[:COMPARED], victim)
    count = min(stream.bits.size, victim.size - slicer_check.shift)
    sent_index = slicer_check.shift + np.arange(count)
    sent = victim[sent_index]
    decided, judged_samples = stream.bits[:count], samples.bits[:count]

    # copies of both slicers by one layout, the error copies by the data copies' layout
    data_copies, error_copies = slicer_copies(record, "d", vdd), slicer_copies(record, "e", vdd)
    placed, checks = {}, {}
    for name in ("des", "word"):
        try:
            placed[name], layout, checks[f"{name}_mismatches"] = words.place_copies(stream, data_copies[name])
        except words.WordError:
            checks[f"{name}_lock"] = 0
            continue
        if name in error_copies:
            placed[f"error_{name}"], _, checks[f"error_{name}_mismatches"] = words.place_copies(
                samples, error_copies[name], layout)
    placed = {name: bits[:count] for name, bits in placed.items()}

    # every decision at every stage that holds it
    # A decision counts as compared once every copy has reached it, a copy that holds no output for it
    # (words.NOT_HELD) included.
    wrong = decided != sent
    checks["slicer_errors"], checks["slicer_bits"] = int(np.count_nonzero(wrong)), count
    for name, bits in placed.items():
        reached = bits >= 0
        reference = judged_samples if name.startswith("error_") else sent
        stage = reached & (bits != reference)
        checks[f"{name}_errors"], checks[f"{name}_bits"] = int(np.count_nonzero(stage)), int(np.count_nonzero(reached))
        wrong |= stage
    covered = (np.all([(bits >= 0) | (bits == words.NOT_HELD) for bits in placed.values()], axis=0) if placed
               else np.zeros(count, bool))
    if any(name.endswith("_lock") for name in checks):
        # a copy that aligns nowhere counts every decision as wrong
        errors, compared = count, count
    else:
        if np.count_nonzero(covered) < COMPARED:
            raise LaneError(f"only {np.count_nonzero(covered)} bits reached every copy, {COMPARED} are needed")
        errors, compared = int(np.count_nonzero(wrong)), int(np.count_nonzero(covered))
    checks["decisions_compared"] = count

    # error samples of data zeros against the -1 level
    # A disagreement is not a bit error, because the threshold is interpolated between the codes that the DAC
    # deck bisects.
    instants = stream.times[:count] + aperture
    levels = np.interp(instants, t, v)
    judged = (decided == 0) & (np.abs(levels + threshold) > guard)
    disagree = judged & (judged_samples != (levels > -threshold))
    checks["error_slicer_errors"] = int(np.count_nonzero(disagree))
    checks["error_samples_judged"] = int(np.count_nonzero(judged))
    if checks["error_samples_judged"]:
        checks["error_sample_disagree_pct"] = 100.0 * checks["error_slicer_errors"] / checks["error_samples_judged"]

    # eye at the slicer inputs where each decision is taken, with the bit it sampled
    height = eye.eye_height(t, v, instants, sent)
    width = eye.eye_width(t, v, instants, sent, UI)
    # a closed eye has no edges, so it gets no margin rather than a fixed one
    margin = peak.timing_margin(width.left, width.right) if width.width > 0 else None

    # energy over the same span
    clock_edges = stream.times[:count]
    span = (t >= clock_edges[0] - UI / 2) & (t <= clock_edges[-1] + UI / 2)
    currents = {name: record[f"i({supply})"][span] for name, supply in SUPPLIES.items()}
    energies = energy.block_energy(t[span], currents, vdd)
    per_bit = energy.energy_per_bit(energies, count, shared=["clock_lane"])
    checks["clock_jitter_pp_ps"] = clock_jitter(t, record["v(ck)"], vdd, clock_edges[0], clock_edges[-1]) * 1e12
    return LaneResult(errors, compared, height, width, margin, per_bit, checks, instants, sent_index)


def clock_jitter(t, clock, vdd, first, last):
    edges = eye.crossings(t, clock, vdd / 2, "rise")
    return eye.edge_jitter(edges[(edges >= first) & (edges <= last)])


SUPPLIES = {
    "serialiser": "vser",
    "serialiser_clocks": "vserck",
    "driver": "vdrv",
    "termination": "vterm",
    "amplifier": "vamp",
    "slicers_dac": "vslc",
    "deserialiser": "vdes",
    "interpolator_c2c": "vpi",
    "clock_lane": "vclk",
}


def lane_figures(result, model, worst):
    """Lane figures with the model's eye on the lane's own bits and instants (model) and the worst case over
    every pattern at the lane's mean clock (worst), both agreement.EyeAt."""
    figures = dict(result.checks)
    figures.update(prbs_errors=result.errors, prbs_bits=result.compared,
                   eye_height_mv=result.height * 1e3, eye_width_ui=result.width.width / UI,
                   energy_pj_per_bit=result.per_bit.total)
    figures.update({f"energy_{name}_pj": value for name, value in result.per_bit.blocks.items()})

    # agreement on the lane's own bits and instants
    figures.update(model_eye_height_mv=model.height * 1e3, model_eye_width_ui=model.width / UI,
                   model_eye_height_error_pct=percent_error(model.height, result.height))
    # a closed eye leaves its margin and edge figures out, so their rows fail
    if result.margin is not None:
        figures.update(timing_margin_ps=result.margin * 1e12, eye_early_ps=result.width.left * 1e12,
                       eye_late_ps=result.width.right * 1e12)
    if model.margin is not None:
        figures.update(model_timing_margin_ps=model.margin * 1e12, model_eye_early_ps=model.early * 1e12,
                       model_eye_late_ps=model.late * 1e12)
    if result.margin is not None and model.margin is not None:
        figures.update(model_timing_margin_error_pct=percent_error(model.margin, result.margin),
                       model_early_edge_error_ps=(model.early - result.width.left) * 1e12,
                       model_late_edge_error_ps=(model.late - result.width.right) * 1e12)

    # worst case over every pattern, beside them
    figures["model_worst_eye_height_mv"] = worst.height * 1e3
    if worst.margin is not None:
        figures.update(model_worst_timing_margin_ps=worst.margin * 1e12, model_worst_early_ps=worst.early * 1e12,
                       model_worst_late_ps=worst.late * 1e12)
    return figures


def dac_step(transfer, code):
    """Threshold step at a DAC code, the guard band of the error-sample check."""
    neighbour = code + 1 if code + 1 < len(transfer) else code - 1
    return abs(transfer[neighbour] - transfer[code])


def percent_error(model, measured):
    if measured == 0:
        raise LaneError("a transistor figure of zero cannot anchor an agreement")
    return 100.0 * abs(model - measured) / abs(measured)


# ---------------------------------------------------------------------------
# Model, case and training
# ---------------------------------------------------------------------------
RESET_START = {"name": "reset", "phase": [RESET_CODES[0]] * link.BITS, "dac": [RESET_CODES[1]] * link.BITS}


def model_bench():
    """benches/model.py as a module, for its block runs and the noise of its cases."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def train_from_reset(case_path, folder, trainer=None):
    """One training of the RTL from the reset start; the outcome, or LaneError unless it reached trained."""
    if trainer is None:
        from tercel import train
        trainer = train.run
    outcomes = trainer(case_path, [RESET_START], folder)
    if len(outcomes) != 1:
        raise LaneError(f"training returned {len(outcomes)} outcomes for one start")
    outcome = outcomes[0]
    if not outcome["trained"]:
        raise LaneError(f"training from the reset start did not reach trained (train_fail "
                        f"{int(bool(outcome['train_fail']))}, lock_words {outcome['lock_words']})")
    return outcome


def lane_codes(outcome, bit):
    """Phase and DAC codes that the RTL holds for a bit."""
    return int(outcome["phase"][bit]), int(outcome["dac"][bit])


def distance_from_centre(instant, found):
    """Signed distance of a sampling instant from an open eye's centre, taken modulo one UI."""
    return (instant - found.centre + UI / 2) % UI - UI / 2


def worst_bit(outcome, phases, results):
    """Bit whose RTL code lies farthest from its model eye's centre, and every bit's signed distance.

    A closed eye has no centre, so its distance is None and the bit counts as the worst. Of equal distances the
    lower bit is taken."""
    codes = outcome["phase"]
    if len(codes) != len(results):
        raise LaneError(f"training holds {len(codes)} phase codes for {len(results)} bits")
    distances = []
    for result in results:
        code = int(codes[result.bit])
        if not 0 <= code < len(phases):
            raise LaneError(f"bit {result.bit} holds phase code {code}, outside the {len(phases)}-code table")
        distances.append(distance_from_centre(phases[code], result.eye) if result.eye.is_open else None)
    scores = [np.inf if distance is None else abs(distance) for distance in distances]
    return int(np.argmax(scores)), distances


def lane_skews(bit, skews=lanemodel.SKEWS):
    """Data arrival of a bit and its two neighbours against the forwarded clock.

    An outer bit has one neighbour, so the lane's other neighbour switches on the bit's own edges."""
    if not 0 <= bit < len(skews):
        raise LaneError(f"no bit {bit} among {len(skews)}")
    own = float(skews[bit])
    below = float(skews[bit - 1]) if bit > 0 else own
    above = float(skews[bit + 1]) if bit < len(skews) - 1 else own
    return own, below, above


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
# The lane run pauses at every PROGRESS_STEP of simulated time, and ngspice logs each pause
# on standard error at once, so the bench can report how far the run has gone.
PROGRESS_STEP = 2e-9
PAUSE = re.compile(r"condition met: stop\s+when time = ([-+0-9.eE]+)")
# log polls a second
POLLS = 2


def run_control(stop, step=PROGRESS_STEP):
    """Control block that runs the transient with a pause at each multiple of step before stop.

    A resume after the last point or after an abort starts the analysis again from zero, so no
    pause lies at or after stop, and each resume is made only if the run reached its pause."""
    pauses = [step * number for number in range(1, int(stop / step) + 1) if step * number < stop - UI]
    lines = [".control"] + [f"stop when time = {pause * 1e9:g}n" for pause in pauses] + ["run"]
    for pause in pauses:
        lines += [f"if time[length(time)-1] >= {pause * 1e9:g}n", "resume", "end"]
    return lines + [".endc"]


def simulated_marks(log_text):
    """Simulated times of the pauses logged so far."""
    return [float(value) for value in PAUSE.findall(log_text)]


def follow_log(path, done, report):
    """Reports each pause that the run logs until done is set."""
    shown = 0
    while not done.wait(1 / POLLS):
        try:
            marks = simulated_marks(path.read_text(errors="replace"))
        except FileNotFoundError:
            continue
        for mark in marks[shown:]:
            report(f"{path.stem}: {mark * 1e9:.0f} ns simulated")
        shown = max(shown, len(marks))


class ProgressRunner(blocks.Runner):
    """A runner that reports on standard error each run as it starts and ends, and the simulated time of the lane."""

    announce = False

    def __init__(self, *args, followed=("lane", "lane_retry"), stream=sys.stderr, **kwargs):
        super().__init__(*args, **kwargs)
        self.followed = followed
        self.stream = stream

    def report(self, text):
        self.stream.write(text + "\n")
        self.stream.flush()

    def make(self, name, deck, includes=None, header=None):
        self.report(f"{name}: started")
        done = threading.Event()
        watcher = None
        log = self.folder / name / f"{name}.log"
        if name in self.followed and not (self.reuse and log.is_file()):
            # a log left by an earlier run would be read before ngspice starts its own
            log.unlink(missing_ok=True)
            watcher = threading.Thread(target=follow_log, args=(log, done, self.report), daemon=True)
            watcher.start()
        try:
            result = super().make(name, deck, includes, header)
        except Exception:
            self.report(f"{name}: failed")
            raise
        finally:
            done.set()
            if watcher is not None:
                watcher.join()
        seconds = self.cpu.get(name)
        self.report(f"{name}: ended" + ("" if seconds is None else f", {seconds:.0f} CPU s"))
        return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Lane bench at one corner.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--reuse", action="store_true",
                        help="measure again from the finished runs in this bench's own --dir (never in sign-off)")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("TERCEL_JOBS", 3)),
                        help="block runs at a time")
    parser.add_argument("--code", type=int, help="interpolator code of the lane run instead of the RTL's")
    parser.add_argument("--dac", type=int, help="error DAC code of the lane run instead of the RTL's")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.dir) if args.dir else ROOT / "build" / "run" / f"lane_{args.corner}"
    vdd = float(os.environ.get("SIGNOFF_VDD", corners.corner(args.corner)["vdd"]))
    runner = ProgressRunner(args.corner, folder, args.reuse)
    models = model_bench()

    # block runs and the eight-bit model
    responses, (delays, crossings), clock, table, thresholds = models.block_runs(runner, vdd, args.jobs, edges=True)
    phases = table.delays + clock.aperture
    edges = models.edges_of(responses, delays, crossings)
    channel = models.channel_of(responses)
    results = lanemodel.analyse(channel, phases, thresholds, clock.duty_error, edges=edges)
    figures = {"pulse_asymmetry_pct": responses.asymmetry_pct, "h0_mv": float(responses.pulse.max()) * 2e3,
               "aperture_ps": clock.aperture * 1e12, "duty_error_ps": clock.duty_error * 1e12}
    figures.update(table.figures)
    largest = max(abs(lanemodel.data_level(channel, result.lock, result.skew)) for result in results)
    figures.update(blocks.dac_figures(thresholds, largest))

    # case and one training from reset
    case_path = folder / f"case_{args.corner}.json"
    built = case.from_blocks(responses, phases, thresholds, corner=args.corner,
                             generator="python3 benches/lane.py " + " ".join(shlex.quote(arg) for arg in argv),
                             duty_error_s=clock.duty_error, skews_s=tuple(float(skew) for skew in lanemodel.SKEWS),
                             noise_v_rms=models.NOISE_V_RMS, jitter_s_rms=models.JITTER_S_RMS)
    case.write(built, case_path)
    runner.report("training: started")
    before = os.times()
    outcome = train_from_reset(case_path, folder / "train")
    after = os.times()
    cpu_training = after.children_user + after.children_system - before.children_user - before.children_system
    runner.report(f"training: ended, {cpu_training:.0f} CPU s")

    # the bit whose placement is worst, at the RTL's codes and its own skew
    bit, distances = worst_bit(outcome, phases, results)
    code, dac = lane_codes(outcome, bit)
    figures.update(lane_bit=bit, rtl_pi_code=code, rtl_dac_code=dac, lock_words_lane=outcome["lock_words"],
                   rtl_dither_codes=outcome["dither"][bit])
    figures.update({f"bit{number}_rtl_from_centre_ps": distance * 1e12
                    for number, distance in enumerate(distances) if distance is not None})
    if distances[bit] is not None:
        figures["rtl_from_centre_ps"] = distances[bit] * 1e12
    code = code if args.code is None else args.code
    dac = dac if args.dac is None else args.dac
    skews = lane_skews(bit)
    figures.update(pi_code=code, dac_code=dac, lane_skew_ps=skews[0] * 1e12)

    # transistor lane
    stop = START + 8 * FRAMES * UI
    step = lane_step(args.corner)
    sources, victim = lane_sources(vdd, code, dac, stop, skews, step)
    lane_run = "lane"
    try:
        lane_folder, _ = runner.run(lane_run, "benches/lane.sp", {"lane_sources.inc": sources})
    except sim.SimError as error:
        if "timestep too small" not in str(error).lower():
            raise
        runner.report(f"lane: stopped on a {step * 1e12:g} ps step, run again on {RETRY_STEP * 1e12:g} ps")
        step, lane_run = RETRY_STEP, "lane_retry"
        sources, victim = lane_sources(vdd, code, dac, stop, skews, step)
        lane_folder, _ = runner.run(lane_run, "benches/lane.sp", {"lane_sources.inc": sources})
    figures.update(lane_step_ps=step * 1e12, lane_runs=1 + (lane_run != "lane"))
    record = raw.read(lane_folder / "lane.raw")
    result = measure_lane(record, victim, vdd, thresholds[dac], dac_step(thresholds, dac), clock.aperture)

    # model on the lane's own bits and neighbours at its own instants, and the worst case at its mean clock
    bits = 8 * FRAMES
    neighbours = (prbs.prbs7(bits, SEED_A), prbs.prbs7(bits, SEED_B))
    shifts = (skews[1] - skews[0], skews[2] - skews[0])
    model = agreement.eye_at_instants(edges, result.instants - START, result.sent, victim, neighbours, shifts)
    crossing, duty = agreement.lane_clock(record, vdd)
    worst = agreement.model_eye(channel, crossing + clock.aperture, duty, shifts, edges)
    figures.update(lane_crossing_ps=crossing * 1e12, lane_duty_error_ps=duty * 1e12)
    figures.update(lane_figures(result, model, worst))

    # CPU of each run, the model part being the block runs and the training
    figures.update(runner.cost_figures())
    figures["cpu_training_s"] = cpu_training
    lane_runs = ("lane", "lane_retry")
    figures["cpu_model_part_s"] = cpu_training + sum(seconds for name, seconds in runner.cpu.items()
                                                     if name not in lane_runs)
    figures["cpu_lane_s_per_bit"] = runner.cpu.get(lane_run, float("nan")) / (8 * FRAMES)
    figures["cpu_bench_s"] = models.bench_cpu()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    rows.summary("lane", args.corner, figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, blocks.BlockError, lanemodel.ModelError, link.CaseError, sim.SimError, raw.RawError,
            peak.ModelError, prbs.PrbsError, eye.EyeError, energy.EnergyError, logic.LogicError, words.WordError,
            rows.RowError, OSError, KeyError) as error:
        print(f"lane bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
