# ---------------------------------------------------------------------------
# channel.py : RLGC ladder generator and checks of the line
# ---------------------------------------------------------------------------
import argparse
import itertools
import pathlib
import resource
import sys

import numpy as np

from . import raw, sim
from .corners import ROOT

# ---------------------------------------------------------------------------
# Line figures
# ---------------------------------------------------------------------------
LENGTH_MM       = 8.0
L_PER_MM        = 0.33e-9
C_PER_MM        = 0.13e-12
TAN_DELTA       = 0.02
CONDUCTOR_DB    = 2.77
FIT_HZ          = 8e9
K_L             = 0.06
C_MUTUAL_SHARE  = 0.04
PAD_C           = 150e-15
Z_REF           = 50.0
MIN_SEGMENTS    = 40
SEGMENTS        = 40

# The DC resistance is not among the line figures, so the skin effect is taken to set in at 1 GHz.
# The resistance follows R_DC * (1 + (f/f_skin)^2)^(1/4), flat at DC and rising as sqrt(f) above.
SKIN_ONSET_HZ       = 1e9
SKIN_BAND_HZ        = (1e7, 30e9)
SKIN_BRANCHES       = 3
DIELECTRIC_BAND     = (1e9, 30e9)
DIELECTRIC_BRANCHES = 2

LINE_FILE = ROOT / "channel" / "line.sp"
PAD_FILE  = ROOT / "channel" / "pad.sp"
LOSS_DECK = ROOT / "benches" / "channel_loss.sp"
PLOT_FILE = ROOT / "doc" / "plots" / "channel_loss.png"
RUN_DIR   = ROOT / "build" / "run" / "channel"


class ChannelError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Branch fits
# ---------------------------------------------------------------------------
def _rise(freq, corner):
    ratio = (freq / corner) ** 2
    return ratio / (1 + ratio)


def fit_branches(freq, target, count, offset=0.0):
    """Corner frequencies and heights of `count` first-order steps that best match target - offset."""
    grid = np.logspace(8, 11.5, 29)
    best = None
    for corners in itertools.combinations(grid, count):
        basis = np.stack([_rise(freq, corner) for corner in corners], axis=1)
        weight = 1 / target

        # reweighted least squares drifts toward the smallest worst error
        for _ in range(6):
            heights, *_ = np.linalg.lstsq(basis * weight[:, None], (target - offset) * weight, rcond=None)
            error = np.abs((offset + basis @ heights) / target - 1)
            weight = weight * (1 + error / max(error.max(), 1e-12))
        if np.any(heights <= 0):
            continue
        if best is None or error.max() < best[0]:
            best = (error.max(), np.array(corners), heights)
    if best is None:
        raise ChannelError("no branch set with positive values fits the target")
    return best


def skin_shape():
    """Worst relative error, corners (Hz) and branch resistances of the skin network for R_DC = 1 ohm."""
    freq = np.logspace(np.log10(SKIN_BAND_HZ[0]), np.log10(SKIN_BAND_HZ[1]), 160)
    target = (1 + (freq / SKIN_ONSET_HZ) ** 2) ** 0.25
    return fit_branches(freq, target, SKIN_BRANCHES, offset=1.0)


def dielectric_shape():
    """Worst relative error, corners (Hz) and branch conductances of the dielectric network for G = f."""
    freq = np.logspace(np.log10(DIELECTRIC_BAND[0]), np.log10(DIELECTRIC_BAND[1]), 120)
    return fit_branches(freq, freq, DIELECTRIC_BRANCHES)


# ---------------------------------------------------------------------------
# Per-millimetre network
# ---------------------------------------------------------------------------
def series_impedance(values, freq):
    omega = 2j * np.pi * np.asarray(freq, dtype=float)
    z = values["r_dc"] + omega * values["l_main"]
    for resistance, inductance in zip(values["r_skin"], values["l_skin"]):
        z = z + resistance * omega * inductance / (resistance + omega * inductance)
    return z


