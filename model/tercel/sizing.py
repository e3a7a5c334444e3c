# ---------------------------------------------------------------------------
# sizing.py : ASAP7 gm/ID and inverter delay tables
# ---------------------------------------------------------------------------
import argparse
import concurrent.futures
import math
import pathlib
import sys

import numpy as np

from . import corners, raw, sim

ROOT       = corners.ROOT
TABLES     = ROOT / "tables"
RUNS       = ROOT / "build" / "run" / "sizing"
CORNERS    = ("tt", "ss", "ff")
VTS        = ("lvt", "rvt", "slvt")
FLAVOURS   = tuple(f"{kind}_{vt}" for kind in ("nmos", "pmos") for vt in VTS)
GMID_GRID  = (5, 8, 10, 12, 15, 18, 20, 22, 25)
SWEEP_STEP = 0.002
TABLE_STEP = 0.05
SIZES      = ((1, 1), (2, 2))
RATIO_PMOS = (1, 2, 3, 4)
WIRE       = 0.15e-15
TSTEP      = 0.1e-12
TMAX       = 0.2e-12
TSTOP      = 500e-12
EDGE       = 20e-12
RISE_AT    = 100e-12
FALL_AT    = 300e-12
BANNER     = "# " + "-" * 75


class TableError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Device sweep
# ---------------------------------------------------------------------------
QUANTITIES = ("ids", "gm", "gds", "cgg", "vth")


def instance(flavour, vds_tag):
    return f"n{flavour.replace('_', '')}{vds_tag}"


def gmid_deck(vdd):
    lines = ["sizing gmid sweep",
             f"vdh dh 0 {vdd / 2:.4f}",
             f"vdf df 0 {vdd:.4f}",
             f"vsup sup 0 {vdd:.4f}",
             "vgn gn 0 0",
             f"vgp gp 0 {vdd:.4f}"]
    for flavour in FLAVOURS:
        if flavour.startswith("nmos"):
            lines.append(f"{instance(flavour, 'h')} dh gn 0 0 {flavour} l=20n nfin=1")
            lines.append(f"{instance(flavour, 'f')} df gn 0 0 {flavour} l=20n nfin=1")
        else:
            lines.append(f"{instance(flavour, 'h')} dh gp sup sup {flavour} l=20n nfin=1")
            lines.append(f"{instance(flavour, 'f')} 0 gp sup sup {flavour} l=20n nfin=1")
    lines.append(".control")
    for kind, source in (("nmos", "vgn"), ("pmos", "vgp")):
        probes = [f"@{instance(flavour, tag)}[{quantity}]"
                  for flavour in FLAVOURS if flavour.startswith(kind)
                  for tag in "hf" for quantity in QUANTITIES]
        lines.append(f"save v({source[1:]}) " + " ".join(probes))
        lines.append(f"dc {source} 0 {vdd:.4f} {SWEEP_STEP}")
        lines.append(f"write gmid_{kind}.raw v({source[1:]}) " + " ".join(probes))
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def probe(data, name):
    # ngspice wraps some device probes in i() or v() when it writes them
    for key in (name, f"i({name})", f"v({name})"):
        if key in data:
            return data[key]
    raise KeyError(f"{name} is not in the sweep results")


def device_curves(data, flavour, vds_tag, vdd):
    """Magnitudes against |VGS| for one device, sorted by rising |VGS|."""
    kind = flavour[:4]
    gate = data["v(gn)"] if kind == "nmos" else vdd - data["v(gp)"]
    name = instance(flavour, vds_tag)
    curves = {quantity: np.abs(probe(data, f"@{name}[{quantity}]")) for quantity in QUANTITIES}
    order = np.argsort(gate)
    curves = {key: value[order] for key, value in curves.items()}
    curves["vgs"] = gate[order]
    curves["vov"] = curves["vgs"] - curves["vth"]
    curves["gmid"] = curves["gm"] / curves["ids"]
    curves["ft"] = curves["gm"] / (2 * math.pi * curves["cgg"])
    curves["gain"] = curves["gm"] / curves["gds"]
    check_gm(curves, flavour)
    return curves


