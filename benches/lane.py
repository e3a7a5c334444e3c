#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lane.py : lane bench, block runs, first-cut model, transistor lane
# ---------------------------------------------------------------------------
import argparse
import concurrent.futures
import dataclasses
import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import numpy as np  # noqa: E402

from tercel import corners, energy, eye, logic, peak, picode, prbs, raw, sim, txbench, words  # noqa: E402

UI = peak.UI
PERIOD = 2 * UI
START = txbench.START
EDGE = 20e-12

# seeds of the victim, its neighbours and the clock line's neighbours
SEED_VICTIM, SEED_A, SEED_B, SEED_CA, SEED_CB = 0x7F, 0x35, 0x5A, 0x1B, 0x66
# neighbours launch through a driver only, so they lead the serialised victim
NEIGHBOUR_LEAD = 2 * UI

# The word registers hold every decision from 3.5 to 4 ns on, in groups of 32, so
# 480 UI leave 384 bits in every copy at each corner, three more than are compared.
FRAMES = 60
# decisions are read once the dividers and clocks have settled
SETTLE = 1.5e-9
# copies are read late enough that every bit they hold was decided after SETTLE
DES_FROM = 3e-9
WORDS_FROM = 5e-9
COMPARED = 381
PULSE_BITS = 224
PULSE_ONE, PULSE_ZERO, PULSE_A, PULSE_B = 32, 96, 160, 192