def shunt_admittance(values, freq, dielectric=True):
    omega = 2j * np.pi * np.asarray(freq, dtype=float)
    y = omega * (values["c_ground"] + values["c_mutual"] * values["neighbours"])
    for resistance, capacitance in zip(values["r_diel"], values["c_diel"]):
        branch = omega * capacitance / (1 + omega * resistance * capacitance)
        y = y + (branch if dielectric else 1j * branch.imag)
    return y


def per_mm(r_dc, skin, dielectric):
    """Element values per mm of the victim for a given R_DC."""
    _, skin_corners, skin_heights = skin
    _, diel_corners, diel_heights = dielectric
    omega = 2 * np.pi * FIT_HZ

    # skin branches
    r_skin = r_dc * skin_heights
    l_skin = r_skin / (2 * np.pi * skin_corners)
    z_skin = sum(r * 1j * omega * l / (r + 1j * omega * l) for r, l in zip(r_skin, l_skin))

    # dielectric branches, G = 2 pi f C tan(delta)
    g_diel = diel_heights * 2 * np.pi * C_PER_MM * TAN_DELTA
    r_diel = 1 / g_diel
    c_diel = g_diel / (2 * np.pi * diel_corners)
    c_branch = sum(c / (1 + (FIT_HZ / corner) ** 2) for c, corner in zip(c_diel, diel_corners))

    # L and C are held at their figures at 8 GHz, where the branches add some of each
    c_mutual = C_MUTUAL_SHARE * C_PER_MM
    values = {
        "r_dc": r_dc, "r_skin": r_skin, "l_skin": l_skin,
        "l_main": L_PER_MM - z_skin.imag / omega,
        "r_diel": r_diel, "c_diel": c_diel,
        "c_mutual": c_mutual, "neighbours": 2,
        "c_ground": C_PER_MM - 2 * c_mutual - c_branch,
    }
    if values["l_main"] <= 0 or values["c_ground"] <= 0:
        raise ChannelError("branch fit leaves no room for the main L or C")
    return values


