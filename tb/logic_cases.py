# ---------------------------------------------------------------------------
# logic_cases.py : cocotb cases of the logic on the model
# ---------------------------------------------------------------------------
import json
import os
import pathlib

import cocotb

from tercel import link, train

DEAD_BITS   = {"dead_two": (2, 5), "dead_four": (1, 3, 5, 7)}
BIT_STUCK   = 5
DRIFT_WORDS = 1024
# clock delay and h0 at the end of each drift, from trained; the delay is the 15 ps used until the clock path's
# measured drift is given
DRIFTS = {"drift_late": (15e-12, 1.2), "drift_early": (-15e-12, 0.8)}
# bits 250 ps apart, so four shifts put a word change every 62.5 ps of the word
PHASE_SHIFTS_PS = (0, 60, 125, 190)
# word phases this close to a rx_word_clk edge may take either wclk edge
EDGE_GUARD_PS = 125
# the marginal eye carries this much noise on every slicer
MARGINAL_NOISE_V = 20e-3
# failing cases wait past the lock time-out for train_fail
FAIL_LIMIT = 2 * train.TIMEOUT_WORDS + 200
# STATUS[11:8] of a training that failed on a bit's scan
SCAN_STATE = 3


def job():
    return json.loads(pathlib.Path(os.environ["TERCEL_LOGIC_JOB"]).read_text())


def record(name, result):
    """Add a case's result to the bench's results file."""
    path = pathlib.Path(job()["results"])
    results = json.loads(path.read_text()) if path.is_file() else {}
    results[name] = result
    path.write_text(json.dumps(results, indent=1) + "\n")


def stored(name, changed):
    """Write a changed case beside the results, so the bench finds its eye; the checked case and its path."""
    path = pathlib.Path(job()["results"]).parent / "cases" / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(changed) + "\n")
    return link.load(path), str(path)


def raw(name="case"):
    return json.loads(pathlib.Path(job()[name]).read_text())


def clean(result):
    """A start that trained, held trained, and stayed error free after trained with unpinned codes and lawful steps,
    every bit's scan having found exactly two open runs."""
    return (result["trained"] and result["trained_through_hold"] and result["lock_words"] <= train.TIMEOUT_WORDS
            and not any(result["rtl_errors_after_trained"]) and not any(result["decision_errors"])
            and result["line_faults"] == 0
            and all(0 < dac < 63 for dac in result["dac"])
            and all(runs == 2 for runs in result["open_runs"]))


def flagged(result):
    return result["train_fail"] and not result["trained"]


def scan_failed(result, bits=range(link.BITS)):
    """Every given bit failed its scan, having found other than two open runs of at least 8 codes, and the fail
    state names the scan."""
    return (all(not result["scan_passed"][bit] and result["open_runs"][bit] != 2 for bit in bits)
            and (result["status"] >> 8) & 0xF == SCAN_STATE)


BENCH = {}


async def harness(dut, chosen, **options):
    """The harness of the running test, set to a case. cocotb ends a test's clock with the test, so every test
    starts its own harness with fresh(), and its later cases reuse it with the clock still running.

    Only the word-phase case needs the unknown data around each word change, which doubles the bus writes."""
    options.setdefault("unsettled_ps", 0)
    if "bench" not in BENCH:
        BENCH["bench"] = train.Harness(dut, chosen, **options)
        await BENCH["bench"].begin()
    else:
        BENCH["bench"].use(chosen, **options)
    return BENCH["bench"]


def fresh():
    BENCH.clear()


async def trained_on(dut, name, path, start, **options):
    chosen = link.load(path)
    settings = {key: options.pop(key) for key in ("seeds", "word_phases_ps", "unsettled_ps") if key in options}
    bench = await harness(dut, chosen, **settings)
    result = await bench.train(start, **options)
    result["name"] = name
    result["case_path"] = path
    return result


# ---------------------------------------------------------------------------
# Lock from the extreme starts, and at the model's corners
# ---------------------------------------------------------------------------
@cocotb.test()
async def extreme_starts(dut):
    fresh()
    chosen = link.load(job()["case"])
    names = job()["extreme_starts"]
    starts = [start for start in train.starts(chosen) if start["name"] in names]
    bench = await harness(dut, chosen)
    results = []
    for start in starts:
        result = await bench.train(start)
        result["case_path"] = job()["case"]
        results.append(result)
    record("extreme_starts", {"passed": all(clean(result) for result in results), "starts": results})


@cocotb.test()
async def corners(dut):
    fresh()
    results = []
    for path in job()["corner_cases"]:
        chosen = link.load(path)
        # each corner's bits start half a UI from their h(-1) = h(+1) instant, with the DAC at 63
        start = next(start for start in train.starts(chosen) if start["name"] == "unstable_dac63")
        result = await trained_on(dut, f"corner_{chosen['corner']}", path, start)
        results.append(result)
    record("corners", {"passed": all(clean(result) for result in results), "starts": results})


# ---------------------------------------------------------------------------
# The pulse's +1/-1 asymmetry set to zero and reversed, and a marginal eye
# ---------------------------------------------------------------------------
@cocotb.test()
async def asymmetry(dut):
    fresh()
    results = []
    for name, factor in (("asymmetry_zero", 0.0), ("asymmetry_reversed", -1.0)):
        changed = raw()
        for bit in changed["bits"]:
            bit["asym_v"] = [factor * value for value in bit["asym_v"]]
        changed["comment"] = f"model_tt.json with every bit's asym_v times {factor:g}, written by the logic bench"
        chosen, path = stored(name, changed)
        results.append(await trained_on(dut, name, path, train.lock_start(chosen, dac=0)))
    record("asymmetry", {"passed": all(clean(result) for result in results), "starts": results})


