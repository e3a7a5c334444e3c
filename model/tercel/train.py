# ---------------------------------------------------------------------------
# train.py : training of the RTL closed around the sampler
# ---------------------------------------------------------------------------
import fcntl
import hashlib
import json
import os
import pathlib
import shutil
import subprocess
import sys
from importlib import metadata

import numpy as np

from tercel import link, peak, picode, prbs

ROOT = pathlib.Path(__file__).resolve().parents[2]

TIMEOUT_WORDS  = 2000
HOLD_WORDS     = 256
WORD_PS        = 2000
RESET_WORDS    = 4
# words from sampling to rx_data, for the deserialiser and the word register
LATENCY_WORDS  = 2
# data are unknown for this long either side of a word change
UNSETTLED_PS   = 250
CLOCK_DELAY_PS = 500
# each period of the harness starts this long after a wclk rise, so the outputs have settled
ORIGIN_PS      = 100
# every bit's word changes 0.75 ns after the wclk rise unless a case sweeps it
WORD_PHASES_PS = (750,) * 8

# reset values of TX_SEED_LOW and TX_SEED_HIGH
SEEDS = (0x7F, 0x35, 0x5A, 0x1B, 0x66, 0x4C, 0x2D, 0x71)

# Icarus runs the logic bench and its reset test. Verilator trains the model bench in about a third of Icarus's time.
SIMULATORS = {"icarus": [], "verilator": ["-CFLAGS", "-O1"]}

# ---------------------------------------------------------------------------
# Register map
# ---------------------------------------------------------------------------
CONTROL       = 0x00
STATUS        = 0x01
TRACK         = 0x02
LOOP          = 0x03
LOCK_TIMEOUT  = 0x05
CHECK_TIMEOUT = 0x07
TX_SEED_LOW   = 0x08
TX_SEED_HIGH  = 0x09
SCAN          = 0x0A
START         = 0x10
CODES         = 0x18
ERRORS        = 0x20
LOCK_WORDS    = 0x28
SCAN_RESULT   = 0x30
SWEEP         = 0x38


class TrainError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Interpolator lines
# ---------------------------------------------------------------------------
LINE_CODE = {picode.weights(*picode.code_lines(code)): code for code in range(picode.CODES)}


def code_of(therm, si, sq):
    """Phase code of a set of lines, including the half-written state inside a corner step."""
    return LINE_CODE[picode.weights(therm, si, sq)]


def line_faults(before, after):
    """Rule breaks between two line states (t0..t15, si, sq): more than one line moved, or a sign under current.

    Start codes are walked to one line a cycle as well, so only the reset may move more."""
    changed = [index for index in range(picode.LINES) if before[index] != after[index]]
    faults = 0 if len(changed) <= 1 else 1
    q_units = sum(before[:picode.UNITS])
    if picode.UNITS in changed and q_units != picode.UNITS:
        faults += 1
    if picode.UNITS + 1 in changed and q_units != 0:
        faults += 1
    return faults


RESOLVED = frozenset("01")


def signed(value, width):
    """A two's-complement field of the given width as a Python integer."""
    return value - (1 << width) if value >> (width - 1) & 1 else value


def state_tuple(state):
    """Lines t0..t15, si, sq of an 18-bit line state."""
    return tuple((state >> index) & 1 for index in range(picode.LINES))


def unpacked(state):
    lines = state_tuple(state)
    return list(lines[:picode.UNITS]), lines[picode.UNITS], lines[picode.UNITS + 1]


def packed(decisions):
    """Each bit's 32 decisions (decision 0 first) as a word with decision 0 in bit 0."""
    return [int(word) for word in np.packbits(decisions, axis=1, bitorder="little").view("<u4")[:, 0]]


def bus(words):
    """The eight words as one 256-bit bus value, bit 0 lowest; a word of None is unknown."""
    if all(word is not None for word in words):
        return sum(word << (link.WORD * bit) for bit, word in enumerate(words))
    from cocotb.types import LogicArray
    text = "".join("x" * link.WORD if word is None else format(word, f"0{link.WORD}b") for word in reversed(words))
    return LogicArray(text)


