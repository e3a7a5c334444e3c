# ---------------------------------------------------------------------------
# agreement.py : model eye against the transistor lane's eye
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import pathlib
import sys

import numpy as np

from . import blocks, corners, eye, lanemodel, logic, prbs, raw, sim, words

UI = blocks.UI
# lane deck conventions: seeds of the victim and its neighbours, settling before the first decision, compared bits
SEED_VICTIM = 0x7F
SEED_A, SEED_B = 0x35, 0x5A
SETTLE = 1.5e-9
COMPARED = 381
LANE_BITS = 512


@dataclasses.dataclass
class EyeAt:
    """Eye edges and height about a sampling phase, the phase taken modulo one UI from the slot grid."""
    phase: float
    early: float | None
    late: float | None
    height: float

    @property
    def width(self):
        return 0.0 if self.early is None else self.late - self.early

    @property
    def margin(self):
        """Distance from the sampling phase to the nearer edge less the allowances; None for a closed eye."""
        if self.early is None:
            return None
        return min(self.late, -self.early) - lanemodel.TIMING_ALLOWANCE


def slot_phase(instants):
    """Mean position of the instants within their UI, counted from the slot grid."""
    angles = 2 * np.pi * (np.asarray(instants) - blocks.START) / UI
    mean = np.angle(np.mean(np.exp(1j * angles)))
    return float((mean % (2 * np.pi)) / (2 * np.pi) * UI)


# ---------------------------------------------------------------------------
# Transistor eye
# ---------------------------------------------------------------------------
def transistor_eye(data, vdd, aperture, victim=None, compared=COMPARED):
    """Eye of the lane record at the slicers' real sampling instants, clock crossing plus aperture."""
    victim = prbs.prbs7(LANE_BITS, SEED_VICTIM) if victim is None else victim
    t = data["time"]
    v = data["v(dp)"] - data["v(dn)"]
    stream = words.merge([words.decisions(t, data["v(sd0)"], data["v(ck)"], vdd, SETTLE, t[-1]),
                          words.decisions(t, data["v(sd1)"], data["v(ckb)"], vdd, SETTLE, t[-1])])
    check = prbs.compare(stream.bits[:compared], victim)
    instants = stream.times[:check.compared] + aperture
    bits = victim[check.shift:check.shift + check.compared]
    width = eye.eye_width(t, v, instants, bits, UI)
    return EyeAt(slot_phase(instants), width.left, width.right, eye.eye_height(t, v, instants, bits))


# ---------------------------------------------------------------------------
# Model eye
# ---------------------------------------------------------------------------
def model_eye(channel, instant, duty_error, neighbour_skews=(0.0, 0.0), edges=None):
    """Model eye of an unskewed bit sampled at instant by the even slicers and duty_error later by the odd ones,
    moved by whole UIs onto the pulse's main cursor.

    The eye comes from edges (an EdgeChannel) when it is given. As in the lane, the height is taken over both
    slicers, the edges are offsets common to both, and the phase is their mean."""
    main = channel.time[np.argmax(channel.pulse)]
    instant = instant + np.round((main - instant) / UI) * UI
    seen = channel if edges is None else edges
    found = lanemodel.eye_edges(seen, instant, 0.0, neighbour_skews, duty_error)
    low_one, high_zero = seen.worst_levels([instant, instant + duty_error], 0.0, neighbour_skews)
    height = float(low_one.min() - high_zero.max())
    phase = float((instant + duty_error / 2) % UI)
    if not found.is_open:
        return EyeAt(phase, None, None, height)
    return EyeAt(phase, found.early - instant, found.late - instant, height)


