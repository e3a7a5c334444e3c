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
# lane deck conventions: victim seed, settling before the first decision, compared bits
SEED_VICTIM = 0x7F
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
    """Model eye of an unskewed bit sampled at instant, moved by whole UIs onto the pulse's main cursor.

    The eye comes from edges (an EdgeChannel) when it is given."""
    main = channel.time[np.argmax(channel.pulse)]
    instant = instant + np.round((main - instant) / UI) * UI
    seen = channel if edges is None else edges
    found = lanemodel.eye_edges(seen, instant, 0.0, neighbour_skews, duty_error)
    height = lanemodel.eye_height(seen, instant, 0.0, neighbour_skews)
    if not found.is_open:
        return EyeAt(instant % UI, None, None, height)
    return EyeAt(float(instant % UI), found.early - instant, found.late - instant, height)


def beside(found, reference):
    """found with its phase moved by one UI where that brings it nearer the reference's phase."""
    shift = np.round((reference.phase - found.phase) / UI) * UI
    return dataclasses.replace(found, phase=float(found.phase + shift))


def absolute(found):
    """Edges on the slot grid, modulo one UI about the phase."""
    if found.early is None:
        return None, None
    return found.phase + found.early, found.phase + found.late


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Model eye against the transistor lane at the lane's codes.")
    parser.add_argument("--lane", required=True, help="lane run folder holding lane.raw")
    parser.add_argument("--model", required=True, help="finished model-bench run folder of the same corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--code", type=int, required=True, help="interpolator code of the lane run")
    args = parser.parse_args(argv)
    vdd = float(corners.corner(args.corner)["vdd"])

    runner = blocks.Runner(args.corner, args.model, reuse=True)
    for name in ("pulse", "edges", "interp", "clock", "aperture"):
        if not (pathlib.Path(args.model) / name / f"{name}.log").is_file():
            raise blocks.BlockError(f"{args.model} holds no finished {name} run")
    responses = blocks.pulses(runner, vdd)
    delays = blocks.edges(runner, vdd)
    clock, _ = blocks.clock_and_aperture(runner, vdd)
    table = blocks.phase_table(runner)
    channel = lanemodel.Channel(responses.time, responses.pulse, responses.asymmetry,
                                responses.neighbour_a / 2, responses.neighbour_b / 2, responses.midpoint)

    edges = lanemodel.EdgeChannel(responses.time, responses.rise, responses.fall, responses.high, responses.low,
                                  delays, responses.neighbour_a, responses.neighbour_b)
    model = model_eye(channel, table[args.code] + clock.aperture, clock.duty_error, edges=edges)
    pulse_only = model_eye(channel, table[args.code] + clock.aperture, clock.duty_error)
    lane = beside(transistor_eye(raw.read(pathlib.Path(args.lane) / "lane.raw"), vdd, clock.aperture), model)
    figures = {}
    for name, found in (("model", model), ("pulse_model", pulse_only), ("lane", lane)):
        early, late = absolute(found)
        figures[f"{name}_phase_ps"] = found.phase * 1e12
        figures[f"{name}_height_mv"] = found.height * 1e3
        figures[f"{name}_width_ps"] = found.width * 1e12
        if early is not None:
            figures[f"{name}_early_ps"] = early * 1e12
            figures[f"{name}_late_ps"] = late * 1e12
    if "model_early_ps" in figures and "lane_early_ps" in figures:
        figures["early_error_ps"] = figures["model_early_ps"] - figures["lane_early_ps"]
        figures["late_error_ps"] = figures["model_late_ps"] - figures["lane_late_ps"]
    figures["aperture_ps"] = clock.aperture * 1e12
    figures["duty_error_ps"] = clock.duty_error * 1e12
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