@cocotb.test()
async def marginal_eye(dut):
    fresh()
    changed = raw()
    changed["noise_v_rms"] = MARGINAL_NOISE_V
    changed["comment"] = f"model_tt.json with {MARGINAL_NOISE_V * 1e3:g} mV rms of noise, written by the logic bench"
    chosen, path = stored("marginal_eye", changed)
    result = await trained_on(dut, "marginal_eye", path, train.lock_start(chosen, dac=63))
    record("marginal_eye", {"passed": clean(result), "starts": [result]})


# ---------------------------------------------------------------------------
# Closed eye, stuck-low and dead bits, pinned data level
# ---------------------------------------------------------------------------
@cocotb.test()
async def closed_eye(dut):
    fresh()
    start = train.lock_start(link.load(job()["case"]))
    result = await trained_on(dut, "closed_eye", job()["closed_case"], start, limit=FAIL_LIMIT)
    record("closed_eye", {"passed": flagged(result) and scan_failed(result), "starts": [result]})


@cocotb.test()
async def stuck_low(dut):
    fresh()
    seeds = list(train.SEEDS)
    seeds[BIT_STUCK] = 0
    start = train.lock_start(link.load(job()["case"]))
    result = await trained_on(dut, "stuck_low", job()["case"], start, seeds=seeds, limit=FAIL_LIMIT)
    passed = flagged(result) and scan_failed(result, [BIT_STUCK])
    record("stuck_low", {"passed": passed, "starts": [result]})


@cocotb.test()
async def dead_bits(dut):
    """Dead bits fail their scans alone, the others still lock, and training ends with train_fail."""
    fresh()
    chosen = link.load(job()["case"])
    results = []
    for name, dead in DEAD_BITS.items():
        seeds = [0 if bit in dead else seed for bit, seed in enumerate(train.SEEDS)]
        result = await trained_on(dut, name, job()["case"], train.lock_start(chosen, dac=63), seeds=seeds,
                                  limit=FAIL_LIMIT)
        live = [bit for bit in range(link.BITS) if bit not in dead]
        result["dead"] = [1 if bit in dead else 0 for bit in range(link.BITS)]
        result["live_locked"] = all(result["locked"][bit] for bit in live)
        result["dead_passed_scan"] = sum(result["scan_passed"][bit] for bit in dead)
        result["live_two_runs"] = all(result["open_runs"][bit] == 2 for bit in live)
        result["dead_scans_failed"] = scan_failed(result, dead)
        results.append(result)
    passed = all(flagged(result) and result["live_locked"] and result["live_two_runs"] and result["dead_scans_failed"]
                 for result in results)
    record("dead_bits", {"passed": passed, "starts": results})


def pinned_case(kind):
    """The DAC's transfer made too small for the data level (pins at 63) or lifted above it (pins at 0)."""
    changed = raw()
    if kind == "high":
        changed["dac_v"] = [value * 0.15 for value in changed["dac_v"]]
    else:
        changed["dac_v"] = [value + 0.2 for value in changed["dac_v"]]
    changed["comment"] = f"model_tt.json with the DAC pinned {kind}, written by the logic bench"
    return stored(f"pinned_{kind}", changed)


@cocotb.test()
async def pinned_level(dut):
    fresh()
    start = train.lock_start(link.load(job()["case"]))
    results = []
    for kind in ("high", "low"):
        _, path = pinned_case(kind)
        results.append(await trained_on(dut, f"pinned_{kind}", path, start, limit=FAIL_LIMIT))
    passed = all(not result["trained"] and not any(result["locked"]) for result in results)
    record("pinned_level", {"passed": passed, "starts": results})


# ---------------------------------------------------------------------------
# Word phase over the whole word, skewed between bits
# ---------------------------------------------------------------------------
def expected_edge(phase_ps):
    """1 (falling) where rx_word_clk reads low at the wclk rise, None near one of its edges."""
    high_from = (phase_ps + train.CLOCK_DELAY_PS) % train.WORD_PS
    since = (0 - high_from) % train.WORD_PS
    if min(abs(since), abs(since - train.WORD_PS // 2), abs(since - train.WORD_PS)) < EDGE_GUARD_PS:
        return None
    return 0 if since < train.WORD_PS // 2 else 1


@cocotb.test()
async def word_phases(dut):
    fresh()
    start = train.lock_start(link.load(job()["case"]))
    results = []
    for shift in PHASE_SHIFTS_PS:
        phases = [(shift + 250 * bit) % train.WORD_PS for bit in range(link.BITS)]
        result = await trained_on(dut, f"shift_{shift}ps", job()["case"], start, word_phases_ps=phases,
                                  unsettled_ps=train.UNSETTLED_PS, hold=64)
        result["word_phases_ps"] = phases
        expected = [expected_edge(phase) for phase in phases]
        result["edge_faults"] = sum(1 for want, got in zip(expected, result["capture_edge"])
                                    if want is not None and want != got)
        results.append(result)
    passed = all(clean(result) and result["edge_faults"] == 0 for result in results)
    record("word_phases", {"passed": passed, "starts": results})


# ---------------------------------------------------------------------------
# Drift after trained
# ---------------------------------------------------------------------------
@cocotb.test()
async def drift(dut):
    fresh()
    start = train.lock_start(link.load(job()["case"]))
    results = []
    for name, (delay, gain) in DRIFTS.items():
        def ramp(fraction, delay=delay, gain=gain):
            return delay * fraction, 1.0 + (gain - 1.0) * fraction

        result = await trained_on(dut, name, job()["case"], start, hold=DRIFT_WORDS, drift=ramp)
        result["delay_s"] = delay
        result["gain"] = gain
        results.append(result)
    record("drift", {"passed": all(clean(result) for result in results), "starts": results})