# ---------------------------------------------------------------------------
# Starting codes
# ---------------------------------------------------------------------------
def lock_instants(case):
    """Each bit's h(-1) = h(+1) instant, on the case's time origin."""
    case = link.validate(case)
    instants = []
    for entry in case["bits"]:
        time = entry["t0_s"] + np.arange(entry["pulse_v"].size) * case["dt_s"]
        instants.append(peak.mm_lock(peak.Pulse(time, entry["pulse_v"], 0.0), case["ui_s"]) + entry["skew_s"])
    return instants


def nearest_code(case, instant):
    table = {code: float(case["phase_s"][code]) for code in range(link.CODES)}
    return peak.choose_code(table, instant, case["ui_s"])[0]


def starts(case):
    """Training starts: every bit at its unstable phase and 0.4 UI either side of lock, with DAC codes 0, 31, 63.

    The first nine starts put all bits at the same offset from their own lock; the next nine rotate the offset and
    the DAC code from bit to bit, so every start mixes the extremes."""
    case = link.validate(case)
    ui = case["ui_s"]
    offsets = {"unstable": ui / 2, "early": -0.4 * ui, "late": 0.4 * ui}
    locks = lock_instants(case)
    phase = {name: [nearest_code(case, lock + offset) for lock in locks] for name, offset in offsets.items()}
    names, dacs = list(offsets), (0, 31, 63)
    found = []
    for name in names:
        for dac in dacs:
            found.append({"name": f"{name}_dac{dac}", "phase": phase[name], "dac": [dac] * link.BITS})
    for turn in range(len(names)):
        for shift in range(len(dacs)):
            chosen = [names[(turn + bit) % 3] for bit in range(link.BITS)]
            found.append({"name": f"mixed_{turn}{shift}",
                          "phase": [phase[chosen[bit]][bit] for bit in range(link.BITS)],
                          "dac": [dacs[(shift + bit) % 3] for bit in range(link.BITS)]})
    return found


def lock_start(case, dac=31):
    """Every bit at the code nearest its h(-1) = h(+1) instant, with the DAC code given."""
    case = link.validate(case)
    return {"name": f"lock_dac{dac}", "phase": [nearest_code(case, lock) for lock in lock_instants(case)],
            "dac": [dac] * link.BITS}


