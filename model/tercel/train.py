# ---------------------------------------------------------------------------
# train.py : training of the RTL closed around the sampler
# ---------------------------------------------------------------------------
import json
import os
import pathlib
import sys

import numpy as np

from tercel import link, peak, picode, prbs

ROOT = pathlib.Path(__file__).resolve().parents[2]

TIMEOUT_WORDS = 2000
HOLD_WORDS    = 256
WORD_PS       = 2000
LATENCY_WORDS = 2
# data are unknown for this long either side of a word change
UNSETTLED_PS  = 250
CLOCK_DELAY_PS = 500
RESET_WORDS   = 4
# each period of the harness starts this long after a wclk rise, so the outputs have settled
ORIGIN_PS     = 100
# default word phases, skewed from bit to bit
WORD_PHASES_PS = tuple(250 * bit for bit in range(8))

# reset values of TX_SEED_LOW and TX_SEED_HIGH
SEEDS = (0x7F, 0x35, 0x5A, 0x1B, 0x66, 0x4C, 0x2D, 0x71)

# ---------------------------------------------------------------------------
# Register map
# ---------------------------------------------------------------------------
CONTROL       = 0x00
STATUS        = 0x01
DETECTOR      = 0x02
LOOP          = 0x03
LOCK_TIMEOUT  = 0x05
CHECK_TIMEOUT = 0x07
TX_SEED_LOW   = 0x08
TX_SEED_HIGH  = 0x09
START         = 0x10
CODES         = 0x18
ERRORS        = 0x20
LOCK_WORDS    = 0x28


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
    """Rule breaks between two line states (t0..t15, si, sq): more than one line moved, or a sign under current."""
    changed = [index for index in range(picode.LINES) if before[index] != after[index]]
    faults = 0 if len(changed) <= 1 else 1
    q_units = sum(before[:picode.UNITS])
    if picode.UNITS in changed and q_units != picode.UNITS:
        faults += 1
    if picode.UNITS + 1 in changed and q_units != 0:
        faults += 1
    return faults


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


