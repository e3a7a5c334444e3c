# ---------------------------------------------------------------------------
# offsets.py : seeded slicer, amplifier and interpolator runs
# ---------------------------------------------------------------------------
import pathlib

import numpy as np

from . import corners, mismatch, raw, sim

CORNERS = ("tt", "ss", "ff")
SEEDS = tuple(range(1, 21))

# slicer ramp, differential at the source, up and back down
RAMP_SPAN = 0.020
RAMP_CYCLES = 10
LEAD_CYCLES = 1
PERIOD = mismatch.PERIOD
# q is read this long before the slicer's next rising clock edge
READ_BEFORE = 10e-12
# clock source crossing plus one buffer, in the cycle
CLOCK_PHASE = 68e-12
PROOF_SHIFT = 0.030

# rx_amp's load in front of the slicer pins, ohm times rscale
AMP_LOAD = 260
# A settled zero at the pad: tx_drv's 50 ohm, set against the off-die resistor
# and so left unscaled, in series with the line's 11.4 ohm of DC resistance.
ZERO_SOURCE = 61.4
CODES = 64
# The even slicers decide the settled zero at the second CK edge and are read
# just before the third.
LEVEL_STOP = 305e-12
# largest time step of the ramp run
RAMP_STEP = 2e-12


class OffsetError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# delvtrand check
# ---------------------------------------------------------------------------
PROOF_DECK = """delvtrand check, one device of each type
Vdn  dn  0  0.05
Vdm  dm  0  0.05
Vdp  dp  0  -0.05
Vdq  dq  0  -0.05
Vgn  gn  0  0
Vgp  gp  0  0
Nn0  dn  gn  0  0  nmos_lvt l=20n nfin=4
Nn1  dm  gn  0  0  nmos_lvt l=20n nfin=4 delvtrand={shift}
Np0  dp  gp  0  0  pmos_lvt l=20n nfin=4
Np1  dq  gp  0  0  pmos_lvt l=20n nfin=4 delvtrand={shift}
.control
dc vgn 0 0.7 0.5m
meas dc vn0 when i(vdn)=-4e-7
meas dc vn1 when i(vdm)=-4e-7
let nshift = (vn0 - vn1) * 1e3
echo "proof_nmos_mv = $&nshift"
dc vgp 0 -0.7 -0.5m
meas dc vp0 when i(vdp)=4e-7
meas dc vp1 when i(vdq)=4e-7
let pshift = (vp1 - vp0) * 1e3
echo "proof_pmos_mv = $&pshift"
.endc
"""


def proof(folder, netlist):
    """Threshold shift of delvtrand, at the gate voltage giving 100 nA a fin."""
    log = sim.run(PROOF_DECK.replace("{shift}", f"{PROOF_SHIFT}"), folder / "proof", "tt", netlist, name="proof")
    found = mismatch.read_values(log, ["proof_nmos_mv", "proof_pmos_mv"])
    for name, value in found.items():
        if abs(value - PROOF_SHIFT * 1e3) > 0.5:
            raise OffsetError(f"{name} is {value:.2f} mV for delvtrand = {PROOF_SHIFT * 1e3:.0f} mV")
    return found


# ---------------------------------------------------------------------------
# Slicer offset
# ---------------------------------------------------------------------------
def ramp_times():
    """Start, top and end of the ramp, and the end of the run."""
    start = LEAD_CYCLES * PERIOD
    top = start + RAMP_CYCLES * PERIOD
    hold = (2 * CLOCK_PHASE + PERIOD / 2) % PERIOD
    end = top + hold + RAMP_CYCLES * PERIOD
    return start, top, hold, end, end + PERIOD


def instance(name, cell, ports, nets):
    """Instance card of a cell with its nets given by port name, in the cell's own port order."""
    missing = [port for port in ports if port not in nets]
    if missing:
        raise OffsetError(f"{cell} has ports {', '.join(missing)} that the bench does not drive")
    return f"{name}  {' '.join(nets[port] for port in ports)}  {cell}"