# ---------------------------------------------------------------------------
# Closed loop in the simulator
# ---------------------------------------------------------------------------
class Harness:
    """The eight bits' analog front end around tercel_top, one word clock at a time.

    Each bit's words change at its own phase within the 2 ns word (word_phases_ps), with rx_word_clk rising 0.5 ns
    after the change. Decisions reach rx_data LATENCY_WORDS words after they are sampled."""

    def __init__(self, dut, case, seeds=SEEDS, seed=1, word_phases_ps=None, streams=None, unsettled_ps=UNSETTLED_PS):
        self.dut = dut
        self.seed = seed
        self.use(case, seeds, word_phases_ps, streams, unsettled_ps)
        self.word = 0
        self.queues = [[] for _ in range(link.BITS)]
        self.data = [0] * link.BITS
        self.error = [0] * link.BITS
        self.state_codes = {}
        self.word_clock = [0] * link.BITS
        self.lines = None
        self.line_faults = 0
        self.line_fault_records = []
        self.operations = []
        self.watch = None
        self.trace = None
        self.driven = {}

    def use(self, case, seeds=SEEDS, word_phases_ps=None, streams=None, unsettled_ps=UNSETTLED_PS):
        """Take another case, seeds or word phases for the next training, with the clock left running."""
        self.case = link.validate(case)
        self.seeds = list(seeds)
        self.streams = streams or [self.stream(value) for value in self.seeds]
        self.link = link.Link(self.case, self.streams, seed=self.seed)
        self.word_phases = list(word_phases_ps or WORD_PHASES_PS)
        self.unsettled_ps = unsettled_ps

    @staticmethod
    def stream(seed):
        return prbs.prbs7(prbs.PERIOD, seed) if seed else np.zeros(prbs.PERIOD, dtype=np.uint8)

    # -- outputs of the logic ------------------------------------------------
    def outputs(self):
        """Each bit's 18 lines as an integer (t0 lowest, then si, sq), its phase code and its DAC code."""
        dut = self.dut
        therm, sign, dac = str(dut.pi_therm.value), str(dut.pi_sign.value), str(dut.dac_code.value)
        if not RESOLVED.issuperset(therm + sign + dac):
            raise TrainError(f"word {self.word}: interpolator or DAC lines hold X or Z")
        therm, sign, dac = int(therm, 2), int(sign, 2), int(dac, 2)
        lines, codes, dacs = [], [], []
        for bit in range(link.BITS):
            state = (therm >> (16 * bit)) & 0xFFFF | ((sign >> (2 * bit)) & 3) << picode.UNITS
            lines.append(state)
            codes.append(self.code_of_state(state))
            dacs.append((dac >> (6 * bit)) & 0x3F)
        return lines, codes, dacs

    def code_of_state(self, state):
        code = self.state_codes.get(state)
        if code is None:
            code = self.state_codes[state] = code_of(*unpacked(state))
        return code

    # -- one word clock ------------------------------------------------------
    def sample(self):
        lines, codes, dacs = self.outputs()
        if self.lines is not None:
            for bit, (old, new) in enumerate(zip(self.lines, lines)):
                if old == new:
                    continue
                faults = line_faults(state_tuple(old), state_tuple(new))
                if faults and len(self.line_fault_records) < 8:
                    self.line_fault_records.append({"word": self.word, "bit": bit, "before": state_tuple(old),
                                                    "after": state_tuple(new)})
                self.line_faults += faults
        self.lines = lines
        data, error, _ = self.link.word(self.word, codes, dacs)
        data_words, error_words = packed(data), packed(error)
        for bit in range(link.BITS):
            self.queues[bit].append((data_words[bit], error_words[bit]))
        if self.watch is not None:
            self.watch(codes, dacs, data)
        if self.trace is not None:
            self.trace.append((codes, dacs))
        self.word += 1

    def present(self, bit, settled):
        """Put a bit's next word on the buses, or unknown values while it changes."""
        if settled:
            self.data[bit], self.error[bit] = self.queues[bit].pop(0)
        else:
            self.data[bit] = self.error[bit] = None

    def events(self):
        """(offset in ps from the period's origin, action, bit) of every change in one word clock, in time order."""
        found = []
        for bit, phase in enumerate(self.word_phases):
            if self.unsettled_ps:
                found.append((phase - self.unsettled_ps, "unsettled", bit))
            found.append((phase + self.unsettled_ps, "settled", bit))
            found.append((phase + CLOCK_DELAY_PS, "rise", bit))
            found.append((phase + CLOCK_DELAY_PS + WORD_PS // 2, "fall", bit))
        found.append((WORD_PS // 2, "register", None))
        found = [((offset - ORIGIN_PS) % WORD_PS, action, bit) for offset, action, bit in found]
        return sorted(found, key=lambda item: item[0])

    async def period(self):
        from cocotb.triggers import Timer

        self.sample()
        now = 0
        for offset, action, bit in self.events():
            if offset > now:
                self.drive()
                await Timer(offset - now, unit="ps")
                now = offset
            if action in ("unsettled", "settled"):
                self.present(bit, action == "settled")
            elif action in ("rise", "fall"):
                self.word_clock[bit] = 1 if action == "rise" else 0
            else:
                self.register_step()
        self.drive()
        await Timer(WORD_PS - now, unit="ps")

    def drive(self):
        """Write the receive buses, each only when it has changed."""
        values = {"rx_data": bus(self.data), "rx_err": bus(self.error),
                  "rx_word_clk": sum(value << bit for bit, value in enumerate(self.word_clock))}
        for name, value in values.items():
            if self.driven.get(name) != value:
                getattr(self.dut, name).value = value
                self.driven[name] = value

    # -- register bus --------------------------------------------------------
    def register_step(self):
        """Retire the operation driven one word clock ago, then drive the next."""
        dut = self.dut
        if self.operations and self.operations[0].get("driven"):
            operation = self.operations.pop(0)
            if operation["kind"] == "read":
                value = dut.reg_rdata.value
                operation["value"] = value.to_unsigned() if value.is_resolvable else None
            operation["done"] = True
        if self.operations:
            operation = self.operations[0]
            dut.reg_addr.value = operation["address"]
            dut.reg_wdata.value = operation.get("data", 0)
            dut.reg_we.value = 1 if operation["kind"] == "write" else 0
            operation["driven"] = True
        else:
            dut.reg_we.value = 0

    async def access(self, kind, address, data=0):
        operation = {"kind": kind, "address": address, "data": data}
        self.operations.append(operation)
        while not operation.get("done"):
            await self.period()
        return operation.get("value")

    async def write(self, address, data):
        await self.access("write", address, data)

    async def read(self, address):
        value = await self.access("read", address)
        if value is None:
            raise TrainError(f"register {address:#04x} read back X or Z")
        return value

    # -- start-up ------------------------------------------------------------
    async def begin(self):
        from cocotb.clock import Clock
        from cocotb.triggers import RisingEdge, Timer

        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        self.drive()
        Clock(dut.wclk, WORD_PS, unit="ps").start()
        # The sampler sends its own PRBS streams, so tx_data is unused and clk2g is held low to save time.
        dut.clk2g.value = 0
        await RisingEdge(dut.wclk)
        await Timer(ORIGIN_PS, unit="ps")
        silent = (0, 0)
        for queue in self.queues:
            queue.extend([silent] * LATENCY_WORDS)

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        self.operations.clear()
        for _ in range(RESET_WORDS):
            await self.period()
            self.lines = None
        dut.rst_n.value = 1
        await self.period()
        _, codes_now, _ = self.outputs()
        self.link.start(codes_now)
        self.lines = None

    # -- one training ----------------------------------------------------------
    async def train(self, start, registers=None, limit=TIMEOUT_WORDS, hold=HOLD_WORDS, drift=None):
        """Train from one start; the result holds lock words, codes, dither and the error counts."""
        dut = self.dut
        await self.reset()
        self.line_faults = 0
        self.line_fault_records = []
        # the time-out of the whole training applies to each waiting state, so none can outlast it
        writes = {LOCK_TIMEOUT: TIMEOUT_WORDS, CHECK_TIMEOUT: TIMEOUT_WORDS}
        writes.update({TX_SEED_LOW: sum(self.seeds[bit] << (8 * bit) for bit in range(4)),
                       TX_SEED_HIGH: sum(self.seeds[4 + bit] << (8 * bit) for bit in range(4))})
        writes.update(registers or {})
        for address, value in writes.items():
            await self.write(address, value)
        for bit in range(link.BITS):
            await self.write(START + bit, start["phase"][bit] | start["dac"][bit] << 8)
        await self.write(CONTROL, 1)

        # words from the start to trained or train_fail
        words = 0
        trained = failed = False
        while words <= limit:
            await self.period()
            words += 1
            trained, failed = bool(dut.trained.value), bool(dut.train_fail.value)
            if trained or failed:
                break

        # hold after lock, with drift if asked, recording codes and decisions
        record = {"codes": [], "dacs": [], "data": []}

        def watch(codes, dacs, data):
            record["codes"].append([code + link.CODES * turns for code, turns in zip(codes, self.link.turns)])
            record["dacs"].append(list(dacs))
            record["data"].append(data.copy())

        self.watch = watch
        held_trained = trained
        errors_at_trained = [0] * link.BITS
        if trained:
            # errors counted in the check before trained are part of training, those after it are not
            errors_at_trained = [await self.read(ERRORS + bit) for bit in range(link.BITS)]
            for index in range(hold):
                if drift is not None:
                    self.link.delay_s, self.link.gain = drift(index / max(hold - 1, 1))
                await self.period()
                held_trained = held_trained and bool(dut.trained.value)

        # The error counts are read first, under the drift's last state and with the decisions still recorded.
        # The checkers see each word a few words after it is sampled, so a drift undone before the reads would
        # step the clock back by the whole ramp in words that the decision check never saw.
        errors = [await self.read(ERRORS + bit) for bit in range(link.BITS)]
        self.watch = None
        codes = [await self.read(CODES + bit) for bit in range(link.BITS)]
        lock_words = [await self.read(LOCK_WORDS + bit) for bit in range(link.BITS)]
        scans = [await self.read(SCAN_RESULT + bit) for bit in range(link.BITS)]
        sweeps = [await self.read(SWEEP + bit) for bit in range(link.BITS)]
        status = await self.read(STATUS)
        self.link.delay_s, self.link.gain = 0.0, 1.0
        after = [total - before for total, before in zip(errors, errors_at_trained)] if trained else errors
        return self.result(start, words, trained, failed, held_trained, record, codes, errors, after, lock_words,
                           status, limit, scans, sweeps)

    def result(self, start, words, trained, failed, held_trained, record, codes, errors, after, lock_words, status,
               limit, scans=(), sweeps=()):
        dither = [0] * link.BITS
        mean_code = [None] * link.BITS
        decision_errors = [0] * link.BITS
        if record["codes"]:
            # the first words after trained still carry the last steps of the check
            codes_held = np.array(record["codes"])
            dither = [int(value) for value in codes_held.max(axis=0) - codes_held.min(axis=0)]
            mean_code = [float(value) for value in codes_held.mean(axis=0)]
            data = np.array(record["data"])
            for bit in range(link.BITS):
                stream = data[:, bit, :].reshape(-1)
                decision_errors[bit] = prbs.check_self_seeded(stream).errors if self.seeds[bit] else -1
        return {
            "name": start.get("name", ""),
            "start_phase": list(start["phase"]),
            "start_dac": list(start["dac"]),
            "lock_words": words if trained else limit + 1,
            "trained": trained,
            "train_fail": failed,
            "trained_through_hold": held_trained,
            "phase": [value & 0x3F for value in codes],
            "dac": [(value >> 8) & 0x3F for value in codes],
            "locked": [(value >> 16) & 1 for value in codes],
            "capture_edge": [(value >> 17) & 1 for value in codes],
            "scan_passed": [(value >> 19) & 1 for value in codes],
            "tracking": [(value >> 20) & 1 for value in codes],
            "loop_sign": [(value >> 21) & 1 for value in codes],
            "scan_centre": [value & 0x3F for value in scans],
            "open_codes": [(value >> 8) & 0x3F for value in scans],
            "open_runs": [(value >> 16) & 7 for value in scans],
            "centre_votes": [signed(value & 0xFFFF, 16) for value in sweeps],
            "vote_slope": [signed(value >> 16, 16) for value in sweeps],
            "dither": dither,
            "mean_code": mean_code,
            "rtl_errors": errors,
            "rtl_errors_after_trained": after,
            "rtl_lock_words": lock_words,
            "decision_errors": decision_errors,
            "line_faults": self.line_faults,
            "line_fault_records": list(self.line_fault_records),
            "status": status,
        }


# ---------------------------------------------------------------------------
# Test entry for run()
# ---------------------------------------------------------------------------
try:
    import cocotb
except ImportError:
    cocotb = None

if cocotb is not None:
    @cocotb.test()
    async def train_starts(dut):
        job = json.loads(pathlib.Path(os.environ["TERCEL_TRAIN_JOB"]).read_text())
        case = link.load(job["case"])
        harness = Harness(dut, case, seed=job.get("seed", 1), unsettled_ps=job.get("unsettled_ps", 0))
        if job.get("trace"):
            harness.trace = []
        await harness.begin()
        registers = {int(address): value for address, value in job.get("registers", {}).items()}
        results = []
        for start in job["starts"]:
            results.append(await harness.train(start, registers, job.get("limit", TIMEOUT_WORDS),
                                               job.get("hold", HOLD_WORDS)))
            if harness.trace is not None:
                results[-1]["trace"] = harness.trace
                harness.trace = []
            pathlib.Path(job["results"]).write_text(json.dumps(results, indent=1) + "\n")


# ---------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------
def sources(rtl=None):
    folder = pathlib.Path(rtl) if rtl else ROOT / "rtl"
    found = sorted(folder.glob("*.sv"))
    if not found:
        raise TrainError(f"{folder} holds no SystemVerilog")
    return found


def build_folder(folder, name, rtl=None):
    """Icarus builds in the run's own folder. Verilator builds once for each set of sources, flags and version in
    build/verilator, because its compile costs more than training at one corner."""
    if name != "verilator":
        return pathlib.Path(folder) / "sim_build"
    found = shutil.which("verilator")
    if found is None:
        raise TrainError("verilator is not on PATH")
    version = subprocess.run([found, "--version"], capture_output=True, text=True, check=True).stdout
    digest = hashlib.sha256(" ".join([version, metadata.version("cocotb")] + SIMULATORS[name]).encode())
    for path in sources(rtl):
        digest.update(path.name.encode() + path.read_bytes())
    return ROOT / "build" / "verilator" / digest.hexdigest()[:16]


def simulator(folder, name="icarus", rtl=None):
    """Icarus or Verilator through cocotb's runner, built in build_folder(folder, name), from rtl/ or another copy."""
    from cocotb_tools.runner import get_runner
    if name not in SIMULATORS:
        raise TrainError(f"simulator {name!r} is not one of {', '.join(SIMULATORS)}")
    runner = get_runner(name)
    target = build_folder(folder, name, rtl)
    target.mkdir(parents=True, exist_ok=True)
    options = dict(sources=sources(rtl), hdl_toplevel="tercel_top", build_dir=target, timescale=("1ps", "1ps"),
                   build_args=SIMULATORS[name], log_file=pathlib.Path(folder) / "build.log")
    if name == "icarus":
        runner.build(always=True, **options)
        return runner

    # A shared build is made under a lock, so runs at other corners wait for it and then find it up to date.
    with open(target.parent / (target.name + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        runner.build(always=False, **options)
    return runner


def run(case_path, start_list, folder, registers=None, seed=1, limit=TIMEOUT_WORDS, trace=False, hold=HOLD_WORDS,
        simulator_name="icarus", rtl=None):
    """Train the RTL on a case from every start; one result dict a start, in order."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    link.load(case_path)
    results_path = folder / "train_results.json"
    results_path.unlink(missing_ok=True)
    job = {"case": str(pathlib.Path(case_path).resolve()), "starts": list(start_list), "seed": seed,
           "limit": limit, "registers": {str(key): value for key, value in (registers or {}).items()},
           "trace": trace, "hold": hold, "results": str(results_path)}
    job_path = folder / "train_job.json"
    job_path.write_text(json.dumps(job, indent=1) + "\n")
    runner = simulator(folder, simulator_name, rtl)
    # cocotb's runner hands the caller's sys.path to the simulator's Python
    if str(ROOT / "model") not in sys.path:
        sys.path.insert(0, str(ROOT / "model"))
    environment = {"TERCEL_TRAIN_JOB": str(job_path)}
    runner.test(test_module="tercel.train", hdl_toplevel="tercel_top", testcase="train_starts",
                build_dir=build_folder(folder, simulator_name, rtl), test_dir=folder, extra_env=environment,
                log_file=folder / "train.log")
    if not results_path.is_file():
        raise TrainError(f"training wrote no results; see {folder / 'train.log'}")
    results = json.loads(results_path.read_text())
    if len(results) != len(start_list):
        raise TrainError(f"{len(results)} of {len(start_list)} starts finished; see {folder / 'train.log'}")
    return results


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else str(ROOT / "tests" / "cases" / "model_tt.json")
    for row in run(path, starts(link.load(path)), ROOT / "build" / "train"):
        print(json.dumps(row))