# ---------------------------------------------------------------------------
# Closed loop in the simulator
# ---------------------------------------------------------------------------
class Harness:
    """The eight bits' analog front end around tercel_top, one word clock at a time.

    Each bit's words change at its own phase within the 2 ns word (word_phases_ps), with rx_word_clk rising 0.5 ns
    after the change. Decisions reach rx_data LATENCY_WORDS words after they are sampled."""

    def __init__(self, dut, case, seeds=SEEDS, seed=1, word_phases_ps=None, streams=None):
        self.dut = dut
        self.case = link.validate(case)
        self.seeds = list(seeds)
        self.streams = streams or [self.stream(value) for value in self.seeds]
        self.link = link.Link(self.case, self.streams, seed=seed)
        self.word_phases = list(word_phases_ps or WORD_PHASES_PS)
        self.word = 0
        self.queues = [[] for _ in range(link.BITS)]
        self.data = ["0"] * 256
        self.error = ["0"] * 256
        self.word_clock = [0] * link.BITS
        self.lines = None
        self.line_faults = 0
        self.operations = []
        self.watch = None
        self.history = []

    @staticmethod
    def stream(seed):
        return prbs.prbs7(prbs.PERIOD, seed) if seed else np.zeros(prbs.PERIOD, dtype=np.uint8)

    # -- outputs of the logic ------------------------------------------------
    def outputs(self):
        dut = self.dut
        therm = dut.pi_therm.value
        sign = dut.pi_sign.value
        dac = dut.dac_code.value
        if not (therm.is_resolvable and sign.is_resolvable and dac.is_resolvable):
            raise TrainError(f"word {self.word}: interpolator or DAC lines hold X or Z")
        therm, sign, dac = therm.to_unsigned(), sign.to_unsigned(), dac.to_unsigned()
        lines, codes, dacs = [], [], []
        for bit in range(link.BITS):
            state = tuple((therm >> (16 * bit + unit)) & 1 for unit in range(picode.UNITS))
            state += ((sign >> (2 * bit)) & 1, (sign >> (2 * bit + 1)) & 1)
            lines.append(state)
            codes.append(code_of(list(state[:picode.UNITS]), state[picode.UNITS], state[picode.UNITS + 1]))
            dacs.append((dac >> (6 * bit)) & 0x3F)
        return lines, codes, dacs

    # -- one word clock ------------------------------------------------------
    def sample(self):
        lines, codes, dacs = self.outputs()
        if self.lines is not None:
            self.line_faults += sum(line_faults(old, new) for old, new in zip(self.lines, lines))
        self.lines = lines
        data, error, _ = self.link.word(self.word, codes, dacs)
        for bit in range(link.BITS):
            self.queues[bit].append((data[bit], error[bit]))
        if self.watch is not None:
            self.watch(codes, dacs, data)
        self.word += 1

    def present(self, bit, settled):
        if settled:
            data, error = self.queues[bit].pop(0)
            data_chars = ["1" if value else "0" for value in data[::-1]]
            error_chars = ["1" if value else "0" for value in error[::-1]]
        else:
            data_chars = error_chars = ["x"] * link.WORD
        low = 256 - 32 * (bit + 1)
        self.data[low:low + 32] = data_chars
        self.error[low:low + 32] = error_chars

    def events(self):
        """(offset in ps from the period's origin, action, bit) of every change in one word clock, in time order."""
        found = []
        for bit, phase in enumerate(self.word_phases):
            found.append((phase - UNSETTLED_PS, "unsettled", bit))
            found.append((phase + UNSETTLED_PS, "settled", bit))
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
        from cocotb.types import LogicArray
        dut = self.dut
        dut.rx_data.value = LogicArray("".join(self.data))
        dut.rx_err.value = LogicArray("".join(self.error))
        dut.rx_word_clk.value = sum(value << bit for bit, value in enumerate(self.word_clock))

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
        Clock(dut.clk2g, WORD_PS // 4, unit="ps").start()
        await RisingEdge(dut.wclk)
        await Timer(ORIGIN_PS, unit="ps")

    async def reset(self, codes=None):
        dut = self.dut
        dut.rst_n.value = 0
        self.operations.clear()
        for _ in range(RESET_WORDS):
            await self.period()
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
        writes = {LOCK_TIMEOUT: limit}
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
        if trained:
            for index in range(hold):
                if drift is not None:
                    self.link.delay_s, self.link.gain = drift(index / max(hold - 1, 1))
                await self.period()
                held_trained = held_trained and bool(dut.trained.value)
        self.watch = None
        self.link.delay_s, self.link.gain = 0.0, 1.0

        codes = [await self.read(CODES + bit) for bit in range(link.BITS)]
        errors = [await self.read(ERRORS + bit) for bit in range(link.BITS)]
        lock_words = [await self.read(LOCK_WORDS + bit) for bit in range(link.BITS)]
        status = await self.read(STATUS)
        return self.result(start, words, trained, failed, held_trained, record, codes, errors, lock_words, status,
                           limit)

    def result(self, start, words, trained, failed, held_trained, record, codes, errors, lock_words, status, limit):
        dither = [0] * link.BITS
        decision_errors = [0] * link.BITS
        if record["codes"]:
            # the first words after trained still carry the last steps of the check
            codes_held = np.array(record["codes"])
            dither = [int(value) for value in codes_held.max(axis=0) - codes_held.min(axis=0)]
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
            "dither": dither,
            "rtl_errors": errors,
            "rtl_lock_words": lock_words,
            "decision_errors": decision_errors,
            "line_faults": self.line_faults,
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
        harness = Harness(dut, case, seed=job.get("seed", 1))
        await harness.begin()
        registers = {int(address): value for address, value in job.get("registers", {}).items()}
        results = []
        for start in job["starts"]:
            results.append(await harness.train(start, registers, job.get("limit", TIMEOUT_WORDS)))
            pathlib.Path(job["results"]).write_text(json.dumps(results, indent=1) + "\n")


# ---------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------
def sources():
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not found:
        raise TrainError("rtl/ holds no SystemVerilog")
    return found


def simulator(folder):
    """Icarus through cocotb's runner, built once in folder/sim_build."""
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel="tercel_top", build_dir=pathlib.Path(folder) / "sim_build",
                 timescale=("1ps", "1ps"), always=True, log_file=pathlib.Path(folder) / "build.log")
    return runner


def run(case_path, start_list, folder, registers=None, seed=1, limit=TIMEOUT_WORDS):
    """Train the RTL on a case from every start; one result dict a start, in order."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    link.load(case_path)
    results_path = folder / "train_results.json"
    results_path.unlink(missing_ok=True)
    job = {"case": str(pathlib.Path(case_path).resolve()), "starts": list(start_list), "seed": seed,
           "limit": limit, "registers": {str(key): value for key, value in (registers or {}).items()},
           "results": str(results_path)}
    job_path = folder / "train_job.json"
    job_path.write_text(json.dumps(job, indent=1) + "\n")
    runner = simulator(folder)
    environment = {"TERCEL_TRAIN_JOB": str(job_path),
                   "PYTHONPATH": os.pathsep.join([str(ROOT / "model"), os.environ.get("PYTHONPATH", "")])}
    runner.test(test_module="tercel.train", hdl_toplevel="tercel_top", testcase="train_starts",
                build_dir=folder / "sim_build", test_dir=folder, extra_env=environment,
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