def check_gm(curves, flavour):
    # The model's own gm is used, so it is held against a slope of the swept current.
    slope = np.gradient(curves["ids"], curves["vgs"])
    strong = curves["vgs"] > curves["vth"] + 0.1
    error = np.abs(slope[strong] / curves["gm"][strong] - 1)
    if error.size and error.max() > 0.05:
        raise sim.SimError(f"{flavour}: device gm is {error.max():.0%} off the slope of ID")


def at_vgs(curves, vgs):
    point = {key: float(np.interp(vgs, curves["vgs"], value)) for key, value in curves.items()}
    point["ids"] = float(np.exp(np.interp(vgs, curves["vgs"], np.log(curves["ids"]))))
    return point


def at_gmid(curves, target):
    """The point above the gm/ID peak where gm/ID equals target, or None."""
    peak = int(np.argmax(curves["gmid"]))
    falling = curves["gmid"][peak:]
    if not falling[-1] <= target <= falling[0]:
        return None
    vgs = float(np.interp(target, falling[::-1], curves["vgs"][peak:][::-1]))
    return at_vgs(curves, vgs)


# ---------------------------------------------------------------------------
# Inverter delay
# ---------------------------------------------------------------------------
def chain(label, vt, nmos, pmos, fanout, wire=0.0):
    """Driver pair, DUT and load stages. The ammeter vcin sits in the DUT gate."""
    def inverter(name, node_in, node_out, scale):
        return f"x{label}{name} {node_in} {node_out} sup inv_{vt} nn={nmos * scale} np={pmos * scale}"

    lines = [inverter("a", "in", f"{label}a", 1),
             inverter("b", f"{label}a", f"{label}b", 1),
             f"vcin{label} {label}b {label}i 0",
             inverter("dut", f"{label}i", f"{label}y", 1)]
    if fanout > 1:
        lines.append(inverter("side", f"{label}b", f"{label}s", fanout - 1))
    lines.append(inverter("l1", f"{label}y", f"{label}l1", fanout))
    lines.append(inverter("l2", f"{label}l1", f"{label}l2", fanout * fanout))
    if wire:
        lines.append(f"cw{label} {label}y 0 {wire:.4g}")
    return lines


def delay_cases():
    cases = []
    for vt in VTS:
        for nmos, pmos in SIZES:
            for test, fanout, wire in (("fo4", 4, 0.0), ("fo1", 1, 0.0), ("fo4w", 4, WIRE)):
                cases.append({"vt": vt, "nmos": nmos, "pmos": pmos, "test": test, "fanout": fanout, "wire": wire})
        for pmos in RATIO_PMOS:
            cases.append({"vt": vt, "nmos": 2, "pmos": pmos, "test": "ratio", "fanout": 4, "wire": 0.0})
    for index, case in enumerate(cases):
        case["label"] = f"c{index}"
    return cases


