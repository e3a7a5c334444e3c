# ---------------------------------------------------------------------------
# offsets.py : seeded slicer, amplifier and interpolator runs
# ---------------------------------------------------------------------------
import pathlib

import numpy as np

from . import corners, mismatch, raw, sim

CORNERS = ("tt", "ss", "ff")
SEEDS = tuple(range(1, 21))
SLICERS_PER_RUN = 10

# slicer ramp, differential at the source, up and back down
RAMP_SPAN = 0.024
RAMP_CYCLES = 12
LEAD_CYCLES = 3
PERIOD = mismatch.PERIOD
# q is read this long before the slicer's next rising clock edge
READ_BEFORE = 10e-12
# clock source crossing plus one buffer, in the cycle
CLOCK_PHASE = 68e-12
PROOF_SHIFT = 0.030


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


def slicer_deck(netlist_text, seeds):
    start, top, hold, end, stop = ramp_times()
    lines = [f"mismatch slicer offset, seeds {seeds[0]} to {seeds[-1]}",
             ".include $ROOT/benches/bench.inc", "",
             "Vsupply vdd    0 {vdd}", "Vbench  vbench 0 {vdd}", ""]

    # clocks, as CK and CKB from clk_c2c
    lines += ["Vclock  ckin   0 pulse(0 {vdd} 40p 20p 20p 42.5p 125p)",
              "Vclockb ckbin  0 pulse({vdd} 0 40p 20p 20p 42.5p 125p)", ""]

    # The top is held so that the way down samples halfway between the levels
    # of the way up, which halves the quantisation of the mean of the flips.
    points = [(0.0, -RAMP_SPAN), (start, -RAMP_SPAN), (top, RAMP_SPAN), (top + hold, RAMP_SPAN),
              (end, -RAMP_SPAN), (stop, -RAMP_SPAN)]
    for node, sign in (("srcp", 0.5), ("srcn", -0.5)):
        body = " ".join(f"{time * 1e12:.1f}p {{0.671*vdd{sign * level:+.6f}}}" for time, level in points)
        lines.append(f"V{node}  {node}  0 pwl({body})")
    lines.append("")

    # Slicers go in pairs on CK and CKB with one DAC, as the data slicers of
    # the lane do. rx_des is left off q and qb, because the decision is taken
    # behind the inverters that isolate sa and sb, and its 80 devices would
    # outweigh the 27 of the slicer in every run.
    copies, saved = [], ["v(srcp)", "v(srcn)"]
    for index, seed in enumerate(seeds):
        name, text, _ = mismatch.seeded_copy(netlist_text, "rx_slicer", seed)
        copies.append(text)
        pair, clock = index // 2, ("ckin", "ckbin")[index % 2]
        if index % 2 == 0:
            lines.append(f"Xdac{pair}  0 0 0 0 0 0 thp{pair} thn{pair} vdd 0 rx_dac")
        lines += [f"Xckb{index}  {clock} ck{index} vbench 0 bench_buf nout=16 pout=24",
                  f"Rinp{index}  srcp inp{index} {{400*rscale}}",
                  f"Rinn{index}  srcn inn{index} {{400*rscale}}",
                  f"Xslc{index}  inp{index} inn{index} thp{pair} thn{pair} ck{index} q{index} qb{index}"
                  f" vdd 0 {name}", ""]
        saved += [f"v(ck{index})", f"v(q{index})"]
    lines += copies
    lines += [f".save {' '.join(saved)}", ".control", f"tran 1p {stop * 1e12:.0f}p",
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


def slicer_offsets(folder, corner, netlist, seeds, vdd):
    """Input-referred offset of each seed in volts, the mean of the flips up and down."""
    netlist_text = pathlib.Path(netlist).read_text() if netlist else sim.block_netlist()
    offsets = {}
    for first in range(0, len(seeds), SLICERS_PER_RUN):
        group = seeds[first:first + SLICERS_PER_RUN]
        name = f"slicer_{group[0]}"
        run_folder = folder / corner / name
        sim.run(slicer_deck(netlist_text, group), run_folder, corner, netlist, name=name)
        data = raw.read(run_folder / "slicer.raw")
        level = data["v(srcp)"] - data["v(srcn)"]
        for index, seed in enumerate(group):
            try:
                up, down = ramp_flips(data["time"], level, data[f"v(ck{index})"], data[f"v(q{index})"], vdd)
            except (OffsetError, mismatch.MismatchError) as error:
                raise OffsetError(f"{corner} seed {seed}: {error}") from error
            offsets[seed] = (up + down) / 2
    return offsets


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

    # the slicers are in evaluation, as in the pulse bench
    for label, cell in names:
        lines += [f"Xamp_{label}  tap ref op_{label} on_{label} vdd 0 {cell}",
                  f"Xdac_{label}  0 0 0 0 0 0 thp_{label} thn_{label} vdd 0 rx_dac"]
        lines += [f"Xslc_{label}_{k}  op_{label} on_{label} thp_{label} thn_{label} vdd"
                  f" q_{label}_{k} qb_{label}_{k} vdd 0 rx_slicer" for k in range(4)]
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
def measure(corner, folder, netlist=None, seeds=SEEDS, measured=None):
    """Every seeded figure of one corner, offsets in volts and steps in seconds."""
    vdd = float(corners.corner(corner)["vdd"])
    return {"slicer": slicer_offsets(folder, corner, netlist, list(seeds), vdd),
            "amp": amp_offsets(folder, corner, netlist, list(seeds)),
            "pi": interpolator_steps(folder, corner, netlist, list(seeds), measured)}


def random_offset(slicer_extent, amp_extent):
    """Root-sum-square of the two 3-sigma offsets, as the voltage budget adds them."""
    if slicer_extent < 0 or amp_extent < 0:
        raise OffsetError("a 3-sigma extent cannot be negative")
    return float(np.hypot(slicer_extent, amp_extent))


def static_offsets(corner, folder, netlist=None, seeds=SEEDS):
    """Mean, sigma and 3-sigma extent in volts of the slicer and rx_amp offsets at the slicer input."""
    vdd = float(corners.corner(corner)["vdd"])
    slicer = slicer_offsets(pathlib.Path(folder), corner, netlist, list(seeds), vdd)
    amp = amp_offsets(pathlib.Path(folder), corner, netlist, list(seeds))
    return {"slicer": mismatch.spread(slicer.values()), "amp": mismatch.spread(amp.values())}
