#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossed.py : block benches at the crossed corners
# ---------------------------------------------------------------------------
import argparse
import concurrent.futures
import json
import math
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from tercel import blocks, corners, sim  # noqa: E402

RUNS = ROOT / "build" / "crossed"
DOC = ROOT / "doc" / "crossed.md"

# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------
# Each pairs ends of the specified ranges that no locked corner pairs. The
# first two keep the R and C scale of their process corner.
CROSSINGS = {
    "ss_cold":    {"process": "ss", "vdd": 0.665, "temp": 0,   "params": {"rscale": 1.2, "cscale": 1.2},
                   "about": "slow transistors, cold"},
    "ff_hot_lv":  {"process": "ff", "vdd": 0.665, "temp": 105, "params": {"rscale": 0.8, "cscale": 0.8},
                   "about": "fast transistors, hot, low supply"},
    "ss_lrc":     {"process": "ss", "vdd": 0.665, "temp": 105, "params": {"rscale": 0.8, "cscale": 0.8},
                   "about": "slow transistors, low R and C"},
    "ff_hrc":     {"process": "ff", "vdd": 0.735, "temp": 0,   "params": {"rscale": 1.2, "cscale": 1.2},
                   "about": "fast transistors, high R and C"},
}

# ---------------------------------------------------------------------------
# Benches, longest first
# ---------------------------------------------------------------------------
BENCHES = {
    "interp":  "benches/interp.sp",
    "rx_des":  "benches/rx_des.sp",
    "slicer":  "benches/slicer.sp",
    "tx_mux4": "benches/tx_mux4.sp",
    "rx_dac":  ("benches/rx_dac_string.sp", "benches/rx_dac.sp"),
    "rx_amp":  "benches/rx_amp.sp",
    "clk_div": "benches/clk_div.sp",
    "tx_drv":  "benches/tx_drv.sp",
    "clk_lim": "benches/clk_lim.sp",
    "clk_c2c": "benches/clk_c2c.sp",
    "clk_ppf": "benches/clk_ppf.sp",
}

# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------
SPEC = "specification"
ARCH = "architecture"


class Check:
    def __init__(self, bench, label, figures, low, high, source):
        self.bench, self.label, self.figures = bench, label, tuple(figures)
        self.low, self.high, self.source = low, high, source

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"≥ {self.low:g}"
        return f"≤ {self.high:g}"


def legs(pattern, count):
    return [pattern.format(leg) for leg in range(count)]


DES_COPIES = ("dat0", "dat1", "err0", "err1")