def pattern_eye(edges, crossing, aperture, duty_error, victim=None, neighbours=None, compared=COMPARED):
    """Model eye over the lane's own bits, sampled where the lane's slicers decide.

    The victim is built from its edges and each neighbour from its response to its own bits. crossing is the
    CK rise after the clock source's edge (the phase table's entry), CKB follows one UI later plus duty_error,
    and every instant is that crossing plus aperture. The first compared decisions after the lane's settling
    time are read, each with the bit whose main cursor it falls on."""
    victim = prbs.prbs7(LANE_BITS, SEED_VICTIM) if victim is None else np.asarray(victim)
    if neighbours is None:
        neighbours = (prbs.prbs7(LANE_BITS, SEED_A), prbs.prbs7(LANE_BITS, SEED_B))
    step = 0.25e-12
    t = np.arange(0.0, victim.size * UI, step)
    v = edges.waveform(t, victim)
    for bits, response in zip(neighbours, (edges.neighbour_a, edges.neighbour_b)):
        for k in np.flatnonzero(bits):
            v += np.interp(t - k * UI, edges.time, response, left=0.0, right=0.0)

    # decisions of both slicers in time order, each moved onto the main cursor of its bit
    main = (np.interp(0.5, edges.rise, edges.time) + np.interp(0.5, edges.fall, edges.time) + UI) / 2
    count = np.arange(2 * victim.size)
    clock = blocks.START + crossing + UI * count + np.where(count % 2 == 1, duty_error, 0.0)
    instants = clock[clock >= SETTLE] + aperture - blocks.START
    decided = np.round((instants - main) / UI).astype(int)
    keep = (decided >= 0) & (instants + UI < t[-1])
    instants, decided = instants[keep][:compared], decided[keep][:compared]
    if instants.size < compared:
        raise lanemodel.ModelError(f"{instants.size} decisions inside {victim.size} bits, {compared} needed")
    bits = victim[decided]
    width = eye.eye_width(t, v, instants, bits, UI)
    return EyeAt(slot_phase(instants + blocks.START), width.left, width.right, eye.eye_height(t, v, instants, bits))


def lane_waveform(edges, t, victim, neighbours, shifts=(0.0, 0.0)):
    """Model slicer input for the lane's own sources, t counted from the victim's first slot.

    The victim is built from its edges and each neighbour from its response to its own bits, sent shifts[i]
    later than the victim's slots."""
    victim = np.asarray(victim)
    if len(neighbours) != 2 or len(shifts) != 2:
        raise lanemodel.ModelError("the lane has two neighbours, each with one shift")
    v = edges.waveform(t, victim)
    for bits, response, shift in zip(neighbours, (edges.neighbour_a, edges.neighbour_b), shifts):
        for k in np.flatnonzero(np.asarray(bits)):
            v += np.interp(t - k * UI - shift, edges.time, response, left=0.0, right=0.0)
    return v


def eye_at_instants(edges, instants, decided, victim, neighbours, shifts=(0.0, 0.0), step=0.25e-12):
    """Model eye at the lane's own sampling instants, each with the index of the victim bit it decided.

    instants are counted from the victim's first slot, as the lane's are from the deck's START, so model and
    transistors are read at the same instants on the same bits."""
    instants = np.asarray(instants, dtype=float)
    decided = np.asarray(decided)
    victim = np.asarray(victim)
    if instants.size == 0 or decided.shape != instants.shape:
        raise lanemodel.ModelError(f"{instants.size} instants for {decided.size} decided bits")
    if decided.dtype.kind not in "iu" or decided.min() < 0 or decided.max() >= victim.size:
        raise lanemodel.ModelError("a decided bit lies outside the victim's bits")
    t = np.arange(instants.min() - UI - 2 * step, instants.max() + UI + 2 * step, step)
    v = lane_waveform(edges, t, victim, neighbours, shifts)
    bits = victim[decided]
    width = eye.eye_width(t, v, instants, bits, UI)
    return EyeAt(slot_phase(instants + blocks.START), width.left, width.right, eye.eye_height(t, v, instants, bits))


def model_at_code(channel, edges, clock, code_clock):
    """Worst-case model eye at a code, sampled where the clock run at that code puts CK and CKB, plus the aperture.

    channel gives the main cursor, edges (the fitted EdgeChannel) the eye, clock the aperture, and code_clock the
    crossing and duty error that blocks.clock_at_code read."""
    crossing, duty_error = code_clock
    return model_eye(channel, crossing + clock.aperture, duty_error, edges=edges)


@dataclasses.dataclass
class Model:
    """Block-run results that the model of one corner is built from."""
    channel: lanemodel.Channel
    edges: lanemodel.EdgeChannel
    fitted: lanemodel.EdgeChannel
    clock: blocks.Clock
    table: np.ndarray


def build_model(runner, vdd):
    """Pulse, edge, crossing, clock and phase-table runs of one corner, and the edge model fitted to the crossings."""
    responses = blocks.pulses(runner, vdd)
    delays = blocks.edges(runner, vdd)
    measured = blocks.crossings(runner, vdd)
    clock, _ = blocks.clock_and_aperture(runner, vdd)
    table = blocks.phase_table(runner)
    channel = lanemodel.Channel(responses.time, responses.pulse, responses.asymmetry,
                                responses.neighbour_a / 2, responses.neighbour_b / 2, responses.midpoint)
    edges = lanemodel.EdgeChannel(responses.time, responses.rise, responses.fall, responses.high, responses.low,
                                  delays, responses.neighbour_a, responses.neighbour_b)
    return Model(channel, edges, edges.fitted(blocks.crossing_pattern(), measured), clock, table)