def dac_card(name, cell, ports, code, ref, thp, thn):
    """rx_dac at a code, its lines from the static register levels of bench.inc."""
    nets = {f"c{bit}": ("hi" if (code >> bit) & 1 else "lo") for bit in range(6)}
    nets.update(ref=ref, thp=thp, thn=thn, vdd="vdd", vss="0")
    return instance(name, cell, ports, nets)


def ramp_source(name, node, centre):
    """Signal pin source of a ramp about a differential level centre, as inn = cm - v."""
    start, top, hold, end, stop = ramp_times()
    points = [(0.0, -RAMP_SPAN), (start, -RAMP_SPAN), (top, RAMP_SPAN), (top + hold, RAMP_SPAN),
              (end, -RAMP_SPAN), (stop, -RAMP_SPAN)]
    body = " ".join(f"{time * 1e12:.1f}p {{cm{-(centre + level):+.6f}}}" for time, level in points)
    return f"{name}  {node}  0 pwl({body})"


def error_centre(code, zero_level):
    """Estimate of the threshold at the data-level code, half a step above the zero level.

    The zero reads above the threshold of code but not of code - 1, so with a transfer through the origin the
    step at the slicer input is about zero_level / (code - 0.5)."""
    if code < 1:
        raise OffsetError("the data-level code must be 1 or more")
    return zero_level * code / (code - 0.5)


def slicer_labels(seeds):
    """Slicer places of a ramp run: two unseeded error slicers, one on each clock, then the seeds in order."""
    return [("n0", None), ("n1", None)] + [(f"s{seed}", seed) for seed in seeds]