# The DAC range row divides the threshold's full scale by 1.2 h0 of the rx_amp
# run at the same crossing plus the error slicer's 15 mV offset.
CHECKS = [
    Check("tx_drv",  "pull-up and pull-down (Ω)",         ["r_up_ohm", "r_dn_ohm"],          40, 60,  f"{ARCH}, section 4"),
    Check("tx_drv",  "pull-up against pull-down (%)",     ["mismatch_pct"],                  -4, 4,   f"{ARCH}, section 4"),
    Check("tx_drv",  "pad edge, 10-90% (ps)",             ["rise_ps", "fall_ps"],            15, 25,  f"{ARCH}, section 4"),
    Check("tx_mux4", "setup, four legs (ps)",             legs("setup{}_ps", 4),             40, None, f"{ARCH}, sections 4 and 5"),
    Check("tx_mux4", "hold, four legs (ps)",              legs("hold{}_ps", 4),              40, None, f"{ARCH}, sections 4 and 5"),
    Check("rx_amp",  "+1 against −1 pulse (%)",           ["mismatch_pct"],                  -5, 5,   f"{ARCH}, section 4"),
    Check("rx_amp",  "h(−1) = h(+1) from eye centre (ps)", ["mm_from_centre_ps"],            -5, 5,   f"{ARCH}, section 5"),
    Check("rx_dac",  "DAC monotonic",                     ["dac_monotonic"],                 1, None, f"{ARCH}, section 4"),
    Check("rx_dac",  "largest step at the slicer input (mV)", ["dac_max_step_mv"],           None, 6, f"{ARCH}, section 4"),
    Check("rx_dac",  "full scale over 1.2 h0 + 15 mV",    ["dac_range_ratio"],               1, None, f"{ARCH}, section 4"),
    Check("slicer",  "resolve, 20 mV (ps)",               ["resolve_ps"],                    None, 50, f"{SPEC}, slicer row"),
    Check("rx_des",  "rx_des setup, four copies (ps)",    [f"des_setup_{copy}_ps" for copy in DES_COPIES], 20, None, f"{ARCH}, section 4"),
    Check("rx_des",  "rx_des hold, four copies (ps)",     [f"des_hold_{copy}_ps" for copy in DES_COPIES],  20, None, f"{ARCH}, section 4"),
    Check("rx_des",  "rx_word bits wrong",                ["word_mismatches"],               None, 0, f"{ARCH}, section 4"),
    Check("clk_div", "4 GHz order wrong, 16 starts",      ["order_wrong"],                   None, 0, f"{ARCH}, section 4"),
    Check("clk_div", "4 GHz period (ps)",                 ["div4_period_ps", "odd_period_ps"], 247.5, 252.5, f"{ARCH}, section 4"),
    Check("clk_div", "2 GHz period (ps)",                 ["div2_period_ps"],                495, 505, f"{ARCH}, section 4"),
    Check("clk_div", "1 GHz period (ps)",                 ["div1_period_ps"],                990, 1010, f"{ARCH}, section 4"),
    Check("clk_div", "500 MHz period (ps)",               ["div05_period_ps"],               1980, 2020, f"{ARCH}, section 4"),
    Check("clk_ppf", "Q behind I (°)",                    ["q_lag_deg"],                     89.5, 90.5, f"{ARCH}, section 4"),
    Check("clk_lim", "swing at the interpolator pins (mV)", ["pin_pp_mv"],                   300, None, f"{ARCH}, section 4"),
    Check("clk_lim", "rise at the interpolator pins (ps)", ["pin_rise_ps"],                  35, None, f"{ARCH}, section 4"),
    Check("clk_c2c", "CK and CKB duty cycle (%)",         ["duty_pct", "ckb_duty_pct"],      48, 52,  f"{ARCH}, section 4"),
    Check("interp",  "monotonic",                         ["monotonic"],                     1, None, f"{SPEC}, interpolator row"),
    Check("interp",  "largest step (ps)",                 ["max_step_ps"],                   None, 4, f"{SPEC}, interpolator row"),
    Check("interp",  "swing at the interpolator pins (mV)", ["pin_i_pp_mv", "pin_q_pp_mv"],  300, None, f"{ARCH}, section 4"),
    Check("interp",  "rise at the interpolator pins (ps)", ["pin_rise_ps"],                  35, None, f"{ARCH}, section 4"),
    Check("interp",  "CK duty cycle over the codes (%)",  ["duty_min_pct", "duty_max_pct"],  48, 52,  f"{ARCH}, section 4"),
]



# ---------------------------------------------------------------------------
# Judging
# ---------------------------------------------------------------------------
def margin(value, low, high):
    """Distance inside the limit, negative outside it."""
    if not math.isfinite(value):
        return -math.inf
    inside = math.inf
    if low is not None:
        inside = min(inside, value - low)
    if high is not None:
        inside = min(inside, high - value)
    return inside


def judge(check, figures):
    """Worst figure of a check as (value, name, passed), or (None, reason, False) when one is missing."""
    missing = [name for name in check.figures if name not in figures]
    if missing:
        return None, "no " + ", ".join(missing), False
    worst = min(check.figures, key=lambda name: margin(figures[name], check.low, check.high))
    value = figures[worst]
    return value, worst, margin(value, check.low, check.high) >= 0


