# ---------------------------------------------------------------------------
# blocks.py : block runs and readers for the lane model
# ---------------------------------------------------------------------------
import dataclasses
import os
import pathlib
import re
import sys
import threading

import numpy as np

from . import checks, eye, lanemodel, logic, picode, prbs, raw, sim, txbench
from .corners import ROOT

UI = txbench.UI
PERIOD = 2 * UI
START = txbench.START
EDGE = 20e-12
# neighbours launch through a driver only, so they lead the serialised victim
NEIGHBOUR_LEAD = 2 * UI

# ---------------------------------------------------------------------------
# Pulse pattern (serial slots)
# ---------------------------------------------------------------------------
# The victim rests at zero for the +1 pulse and both neighbours' pulses, then
# steps up to one and settles for 11 slots before the -1 pulse, and steps down
# again. A start at one left the pulse run at ff_hr without a time step at
# 30 ps. Every response is read from one slot before its own slot to 11
# after, where the tail is below 0.1 mV.
#
# The low level is read after the neighbours' pulses, because up to slot 8 the
# run is still settling from its start (1.4 mV high at tt). A neighbour's
# crosstalk reaches the slicer at its own slot, two slots ahead of the victim,
# so the +1 pulse and neighbour A hold the next pulse at their window's end.
# Their responses are cut to zero from one slot before that pulse's slot.
PLUS_SLOT = 8
NEIGHBOUR_A_SLOT = 18
NEIGHBOUR_B_SLOT = 28
ONES_FROM = 39
MINUS_SLOT = 50
ZEROS_FROM = 62
PULSE_SLOTS = 74
WINDOW = (-1, 11)
LOW_SPAN = (32, 38)
HIGH_SPAN = (47, 50)
# responses are resampled on the case grid
GRID_STEP = 0.5e-12


class BlockError(RuntimeError):
    pass


@dataclasses.dataclass
class Responses:
    """Responses to one symbol at the slicer input, on a grid relative to the symbol's slot."""
    time: np.ndarray
    plus: np.ndarray
    minus: np.ndarray
    neighbour_a: np.ndarray
    neighbour_b: np.ndarray
    rise: np.ndarray
    fall: np.ndarray
    high: float
    low: float

    @property
    def pulse(self):
        """Response to one antipodal symbol, half the mean of the 0-to-1 and 1-to-0 responses."""
        return (self.plus + self.minus) / 4

    @property
    def asymmetry(self):
        return (self.plus - self.minus) / 4

    @property
    def midpoint(self):
        return (self.high + self.low) / 2

    @property
    def asymmetry_pct(self):
        return 200 * (self.plus.max() - self.minus.max()) / (self.plus.max() + self.minus.max())


def slot(k):
    """Start of serial slot k at the tx_mux4 pins, the time origin of every bit."""
    return START + k * UI


# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------
def serial_pwl(name, node, bits, first_edge, vdd, breakpoints=True):
    """16 Gb/s source whose bit k is centred on first_edge + (k + 0.5) UI, with ramps or with smooth edges."""
    centres = [first_edge + k * UI for k in range(len(bits))]
    if breakpoints:
        return txbench.pwl_source(name, node, txbench.ramp_points(bits, centres, vdd))
    return txbench.smooth_source(name, node, bool(bits[0]), txbench.ramp_edges(bits, centres), vdd)


def level(name, node, value, vdd):
    return f"V{name:<9} {node:<8} 0  {vdd if value else 0}"


def dac_lines(dac, vdd):
    """Register inputs of the error DAC, the complement of each code bit."""
    return [level(f"dac{j}_b", f"dac{j}_b", not (dac >> j) & 1, vdd) for j in range(6)]


def register_lines(code, dac, vdd):
    therm, si, sq = picode.code_lines(code)
    lines = [level(f"t{j}_b", f"t{j}_b", not bit, vdd) for j, bit in enumerate(therm)]
    lines += [level("si_b", "si_b", not si, vdd), level("sq_b", "sq_b", not sq, vdd)]
    return lines + dac_lines(dac, vdd)


def pulse_pattern():
    victim = np.zeros(PULSE_SLOTS, dtype=np.uint8)
    victim[PLUS_SLOT] = 1
    victim[ONES_FROM:] = 1
    victim[MINUS_SLOT] = 0
    victim[ZEROS_FROM:] = 0
    neighbour_a = np.zeros(PULSE_SLOTS, dtype=np.uint8)
    neighbour_a[NEIGHBOUR_A_SLOT] = 1
    neighbour_b = np.zeros(PULSE_SLOTS, dtype=np.uint8)
    neighbour_b[NEIGHBOUR_B_SLOT] = 1
    return victim, neighbour_a, neighbour_b


def serial_sources(victim, neighbour_a, neighbour_b, slots, vdd):
    """Serialiser words of the victim, both neighbours' drivers, the DAC at code 0 and a run of slots."""
    lines = [line.replace("{vdd}", f"{vdd}") for line in txbench.source_block([int(bit) for bit in victim])]
    lead = START - NEIGHBOUR_LEAD
    lines.append(serial_pwl("na", "na_src", neighbour_a, lead, vdd))
    lines.append(serial_pwl("nb", "nb_src", neighbour_b, lead, vdd))
    lines += dac_lines(0, vdd)
    lines.append(f".tran 2p {slot(slots) * 1e12:.0f}p")
    return "\n".join(lines) + "\n"