def slicer_deck(netlist_text, seeds, lane_cm, code, zero_level):
    """Data slicers, and error slicers at code, each pair on its own pins as in the lane."""
    cells = mismatch.subcircuits(netlist_text)
    dac_ports = cells["rx_dac"][0] if "rx_dac" in cells else None
    if dac_ports is None:
        raise OffsetError("the netlist holds no rx_dac")
    kinds = [("d", "srcnd", 0), ("e", "srcne", code)]
    start, top, hold, end, stop = ramp_times()
    lines = [f"mismatch slicer offset, seeds {seeds[0]} to {seeds[-1]}",
             ".include $ROOT/benches/bench.inc", "",
             "Vsupply vdd    0 {vdd}", "Vbench  vbench 0 {vdd}", f".param cm={lane_cm:.6f}", ""]

    # clocks, as CK and CKB from clk_c2c
    lines += ["Vclock  ckin   0 pulse(0 {vdd} 40p 20p 20p 42.5p 125p)",
              "Vclockb ckbin  0 pulse({vdd} 0 40p 20p 20p 42.5p 125p)", ""]

    # inp rests at rx_amp's outp level and the ramp moves inn alone. The top is
    # held so that the way down samples halfway between the levels of the way
    # up, which halves the quantisation of the mean of the flips.
    lines.append("Vsrcp  srcp  0 {cm}")
    lines.append(ramp_source("Vsrcnd", "srcnd", 0.0))
    lines.append(ramp_source("Vsrcne", "srcne", -error_centre(code, zero_level)))
    lines.append("")

    # Slicers go in pairs, one on CK and one on CKB, each pair on its own
    # pins through rx_amp's loads and with its own DAC, as the data and the
    # error slicers of the lane. The data and error slicers of one place
    # share a clock buffer, as the four slicers of the lane share clk_c2c.
    # The two unseeded places hold error slicers alone, and their buffer is
    # halved. rx_des is left off q and qb, because the decision is taken
    # behind the inverters that isolate sa and sb.
    copies, saved = [], ["v(srcp)", "v(srcnd)", "v(srcne)"]
    labels = slicer_labels(seeds)
    names = {}
    for label, seed in labels:
        if seed is None:
            names[label] = "rx_slicer"
        else:
            names[label], text, _ = mismatch.seeded_copy(netlist_text, "rx_slicer", seed)
            copies.append(text)
    for index, (label, seed) in enumerate(labels):
        place, clock = index // 2, ("ckin", "ckbin")[index % 2]
        shared = 1 if seed is None else 2
        lines.append(f"Xck{index}  {clock} ck{index} vbench 0 bench_buf nout={16 * shared} pout={24 * shared}")
        for kind, source, dac_code in kinds:
            if kind == "d" and seed is None:
                continue
            pins = f"{kind}{place}"
            if index % 2 == 0:
                dac_cell = "rx_dac"
                if kind == "e" and seed is not None:
                    dac_cell, text, _ = mismatch.seeded_copy(netlist_text, "rx_dac", seed)
                    copies.append(text)
                lines += [f"Rinp{pins}  srcp inp{pins} {{{AMP_LOAD}*rscale}}",
                          f"Rinn{pins}  {source} inn{pins} {{{AMP_LOAD}*rscale}}",
                          dac_card(f"Xdac{pins}", dac_cell, dac_ports, dac_code, "ref", f"thp{pins}", f"thn{pins}")]
            lines.append(f"Xslc{kind}{index}  inp{pins} inn{pins} thp{pins} thn{pins} ck{index}"
                         f" q{kind}{index} qb{kind}{index} vdd 0 {names[label]}")
            saved.append(f"v(q{kind}{index})")
        saved.append(f"v(ck{index})")
        lines.append("")

    # replica reference for the DACs, from rx_term with its pad at rest
    lines += ["Vrest   drive 0 {vdd/2}", "Rdrive  drive pad {50*rscale}", "Xterm   pad tap ref vdd 0 rx_term", ""]
    lines += copies
    # A 2 ps largest step costs 30% less than 1 ps and moved one of 60 offsets
    # at ss by one 2 mV step. 4 ps stopped on a time step too small.
    lines += [f".save {' '.join(saved)}", ".control", f"tran 1p {stop * 1e12:.0f}p 0 {RAMP_STEP * 1e12:.0f}p",
              f"write slicer.raw {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_flips(time, level, clock, output, vdd):
    """Flip points of the way up and the way down for one slicer."""
    start, top, _, end, _ = ramp_times()
    edges = mismatch.crossings(time, clock, vdd / 2)
    flips = []
    for first, last, rising in ((start, top, True), (top, end, False)):
        chosen = edges[(edges >= first) & (edges < last)]
        if len(chosen) < RAMP_CYCLES - 1:
            raise OffsetError(f"{len(chosen)} clock edges on a ramp of {RAMP_CYCLES} cycles")
        levels = mismatch.sample(time, level, chosen)
        following = edges[edges > chosen[-1]]
        if not following.size:
            raise OffsetError("the run ends before the last decision is read")
        reads = np.append(chosen[1:], following[0]) - READ_BEFORE
        decisions = (mismatch.sample(time, output, reads) > vdd / 2).astype(int)
        if rising:
            flips.append(mismatch.flip_point(levels, decisions))
        else:
            flips.append(mismatch.flip_point(levels[::-1], decisions[::-1]))
    return flips


def slicer_offsets(folder, corner, netlist, seeds, vdd, level):
    """Offsets in volts of the data and error slicers of every seed.

    Each offset is the mean of the flips up and down. A data slicer's is its flip itself, an error slicer's is its
    flip less the mean flip of the two unseeded error slicers, which is the code's threshold. level is the mapping
    that data_level gives."""
    netlist_text = pathlib.Path(netlist).read_text() if netlist else sim.block_netlist()
    run_folder = folder / corner / "slicer"
    deck = slicer_deck(netlist_text, list(seeds), level["lane_cm"], level["code"], level["zero"])
    sim.run(deck, run_folder, corner, netlist, name="slicer")
    data = raw.read(run_folder / "slicer.raw")
    kinds = {"d": data["v(srcp)"] - data["v(srcnd)"], "e": data["v(srcp)"] - data["v(srcne)"]}
    flips = {}
    for kind, ramp in kinds.items():
        for index, (label, seed) in enumerate(slicer_labels(list(seeds))):
            if kind == "d" and seed is None:
                continue
            try:
                up, down = ramp_flips(data["time"], ramp, data[f"v(ck{index})"], data[f"v(q{kind}{index})"], vdd)
            except (OffsetError, mismatch.MismatchError) as error:
                raise OffsetError(f"{corner} {label} ({'error' if kind == 'e' else 'data'} slicer): {error}") from error
            flips[kind, label] = (up + down) / 2
    threshold = (flips["e", "n0"] + flips["e", "n1"]) / 2
    return {"slicer": {seed: flips["d", f"s{seed}"] for seed in seeds}, "lane_cm": level["lane_cm"],
            "error": {seed: flips["e", f"s{seed}"] - threshold for seed in seeds},
            "error_nominal": (flips["e", "n0"], flips["e", "n1"])}


# ---------------------------------------------------------------------------
# Data-level code
# ---------------------------------------------------------------------------
# The front end held at a settled zero gives rx_amp's outp level and the zero
# level at the slicer input. The slicers then take those two levels through
# rx_amp's loads, wired and clocked as in the ramp run, and the error pair
# decides the zero at one DAC code a run. The data-level code is the first
# code at which they read the zero as above their threshold, where the lane's
# level loop dithers.
def level_deck(netlist_text, code):
    cells = mismatch.subcircuits(netlist_text)
    if "rx_dac" not in cells:
        raise OffsetError("the netlist holds no rx_dac")
    ports = cells["rx_dac"][0]
    lines = [f"mismatch data level, code {code}", ".include $ROOT/benches/bench.inc", "",
             "Vsupply vdd    0 {vdd}", "Vbench  vbench 0 {vdd}", "",
             "Vclock  ckin   0 pulse(0 {vdd} 40p 20p 20p 42.5p 125p)",
             "Vclockb ckbin  0 pulse({vdd} 0 40p 20p 20p 42.5p 125p)",
             "Xck0    ckin  ck0 vbench 0 bench_buf nout=32 pout=48",
             "Xck1    ckbin ck1 vbench 0 bench_buf nout=32 pout=48", "",
             "Vzero   drive 0 0", f"Rdrive  drive pad {ZERO_SOURCE}",
             "Xterm   pad tap ref vdd 0 rx_term", "Xamp    tap ref dp dn vdd 0 rx_amp", "",
             ".param rest={0.65*vdd} zero=0",
             "Vsrcp   srcp 0 {rest}", "Vsrcn   srcn 0 {rest+zero}"]
    for kind, dac_code in (("d", 0), ("e", code)):
        lines += [f"Rinp{kind}   srcp inp{kind} {{{AMP_LOAD}*rscale}}",
                  f"Rinn{kind}   srcn inn{kind} {{{AMP_LOAD}*rscale}}",
                  dac_card(f"Xdac{kind}", "rx_dac", ports, dac_code, "ref", f"thp{kind}", f"thn{kind}")]
        lines += [f"Xslc{kind}{index}  inp{kind} inn{kind} thp{kind} thn{kind} ck{index}"
                  f" q{kind}{index} qb{kind}{index} vdd 0 rx_slicer" for index in (0, 1)]
    lines += ["", ".control", "let lane_cm = 0", "let zero_level = 0", "op",
              "let const.lane_cm = v(dp)", "let const.zero_level = v(dn) - v(dp)",
              "alterparam rest = $&const.lane_cm", "alterparam zero = $&const.zero_level", "reset",
              f"tran 1p {LEVEL_STOP * 1e12:.0f}p 0 {RAMP_STEP * 1e12:.0f}p",
              "let last = length(v(qe0)) - 1",
              "let even = v(qe0)[last] - v(qbe0)[last]",
              "let supply = v(vdd)[0]",
              "let dac_output = v(thne)[0] - v(thpe)[0]",
              'echo "lane_cm = $&const.lane_cm"', 'echo "zero_level = $&const.zero_level"',
              'echo "dac_output = $&dac_output"',
              'echo "even = $&even"', 'echo "supply = $&supply"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_level(log):
    """(lane_cm, zero level, decision, DAC output) of a level run, the decision the even error slicer's."""
    found = mismatch.read_values(log, ["lane_cm", "zero_level", "even", "supply", "dac_output"])
    if abs(found["even"]) < found["supply"] / 2:
        raise OffsetError("the even error slicer had not latched at the end of the level run")
    if found["zero_level"] <= 0:
        raise OffsetError(f"the settled zero reads {found['zero_level'] * 1e3:.2f} mV, not below the rest level")
    return found["lane_cm"], found["zero_level"], found["even"] > 0, found["dac_output"]


def first_code_above(decide, codes=CODES):
    """Smallest code whose decision is 1, by bisection, with code 0 taken to decide 0.

    decide(code) gives (lane_cm, zero level, decision, DAC output); the answer holds the values of its own run."""
    top = decide(codes - 1)
    if not top[2]:
        raise OffsetError(f"the last code stays below the settled zero of {top[1] * 1e3:.2f} mV")
    low, high, found = 0, codes - 1, top
    while high - low > 1:
        middle = (low + high) // 2
        result = decide(middle)
        if result[2]:
            high, found = middle, result
        else:
            low = middle
    return high, found


def data_level(folder, corner, netlist=None, netlist_text=None):
    """Data-level code, the settled zero in volts at the slicer input, rx_amp's outp level and thn - thp at the
    code."""
    netlist_text = netlist_text or (pathlib.Path(netlist).read_text() if netlist else sim.block_netlist())

    def decide(code):
        name = f"level_{code}"
        log = sim.run(level_deck(netlist_text, code), folder / corner / name, corner, netlist, name=name)
        try:
            return read_level(log)
        except (OffsetError, mismatch.MismatchError) as error:
            raise OffsetError(f"{corner} code {code}: {error}") from error

    code, (lane_cm, zero, _, output) = first_code_above(decide)
    return {"code": code, "zero": zero, "lane_cm": lane_cm, "dac_output": output}


# ---------------------------------------------------------------------------
# Amplifier offset
# ---------------------------------------------------------------------------
def amp_deck(netlist_text, seeds):
    lines = ["mismatch rx_amp offset", "Vsupply vdd 0 {vdd}",
             "Vpad    drive 0 {vdd/2}", "Rdrive  drive pad {50*rscale}",
             "Xterm   pad tap ref vdd 0 rx_term", ""]
    names = [("nom", "rx_amp")]
    copies = []
    for seed in seeds:
        name, text, _ = mismatch.seeded_copy(netlist_text, "rx_amp", seed)
        names.append((f"s{seed}", name))
        copies.append(text)

    # The slicers that rx_amp drives in the lane are left off. At the operating
    # point they draw only gate leakage, and four on each amplifier moved no
    # seed's offset at ff by 0.1 uV while costing 37 CPU s against 0.02.
    for label, cell in names:
        lines.append(f"Xamp_{label}  tap ref op_{label} on_{label} vdd 0 {cell}")
    lines += copies
    lines += [".control", "op"]
    for label, _ in names:
        lines += [f"let diff_{label} = v(op_{label}) - v(on_{label})", f'echo "amp_{label} = $&diff_{label}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [f"amp_{label}" for label, _ in names]


def amp_offsets(folder, corner, netlist, seeds):
    """Output offset of each seed against the unseeded amplifier, in volts at the slicer input."""
    netlist_text = pathlib.Path(netlist).read_text() if netlist else sim.block_netlist()
    deck, names = amp_deck(netlist_text, seeds)
    log = sim.run(deck, folder / corner / "amp", corner, netlist, name="amp")
    found = mismatch.read_values(log, names)
    return {seed: found[f"amp_s{seed}"] - found["amp_nom"] for seed in seeds}


# ---------------------------------------------------------------------------
# Interpolator units
# ---------------------------------------------------------------------------
# Unit currents come from one operating point with every unit on I and one
# with every unit on Q. Without a measured table the codes are mapped to phase
# as the angle of the Q and I sums, which holds for sinusoidal I and Q of equal
# amplitude only, so the rise of a step over the unseeded map is the figure to
# add to the transient table's largest step. Given the unseeded transient
# table of the same corner, each code's delay is read off that table at its
# share of Q current instead.


def unit_devices(netlist_text):
    """Names of the 16 mirror devices, found as the transistors whose drain is a unit node."""
    ports, body = mismatch.subcircuits(netlist_text)["clk_pi"]
    mirrors = {}
    for line in body:
        words = line.split()
        if words[0][0].lower() != "n":
            continue
        drain, source = words[1].lower(), words[3].lower()
        if source == "vss" and drain.startswith("u") and drain[1:].isdigit():
            mirrors[int(drain[1:])] = words[0].lower()
    if sorted(mirrors) != list(range(mismatch.UNITS)):
        raise OffsetError(f"clk_pi shows unit nodes {sorted(mirrors)}, not 0 to {mismatch.UNITS - 1}")
    return [mirrors[unit] for unit in range(mismatch.UNITS)]


def pi_deck(netlist_text, seeds, units):
    """Each seed twice, with every unit on I and every unit on Q."""
    lines = ["mismatch clk_pi unit currents", "Vsupply vdd 0 {vdd}",
             "Vhigh   high 0 {vdd}", "Vlow    low  0 {vdd-0.3}", "Vzero   zero 0 0", ""]
    cells = [("nom", "clk_pi")]
    copies = []
    for seed in seeds:
        name, text, _ = mismatch.seeded_copy(netlist_text, "clk_pi", seed)
        cells.append((f"s{seed}", name))
        copies.append(text)
    names = []
    for label, cell in cells:
        for side, level in (("i", "zero"), ("q", "vdd")):
            therm = " ".join([level] * mismatch.UNITS)
            instance = f"xpi_{label}_{side}"
            outputs = f"op_{label}_{side} on_{label}_{side}"
            lines.append(f"{instance}  high low high low {therm} vdd vdd {outputs} vdd 0 {cell}")
            names += [(f"{label}_{side}_{unit}", f"@n.{instance}.{device}[ids]") for unit, device in enumerate(units)]
    lines += copies
    lines += [".control", "op"]
    for name, vector in names:
        lines += [f"let {name} = {vector}", f'echo "unit_{name} = $&{name}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [f"unit_{name}" for name, _ in names]


def interpolator_steps(folder, corner, netlist, seeds, measured=None):
    """Largest step of the seeded code table, and its largest rise over the unseeded table, in seconds."""
    netlist_text = pathlib.Path(netlist).read_text() if netlist else sim.block_netlist()
    units = unit_devices(netlist_text)
    deck, names = pi_deck(netlist_text, seeds, units)
    log = sim.run(deck, folder / corner / "pi", corner, netlist, name="pi")
    found = mismatch.read_values(log, names)

    def code_table(label):
        sides = [[found[f"unit_{label}_{side}_{unit}"] for unit in range(mismatch.UNITS)] for side in "iq"]
        return mismatch.phase_table(*sides) if measured is None else mismatch.table_map(*sides, measured)

    nominal = code_table("nom")
    nominal_steps = np.diff(np.append(nominal, nominal[0] + PERIOD))
    largest, added = {}, {}
    for seed in seeds:
        delays = code_table(f"s{seed}")
        steps = np.diff(np.append(delays, delays[0] + PERIOD))
        largest[seed] = mismatch.largest_step(delays)
        added[seed] = float(np.max(steps - nominal_steps))
    return largest, added, mismatch.largest_step(nominal)


def read_phase_table(path):
    """Delays in seconds of the 64 codes from the interp deck's table (code, delay_ps, step_ps)."""
    delays = {}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0] == "code":
            continue
        try:
            delays[int(float(fields[0]))] = float(fields[1]) * 1e-12
        except (ValueError, IndexError) as error:
            raise OffsetError(f"phase table line {line!r} is not 'code delay_ps'") from error
    if sorted(delays) != list(range(64)):
        raise OffsetError(f"{path} does not hold the 64 codes")
    return np.array([delays[code] for code in range(64)])


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def measure(corner, folder, netlist=None, seeds=SEEDS):
    """Seeded offsets of one corner in volts, with the data-level code they were taken at."""
    vdd = float(corners.corner(corner)["vdd"])
    level = data_level(folder, corner, netlist)
    found = slicer_offsets(folder, corner, netlist, list(seeds), vdd, level)
    found.update(level=level, amp=amp_offsets(folder, corner, netlist, list(seeds)))
    return found


def random_offset(slicer_extent, amp_extent):
    """Root-sum-square of the two 3-sigma offsets, as the voltage budget adds them."""
    if slicer_extent < 0 or amp_extent < 0:
        raise OffsetError("a 3-sigma extent cannot be negative")
    return float(np.hypot(slicer_extent, amp_extent))