def derived(results, crossing):
    """Figures that need two benches at one crossing, added to the second."""
    amp = results.get(("rx_amp", crossing), {}).get("figures", {})
    dac = results.get(("rx_dac", crossing), {}).get("figures", {})
    if "h0_mv" in amp and "dac_full_scale_mv" in dac:
        dac["dac_range_ratio"] = blocks.range_ratio(dac["dac_full_scale_mv"] * 1e-3, amp["h0_mv"] * 1e-3)


def verdicts(results):
    """Every check at every crossing, a bench that failed to run counting against each of its checks."""
    for crossing in CROSSINGS:
        derived(results, crossing)
    rows = []
    for check in CHECKS:
        for crossing in CROSSINGS:
            result = results.get((check.bench, crossing))
            if result is None:
                rows.append((check, crossing, None, "not run", False))
                continue
            value, name, passed = judge(check, result["figures"])
            if result.get("error") and value is None:
                name = "run failed"
            rows.append((check, crossing, value, name, passed))
    return rows


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def header_text(crossing):
    return corners.header_for(crossing, CROSSINGS[crossing])


def run_one(bench, crossing, runs=RUNS):
    """One deck at one crossing in its own folder, with the CPU time of its ngspice."""
    folder = runs / crossing / bench
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(header_text(crossing))
    decks = BENCHES[bench] if isinstance(BENCHES[bench], tuple) else (BENCHES[bench],)

    # a bench of several decks runs each under its own name, and its figures join
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    error, found, logs = None, {}, []
    for deck in decks:
        name = bench if len(decks) == 1 else pathlib.Path(deck).stem
        try:
            sim.run((ROOT / deck).read_text(), folder, header=header, name=name)
        except (sim.SimError, OSError) as problem:
            error = str(problem)
        log = folder / f"{name}.log"
        logs.append(sim.figures(log.read_text()) if log.is_file() else {})
        found.update(logs[-1])
        if error is not None:
            break
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    # the DAC's string deck and bisection deck make one transfer
    if bench == "rx_dac" and error is None:
        try:
            transfer = blocks.read_dac_transfer(*logs)
            found.update(blocks.transfer_figures(transfer))
        except blocks.BlockError as problem:
            error = str(problem)
    if not found and error is None:
        error = "no figure printed"
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    shown = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    result = {"bench": bench, "crossing": crossing, "figures": found, "error": error,
              "cpu_s": round(cpu, 1), "folder": str(shown)}
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def load(runs=RUNS):
    results = {}
    for path in sorted(runs.glob("*/*/result.json")):
        result = json.loads(path.read_text())
        if result["crossing"] in CROSSINGS and result["bench"] in BENCHES:
            results[(result["bench"], result["crossing"])] = result
    return results


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
def cell(value, name, passed):
    if value is None:
        return f"fails ({name})"
    text = f"{value:.4g}"
    return text if passed else f"**{text}** fails"