def ladder_s21(values, freq, segments, dielectric=True, pad=0.0):
    """S21 between 50 ohm ends of the pi ladder of one line, from its ABCD matrix."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    step = LENGTH_MM / segments
    z = series_impedance(values, freq) * step
    y = shunt_admittance(values, freq, dielectric) * step
    y_pad = 2j * np.pi * freq * pad
    result = []
    for index in range(freq.size):
        half = np.array([[1, 0], [y[index] / 2, 1]])
        series = np.array([[1, z[index]], [0, 1]])
        pad_matrix = np.array([[1, 0], [y_pad[index], 1]])
        cell = half @ series @ half
        total = pad_matrix @ np.linalg.matrix_power(cell, segments) @ pad_matrix
        a, b, c, d = total.ravel()
        result.append(2 / (a + b / Z_REF + c * Z_REF + d))
    return np.array(result)


def loss_db(values, freq, segments, dielectric=True, pad=0.0):
    return -20 * np.log10(np.abs(ladder_s21(values, freq, segments, dielectric, pad)))


def design(segments=SEGMENTS):
    """Per-mm values of the ladder, with R_DC set for a conductor share of 2.77 dB at 8 GHz."""
    if segments < MIN_SEGMENTS:
        raise ChannelError(f"{segments} segments is too coarse, the ladder needs at least {MIN_SEGMENTS}")
    skin, dielectric = skin_shape(), dielectric_shape()

    low, high = 0.1, 4.0
    for _ in range(60):
        r_dc = (low + high) / 2
        values = per_mm(r_dc, skin, dielectric)
        if loss_db(values, FIT_HZ, segments, dielectric=False)[0] > CONDUCTOR_DB:
            high = r_dc
        else:
            low = r_dc
    values = per_mm(low, skin, dielectric)
    values.update(segments=segments, skin_error=skin[0], dielectric_error=dielectric[0])
    return values


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------
RULE = "* " + "-" * 75


def _banner(name, text):
    return [RULE, f"* {name} : {text}", RULE]


def _title(text):
    return ["", RULE, f"* {text}", RULE]


def _element(name, node_a, node_b, value):
    return f"{name:<8}{node_a:<6}{node_b:<6}{value}"


def line_netlist(values):
    segments = values["segments"]
    step = LENGTH_MM / segments
    k_main = K_L * L_PER_MM / values["l_main"]
    lines = _banner("line.sp", "8 mm coupled line, generated by model/tercel/channel.py")
    lines += [
        "* Edit and rerun the generator instead of this file.",
        "* The interposer elements are fixed at every corner, because rscale and cscale carry",
        "* the spread of on-die passives.",
        "*",
        f"* segments {segments}, {step:.3f} mm each",
        f"* R_DC     {values['r_dc']:.4f} ohm/mm, skin fit within {100 * values['skin_error']:.1f}%",
        f"* L        {L_PER_MM * 1e9:.3f} nH/mm and C {C_PER_MM * 1e12:.3f} pF/mm at 8 GHz",
        f"* tan d    {TAN_DELTA}, dielectric fit within {100 * values['dielectric_error']:.1f}%",
        f"* k_L      {K_L} and C_m {C_MUTUAL_SHARE * 100:.0f}% of C to each neighbour",
    ]

    # series half of a segment
    lines += _title("Series impedance of one segment, three lines")
    lines += [".subckt line8mm_series a1 v1 b1 a2 v2 b2"]
    for wire in ("a", "v", "b"):
        lines.append(f"* line {wire}")
        lines.append(_element(f"R{wire}0", f"{wire}1", f"{wire}s1", f"{values['r_dc'] * step:.6g}"))
        for index, (resistance, inductance) in enumerate(zip(values["r_skin"], values["l_skin"]), start=1):
            node_a, node_b = f"{wire}s{index}", f"{wire}s{index + 1}"
            lines.append(_element(f"R{wire}{index}", node_a, node_b, f"{resistance * step:.6g}"))
            lines.append(_element(f"L{wire}{index}", node_a, node_b, f"{inductance * step:.6g}"))
        last = f"{wire}s{len(values['r_skin']) + 1}"
        lines.append(_element(f"L{wire}", last, f"{wire}2", f"{values['l_main'] * step:.6g}"))
    lines.append("* coupling to the victim")
    lines.append("* K is set on the main inductors so that M is 6% of the full L at 8 GHz.")
    lines.append(f"{'Kav':<8}{'La':<6}{'Lv':<6}{k_main:.6g}")
    lines.append(f"{'Kbv':<8}{'Lb':<6}{'Lv':<6}{k_main:.6g}")
    lines.append("* The outer lines do not couple directly. This zero K completes the inductive set,")
    lines.append("* which stops ngspice from warning once for every segment.")
    lines.append(f"{'Kab':<8}{'La':<6}{'Lb':<6}0")
    lines.append(".ends line8mm_series")

    # shunt half of a segment
    lines += _title("Shunt admittance at one node, three lines")
    lines += [".subckt line8mm_shunt a v b gnd params: share=1"]
    c_outer = values["c_ground"] + values["c_mutual"]
    for wire, c_ground in (("a", c_outer), ("v", values["c_ground"]), ("b", c_outer)):
        lines.append(f"* line {wire}")
        lines.append(_element(f"C{wire}", wire, "gnd", f"{{{c_ground * step:.6g}*share}}"))
        for index, (resistance, capacitance) in enumerate(zip(values["r_diel"], values["c_diel"]), start=1):
            node = f"{wire}d{index}"
            lines.append(_element(f"R{wire}d{index}", wire, node, f"{{{resistance / step:.6g}/share}}"))
            lines.append(_element(f"C{wire}d{index}", node, "gnd", f"{{{capacitance * step:.6g}*share}}"))
    lines.append("* mutual capacitance")
    lines.append(_element("Cav", "a", "v", f"{{{values['c_mutual'] * step:.6g}*share}}"))
    lines.append(_element("Cbv", "b", "v", f"{{{values['c_mutual'] * step:.6g}*share}}"))
    lines.append(".ends line8mm_shunt")

    # whole line
    lines += _title("8 mm line, victim v between neighbours a and b")
    lines.append(".subckt line8mm a_near v_near b_near a_far v_far b_far gnd")
    nodes = [("a_near", "v_near", "b_near")]
    nodes += [(f"a{index}", f"v{index}", f"b{index}") for index in range(1, segments)]
    nodes += [("a_far", "v_far", "b_far")]
    for index, node in enumerate(nodes):
        if index > 0:
            lines.append(f"Xseries{index:<3} {' '.join(nodes[index - 1])} {' '.join(node)} line8mm_series")
        share = "share=0.5" if index in (0, segments) else ""
        lines.append(f"Xshunt{index:<4} {' '.join(node)} gnd line8mm_shunt {share}".rstrip())
    lines.append(".ends line8mm")
    return "\n".join(lines) + "\n"


def pad_netlist():
    lines = _banner("pad.sp", "pad and ESD load at each line end")
    lines += [
        "* Not scaled by cscale. The 150 fF of pad and ESD is an estimate for the interposer",
        "* side rather than a kit capacitor.",
        ".subckt pad_esd pad gnd",
        _element("Cpad", "pad", "gnd", f"{PAD_C * 1e15:g}f"),
        ".ends pad_esd",
    ]
    return "\n".join(lines) + "\n"


def write(segments=SEGMENTS):
    values = design(segments)
    LINE_FILE.parent.mkdir(parents=True, exist_ok=True)
    LINE_FILE.write_text(line_netlist(values))
    PAD_FILE.write_text(pad_netlist())
    return values


# ---------------------------------------------------------------------------
# Simulation helpers
# ---------------------------------------------------------------------------
INCLUDES = f".include {LINE_FILE}\n.include {PAD_FILE}\n"


def _run(deck, folder, name):
    """Runs a deck with the line and pads only, returns the log and the CPU seconds used."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    empty = folder / "no_blocks.sp"
    empty.write_text("")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = sim.run(deck, folder, netlist=empty, name=name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return log, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def _fixture(tag, source, pads=False):
    """One line8mm with 50 ohm ends on every signal and the victim driven from `source`."""
    ends = [f"{tag}_{wire}_{side}" for side in ("near", "far") for wire in ("a", "v", "b")]
    lines = [f"Rs_{tag}   {source} {tag}_v_near 50", f"Rl_{tag}   {tag}_v_far 0 50"]
    lines += [f"R{node}  {node} 0 50" for node in ends if "_v_" not in node]
    if pads:
        lines += [f"Xpad_{node}  {node} 0 pad_esd" for node in ends]
    lines.append(f"X{tag}  {' '.join(ends[:3])} {' '.join(ends[3:])} 0 line8mm")
    return lines


def loss_figures(folder=RUN_DIR / "loss"):
    """Loss (dB) at 4, 8 and 16 GHz and phase delay (ps) at 8 GHz, bare and with pads, from the bench deck."""
    log, _ = _run(LOSS_DECK.read_text(), folder, "channel_loss")
    return {name: value for name, value in sim.figures(log).items() if name.startswith(("loss_", "delay_"))}


def ac_response(folder, start=0.1e9, stop=30e9, points=300, pads=False):
    """Frequencies and complex S21 of the victim between 50 ohm ends from an ngspice .ac."""
    deck = "\n".join([
        "* channel_ac : S21 of the victim",
        INCLUDES,
        "Vsrc src 0 dc 0 ac 1",
        *_fixture("dut", "src", pads),
        ".control",
        f"ac lin {points} {start:g} {stop:g}",
        "write s21.raw v(dut_v_far)",
        ".endc",
        ".end",
    ])
    _run(deck, folder, "channel_ac")
    vectors = raw.read(pathlib.Path(folder) / "s21.raw")
    return vectors["frequency"].real, 2 * vectors["v(dut_v_far)"]


# ---------------------------------------------------------------------------
# Pulse response against the IFFT of S21
# ---------------------------------------------------------------------------
PULSE_START = 20e-12
PULSE_EDGE  = 20e-12
PULSE_WIDTH = 62.5e-12
IFFT_STEP_HZ = 0.25e9
IFFT_STOP_HZ = 200e9


def pulse_spectrum(freq):
    """Fourier transform of the 1 V trapezoid, 62.5 ps wide at half height with 20 ps edges."""
    centre = PULSE_START + PULSE_EDGE / 2 + PULSE_WIDTH / 2
    return (PULSE_WIDTH * np.sinc(freq * PULSE_WIDTH) * np.sinc(freq * PULSE_EDGE)
            * np.exp(-2j * np.pi * freq * centre))


def pulse_check(folder=RUN_DIR / "pulse", stop=1e-9, step=0.1e-12):
    """Transient pulse response compared with the IFFT of the same fixture's S21 from .ac."""
    points = int(round(IFFT_STOP_HZ / IFFT_STEP_HZ))
    rise_end = PULSE_START + PULSE_EDGE
    fall_start = PULSE_START + PULSE_WIDTH
    fall_end = fall_start + PULSE_EDGE
    deck = "\n".join([
        "* channel_pulse : pulse response and S21 of the victim",
        INCLUDES,
        f"Vsrc src 0 dc 1 ac 1 pwl(0 0 {PULSE_START:g} 0 {rise_end:g} 1 {fall_start:g} 1 {fall_end:g} 0)",
        *_fixture("dut", "src"),
        ".control",
        "op",
        "write dc.raw v(dut_v_far)",
        f"ac lin {points} {IFFT_STEP_HZ:g} {IFFT_STOP_HZ:g}",
        "write ac.raw v(dut_v_far)",
        f"tran {step:g} {stop:g} 0 {step:g}",
        "write tran.raw v(dut_v_far) v(src)",
        ".endc",
        ".end",
    ])
    folder = pathlib.Path(folder)
    _run(deck, folder, "channel_pulse")
    dc = raw.read(folder / "dc.raw")["v(dut_v_far)"][0]
    ac = raw.read(folder / "ac.raw")
    tran = raw.read(folder / "tran.raw")

    # one-sided spectrum on a zero-padded grid, so the IFFT lands every 0.25 ps
    freq = np.concatenate([[0.0], ac["frequency"].real])
    transfer = np.concatenate([[dc], ac["v(dut_v_far)"]])
    samples = int(round(1 / (IFFT_STEP_HZ * 0.25e-12)))
    spectrum = np.zeros(samples // 2 + 1, dtype=complex)
    spectrum[:freq.size] = transfer * pulse_spectrum(freq)
    expected = np.fft.irfft(spectrum, samples) * samples * IFFT_STEP_HZ
    grid = np.arange(samples) * 0.25e-12

    time, output = tran["time"].real, tran["v(dut_v_far)"].real
    inside = grid <= time[-1]
    simulated = np.interp(grid[inside], time, output)
    peak = simulated.max()
    source_peak = PULSE_START + PULSE_EDGE / 2 + PULSE_WIDTH / 2
    return {
        "worst_fraction": float(np.max(np.abs(simulated - expected[inside])) / peak),
        "peak_v": float(peak),
        "peak_delay_ps": float((grid[inside][np.argmax(simulated)] - source_peak) * 1e12),
        "ifft_peak_delay_ps": float((grid[np.argmax(expected)] - source_peak) * 1e12),
        "ifft_tail_fraction": float(np.max(np.abs(expected[grid > 3e-9])) / peak),
    }


def pulse_mismatch(folder=RUN_DIR / "pulse"):
    """Worst difference of the transient pulse response from the IFFT, as a fraction of its peak."""
    return pulse_check(folder)["worst_fraction"]


# ---------------------------------------------------------------------------
# Far-end crosstalk and run time
# ---------------------------------------------------------------------------
def crosstalk(folder=RUN_DIR / "fext", pads=False):
    """Victim far-end and near-end peaks for a 1 V, 20 ps step on neighbour a, as fractions of its far-end swing."""
    deck = "\n".join([
        "* channel_fext : crosstalk from one neighbour",
        INCLUDES,
        f"Vagg agg 0 pwl(0 0 {PULSE_START:g} 0 {PULSE_START + PULSE_EDGE:g} 1)",
        "Rs_agg   agg x_a_near 50",
        "Rvn      x_v_near 0 50",
        "Rvf      x_v_far 0 50",
        "Raf      x_a_far 0 50",
        "Rbn      x_b_near 0 50",
        "Rbf      x_b_far 0 50",
        *([f"Xp{index} {node} 0 pad_esd" for index, node in enumerate(
            ("x_a_near", "x_a_far", "x_v_near", "x_v_far", "x_b_near", "x_b_far"))] if pads else []),
        "X1 x_a_near x_v_near x_b_near x_a_far x_v_far x_b_far 0 line8mm",
        ".control",
        "tran 0.2p 1n 0 0.2p",
        "write fext.raw v(x_a_far) v(x_v_far) v(x_v_near)",
        ".endc",
        ".end",
    ])
    folder = pathlib.Path(folder)
    _run(deck, folder, "channel_fext")
    wave = raw.read(folder / "fext.raw")
    swing = wave["v(x_a_far)"].real[-1]
    far, near = wave["v(x_v_far)"].real, wave["v(x_v_near)"].real
    index = np.argmax(np.abs(far))
    return {
        "far_peak_fraction": float(far[index] / swing),
        "far_peak_time_ps": float(wave["time"].real[index] * 1e12),
        "near_peak_fraction": float(near[np.argmax(np.abs(near))] / swing),
        "aggressor_swing_v": float(swing),
    }


def transient_cost(folder=RUN_DIR / "cost", stop=30e-9, step=0.5e-12):
    """CPU seconds of a transient of one line8mm with 50 ohm ends and a 16 Gb/s toggle pattern."""
    deck = "\n".join([
        "* channel_cost : run time of one line",
        INCLUDES,
        "Vsrc src 0 pulse(0 1 0 20p 20p 42.5p 125p)",
        *_fixture("dut", "src"),
        ".control",
        f"tran {step:g} {stop:g} 0 {step:g}",
        ".endc",
        ".end",
    ])
    _, seconds = _run(deck, folder, "channel_cost")
    return seconds


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------
def plot(path=PLOT_FILE, folder=RUN_DIR / "plot"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq, s21 = ac_response(folder)
    freq_pad, s21_pad = ac_response(pathlib.Path(folder) / "pads", pads=True)
    db, db_pad = 20 * np.log10(np.abs(s21)), 20 * np.log10(np.abs(s21_pad))
    at_fit = np.argmin(np.abs(freq - FIT_HZ))

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(freq / 1e9, db, label="line, 50 Ω ends")
    axis.plot(freq_pad / 1e9, db_pad, "--", label="with 150 fF pads")
    axis.plot(freq[at_fit] / 1e9, db[at_fit], "o", color="black")
    axis.annotate(f"{db[at_fit]:.2f} dB at 8 GHz", (freq[at_fit] / 1e9, db[at_fit]),
                  xytext=(10, 10), textcoords="offset points")
    axis.set_xlim(0, 30)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21 (dB)")
    axis.set_title("8 mm line S21, ngspice .ac of the RLGC ladder model", fontsize=10)
    axis.grid(True, alpha=0.4)
    axis.legend(loc="lower left")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return path


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def report():
    values = design()
    model = {f: loss_db(values, f, values["segments"])[0] for f in (4e9, 8e9, 16e9)}
    print(f"r_dc_ohm_per_mm = {values['r_dc']:.4f}")
    print(f"l_main_nh_per_mm = {values['l_main'] * 1e9:.4f}")
    for freq, loss in model.items():
        print(f"model_loss_{freq / 1e9:g}g_db = {loss:.3f}")
    for name, value in loss_figures().items():
        print(f"{name} = {value:g}")
    for name, value in pulse_check().items():
        print(f"pulse_{name} = {value:g}")
    for pads in (False, True):
        suffix = "_pads" if pads else ""
        for name, value in crosstalk(RUN_DIR / f"fext{suffix}", pads=pads).items():
            print(f"fext{suffix}_{name} = {value:g}")
    print(f"tran_30ns_cpu_s = {transient_cost():.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Generate and check the channel ladder.")
    parser.add_argument("action", choices=("write", "plot", "report"))
    args = parser.parse_args(argv)
    try:
        if args.action == "write":
            values = write()
            print(f"wrote {LINE_FILE.relative_to(ROOT)} and {PAD_FILE.relative_to(ROOT)}, "
                  f"R_DC {values['r_dc']:.4f} ohm/mm")
        elif args.action == "plot":
            print(f"wrote {plot().relative_to(ROOT)}")
        else:
            report()
    except (ChannelError, sim.SimError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