def delay_deck(vdd, cases, output):
    lines = ["sizing inverter delay"]
    for vt in VTS:
        lines += [f".subckt inv_{vt} a y vdd nn=1 np=1",
                  f"Nn y a 0 0 nmos_{vt} l=20n nfin={{nn}}",
                  f"Np y a vdd vdd pmos_{vt} l=20n nfin={{np}}",
                  ".ends"]
    lines += [f"vsup sup 0 {vdd:.4f}",
              f"vin src 0 pwl(0 0 {RISE_AT:.4g} 0 {RISE_AT + EDGE:.4g} {vdd:.4f} "
              f"{FALL_AT:.4g} {vdd:.4f} {FALL_AT + EDGE:.4g} 0)",
              "rin src in 100"]
    for case in cases:
        lines += chain(case["label"], case["vt"], case["nmos"], case["pmos"], case["fanout"], case["wire"])
    probes = []
    for case in cases:
        label = case["label"]
        probes += [f"v({label}i)", f"v({label}y)", f"i(vcin{label})"]
    lines += [".control",
              f"tran {TSTEP:.4g} {TSTOP:.4g} 0 {TMAX:.4g}",
              f"write {output} " + " ".join(probes),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing(time, wave, level, rising, after):
    """First time after 'after' where wave crosses level in the given sense."""
    above = wave > level
    edges = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    edges = edges[time[edges] > after]
    if not edges.size:
        raise sim.SimError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {after:.3g} s")
    index = edges[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def case_delay(data, case, vdd):
    time = data["time"]
    label = case["label"]
    gate, out, current = data[f"v({label}i)"], data[f"v({label}y)"], data[f"i(vcin{label})"]
    half = vdd / 2

    # The driver pair inverts twice, so the DUT gate follows the source
    gate_rise = crossing(time, gate, half, True, RISE_AT)
    out_fall = crossing(time, out, half, False, gate_rise - 20e-12)
    gate_fall = crossing(time, gate, half, False, FALL_AT)
    out_rise = crossing(time, out, half, True, gate_fall - 20e-12)

    # Gate charge over each half period gives the switching input capacitance
    middle = (RISE_AT + FALL_AT) / 2 + EDGE
    first = (time > RISE_AT - 20e-12) & (time < middle)
    second = (time > FALL_AT - 20e-12) & (time < time[-1])
    charge_up = abs(np.trapezoid(current[first], time[first]))
    charge_down = abs(np.trapezoid(current[second], time[second]))
    return {"fall": out_fall - gate_rise, "rise": out_rise - gate_fall,
            "cin": (charge_up + charge_down) / (2 * vdd)}


# ---------------------------------------------------------------------------
# Corner run
# ---------------------------------------------------------------------------
def run_corner(name):
    vdd = corners.corner(name)["vdd"]
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)

    # Blocks of analog/ are left out because the sweep needs only bare devices
    empty = folder / "empty.sp"
    empty.write_text("* no blocks\n")

    sim.run(gmid_deck(vdd), folder, name, netlist=empty, name="gmid")
    devices = {}
    for kind in ("nmos", "pmos"):
        data = raw.read(folder / f"gmid_{kind}.raw")
        for flavour in FLAVOURS:
            if flavour.startswith(kind):
                for tag, vds in (("h", vdd / 2), ("f", vdd)):
                    devices[(flavour, vds)] = device_curves(data, flavour, tag, vdd)

    # One deck for each threshold flavour, because the operating point of all of them together fails at ff
    delays = []
    for vt in VTS:
        cases = [case for case in delay_cases() if case["vt"] == vt]
        sim.run(delay_deck(vdd, cases, f"delay_{vt}.raw"), folder, name, netlist=empty, name=f"delay_{vt}")
        data = raw.read(folder / f"delay_{vt}.raw")
        delays += [{**case, **case_delay(data, case, vdd)} for case in cases]
    return {"vdd": vdd, "devices": devices, "delays": delays}


# ---------------------------------------------------------------------------
# Table text
# ---------------------------------------------------------------------------
def ruled(title):
    return [BANNER, f"# {title}", BANNER]


def columns(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells]


DEVICE_HEADER = ["corner", "device", "vds_V", "gmid_target", "vgs_V", "vov_V", "id_uA", "gmid_1/V",
                 "ft_GHz", "gain", "cgg_aF"]


def device_row(name, flavour, vds, target, point):
    return [name, flavour, f"{vds:.4f}", target, f"{point['vgs']:.4f}", f"{point['vov']:+.4f}",
            f"{point['ids'] * 1e6:.4g}", f"{point['gmid']:.2f}", f"{point['ft'] * 1e-9:.1f}",
            f"{point['gain']:.2f}", f"{point['cgg'] * 1e18:.2f}"]


def gmid_text(results):
    lines = [BANNER, "# gmid.txt : generated by model/tercel/sizing.py, never edited by hand", BANNER, "",
             "# One fin, l=20n. Voltages and currents of pmos are magnitudes.",
             "# fT is gm/(2 pi Cgg) with Cgg including the overlap and fringe terms.", ""]
    rows, sweep = [], []
    for name in CORNERS:
        result = results[name]
        for flavour in FLAVOURS:
            for vds in (result["vdd"] / 2, result["vdd"]):
                curves = result["devices"][(flavour, vds)]
                for target in GMID_GRID:
                    point = at_gmid(curves, target)
                    if point is not None:
                        rows.append(device_row(name, flavour, vds, f"{target}", point))
                for vgs in np.arange(TABLE_STEP, result["vdd"] + 1e-9, TABLE_STEP):
                    sweep.append(device_row(name, flavour, vds, "-", at_vgs(curves, vgs)))
    lines += ruled("gm/ID grid")
    lines += columns(DEVICE_HEADER, rows) + [""]
    lines += ruled("VGS sweep")
    lines += columns(DEVICE_HEADER, sweep)
    return "\n".join(lines) + "\n"


DELAY_HEADER = ["corner", "vt", "nfin_n", "nfin_p", "rise_ps", "fall_ps", "mean_ps"]
INPUT_HEADER = ["corner", "vt", "nfin_n", "nfin_p", "cin_aF", "cin_per_fin_aF"]
RATIO_HEADER = DELAY_HEADER + ["skew_ps"]


def delay_row(name, case):
    return [name, case["vt"], case["nmos"], case["pmos"], f"{case['rise'] * 1e12:.2f}",
            f"{case['fall'] * 1e12:.2f}", f"{(case['rise'] + case['fall']) * 0.5e12:.2f}"]


def delay_text(results):
    lines = [BANNER, "# delay.txt : generated by model/tercel/sizing.py, never edited by hand", BANNER, "",
             "# Delays are 50% to 50% from the gate of the measured inverter to its output, and rise is the",
             "# rising output. The gate is driven by an inverter of the same size and fanout, so the input",
             "# edge matches the output edge. Every device is l=20n.", ""]
    sections = {"fo4": [], "fo1": [], "fo4w": [], "cin": [], "ratio": []}
    for name in CORNERS:
        for vt in VTS:
            mine = [case for case in results[name]["delays"] if case["vt"] == vt]
            for case in mine:
                if case["test"] == "ratio":
                    skew = f"{(case['rise'] - case['fall']) * 1e12:+.2f}"
                    sections["ratio"].append(delay_row(name, case) + [skew])
                else:
                    sections[case["test"]].append(delay_row(name, case))
                if case["test"] == "fo4":
                    fins = case["nmos"] + case["pmos"]
                    sections["cin"].append([name, vt, case["nmos"], case["pmos"], f"{case['cin'] * 1e18:.1f}",
                                            f"{case['cin'] * 1e18 / fins:.1f}"])

    titles = (("fo4", "FO4 inverter delay", DELAY_HEADER),
              ("fo1", "FO1 inverter delay", DELAY_HEADER),
              ("fo4w", "FO4 inverter delay with 0.15 fF wire on the output", DELAY_HEADER),
              ("cin", "Switching input capacitance in FO4", INPUT_HEADER),
              ("ratio", "FO4 rise and fall against pmos fins", RATIO_HEADER))
    for key, title, header in titles:
        lines += ruled(title)
        lines += columns(header, sections[key]) + [""]
    return "\n".join(lines).rstrip() + "\n"


# ---------------------------------------------------------------------------
# Table reader
# ---------------------------------------------------------------------------
TEXT_COLUMNS = {"corner", "device", "vt", "gmid_target"}


def read_table(path):
    """Sections of a generated table, each a list of rows keyed by column name."""
    lines = pathlib.Path(path).read_text().splitlines()
    titles = [index for index in range(1, len(lines) - 1)
              if lines[index - 1].startswith("# ---") and lines[index + 1].startswith("# ---")]
    if not titles or "generated by" not in lines[titles[0]]:
        raise TableError(f"{path}: no generated-file banner")
    sections, title, header = {}, None, None
    for number, line in enumerate(lines, 1):
        if number - 1 in titles[1:]:
            title, header = line[1:].strip(), None
            sections[title] = []
            continue
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if title is None:
            raise TableError(f"{path}:{number}: data before any section title")
        if header is None:
            header = fields
            continue
        if len(fields) != len(header):
            raise TableError(f"{path}:{number}: {len(fields)} fields where {len(header)} are expected")
        row = {}
        for key, field in zip(header, fields):
            if key in TEXT_COLUMNS:
                row[key] = field
                continue
            try:
                row[key] = float(field)
            except ValueError as error:
                raise TableError(f"{path}:{number}: {key} is {field!r}, not a number") from error
        sections[title].append(row)
    if not sections:
        raise TableError(f"{path}: no section found")
    return sections


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Generate the gm/ID and inverter delay tables.")
    parser.add_argument("--jobs", type=int, default=3, help="corners run at once, one ngspice thread each")
    args = parser.parse_args(argv)
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = dict(zip(CORNERS, pool.map(run_corner, CORNERS)))
    except (sim.SimError, raw.RawError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    TABLES.mkdir(exist_ok=True)
    (TABLES / "gmid.txt").write_text(gmid_text(results))
    (TABLES / "delay.txt").write_text(delay_text(results))
    print(f"wrote {TABLES / 'gmid.txt'} and {TABLES / 'delay.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