def model_at_lane_code(runner, vdd, code):
    """The model eye that the lane at code is judged against: its height and margin are the agreement's model side."""
    model = build_model(runner, vdd)
    return model_at_code(model.channel, model.fitted, model.clock, blocks.clock_at_code(runner, vdd, code))


def beside(found, reference):
    """found with its phase moved by one UI where that brings it nearer the reference's phase."""
    shift = np.round((reference.phase - found.phase) / UI) * UI
    return dataclasses.replace(found, phase=float(found.phase + shift))


def absolute(found):
    """Edges on the slot grid, modulo one UI about the phase."""
    if found.early is None:
        return None, None
    return found.phase + found.early, found.phase + found.late


def lane_clock(data, vdd):
    """CK crossing and CKB's duty error in the lane record, read as the clock run at one code reads them."""
    return blocks.read_slicer_clock(data["time"], data["v(ck)"], data["v(ckb)"], vdd, SETTLE)


def percent_error(model, measured):
    if measured is None or model is None or measured == 0:
        return None
    return 100.0 * abs(model - measured) / abs(measured)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Model eye against the transistor lane at the lane's codes.")
    parser.add_argument("--lane", required=True, help="lane run folder holding lane.raw")
    parser.add_argument("--model", required=True,
                        help="model-bench run folder of the same corner; the clock run at the code is added to it")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--code", type=int, required=True, help="interpolator code of the lane run")
    args = parser.parse_args(argv)
    vdd = float(corners.corner(args.corner)["vdd"])

    runner = blocks.Runner(args.corner, args.model, reuse=True)
    for name in ("pulse", "edges", "crossings", "interp", "clock", "aperture"):
        if not (pathlib.Path(args.model) / name / f"{name}.log").is_file():
            raise blocks.BlockError(f"{args.model} holds no finished {name} run")
    model = build_model(runner, vdd)
    channel, fitted, clock, table = model.channel, model.fitted, model.clock, model.table
    code_crossing, code_duty = blocks.clock_at_code(runner, vdd, args.code)
    data = raw.read(pathlib.Path(args.lane) / "lane.raw")
    crossing, duty = lane_clock(data, vdd)

    # worst case at the phase table's clock and at the code run's, and the lane's own bits at the code run's
    # clock and at the lane's
    instant = table[args.code] + clock.aperture
    lane = transistor_eye(data, vdd, clock.aperture)
    found = {
        "model_table_clock": model_eye(channel, instant, clock.duty_error, edges=fitted),
        "model": model_at_code(channel, fitted, clock, (code_crossing, code_duty)),
        "pattern": pattern_eye(fitted, code_crossing, clock.aperture, code_duty),
        "pattern_lane_clock": pattern_eye(fitted, crossing, clock.aperture, duty),
    }
    found = {name: beside(eye_at, lane) for name, eye_at in found.items()}
    found["lane"] = lane

    figures = {}
    for name, eye_at in found.items():
        early, late = absolute(eye_at)
        figures[f"{name}_phase_ps"] = eye_at.phase * 1e12
        figures[f"{name}_height_mv"] = eye_at.height * 1e3
        figures[f"{name}_width_ps"] = eye_at.width * 1e12
        if early is not None:
            figures[f"{name}_early_ps"] = early * 1e12
            figures[f"{name}_late_ps"] = late * 1e12
            figures[f"{name}_margin_ps"] = eye_at.margin * 1e12
    for name in found:
        if name == "lane":
            continue
        if f"{name}_early_ps" in figures and "lane_early_ps" in figures:
            figures[f"{name}_early_error_ps"] = figures[f"{name}_early_ps"] - figures["lane_early_ps"]
            figures[f"{name}_late_error_ps"] = figures[f"{name}_late_ps"] - figures["lane_late_ps"]
        for kind, model, transistor in (("height", found[name].height, lane.height),
                                        ("margin", found[name].margin, lane.margin)):
            error = percent_error(model, transistor)
            if error is not None:
                figures[f"{name}_{kind}_error_pct"] = error
    figures.update(aperture_ps=clock.aperture * 1e12, duty_error_ps=clock.duty_error * 1e12,
                   table_crossing_ps=table[args.code] % (2 * UI) * 1e12, code_crossing_ps=code_crossing * 1e12,
                   code_duty_error_ps=code_duty * 1e12, lane_crossing_ps=crossing * 1e12,
                   lane_duty_error_ps=duty * 1e12)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, lanemodel.ModelError, eye.EyeError, prbs.PrbsError, words.WordError, raw.RawError,
            sim.SimError, logic.LogicError, OSError, KeyError) as error:
        print(f"agreement failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
