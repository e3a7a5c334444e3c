# ---------------------------------------------------------------------------
# logic_cases.py : cocotb cases of the logic on the model
# ---------------------------------------------------------------------------
import copy
import json
import os
import pathlib

import cocotb

from tercel import link, train

BIT_STUCK   = 5
DRIFT_WORDS = 1024
# clock delay and h0 at the end of the drift, from trained
DRIFT_DELAY_S = 15e-12
DRIFT_GAIN    = 0.8
# with bits 250 ps apart, two shifts put a word change at every 125 ps of the word
PHASE_SHIFTS_PS = (0, 125)
# word phases this close to a rx_word_clk edge may take either wclk edge
EDGE_GUARD_PS = 125
# failing cases wait past the lock time-out for train_fail
FAIL_LIMIT = 2 * train.TIMEOUT_WORDS + 200


def job():
    return json.loads(pathlib.Path(os.environ["TERCEL_LOGIC_JOB"]).read_text())


def record(name, result):
    """Add a case's result to the bench's results file."""
    path = pathlib.Path(job()["results"])
    results = json.loads(path.read_text()) if path.is_file() else {}
    results[name] = result
    path.write_text(json.dumps(results, indent=1) + "\n")


def case(name="case"):
    return link.load(job()[name])


def clean(result):
    """A start that trained, held trained, and stayed error free with unpinned codes and lawful line steps."""
    return (result["trained"] and result["trained_through_hold"] and result["lock_words"] <= train.TIMEOUT_WORDS
            and not any(result["rtl_errors"]) and not any(result["decision_errors"]) and result["line_faults"] == 0
            and all(0 < dac < 63 for dac in result["dac"]))


def flagged(result):
    return result["train_fail"] and not result["trained"]


async def harness(dut, chosen, **options):
    # only the word-phase case needs the unknown data around each word change, which doubles the bus writes
    options.setdefault("unsettled_ps", 0)
    bench = train.Harness(dut, chosen, **options)
    await bench.begin()
    return bench


# ---------------------------------------------------------------------------
# Lock from the extreme starts
# ---------------------------------------------------------------------------
@cocotb.test()
async def extreme_starts(dut):
    chosen = case()
    names = job()["extreme_starts"]
    starts = [start for start in train.starts(chosen) if start["name"] in names]
    bench = await harness(dut, chosen)
    results = [await bench.train(start) for start in starts]
    record("extreme_starts", {"passed": all(clean(result) for result in results), "starts": results})


# ---------------------------------------------------------------------------
# Closed eye, stuck-low bit, pinned data level
# ---------------------------------------------------------------------------
@cocotb.test()
async def closed_eye(dut):
    chosen = case("closed_case")
    start = train.lock_start(case())
    bench = await harness(dut, chosen)
    result = await bench.train(start, limit=FAIL_LIMIT)
    record("closed_eye", {"passed": flagged(result), "starts": [result]})


@cocotb.test()
async def stuck_low(dut):
    chosen = case()
    seeds = list(train.SEEDS)
    seeds[BIT_STUCK] = 0
    bench = await harness(dut, chosen, seeds=seeds)
    result = await bench.train(train.lock_start(chosen), limit=FAIL_LIMIT)
    record("stuck_low", {"passed": flagged(result), "starts": [result]})


def pinned_case(kind):
    """The DAC's transfer made too small for the data level (pins at 63) or lifted above it (pins at 0)."""
    changed = json.loads(pathlib.Path(job()["case"]).read_text())
    if kind == "high":
        changed["dac_v"] = [value * 0.15 for value in changed["dac_v"]]
    else:
        changed["dac_v"] = [value + 0.2 for value in changed["dac_v"]]
    return link.validate(changed)


@cocotb.test()
async def pinned_level(dut):
    chosen = case()
    results = []
    for kind in ("high", "low"):
        bench = await harness(dut, pinned_case(kind))
        result = await bench.train(train.lock_start(chosen), limit=FAIL_LIMIT)
        result["name"] = f"pinned_{kind}"
        results.append(result)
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
    chosen = case()
    start = train.lock_start(chosen)
    results = []
    for shift in PHASE_SHIFTS_PS:
        phases = [(shift + 250 * bit) % train.WORD_PS for bit in range(link.BITS)]
        bench = await harness(dut, chosen, word_phases_ps=phases, unsettled_ps=train.UNSETTLED_PS)
        result = await bench.train(start, hold=64)
        result["name"] = f"shift_{shift}ps"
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
    chosen = case()
    bench = await harness(dut, chosen)

    def ramp(fraction):
        return DRIFT_DELAY_S * fraction, 1.0 - (1.0 - DRIFT_GAIN) * fraction

    result = await bench.train(train.lock_start(chosen), hold=DRIFT_WORDS, drift=ramp)
    result["name"] = "drift"
    record("drift", {"passed": clean(result), "starts": [result]})