class LaneError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------
def serial_pwl(name, node, bits, first_edge, vdd):
    """16 Gb/s PWL whose bit k is centred on first_edge + (k + 0.5) UI."""
    points = [(0.0, bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            centre = first_edge + k * UI
            points += [(centre - EDGE / 2, bits[k - 1]), (centre + EDGE / 2, bits[k])]
    body = " ".join(f"{t * 1e12:.2f}p {vdd if level else 0}" for t, level in points)
    return f"V{name:<9} {node:<8} 0  pwl({body})"


def level(name, node, value, vdd):
    return f"V{name:<9} {node:<8} 0  {vdd if value else 0}"


def register_lines(code, dac, vdd):
    """Static inputs of the register inverters: the inverse of each line."""
    therm, si, sq = picode.code_lines(code)
    lines = [level(f"t{j}_b", f"t{j}_b", not bit, vdd) for j, bit in enumerate(therm)]
    lines += [level("si_b", "si_b", not si, vdd), level("sq_b", "sq_b", not sq, vdd)]
    lines += [level(f"dac{j}_b", f"dac{j}_b", not (dac >> j) & 1, vdd) for j in range(6)]
    return lines


def transmit_sources(victim, neighbour_a, neighbour_b, vdd):
    lines = [line.replace("{vdd}", f"{vdd}") for line in txbench.source_block(list(victim))]
    lead = START - NEIGHBOUR_LEAD
    lines.append(serial_pwl("na", "na_src", neighbour_a, lead, vdd))
    lines.append(serial_pwl("nb", "nb_src", neighbour_b, lead, vdd))
    return lines


def lane_sources(vdd, code, dac, stop):
    bits = 8 * FRAMES
    victim = prbs.prbs7(bits, SEED_VICTIM)
    lines = transmit_sources(victim, prbs.prbs7(bits, SEED_A), prbs.prbs7(bits, SEED_B), vdd)
    lines.append(txbench.clock_pulse("fc", "fc_src", START, PERIOD, vdd=f"{vdd}"))
    lead = START - NEIGHBOUR_LEAD
    lines.append(serial_pwl("ca", "ca_src", prbs.prbs7(bits, SEED_CA), lead, vdd))
    lines.append(serial_pwl("cb", "cb_src", prbs.prbs7(bits, SEED_CB), lead, vdd))
    lines += register_lines(code, dac, vdd)
    # Steps are held to 3 ps. Within the first nanosecond the run aborts (timestep
    # too small) at 4 ps at ff_hr, and at 5 ps at tt and ss_lr.
    lines.append(f".tran 2p {stop * 1e12:.0f}p 0 3p")
    return "\n".join(lines) + "\n", victim


def pulse_pattern():
    victim = np.zeros(PULSE_BITS, dtype=np.uint8)
    victim[PULSE_ONE] = 1
    victim[PULSE_ZERO - 32:PULSE_ZERO + 32] = 1
    victim[PULSE_ZERO] = 0
    neighbour_a = np.zeros(PULSE_BITS, dtype=np.uint8)
    neighbour_a[PULSE_A] = 1
    neighbour_b = np.zeros(PULSE_BITS, dtype=np.uint8)
    neighbour_b[PULSE_B] = 1
    return victim, neighbour_a, neighbour_b


def pulse_sources(vdd):
    victim, neighbour_a, neighbour_b = pulse_pattern()
    lines = transmit_sources(victim, neighbour_a, neighbour_b, vdd)
    lines += [line for line in register_lines(0, 0, vdd) if line.startswith("Vdac")]
    lines.append(f".tran 2p {(START + (PULSE_BITS + 8) * UI) * 1e12:.0f}p")
    return "\n".join(lines) + "\n"


def slot(k):
    """Start of serial slot k at the tx_mux4 pins, the time origin of every bit."""
    return START + k * UI


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
class Runner:
    def __init__(self, corner, folder, reuse=False):
        self.corner = corner
        self.reuse = reuse
        self.folder = pathlib.Path(folder)
        self.header = os.environ.get("SIGNOFF_HEADER")
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        for name, path in (("SIGNOFF_HEADER", self.header), ("SIGNOFF_NETLIST", self.netlist)):
            if path is not None and not pathlib.Path(path).is_file():
                raise LaneError(f"{name} names {path}, which does not exist")
        self.wall = {}

    def run(self, name, deck, includes=None):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for file_name, text in (includes or {}).items():
            (folder / file_name).write_text(text)
        done = folder / f"{name}.log"
        if self.reuse and done.is_file():
            # measuring again from a finished run folder, while designing
            log = done.read_text()
            sim.check_log(log)
            return folder, log
        begin = time.monotonic()
        log = sim.run((ROOT / deck).read_text(), folder, self.corner, self.netlist, self.header, name=name)
        self.wall[name] = time.monotonic() - begin
        return folder, log


def pulses(runner, vdd):
    folder, _ = runner.run("pulse", "benches/lane_pulse.sp", {"pulse_sources.inc": pulse_sources(vdd)})
    data = raw.read(folder / "pulse.raw")
    t, v = data["time"], data["v(dp)"] - data["v(dn)"]

    def settled(first, last):
        window = (t >= slot(first)) & (t <= slot(last))
        if not window.any():
            raise LaneError("pulse run ended before its settling windows")
        return float(np.median(v[window]))

    def cut(centre, base, sign):
        window = (t >= slot(centre - 4)) & (t <= slot(centre + 28))
        return peak.Pulse(t[window], sign * (v[window] - base), base)

    low, high = settled(PULSE_ONE - 12, PULSE_ONE - 2), settled(PULSE_ZERO - 12, PULSE_ZERO - 2)
    plus, minus = cut(PULSE_ONE, low, 1.0), cut(PULSE_ZERO, high, -1.0)
    shift = (PULSE_ZERO - PULSE_ONE) * UI
    minus_aligned = np.interp(plus.time, minus.time - shift, minus.response, left=0.0, right=0.0)
    victim = peak.Pulse(plus.time, (plus.response + minus_aligned) / 2, low)
    low_a, low_b = settled(PULSE_A - 12, PULSE_A - 2), settled(PULSE_B - 12, PULSE_B - 2)
    neighbour_a = cut(PULSE_A, low_a, 1.0)
    neighbour_b = cut(PULSE_B, low_b, 1.0)
    asymmetry = (plus.response.max() - minus.response.max()) / victim.response.max()
    return victim, (neighbour_a, neighbour_b), asymmetry


def phase_table(runner):
    """Slicer clock edge of every code, in seconds after the clock source's edge."""
    folder, _ = runner.run("interp", "benches/interp.sp")
    path = folder / "interp_phase.txt"
    if not path.is_file():
        raise LaneError("the interp deck wrote no interp_phase.txt")
    table = {}
    for line in path.read_text().split("\n"):
        fields = line.split()
        if not fields or fields[0] == "code":
            continue
        try:
            table[int(float(fields[0]))] = float(fields[1]) * 1e-12
        except (ValueError, IndexError) as error:
            raise LaneError(f"phase table line {line!r} is not 'code delay_ps'") from error
    if sorted(table) != list(range(64)):
        raise LaneError("phase table does not hold the 64 codes")
    return {code: START + delay for code, delay in table.items()}


def dac_transfer(runner):
    """Input-referred threshold of every code, interpolated between the codes the DAC deck bisects."""
    _, log = runner.run("dac", "benches/rx_dac.sp")
    found = sim.figures(log)
    measured = {}
    for name, value in found.items():
        if name.startswith("threshold_mv_code"):
            measured[int(name[len("threshold_mv_code"):])] = value * 1e-3
    if len(measured) < 3 or 0 not in measured or 63 not in measured:
        raise LaneError("the DAC deck printed too few thresholds to build a transfer")
    codes = np.array(sorted(measured))
    thresholds = np.array([measured[code] for code in codes])
    return {code: float(np.interp(code, codes, thresholds)) for code in range(64)}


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


def slicer_stream(record, prefix, vdd):
    t = record["time"]
    return words.merge([words.decisions(t, record[f"v({prefix}0)"], record["v(ck)"], vdd, SETTLE, t[-1]),
                        words.decisions(t, record[f"v({prefix}1)"], record["v(ckb)"], vdd, SETTLE, t[-1])])


def slicer_copies(record, kind, vdd):
    """Deserialiser and word-register copies of the data (kind d) or error (kind e) slicers."""
    t = record["time"]
    des = [words.des_bits(t, [record[f"v(q{kind}{number}_{j})"] for j in range(4)], record["v(ck2)"], vdd, DES_FROM)
           for number in (0, 1)]
    word = [words.word_bits(t, [[record[f"v(w{kind}{number}_{j}{k})"] for k in range(4)] for j in range(4)],
                            record["v(ck05)"], vdd, WORDS_FROM) for number in (0, 1)]
    return {"des": des, "word": word}


def measure_lane(record, victim, vdd, threshold, guard):
    """Errors, eye and energy of a lane record.

    A bit is wrong when its decision or a copy of it differs from the sent bit, or when a copy of
    its error sample differs from that sample. Error samples that disagree with the threshold
    (decisions of 1 only, outside +-guard of it) are counted on their own."""
    t = record["time"]
    v = record["v(dp)"] - record["v(dn)"]

    # decisions of the data and error slicers
    stream = slicer_stream(record, "sd", vdd)
    samples = slicer_stream(record, "se", vdd)
    if not np.array_equal(samples.times, stream.times):
        raise LaneError("the error slicers did not decide on the data slicers' edges")
    slicer_check = prbs.compare(stream.bits[:COMPARED], victim)

    # copies of both slicers by one layout, the error copies by the data copies' layout
    data_copies, error_copies = slicer_copies(record, "d", vdd), slicer_copies(record, "e", vdd)
    placed, checks = {}, {}
    for name in ("des", "word"):
        try:
            placed[name], layout, checks[f"{name}_mismatches"] = words.place_copies(stream, data_copies[name])
        except words.WordError:
            checks[f"{name}_lock"] = 0
            continue
        placed[f"error_{name}"], _, checks[f"error_{name}_mismatches"] = words.place_copies(
            samples, error_copies[name], layout)

    # every bit compared once every copy holds it
    if len(placed) < 4:
        # a copy that aligns nowhere counts every compared bit as wrong
        errors, compared = COMPARED, COMPARED
    else:
        covered = np.all([bits >= 0 for bits in placed.values()], axis=0)
        start = int(np.argmax(covered))
        window = slice(start, start + COMPARED)
        if np.count_nonzero(covered[window]) < COMPARED:
            raise LaneError(f"only {np.count_nonzero(covered[window])} bits reached every copy, "
                            f"{COMPARED} are compared")
        sent_check = prbs.compare(stream.bits[window], victim)
        sent = victim[sent_check.shift:sent_check.shift + COMPARED]
        wrong = stream.bits[window] != sent
        checks["slicer_errors"] = int(np.count_nonzero(wrong))
        for name in ("des", "word"):
            stage = placed[name][window] != sent
            checks[f"{name}_errors"] = int(np.count_nonzero(stage))
            wrong |= stage

        # error samples against the threshold where d[k] = 1, and their copies
        # The level is read at the clock crossing, several ps before the slicer decides, so a
        # disagreement is printed but not counted as a bit error.
        levels = np.interp(stream.times[window], t, v)
        judged = (stream.bits[window] == 1) & (np.abs(levels - threshold) > guard)
        stage = judged & (samples.bits[window] != (levels > threshold))
        checks["error_slicer_errors"] = int(np.count_nonzero(stage))
        checks["error_samples_judged"] = int(np.count_nonzero(judged))
        for name in ("des", "word"):
            stage = placed[f"error_{name}"][window] != samples.bits[window]
            checks[f"error_{name}_errors"] = int(np.count_nonzero(stage))
            wrong |= stage
        errors, compared = int(np.count_nonzero(wrong)), COMPARED

    # eye at the slicer inputs over the decisions, each with the bit it sampled
    instants = stream.times[:slicer_check.compared]
    bits = victim[slicer_check.shift:slicer_check.shift + slicer_check.compared]
    height = eye.eye_height(t, v, instants, bits)
    width = eye.eye_width(t, v, instants, bits, UI)
    # a closed eye has no edges, so it gets no margin rather than a fixed one
    margin = peak.timing_margin(width.left, width.right) if width.width > 0 else None

    # energy over the same span
    span = (t >= instants[0] - UI / 2) & (t <= instants[-1] + UI / 2)
    currents = {name: record[f"i({supply})"][span] for name, supply in SUPPLIES.items()}
    energies = energy.block_energy(t[span], currents, vdd)
    per_bit = energy.energy_per_bit(energies, slicer_check.compared, shared=["clock_lane"])
    checks["clock_jitter_pp_ps"] = clock_jitter(t, record["v(ck)"], vdd, instants[0], instants[-1]) * 1e12
    return LaneResult(errors, compared, height, width, margin, per_bit, checks)


def clock_jitter(t, clock, vdd, first, last):
    edges = eye.crossings(t, clock, vdd / 2, "rise")
    return eye.edge_jitter(edges[(edges >= first) & (edges <= last)])


SUPPLIES = {
    "serialiser": "vser",
    "driver": "vdrv",
    "termination": "vterm",
    "amplifier": "vamp",
    "slicers_dac": "vslc",
    "deserialiser": "vdes",
    "interpolator_c2c": "vpi",
    "clock_lane": "vclk",
}


def lane_figures(result, model_height, model_margin):
    figures = dict(result.checks)
    figures.update(prbs_errors=result.errors, prbs_bits=result.compared,
                   eye_height_mv=result.height * 1e3, eye_width_ui=result.width.width / UI,
                   energy_pj_per_bit=result.per_bit.total)
    figures.update({f"energy_{name}_pj": value for name, value in result.per_bit.blocks.items()})
    figures.update(model_eye_height_error_pct=percent_error(model_height, result.height))
    # a closed eye leaves both margin figures out, so their rows fail
    if result.margin is not None:
        figures.update(timing_margin_ps=result.margin * 1e12,
                       model_timing_margin_error_pct=percent_error(model_margin, result.margin))
    return figures


def dac_step(transfer, code):
    """Threshold step at a DAC code, the guard band of the error-sample check."""
    neighbour = code + 1 if code + 1 in transfer else code - 1
    return abs(transfer[neighbour] - transfer[code])


def percent_error(model, measured):
    if measured == 0:
        raise LaneError("a transistor figure of zero cannot anchor an agreement")
    return 100.0 * abs(model - measured) / abs(measured)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Lane bench at one corner.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--reuse", action="store_true", help="measure again from the runs already in the folder")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.dir) if args.dir else ROOT / "build" / "run" / f"lane_{args.corner}"
    vdd = float(os.environ.get("SIGNOFF_VDD", corners.corner(args.corner)["vdd"]))
    runner = Runner(args.corner, folder, args.reuse)
    figures = {}

    # blocks for the model, side by side
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        pulse_job = pool.submit(pulses, runner, vdd)
        table_job = pool.submit(phase_table, runner)
        transfer_job = pool.submit(dac_transfer, runner)
    victim_pulse, neighbours, asymmetry = pulse_job.result()
    table, transfer = table_job.result(), transfer_job.result()

    # first-cut model: lock, codes, eye
    # the lock-bias register moves the sample from the MM lock to the model eye's centre
    lock = peak.mm_lock(victim_pulse)
    early, late = peak.eye_edges(victim_pulse, lock, neighbours)
    aim = lock + (early + late) / 2
    code, code_error = peak.choose_code(table, aim)
    instant = aim + code_error
    dac = peak.dac_code(peak.data_level(victim_pulse, instant), transfer)
    model_height = peak.eye_height(victim_pulse, instant, neighbours)
    early, late = peak.eye_edges(victim_pulse, instant, neighbours)
    model_margin = peak.timing_margin(early, late)
    figures.update(pi_code=code, dac_code=dac, lock_bias_ps=(aim - lock) * 1e12, model_eye_height_mv=model_height * 1e3,
                   model_timing_margin_ps=model_margin * 1e12, pulse_asymmetry_pct=asymmetry * 100,
                   h0_mv=float(victim_pulse.at(instant)) * 1e3)

    # transistor lane with those codes
    stop = START + 8 * FRAMES * UI
    sources, victim = lane_sources(vdd, code, dac, stop)
    before = os.times()
    lane_folder, _ = runner.run("lane", "benches/lane.sp", {"lane_sources.inc": sources})
    after = os.times()
    lane_cpu = after.children_user + after.children_system - before.children_user - before.children_system
    lane_cpu = lane_cpu or float("nan")
    record = raw.read(lane_folder / "lane.raw")
    result = measure_lane(record, victim, vdd, transfer[dac], dac_step(transfer, dac))
    figures.update(lane_figures(result, model_height, model_margin))
    figures.update({f"wall_{name}_s": seconds for name, seconds in runner.wall.items()})
    figures["cpu_lane_s_per_bit"] = lane_cpu / (8 * FRAMES)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, sim.SimError, raw.RawError, peak.ModelError, prbs.PrbsError, eye.EyeError,
            energy.EnergyError, logic.LogicError, OSError, KeyError) as error:
        print(f"lane bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
