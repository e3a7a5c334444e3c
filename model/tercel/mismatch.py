# ---------------------------------------------------------------------------
# mismatch.py : seeded threshold offsets and their measurements
# ---------------------------------------------------------------------------
import math
import re
import statistics
import zlib

import numpy as np

# sigma of delvtrand on one fin, scaled by 1/sqrt(nfin)
SIGMA_ONE_FIN = 0.025
PERIOD = 125e-12
UNITS = 16


class MismatchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
def logical_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw_line in text.splitlines():
        line = raw_line.split(";")[0].rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MismatchError(f"continuation with nothing before it: {raw_line!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """Every .subckt of a netlist as {name: (ports, body lines)}, names in lower case."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MismatchError(f"nested .subckt {words[1]} inside {current[0]}")
            current = (words[1].lower(), [word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise MismatchError(".ends with no .subckt open")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise MismatchError(f".subckt {current[0]} has no .ends")
    return found


def transistors(body, cell="subcircuit"):
    """(name, nfin) of every transistor in a subcircuit body."""
    devices = []
    for line in body:
        words = line.split()
        head = words[0][0].lower()
        if head == "x":
            # an instance inside the cell would carry no mismatch of its own
            raise MismatchError(f"{cell} instantiates {words[0]}; only flat cells are seeded")
        if head != "n":
            continue
        settings = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if "delvtrand" in settings:
            raise MismatchError(f"{cell}: {words[0]} already sets delvtrand")
        try:
            nfin = int(settings["nfin"])
        except (KeyError, ValueError) as error:
            raise MismatchError(f"{cell}: {words[0]} has no whole-number nfin") from error
        if nfin < 1:
            raise MismatchError(f"{cell}: {words[0]} has nfin {nfin}")
        devices.append((words[0], nfin))
    if not devices:
        raise MismatchError(f"{cell} holds no transistor")
    return devices


def draw(cell, device, nfin, seed):
    """delvtrand of one device in volts, fixed by the seed, the cell and the device name."""
    sequence = np.random.SeedSequence([seed, zlib.crc32(cell.lower().encode()), zlib.crc32(device.lower().encode())])
    return float(np.random.default_rng(sequence).normal(0.0, SIGMA_ONE_FIN / math.sqrt(nfin)))


def seeded_copy(netlist_text, cell, seed):
    """The cell renamed CELL_sSEED, with delvtrand on each transistor, and the draws by device."""
    cells = subcircuits(netlist_text)
    if cell.lower() not in cells:
        raise MismatchError(f"the netlist holds no subcircuit {cell}")
    ports, body = cells[cell.lower()]
    nfins = dict(transistors(body, cell))
    name = f"{cell}_s{seed}"
    lines, shifts = [f".subckt {name} {' '.join(ports)}"], {}
    for line in body:
        device = line.split()[0]
        if device in nfins:
            shifts[device] = draw(cell, device, nfins[device], seed)
            line = f"{line} delvtrand={shifts[device]:.6e}"
        lines.append(line)
    lines.append(f".ends {name}")
    return name, "\n".join(lines) + "\n", shifts


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
def flip_point(levels, decisions):
    """Input level where the decisions of a rising ramp turn from 0 to 1.

    The zeros are counted rather than the first 1 found, so a lone bubble
    near the flip moves the answer by one step at most.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size < 4:
        raise MismatchError("levels and decisions must be equal 1-D records of at least 4 cycles")
    if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise MismatchError("the ramp levels do not rise in every cycle")
    if not np.all(np.isin(decisions, (0, 1))):
        raise MismatchError("decisions must be 0 or 1")
    zeros = int(np.count_nonzero(decisions == 0))
    if zeros == 0 or zeros == levels.size:
        raise MismatchError(f"no flip inside the ramp ({levels[0]:.4g} to {levels[-1]:.4g})")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise MismatchError("the ramp does not start at 0 and end at 1")
    return float((levels[zeros - 1] + levels[zeros]) / 2)


def sample(time, values, instants):
    """Values of a waveform at given instants, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MismatchError("an instant falls outside the run")
    return np.interp(instants, time, values)


def crossings(time, values, level, rising=True):
    """Times at which a waveform crosses a level, interpolated."""
    time = np.asarray(time, dtype=float)
    shifted = np.asarray(values, dtype=float) - level
    if rising:
        index = np.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    else:
        index = np.nonzero((shifted[:-1] >= 0) & (shifted[1:] < 0))[0]
    fraction = shifted[index] / (shifted[index] - shifted[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def spread(values):
    """Mean, sigma and the 3-sigma extent about zero (|mean| + 3 sigma)."""
    values = [float(value) for value in values]
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise MismatchError("a spread needs at least two finite values")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    return mean, sigma, abs(mean) + 3 * sigma


def worst(figures):
    """(key, value) of the largest figure in a mapping."""
    if not figures:
        raise MismatchError("no figures to take the worst of")
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


def read_values(log, names):
    """Numbers echoed as 'name = number' for every name asked, all of them finite."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1).lower() in names:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise MismatchError(f"garbled value in {line!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise MismatchError(f"the log lacks {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    if not all(math.isfinite(value) for value in found.values()):
        raise MismatchError("a value in the log is not finite")
    return found


# ---------------------------------------------------------------------------
# Interpolator
# ---------------------------------------------------------------------------
def code_currents(i_side, q_side, code):
    """Signed I and Q currents of a code from the unit currents on each side."""
    from . import picode

    if len(i_side) != UNITS or len(q_side) != UNITS:
        raise MismatchError(f"{UNITS} unit currents are needed on each side")
    therm, si, sq = picode.code_lines(code)
    i_current = sum(current for current, line in zip(i_side, therm) if not line)
    q_current = sum(current for current, line in zip(q_side, therm) if line)
    return i_current * (1 if si else -1), q_current * (1 if sq else -1)


def phase_table(i_side, q_side, period=PERIOD):
    """Output delay of the 64 codes in seconds, for quadrature inputs of equal amplitude."""
    from . import picode

    delays = []
    for code in range(picode.CODES):
        i_current, q_current = code_currents(i_side, q_side, code)
        delays.append((math.atan2(q_current, i_current) % (2 * math.pi)) / (2 * math.pi) * period)
    return np.unwrap(np.array(delays), period=period)


def table_map(i_side, q_side, nominal, period=PERIOD):
    """Delays of the 64 codes, read off a measured unseeded table at each code's share of Q current.

    Within a quadrant the measured delay is taken as a function of Q / (|I| + |Q|) alone, so the shape of the
    real I and Q waveforms carries over from the table.
    """
    from . import picode

    nominal = np.asarray(nominal, dtype=float)
    if nominal.shape != (picode.CODES,):
        raise MismatchError(f"a phase table needs {picode.CODES} delays, got {nominal.size}")
    ends = np.append(nominal, nominal[0] + period)
    delays = []
    for code in range(picode.CODES):
        quadrant = code // UNITS
        i_current, q_current = code_currents(i_side, q_side, code)
        share = abs(q_current) / (abs(i_current) + abs(q_current))
        steps = np.arange(UNITS + 1) / UNITS
        shares = steps if quadrant % 2 == 0 else 1 - steps
        segment = ends[UNITS * quadrant:UNITS * quadrant + UNITS + 1]
        order = np.argsort(shares)
        delays.append(float(np.interp(share, shares[order], segment[order])))
    return np.array(delays)


def largest_step(delays, period=PERIOD):
    """Largest step of the codes and of the wrap from the last back to the first."""
    delays = np.asarray(delays, dtype=float)
    steps = np.diff(np.append(delays, delays[0] + period))
    if np.any(steps <= 0):
        raise MismatchError("the phase table does not rise at every code")
    return float(steps.max())


# ---------------------------------------------------------------------------
# Offset table
# ---------------------------------------------------------------------------
TABLE_CORNERS = ("tt", "ss", "ff")
TABLE_COLUMNS = ("corner", "seed", "slicer_mv", "amp_mv")
TABLE_BITS = 8

TABLE_BANNER = """\
# ---------------------------------------------------------------------------
# mismatch.txt : generated by make mismatch, never edited by hand
# ---------------------------------------------------------------------------

# Static offsets at the slicer input of every seed in mV, written by
#     {command}
# The data-slicer offset is referred to the sources behind rx_amp's two 260 ohm
# loads, with inp at rx_amp's outp level, and the rx_amp offset is its
# differential output less that of the unseeded amplifier. The model bench
# gives bit b the two offsets of seed b + 1, and takes the root-sum-square of
# their 3-sigma extents into the voltage margin.
"""


def table_text(found, command):
    """Offset table from {corner: {"slicer": {seed: volts}, "amp": {seed: volts}}}."""
    lines = [TABLE_BANNER.format(command=command), f"{'corner':<8}{'seed':<6}{'slicer_mv':>10}  {'amp_mv':>8}"]
    for corner in TABLE_CORNERS:
        if corner not in found:
            raise MismatchError(f"the offset table needs {corner}, which was not run")
        slicer, amp = found[corner]["slicer"], found[corner]["amp"]
        if sorted(slicer) != sorted(amp):
            raise MismatchError(f"{corner}: the slicer and rx_amp runs cover different seeds")
        for seed in sorted(slicer):
            lines.append(f"{corner:<8}{seed:<6}{slicer[seed] * 1e3:>+10.3f}  {amp[seed] * 1e3:>+8.3f}")
    text = "\n".join(lines) + "\n"
    read_table(text)
    return text


def read_table(text):
    """{corner: {"slicer": {seed: volts}, "amp": {seed: volts}}} from an offset table, or MismatchError."""
    table, header = {}, False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if not header:
            if tuple(fields) != TABLE_COLUMNS:
                raise MismatchError(f"line {number}: expected the column line '{' '.join(TABLE_COLUMNS)}'")
            header = True
            continue
        if len(fields) != len(TABLE_COLUMNS):
            raise MismatchError(f"line {number}: {len(fields)} fields, expected {len(TABLE_COLUMNS)}")
        corner = fields[0]
        if corner not in TABLE_CORNERS:
            raise MismatchError(f"line {number}: corner {corner!r} is not one of {', '.join(TABLE_CORNERS)}")
        try:
            seed = int(fields[1])
            slicer, amp = float(fields[2]) * 1e-3, float(fields[3]) * 1e-3
        except ValueError as error:
            raise MismatchError(f"line {number}: {line.strip()!r} is not 'corner seed slicer_mv amp_mv'") from error
        if not (math.isfinite(slicer) and math.isfinite(amp)):
            raise MismatchError(f"line {number}: an offset is not finite")
        rows = table.setdefault(corner, {"slicer": {}, "amp": {}})
        if seed in rows["slicer"]:
            raise MismatchError(f"line {number}: seed {seed} repeats at {corner}")
        rows["slicer"][seed] = slicer
        rows["amp"][seed] = amp
    if not header:
        raise MismatchError("the offset table has no column line")
    for corner in TABLE_CORNERS:
        if corner not in table:
            raise MismatchError(f"the offset table holds no rows for {corner}")
        missing = [seed for seed in range(1, TABLE_BITS + 1) if seed not in table[corner]["slicer"]]
        if missing:
            raise MismatchError(f"the offset table lacks seeds {missing} at {corner}, one for each bit")
    return table


def load_table(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MismatchError(f"no offset table at {path}; make mismatch writes it") from error
    return read_table(text)


def table_rows(table, process):
    if process not in table:
        raise MismatchError(f"the offset table holds no corner {process!r}")
    return table[process]


def bit_offsets(table, process):
    """Static offset of each bit in volts, the slicer and rx_amp offsets of seed b + 1 added."""
    rows = table_rows(table, process)
    return [rows["slicer"][bit + 1] + rows["amp"][bit + 1] for bit in range(TABLE_BITS)]


def offset_extent(table, process):
    """Root-sum-square of the 3-sigma extents of the slicer and rx_amp offsets over every seed, in volts."""
    rows = table_rows(table, process)
    return math.hypot(spread(rows["slicer"].values())[2], spread(rows["amp"].values())[2])