def pulse_sources(vdd):
    victim, neighbour_a, neighbour_b = pulse_pattern()
    frames = -(-PULSE_SLOTS // 8)
    padded = np.concatenate([victim, np.zeros(8 * frames - PULSE_SLOTS, dtype=np.uint8)])
    return serial_sources(padded, neighbour_a, neighbour_b, PULSE_SLOTS, vdd)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
class Runner:
    """Runs decks at one corner, each in its own folder under the bench's run folder, and keeps the CPU of each.

    A run that a second measurement of the same bench asks for is made once and handed to both."""

    # a subclass that reports each run in its own words sets this False
    announce = True

    def __init__(self, corner, folder, reuse=False, progress=None):
        self.corner = corner
        self.progress = sys.stderr if progress is None else progress
        self.reuse = reuse
        self.folder = pathlib.Path(folder)
        self.header = os.environ.get("SIGNOFF_HEADER")
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        for name, path in (("SIGNOFF_HEADER", self.header), ("SIGNOFF_NETLIST", self.netlist)):
            if path is not None and not pathlib.Path(path).is_file():
                raise BlockError(f"{name} names {path}, which does not exist")
        self.cpu = {}
        self.made = {}
        self.guard = threading.Lock()
        self.waits = {}

    def run(self, name, deck, includes=None, header=None):
        """Runs deck as name in its own folder; the folder and the log.

        header replaces the corner's header file. A name asked for again gets the first run, and asking for it
        with another deck, header or include raises BlockError, because both would share one folder."""
        inputs = (str(deck), header or self.header, tuple(sorted((includes or {}).items())))
        with self.guard:
            wait = self.waits.setdefault(name, threading.Lock())
        # threads asking for one name wait here until the first has made the run
        with wait:
            if name in self.made:
                earlier, folder, log = self.made[name]
                if earlier != inputs:
                    raise BlockError(f"run {name} was asked for twice with different inputs")
                self.report(f"block run {name} at {self.corner} taken from this bench's own run")
                return folder, log
            folder, log = self.make(name, deck, includes, header)
            self.made[name] = (inputs, folder, log)
            return folder, log

    def make(self, name, deck, includes=None, header=None):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for file_name, text in (includes or {}).items():
            (folder / file_name).unlink(missing_ok=True)
            (folder / file_name).write_text(text)
        done = folder / f"{name}.log"
        if self.reuse and done.is_file():
            # measured again from this bench's own finished folder, never in sign-off
            log = done.read_text()
            sim.check_log(log)
            return folder, log
        if self.announce:
            self.report(f"block run {name} at {self.corner} started")
        try:
            log = sim.run((ROOT / deck).read_text(), folder, self.corner, self.netlist, header or self.header,
                          name=name, cpu=self.cpu)
        except sim.SimError:
            if self.announce:
                self.report(f"block run {name} at {self.corner} failed")
            raise
        if self.announce:
            self.report(f"block run {name} at {self.corner} ended, {self.cpu[name]:.1f} CPU s")
        return folder, log

    def cost_figures(self):
        """CPU seconds of each run made here, as cpu_NAME_s."""
        return {f"cpu_{name}_s": seconds for name, seconds in self.cpu.items()}

    def report(self, line):
        # one write a line, so that lines of runs in other threads do not run together
        self.progress.write(line + "\n")
        self.progress.flush()


# ---------------------------------------------------------------------------
# Pulse responses
# ---------------------------------------------------------------------------
def settled(t, v, span):
    window = (t >= slot(span[0])) & (t <= slot(span[1]))
    if not window.any():
        raise BlockError(f"the pulse record ends before slot {span[1]}")
    return float(np.median(v[window]))


def cut(t, v, centre, base, sign, grid, following=None):
    if t[-1] < slot(centre + WINDOW[1]) or t[0] > slot(centre + WINDOW[0]):
        raise BlockError(f"the pulse record does not cover the window of slot {centre}")
    response = sign * (np.interp(slot(centre) + grid, t, v) - base)
    if following is not None:
        response[grid >= (following - centre - 1) * UI] = 0.0
    return response


def read_pulses(t, v):
    """Victim and neighbour responses from the pulse record (differential slicer input)."""
    t = checks.floats("pulse time", t, BlockError)
    v = checks.floats("pulse record", v, BlockError)
    if t.size != v.size or np.any(np.diff(t) <= 0):
        raise BlockError("pulse record axes differ in length or time does not rise")
    grid = np.arange(WINDOW[0] * UI, WINDOW[1] * UI + GRID_STEP / 2, GRID_STEP)
    high, low = settled(t, v, HIGH_SPAN), settled(t, v, LOW_SPAN)
    if high - low <= 0:
        raise BlockError(f"the settled one ({high * 1e3:.1f} mV) is not above the zero ({low * 1e3:.1f} mV)")
    responses = Responses(time=grid,
                          plus=cut(t, v, PLUS_SLOT, low, 1.0, grid, NEIGHBOUR_A_SLOT),
                          minus=cut(t, v, MINUS_SLOT, high, -1.0, grid),
                          neighbour_a=cut(t, v, NEIGHBOUR_A_SLOT, low, 1.0, grid, NEIGHBOUR_B_SLOT),
                          neighbour_b=cut(t, v, NEIGHBOUR_B_SLOT, low, 1.0, grid),
                          rise=cut(t, v, ONES_FROM, low, 1.0, grid) / (high - low),
                          fall=cut(t, v, ZEROS_FROM, high, -1.0, grid) / (high - low),
                          high=high, low=low)
    for name in ("rise", "fall"):
        if abs(getattr(responses, name)[-1] - 1) > 0.05:
            raise BlockError(f"the {name} step ends {getattr(responses, name)[-1]:.3f} of the way, not settled")
    for name in ("plus", "minus"):
        response = getattr(responses, name)
        if response.max() < 0.5 * (high - low):
            raise BlockError(f"the {name} pulse peaks at {response.max() * 1e3:.1f} mV, "
                             f"under half the swing of {(high - low) * 1e3:.1f} mV")
    return responses


def pulses(runner, vdd):
    folder, _ = runner.run("pulse", "benches/lane_pulse.sp", {"pulse_sources.inc": pulse_sources(vdd)})
    data = raw.read(folder / "pulse.raw")
    return read_pulses(data["time"], data["v(dp)"] - data["v(dn)"])


# ---------------------------------------------------------------------------
# Phase table and DAC transfer
# ---------------------------------------------------------------------------
def read_phase_table(text):
    """Slicer clock edge of every code in seconds after the clock source's edge, from 'code delay_ps' lines."""
    table = {}
    for line in text.split("\n"):
        fields = line.split()
        if not fields or fields[0] == "code":
            continue
        try:
            code, delay = float(fields[0]), float(fields[1]) * 1e-12
        except (ValueError, IndexError) as error:
            raise BlockError(f"phase table line {line!r} is not 'code delay_ps'") from error
        if code != int(code) or int(code) in table or not np.isfinite(delay):
            raise BlockError(f"phase table line {line!r} repeats a code or holds no finite delay")
        table[int(code)] = delay
    if sorted(table) != list(range(64)):
        raise BlockError(f"the phase table holds {len(table)} codes, not 0 to 63")
    return np.array([table[code] for code in range(64)])


# every figure that the interp deck prints, the two interpolator rows first
INTERP_FIGURES = (
    "monotonic", "max_step_ps", "min_step_ps", "turn_ps", "handover_ps",
    "path_delay_ps", "tx_delay_ps", "line_delay_ps", "amp_delay_ps", "ppf_delay_ps",
    "lim_delay_ps", "pi_delay_ps", "c2c_delay_ps", "duty_min_pct", "duty_max_pct",
    "pin_rise_ps", "amp_pp_mv", "ppf_i_pp_mv", "ppf_q_pp_mv", "pin_i_pp_mv",
    "pin_q_pp_mv", "pi_out_pp_mv", "lim_cm_mv", "pi_cm_mv", "unit_drain_mv",
    "write_lead_min_ps", "write_lead_max_ps", "clk_chain_mw", "pi_c2c_mw",
)


@dataclasses.dataclass
class PhaseTable:
    delays: np.ndarray
    figures: dict


def read_interp_figures(log):
    """The interp deck's figures, each under the name interp_NAME; BlockError if the deck left one out."""
    found = sim.figures(log)
    missing = [name for name in INTERP_FIGURES if name not in found]
    if missing:
        raise BlockError(f"the interp deck printed no {', '.join(missing)}")
    return {f"interp_{name}": found[name] for name in INTERP_FIGURES}


def interp_run(runner):
    """Phase table and figures of the interp deck, both from one run."""
    folder, log = runner.run("interp", "benches/interp.sp")
    path = folder / "interp_phase.txt"
    if not path.is_file():
        raise BlockError("the interp deck wrote no interp_phase.txt")
    return PhaseTable(read_phase_table(path.read_text()), read_interp_figures(log))


def phase_table(runner):
    return interp_run(runner).delays


DAC_CODES = 64
# the bisection deck reads the string output again at its own codes
STRING_AGREEMENT = 0.5e-3
# range of the threshold against the largest data level and the error slicer's 3-sigma offset
RANGE_FACTOR = 1.2
ERROR_SLICER_OFFSET = 15e-3


def coded(found, prefix):
    """Figures named prefix + code, in volts from mV, by code."""
    values = {}
    for name, value in found.items():
        if not name.startswith(prefix):
            continue
        code = name[len(prefix):]
        if not code.isdigit() or not 0 <= int(code) < DAC_CODES:
            raise BlockError(f"DAC figure {name} names no code from 0 to {DAC_CODES - 1}")
        if not np.isfinite(value):
            raise BlockError(f"DAC figure {name} is not a finite number")
        values[int(code)] = value * 1e-3
    return values


def read_dac_transfer(string_found, threshold_found, aperture=None):
    """Input-referred threshold of every code in volts.

    The string deck gives the DAC output at every code, and the bisection deck the threshold at a few codes.
    Codes between two bisected ones are placed linearly in the DAC output. With aperture, the threshold of a
    bisected code is the difference at the slicer pins at the sampling instant (clock crossing plus aperture)
    on the flip point, the mean of the even and the odd error slicer, as the lane judges it; without it, the
    static difference between the sources on the even slicer's flip point."""
    string = coded(string_found, "string_mv_code")
    if sorted(string) != list(range(DAC_CODES)):
        raise BlockError(f"the string deck printed {len(string)} of the {DAC_CODES} DAC outputs")
    outputs = np.array([string[code] for code in range(DAC_CODES)])
    if np.any(np.diff(outputs) <= 0):
        raise BlockError("the DAC output does not rise with the code")

    bisected = coded(threshold_found, "threshold_mv_code")
    if len(bisected) < 2 or 0 not in bisected or DAC_CODES - 1 not in bisected:
        raise BlockError("the DAC deck bisected too few codes to build a transfer")
    checked = coded(threshold_found, "bisected_string_mv_code")
    for code in bisected:
        if code not in checked:
            raise BlockError(f"the DAC deck printed no DAC output at its bisected code {code}")
        if abs(checked[code] - outputs[code]) > STRING_AGREEMENT:
            raise BlockError(f"the two DAC decks disagree by {abs(checked[code] - outputs[code]) * 1e3:.2f} mV "
                             f"at code {code}")
    codes = np.array(sorted(bisected))
    if aperture is None:
        thresholds = np.array([bisected[code] for code in codes])
    else:
        thresholds = np.array([np.mean([pin_threshold(threshold_found, side, code, aperture)
                                        for side in ("even", "odd")]) for code in codes])
    if np.any(np.diff(thresholds) <= 0):
        raise BlockError("the bisected DAC thresholds do not rise with the code")
    return np.interp(outputs, outputs[codes], thresholds)


PIN_FIGURE = re.compile(r"^pin_(even|odd)_ps(\d+)_mv_code(\d+)$")


def pin_threshold(found, side, code, aperture):
    """Threshold of one error slicer at one code in volts, read at aperture after its clock's crossing from the
    pin differences that the bisection deck prints at instants after the crossing."""
    instants = {}
    for name, value in found.items():
        match = PIN_FIGURE.match(name)
        if match and match.group(1) == side and int(match.group(3)) == code:
            if not np.isfinite(value):
                raise BlockError(f"DAC figure {name} is not a finite number")
            instants[int(match.group(2)) * 1e-12] = value * 1e-3
    if len(instants) < 2:
        raise BlockError(f"the DAC deck printed no pin differences of the {side} slicer at code {code}")
    times = np.array(sorted(instants))
    if not times[0] <= aperture <= times[-1]:
        raise BlockError(f"aperture {aperture * 1e12:.2f} ps lies outside the {side} slicer's instants "
                         f"{times[0] * 1e12:.0f} to {times[-1] * 1e12:.0f} ps at code {code}")
    return float(np.interp(aperture, times, [instants[time] for time in times]))


def dac_transfer(runner, vdd):
    _, string_log = runner.run("dac_string", "benches/rx_dac_string.sp")
    _, log = runner.run("dac", "benches/rx_dac.sp")
    clock, _ = clock_and_aperture(runner, vdd)
    return read_dac_transfer(sim.figures(string_log), sim.figures(log), clock.aperture)


def transfer_figures(thresholds):
    """Range, steps and every code's threshold at the slicer input, in mV."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (DAC_CODES,) or not np.all(np.isfinite(thresholds)):
        raise BlockError(f"a DAC transfer holds {DAC_CODES} finite thresholds")
    steps = np.diff(thresholds)
    figures = {"dac_full_scale_mv": (thresholds[-1] - thresholds[0]) * 1e3, "dac_max_step_mv": steps.max() * 1e3,
               "dac_min_step_mv": steps.min() * 1e3, "dac_monotonic": int(np.all(steps > 0))}
    figures.update({f"dac_threshold_mv_code{code}": value * 1e3 for code, value in enumerate(thresholds)})
    return figures


def range_ratio(full_scale, largest_level):
    """Full scale over 1.2 times the largest data level plus the error slicer's 3-sigma offset, all in volts."""
    if not np.isfinite(largest_level) or largest_level <= 0:
        raise BlockError(f"largest data level {largest_level!r} is not a positive level")
    return full_scale / (RANGE_FACTOR * largest_level + ERROR_SLICER_OFFSET)


def dac_figures(thresholds, largest_level):
    """The transfer's figures, and its range against the largest data level at the slicer input."""
    figures = transfer_figures(thresholds)
    figures["dac_largest_level_mv"] = largest_level * 1e3
    figures["dac_range_ratio"] = range_ratio(figures["dac_full_scale_mv"] * 1e-3, largest_level)
    return figures


# ---------------------------------------------------------------------------
# DAC settling
# ---------------------------------------------------------------------------
# Codes written in turn, the first from the lane's reset code at the lane's
# load time, then one every window. They hold a carry both ways, both ends and
# a write like the lane's own.
SETTLE_CODES = (31, 32, 31, 63, 0, 31, 35)
SETTLE_FIRST = 50e-12
SETTLE_WINDOW = 2e-9
# the settled output is the mean over the last part of each window
SETTLED_SPAN = 100e-12


def settle_writes():
    return SETTLE_FIRST + SETTLE_WINDOW * np.arange(len(SETTLE_CODES) - 1)


def settle_sources(vdd):
    """Register inputs stepping through SETTLE_CODES, the complement of each bit, with the run's transient."""
    writes = settle_writes()
    lines = []
    for bit in range(6):
        levels = [0.0 if (code >> bit) & 1 else vdd for code in SETTLE_CODES]
        points = [(0.0, levels[0])]
        for time, before, after in zip(writes, levels[:-1], levels[1:]):
            points += [(time, before), (time + EDGE, after)]
        body = " ".join(f"{time * 1e12:.0f}p {value:g}" for time, value in points)
        lines.append(f"Vdac{bit}_b dac{bit}_b 0 pwl({body})")
    stop = writes[-1] + SETTLE_WINDOW
    lines.append(f".tran 2p {stop * 1e12:.0f}p 0 2p")
    return "\n".join(lines) + "\n"


def read_settling(t, output, writes, codes):
    """Settling time and glitch of the DAC output (thn - thp) after each write.

    writes holds the time of each write and codes the code before the first write and after each one, so one
    more than writes. The band is one mean step, the settled full scale over 63. A write settles once the output
    stays within the band of its settled value, and its glitch is the largest excursion outside the span between
    the settled values before and after it."""
    t, output = checks.floats("time", t, BlockError), checks.floats("output", output, BlockError)
    writes = checks.floats("writes", writes, BlockError)
    if t.shape != output.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise BlockError("the settling run holds no rising time axis with one output value a point")
    if len(codes) != writes.size + 1 or writes.size == 0 or np.any(np.diff(writes) <= 0):
        raise BlockError("one code before the writes and one after each write are needed, writes in order")
    ends = np.append(writes[1:], t[-1])
    if writes[0] <= t[0] or np.any(ends - writes <= SETTLED_SPAN):
        raise BlockError("the settling run does not cover every write's window")

    def settled(begin, end):
        inside = (t >= max(begin, end - SETTLED_SPAN)) & (t <= end)
        if np.count_nonzero(inside) < 2:
            raise BlockError("too few points to read a settled output")
        return float(np.mean(output[inside]))

    # the run starts from the operating point of the first code
    levels = [settled(t[0], writes[0])] + [settled(begin, end) for begin, end in zip(writes, ends)]
    found = {}
    for code, level in zip(codes, levels):
        found.setdefault(code, level)
    if 0 not in found or DAC_CODES - 1 not in found:
        raise BlockError(f"the settling run writes neither code 0 nor code {DAC_CODES - 1}")
    band = (found[DAC_CODES - 1] - found[0]) / (DAC_CODES - 1)
    if band <= 0:
        raise BlockError("the settled DAC output does not rise from code 0 to 63")

    for begin, end in zip(writes, ends):
        if abs(settled(begin, end - SETTLED_SPAN) - settled(begin, end)) > band / 4:
            raise BlockError(f"the DAC output still moves at {end * 1e9:.2f} ns, at the end of a write's window")

    figures = {"dac_settle_band_mv": band * 1e3}
    times, glitches = [], []
    for index, (begin, end) in enumerate(zip(writes, ends)):
        before, after = levels[index], levels[index + 1]
        inside = (t >= begin) & (t <= end)
        window, values = t[inside], output[inside]
        outside = np.nonzero(np.abs(values - after) > band)[0]
        settle = window[outside[-1]] - begin if outside.size else 0.0
        if settle > end - begin - SETTLED_SPAN:
            raise BlockError(f"the write from code {codes[index]} to {codes[index + 1]} has not settled in its window")
        glitch = max(values.max() - max(before, after), min(before, after) - values.min(), 0.0)
        figures[f"dac_settle_ns_{codes[index]}_to_{codes[index + 1]}"] = settle * 1e9
        figures[f"dac_glitch_mv_{codes[index]}_to_{codes[index + 1]}"] = glitch * 1e3
        times.append(settle)
        glitches.append(glitch)
    figures["dac_settle_ns"] = max(times) * 1e9
    figures["dac_glitch_mv"] = max(glitches) * 1e3
    return figures


def dac_settling(runner, vdd):
    """Settling figures of the error DAC after the writes of SETTLE_CODES, thn - thp behind the lane's loads."""
    folder, _ = runner.run("dac_settle", "benches/rx_dac_settle.sp", {"settle_sources.inc": settle_sources(vdd)})
    data = raw.read(folder / "settle.raw")
    return read_settling(data["time"], data["v(then)"] - data["v(thep)"], settle_writes(), SETTLE_CODES)


# ---------------------------------------------------------------------------
# Serialiser edges
# ---------------------------------------------------------------------------
# Runs of 1 to 5 equal bits, each level in turn, after eight ones. A run of
# LONG_RUN or more counts as long, and each edge is timed against the long
# runs' edges of its own direction.
LONG_RUN = 5
EDGE_LEAD = 8
EDGE_TAIL = 2


def edge_pattern():
    bits = [1] * EDGE_LEAD
    level = 0
    for length in range(1, LONG_RUN + 1):
        for _ in range(2):
            bits += [level] * length
            level ^= 1
    bits += [bits[-1]] * EDGE_TAIL
    bits += [bits[-1]] * (-len(bits) % 8)
    return np.array(bits, dtype=np.uint8)


def runs_before(bits, cap=LONG_RUN):
    """For each transition, its slot, direction (1 rising) and the length of the run before it, capped."""
    found = []
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            length = 1
            while k - 1 - length >= 0 and bits[k - 1 - length] == bits[k - 1]:
                length += 1
            found.append((k, int(bits[k]), min(length, cap)))
    return found


def edge_sources(vdd):
    bits = edge_pattern()
    lines = [line.replace("{vdd}", f"{vdd}") for line in txbench.source_block([int(bit) for bit in bits])]
    lines.append(f".tran 2p {slot(len(bits)) * 1e12:.0f}p")
    return "\n".join(lines) + "\n"


def read_edges(t, serial, vdd, bits, first=0.0):
    """Delay of each (direction, run) edge at the serialiser's output against the long-run edge of its direction.

    Crossings before first, where a run may still leave its operating point, are not read."""
    t = checks.floats("edge time", t, BlockError)
    serial = checks.floats("serialiser output", serial, BlockError)
    if t.size != serial.size:
        raise BlockError("edge record axes differ in length")
    crossings = np.sort(np.concatenate([eye.crossings(t, serial, vdd / 2, "rise"),
                                        eye.crossings(t, serial, vdd / 2, "fall")]))
    crossings = crossings[crossings > first]
    transitions = runs_before(bits)
    if crossings.size != len(transitions):
        raise BlockError(f"{crossings.size} crossings at the serialiser output for {len(transitions)} transitions")
    delays = {}
    for (k, direction, length), crossing in zip(transitions, crossings):
        delays.setdefault((direction, length), []).append(crossing - slot(k))
    for direction in (0, 1):
        for length in range(1, LONG_RUN + 1):
            if (direction, length) not in delays:
                raise BlockError(f"no {'rising' if direction else 'falling'} edge after a run of {length}")
    reference = {direction: np.mean(delays[(direction, LONG_RUN)]) for direction in (0, 1)}
    spread = max(np.ptp(values) for values in delays.values())
    if spread > 0.5 * UI:
        raise BlockError("edges of one kind differ by more than half a UI, so a crossing was missed")
    return {key: float(np.mean(values) - reference[key[0]]) for key, values in delays.items()}


def edges(runner, vdd):
    folder, _ = runner.run("edges", "benches/tx_edges.sp", {"edge_sources.inc": edge_sources(vdd)})
    data = raw.read(folder / "edges.raw")
    return read_edges(data["time"], data["v(serial)"], vdd, edge_pattern())


# ---------------------------------------------------------------------------
# Crossings at the slicer input
# ---------------------------------------------------------------------------
# The driver and the front end are not linear, so a crossing at the slicer
# input moves with the run before the transition and the run before that, by
# 6.6 ps at tt after a single one. The crossing run sends every pair of run
# lengths, 1 to 4 and long (6 bits), as a rising and as a falling transition,
# through the pulse deck with quiet neighbours.
CROSSING_LEAD = 8
CROSSING_TAIL = 8


def run_pairs(lengths=LONG_RUN):
    """Run lengths in which every ordered pair of 1..lengths follows once (a de Bruijn sequence)."""
    # Hierholzer's walk over the pairs, built back to front
    sequence = []
    visited = set()
    stack = [1]
    while stack:
        last = stack[-1]
        following = next((n for n in range(1, lengths + 1) if (last, n) not in visited), None)
        if following is None:
            sequence.append(stack.pop())
        else:
            visited.add((last, following))
            stack.append(following)
    return sequence[::-1]


def crossing_pattern():
    """Zeros, then the run pairs twice, the second pass one run out of step so each pair also takes the other
    direction, then a long tail."""
    pairs = run_pairs()
    lengths = pairs + pairs[1:]
    bits = [0] * CROSSING_LEAD
    level = 1
    for length in lengths:
        bits += [level] * (LONG_RUN + 1 if length == LONG_RUN else length)
        level ^= 1
    bits += [level] * CROSSING_TAIL
    bits += [level] * (-len(bits) % 8)
    return np.array(bits, dtype=np.uint8)


def crossing_sources(vdd):
    bits = crossing_pattern()
    quiet = np.zeros(len(bits), dtype=np.uint8)
    return serial_sources(bits, quiet, quiet, len(bits), vdd)


def read_crossings(t, v, bits):
    """Mean crossing of zero at the slicer input of every (direction, run, run before) transition, after its slot."""
    t = checks.floats("crossing time", t, BlockError)
    v = checks.floats("crossing record", v, BlockError)
    if t.size != v.size or np.any(np.diff(t) <= 0):
        raise BlockError("crossing record axes differ in length or time does not rise")
    found = np.sort(np.concatenate([eye.crossings(t, v, 0.0, "rise"), eye.crossings(t, v, 0.0, "fall")]))
    # the run starts from an operating point on the wrong side of zero
    found = found[found > slot(CROSSING_LEAD // 2)]
    moves = lanemodel.transitions(bits, LONG_RUN)
    if found.size != len(moves):
        raise BlockError(f"{found.size} crossings at the slicer input for {len(moves)} transitions")
    times = {}
    for (k, direction, run, prev), crossing in zip(moves, found):
        times.setdefault((direction, run, prev), []).append(crossing - slot(k))
    for direction in (0, 1):
        for run in range(1, LONG_RUN + 1):
            for prev in range(1, LONG_RUN + 1):
                if (direction, run, prev) not in times:
                    raise BlockError(f"no transition of direction {direction} after runs {prev} and {run}")
    if max(np.ptp(values) for values in times.values()) > 0.25 * UI:
        raise BlockError("crossings of one kind differ by more than a quarter UI, so one was missed")
    return {key: float(np.mean(values)) for key, values in times.items()}


def crossing_record(runner, vdd):
    folder, _ = runner.run("crossings", "benches/lane_pulse.sp", {"pulse_sources.inc": crossing_sources(vdd)})
    return raw.read(folder / "pulse.raw")


def crossings(runner, vdd):
    data = crossing_record(runner, vdd)
    return read_crossings(data["time"], data["v(dp)"] - data["v(dn)"], crossing_pattern())


def crossings_and_edges(runner, vdd):
    """Serialiser edges at tx_mux4's output and crossings at the slicer input, both from the crossing run."""
    data = crossing_record(runner, vdd)
    bits = crossing_pattern()
    delays = read_edges(data["time"], data["v(serial)"], vdd, bits, slot(CROSSING_LEAD // 2))
    return delays, read_crossings(data["time"], data["v(dp)"] - data["v(dn)"], bits)


# ---------------------------------------------------------------------------
# Slicer clocks at one code
# ---------------------------------------------------------------------------
# The lane's CK crosses 1.7 ps after the phase table's edge of its code, and
# its CKB is 3.3 ps late at tt (code 23) and 1.5 ps early at ss_lr (code 45),
# where the converter driven by a clean sine shows 0.02 ps. The clock lane is
# therefore run on its own at the code, with the lane's clock neighbours, and
# read once the converter's AC coupling has settled.
SEED_CA, SEED_CB = 0x1B, 0x66
CLOCK_CODE_FROM = 3e-9
CLOCK_CODE_STOP = 4.5e-9


def clock_code_sources(vdd, code, stop=CLOCK_CODE_STOP, quiet=False):
    """Sources of the clock run at one code, its clock line's neighbours sending PRBS7 or held at zero."""
    slots = int(np.ceil(stop / UI)) + 8
    lead = START - NEIGHBOUR_LEAD
    neighbour_a, neighbour_b = prbs.prbs7(slots, SEED_CA), prbs.prbs7(slots, SEED_CB)
    if quiet:
        neighbour_a, neighbour_b = np.zeros_like(neighbour_a), np.zeros_like(neighbour_b)
    lines = [txbench.clock_pulse("fc", "fc_src", START, PERIOD, vdd=f"{vdd}"),
             serial_pwl("ca", "ca_src", neighbour_a, lead, vdd),
             serial_pwl("cb", "cb_src", neighbour_b, lead, vdd)]
    therm, si, sq = picode.code_lines(code)
    lines += [level(f"t{j}_b", f"t{j}_b", not bit, vdd) for j, bit in enumerate(therm)]
    lines += [level("si_b", "si_b", not si, vdd), level("sq_b", "sq_b", not sq, vdd)]
    lines.append(f".tran 2p {stop * 1e12:.0f}p 0 3p")
    return "\n".join(lines) + "\n"


def read_slicer_clock(t, ck, ckb, vdd, first):
    """Mean CK rise after the clock source's edge, modulo one period, and CKB's mean delay after CK less one UI."""
    rises = eye.crossings(t, ck, vdd / 2, "rise")
    rises = rises[rises >= first]
    rises_b = eye.crossings(t, ckb, vdd / 2, "rise")
    following = np.searchsorted(rises_b, rises)
    rises, following = rises[following < rises_b.size], following[following < rises_b.size]
    if rises.size < 8:
        raise BlockError(f"{rises.size} CK rises with a CKB rise after them, at least 8 needed")
    gaps = rises_b[following] - rises
    if np.any(np.abs(gaps - UI) > UI / 2):
        raise BlockError("CKB does not rise near the middle of every CK period")
    angles = 2 * np.pi * (rises - START) / PERIOD
    crossing = (np.angle(np.mean(np.exp(1j * angles))) % (2 * np.pi)) / (2 * np.pi) * PERIOD
    return float(crossing), float(np.mean(gaps) - UI)


def grid_residuals(t, clock, vdd, first, count):
    """The first count rises after first, each less its own place on the ideal period grid."""
    rises = eye.crossings(t, clock, vdd / 2, "rise")
    rises = rises[rises >= first]
    if rises.size < count:
        raise BlockError(f"{rises.size} clock rises after {first * 1e12:.0f} ps, {count} needed")
    rises = rises[:count]
    if np.any(np.abs(np.diff(rises) - PERIOD) > PERIOD / 4):
        raise BlockError("a clock rise is missing or doubled, so the rises do not follow the period")
    return rises - PERIOD * np.arange(count)


def edge_spread(residuals):
    """Peak-to-peak spread of edges about their ideal period grid."""
    residuals = checks.floats("edge residuals", residuals, BlockError)
    return float(np.ptp(residuals))


def crosstalk_move(switching, quiet):
    """Largest move of one edge from its mean place, counting only the part the switching neighbours add."""
    switching = checks.floats("edges with switching neighbours", switching, BlockError)
    quiet = checks.floats("edges with quiet neighbours", quiet, BlockError)
    if switching.size != quiet.size:
        raise BlockError(f"{switching.size} edges with switching neighbours against {quiet.size} with quiet ones")
    moves = np.abs(switching - quiet - np.mean(switching - quiet))
    if moves.max() > PERIOD / 4:
        raise BlockError("the two runs' edges are not the same edges, one run starts a period later")
    return float(moves.max())


# clock edges read by the crosstalk runs, from the same start as the clock run at a code
CROSSTALK_EDGES = 11


def clock_crosstalk(runner, vdd, code):
    """Slicer clock edge spread with the clock line's neighbours switching and quiet, and the crosstalk's share."""
    residuals = {}
    for kind in ("switching", "quiet"):
        folder, _ = runner.run(f"clock_{kind}{code}", "benches/clock_code.sp",
                               {"clock_sources.inc": clock_code_sources(vdd, code, quiet=kind == "quiet")})
        data = raw.read(folder / "clock.raw")
        for pin in ("ck", "ckb"):
            residuals[kind, pin] = grid_residuals(data["time"], data[f"v({pin})"], vdd, CLOCK_CODE_FROM,
                                                  CROSSTALK_EDGES)
    figures = {}
    for pin in ("ck", "ckb"):
        figures[f"{pin}_spread_switching"] = edge_spread(residuals["switching", pin])
        figures[f"{pin}_spread_quiet"] = edge_spread(residuals["quiet", pin])
        figures[f"{pin}_crosstalk"] = crosstalk_move(residuals["switching", pin], residuals["quiet", pin])
    return figures


def clock_at_code(runner, vdd, code):
    folder, _ = runner.run(f"clock_code{code}", "benches/clock_code.sp",
                           {"clock_sources.inc": clock_code_sources(vdd, code)})
    data = raw.read(folder / "clock.raw")
    return read_slicer_clock(data["time"], data["v(ck)"], data["v(ckb)"], vdd, CLOCK_CODE_FROM)


# ---------------------------------------------------------------------------
# Slicer clock and aperture
# ---------------------------------------------------------------------------
@dataclasses.dataclass
class Clock:
    duty_ck: float
    duty_ckb: float
    duty_error: float
    aperture: float
    window: float


def duty_cycle(t, clock, vdd, first):
    """High time over the period, averaged over the whole periods after first."""
    rises = eye.crossings(t, clock, vdd / 2, "rise")
    falls = eye.crossings(t, clock, vdd / 2, "fall")
    rises = rises[rises >= first]
    if rises.size < 3:
        raise BlockError("fewer than three clock periods to measure a duty cycle on")
    highs = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise BlockError("a clock period holds no single falling edge")
        highs.append((inside[0] - begin) / (end - begin))
    return float(np.mean(highs))


def odd_delay(t, ck, ckb, vdd, first):
    """Mean time from each CK rise to the next CKB rise, less one UI: the odd slicers' sampling error."""
    rises = eye.crossings(t, ck, vdd / 2, "rise")
    rises_b = eye.crossings(t, ckb, vdd / 2, "rise")
    rises = rises[(rises >= first) & (rises < rises_b.max(initial=-np.inf))]
    if rises.size < 2:
        raise BlockError("fewer than two CK rises with a CKB rise after them")
    following = rises_b[np.searchsorted(rises_b, rises, side="right")]
    gaps = following - rises
    if np.any(gaps > 0.75 * PERIOD) or np.any(gaps < 0.25 * PERIOD):
        raise BlockError("CKB does not rise near the middle of every CK period")
    return float(np.mean(gaps) - UI)


def read_aperture(steps, decisions):
    """Aperture offset and the width of the window in which the outcome is not set by the step's time alone.

    steps holds, for each clock edge, the data's zero crossing at the slicer pins less the clock's mid-rail
    crossing, and decisions is 1 where the slicer took the level after the step. The aperture is the middle of
    the span between the earliest step missed and the latest step caught. A slicer that remembers its previous
    decision catches and misses steps in turn over a window, and the width of that window is returned as well."""
    steps = checks.floats("steps", steps, BlockError)
    decisions = np.asarray(decisions)
    if decisions.shape != steps.shape or not np.all((decisions == 0) | (decisions == 1)):
        raise BlockError("decisions must be 0 or 1, one for each step")
    caught, missed = steps[decisions == 1], steps[decisions == 0]
    if caught.size == 0 or missed.size == 0:
        raise BlockError("the steps do not bracket the aperture")
    if caught.min() > missed.min() or missed.max() < caught.max():
        raise BlockError("the earliest step was missed or the latest step caught")
    return float((caught.max() + missed.min()) / 2), float(max(caught.max() - missed.min(), 0.0))


# aperture runs: data swing at the pins, first step probing the source delay, and the swept steps
APERTURE_SWING = 0.025
PROBE_STEP = 150e-12
CLOCK_FROM = 250e-12
CLOCK_STOP = 450e-12
STEPS = 26
DECISION_DELAY = 90e-12
APERTURE_STEP = 2e-12


def step_offsets(count=STEPS, first=2.5e-12, spacing=1e-12):
    """Step times after each clock edge, CK and CKB rises taken in turn.

    The data toggles at every step, so the steps at CK rises fall and those at CKB rises rise. Each kind sweeps
    from first at spacing, the rising steps half a spacing behind the falling ones."""
    index = np.arange(count)
    return first + spacing * (index // 2) + spacing / 2 * (index % 2)


def data_sources(vdd, crossings, first_level):
    """Differential data PWL stepping between +-swing with its ramps centred on crossings."""
    common = 0.671 * vdd
    sign, points = first_level, [(0.0, first_level)]
    for centre in crossings:
        points += [(centre - EDGE / 2, sign), (centre + EDGE / 2, -sign)]
        sign = -sign
    lines = []
    for name, node, polarity in (("datp", "datp", 1), ("datn", "datn", -1)):
        body = " ".join(f"{t * 1e12:.3f}p {common + polarity * level * APERTURE_SWING:.5f}" for t, level in points)
        lines.append(f"V{name:<9} {node:<8} 0  pwl({body})")
    return lines


def aperture_sources(vdd, crossings, stop):
    # 2 ps steps moved the aperture by 0.05 ps or less at every corner. The data sources keep their
    # breakpoints, because as behavioural sources one step's decision turned at ff (0.38 ps).
    lines = data_sources(vdd, crossings, 1)
    return "\n".join(lines + [f".tran 1p {stop * 1e12:.0f}p 0 {APERTURE_STEP * 1e12:g}p"]) + "\n"


def pin_crossings(t, data, near, reach=30e-12):
    """The one zero crossing of the differential data within reach of each time in near."""
    found = np.sort(np.concatenate([eye.crossings(t, data, 0.0, "rise"), eye.crossings(t, data, 0.0, "fall")]))
    result = []
    for time in near:
        inside = found[(found > time - reach) & (found < time + reach)]
        if inside.size != 1:
            raise BlockError(f"{inside.size} data crossings within {reach * 1e12:.0f} ps of {time * 1e12:.1f} ps")
        result.append(inside[0])
    return np.array(result)


def clock_edges(t, ck, ckb, vdd, first, count):
    """The first count rises of CK and CKB after first, in time order, and which of them are CKB."""
    rises = eye.crossings(t, ck, vdd / 2, "rise")
    rises_b = eye.crossings(t, ckb, vdd / 2, "rise")
    rises, rises_b = rises[rises >= first], rises_b[rises_b >= first]
    edges = np.concatenate([rises, rises_b])
    odd = np.concatenate([np.zeros(rises.size, bool), np.ones(rises_b.size, bool)])
    order = np.argsort(edges)
    if order.size < count:
        raise BlockError(f"{order.size} clock edges after {first * 1e12:.0f} ps, {count} needed")
    return edges[order][:count], odd[order][:count]


def clock_and_aperture(runner, vdd):
    """Duty cycle of CK and CKB, then the aperture offset from data steps swept across the rises of both."""
    folder, _ = runner.run("clock", "benches/slicer_aperture.sp",
                           {"aperture_sources.inc": aperture_sources(vdd, [PROBE_STEP], CLOCK_STOP)})
    data = raw.read(folder / "aperture.raw")
    t = data["time"]
    latency = pin_crossings(t, data["v(dp)"] - data["v(dn)"], [PROBE_STEP])[0] - PROBE_STEP
    first, _ = clock_edges(t, data["v(ck)"], data["v(ckb)"], vdd, CLOCK_FROM, 2)
    edges = first[0] + PERIOD * (np.arange(STEPS) // 2) + (first[1] - first[0]) * (np.arange(STEPS) % 2)
    offsets = step_offsets()
    targets = edges + offsets

    stop = edges[-1] + PERIOD
    folder, _ = runner.run("aperture", "benches/slicer_aperture.sp",
                           {"aperture_sources.inc": aperture_sources(vdd, targets - latency, stop)})
    data = raw.read(folder / "aperture.raw")
    t = data["time"]
    # the converter's AC coupling settles over the first nanoseconds, so the duty cycle is read in the second half
    settled = edges[STEPS // 2]
    duty_ck = duty_cycle(t, data["v(ck)"], vdd, settled)
    duty_ckb = duty_cycle(t, data["v(ckb)"], vdd, settled)
    duty_error = odd_delay(t, data["v(ck)"], data["v(ckb)"], vdd, settled)

    # the steps are timed against the edges of this run
    rises, odd = clock_edges(t, data["v(ck)"], data["v(ckb)"], vdd, CLOCK_FROM - 5e-12, STEPS)
    if np.max(np.abs(rises - edges)) > 5e-12 or not np.array_equal(odd, np.arange(STEPS) % 2 == 1):
        raise BlockError("the clock edges of the aperture run are more than 5 ps from those of the clock run")
    crossings = pin_crossings(t, data["v(dp)"] - data["v(dn)"], targets)
    # each slicer is read after its own edge only, because the other one is deciding then
    taken = np.zeros(STEPS, dtype=bool)
    taken[odd] = logic.sample(t, data["v(sd1)"], rises[odd] + DECISION_DELAY, vdd) == 1
    taken[~odd] = logic.sample(t, data["v(sd0)"], rises[~odd] + DECISION_DELAY, vdd) == 1
    # the data starts high, so even steps fall and odd steps rise
    rising = np.arange(STEPS) % 2 == 1
    caught = (taken == rising).astype(int)
    steps = crossings - rises
    found = [read_aperture(steps[rising == direction], caught[rising == direction]) for direction in (False, True)]
    return Clock(duty_ck=duty_ck, duty_ckb=duty_ckb, duty_error=duty_error,
                 aperture=float(np.mean([aperture for aperture, _ in found])),
                 window=max(window for _, window in found)), found