def render(results, generator="python3 benches/crossed.py --table"):
    rows = verdicts(results)
    names = list(CROSSINGS)
    lines = [f"<!-- generated by {generator} from the runs under build/crossed; do not edit -->",
             "# Crossed corners", "",
             "## 1 Crossings", "",
             "The block benches also run at the four corners below, which pair ends of the specified ranges "
             "(0.665 to 0.735 V, 0 to 105 °C, R and C within ±20%) that the locked corners leave apart. They run "
             "outside CI with `make crossed`, one deck a run on the same header and netlist as a sign-off run.", "",
             "| Crossing | Process | VDD (V) | Temp (°C) | rscale | cscale | Pairs |",
             "|---|---|---|---|---|---|---|"]
    for name in names:
        entry = CROSSINGS[name]
        lines.append(f"| {name} | {entry['process']} | {entry['vdd']:.3f} | {entry['temp']} | "
                     f"{entry['params']['rscale']} | {entry['params']['cscale']} | {entry['about']} |")

    lines += ["", "## 2 Results", "",
              "The table gives the worst printed figure of each check against its limit. A limit comes from the "
              "specification's row or from the block's target in the architecture, as the source column says. "
              "The DAC range is the threshold's full scale at the slicer input over 1.2 times the rx_amp h0 of "
              "the same crossing plus the error slicer's 15 mV offset. A bench that fails to run or prints no figure fails "
              "every one of its checks. Figures for which neither document gives a limit (delays, powers, the "
              "slicer's aperture and settling, the polyphase filter's amplitude ratio) stay in each run's log "
              "and are not judged. The amplitude ratio follows ωRC, and the crossings give it the same RC products "
              "(0.64 and 1.44) as ff and ss.", "",
              "| Bench | Check | Limit | Source | " + " | ".join(names) + " |",
              "|---|---|---|---|" + "---|" * len(names)]
    for check in CHECKS:
        cells = [cell(value, name, passed) for row_check, _, value, name, passed in rows if row_check is check]
        lines.append(f"| {check.bench} | {check.label} | {check.limit()} | {check.source} | "
                     + " | ".join(cells) + " |")

    failed = [row for row in rows if not row[4]]
    lines += ["", "## 3 Failures", ""]
    if failed:
        lines += ["The checks below miss their limit or did not run.", "",
                  "| Bench | Check | Crossing | Figure | Value | Limit |", "|---|---|---|---|---|---|"]
        for check, crossing, value, name, _ in failed:
            shown = "none" if value is None else f"{value:.4g}"
            lines.append(f"| {check.bench} | {check.label} | {crossing} | {name} | {shown} | {check.limit()} |")
    else:
        lines.append("Every check meets its limit at every crossing.")

    errors = [result for result in results.values() if result.get("error")]
    if errors:
        lines += ["", "The runs below reported an error.", "", "| Bench | Crossing | Error |", "|---|---|---|"]
        for result in sorted(errors, key=lambda item: (item["bench"], item["crossing"])):
            text = result["error"].replace("|", "/").replace(str(ROOT) + "/", "")
            lines.append(f"| {result['bench']} | {result['crossing']} | {text} |")

    lines += ["", "## 4 Cost", "",
              "The table gives the CPU seconds of each ngspice run, measured with other runs sharing the machine.", "",
              "| Bench | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    total = 0.0
    for bench in BENCHES:
        seconds = []
        for crossing in names:
            result = results.get((bench, crossing))
            seconds.append("not run" if result is None else f"{result['cpu_s']:.0f}")
            total += 0.0 if result is None else result["cpu_s"]
        lines.append(f"| {bench} | " + " | ".join(seconds) + " |")
    lines += ["", f"The runs took {total / 60:.1f} CPU minutes in all.", ""]
    return "\n".join(lines), not failed


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block benches at the crossed corners and judge them.")
    parser.add_argument("--bench", action="append", choices=list(BENCHES), help="bench to run (default all)")
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS), help="crossing (default all)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--table", action="store_true", help="only rewrite the table from earlier runs")
    parser.add_argument("--doc", default=str(DOC))
    args = parser.parse_args(argv)

    if not args.table:
        jobs = [(bench, crossing) for bench in (args.bench or BENCHES) for crossing in (args.crossing or CROSSINGS)]
        with concurrent.futures.ProcessPoolExecutor(max(1, args.jobs)) as pool:
            futures = {pool.submit(run_one, bench, crossing): (bench, crossing) for bench, crossing in jobs}
            for future in concurrent.futures.as_completed(futures):
                result = future.result()
                state = "error: " + result["error"] if result["error"] else f"{len(result['figures'])} figures"
                print(f"{result['bench']} at {result['crossing']}: {state}, {result['cpu_s']:.0f} CPU s", flush=True)

    text, passed = render(load())
    pathlib.Path(args.doc).write_text(text)
    print(f"table written to {args.doc}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
