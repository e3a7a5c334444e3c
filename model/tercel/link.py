# ---------------------------------------------------------------------------
# link.py : sampler of the eight bits on a model case
# ---------------------------------------------------------------------------
import json
import math

import numpy as np

FORMAT = "tercel-case-1"
BITS   = 8
CODES  = 64
WORD   = 32

BIT_RESPONSES = ("pulse_v", "asym_v", "xtalk_a_v", "xtalk_b_v")
OPTIONAL      = ("comment",)
DERIVED       = ("responses", "rows", "t0", "skew", "offset")


class CaseError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Case file
# ---------------------------------------------------------------------------
def _number(where, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CaseError(f"{where} must be a finite number, got {value!r}")
    if positive and not value > 0:
        raise CaseError(f"{where} must be positive, got {value!r}")
    return float(value)


def _array(where, value, length=None):
    if not isinstance(value, (list, np.ndarray)) or len(value) == 0:
        raise CaseError(f"{where} must be a non-empty list of numbers")
    if any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value):
        raise CaseError(f"{where} holds an entry that is not a number")
    array = np.asarray(value, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise CaseError(f"{where} holds NaN, infinity or nested lists")
    if length is not None and array.size != length:
        raise CaseError(f"{where} holds {array.size} values, expected {length}")
    return array


def _fields(where, record, names, optional=()):
    if not isinstance(record, dict):
        raise CaseError(f"{where} must be an object")
    missing = [name for name in names if name not in record]
    unknown = [name for name in record if name not in names and name not in optional]
    if missing:
        raise CaseError(f"{where} lacks {', '.join(missing)}")
    if unknown:
        raise CaseError(f"{where} holds unknown fields {', '.join(unknown)}")


TOP_FIELDS = ("format", "generator", "corner", "ui_s", "dt_s", "phase_s", "duty_error_s", "dac_v",
              "noise_v_rms", "jitter_s_rms", "bits")
BIT_FIELDS = ("skew_s", "t0_s") + BIT_RESPONSES + ("offset_v",)


def validate(case):
    """The case with its arrays as numpy, or CaseError for a missing, unknown or garbled field.

    A case that has been through here already is passed on as it is."""
    if isinstance(case, dict) and isinstance(case.get("responses"), np.ndarray):
        return case
    case = {name: value for name, value in case.items() if name not in DERIVED}
    _fields("case", case, TOP_FIELDS, OPTIONAL)
    if case["format"] != FORMAT:
        raise CaseError(f"format is {case['format']!r}, expected {FORMAT!r}")
    for name in ("generator", "corner"):
        if not isinstance(case[name], str) or not case[name]:
            raise CaseError(f"{name} must be a non-empty string")
    checked = dict(case)
    checked["ui_s"] = _number("ui_s", case["ui_s"], positive=True)
    checked["dt_s"] = _number("dt_s", case["dt_s"], positive=True)
    checked["duty_error_s"] = _number("duty_error_s", case["duty_error_s"])
    for name in ("noise_v_rms", "jitter_s_rms"):
        checked[name] = _number(name, case[name])
        if checked[name] < 0:
            raise CaseError(f"{name} must not be negative")
    checked["phase_s"] = _array("phase_s", case["phase_s"], CODES)
    checked["dac_v"] = _array("dac_v", case["dac_v"], CODES)
    if not np.all(np.diff(checked["dac_v"]) > 0):
        raise CaseError("dac_v does not rise with the code")

    if not isinstance(case["bits"], list) or len(case["bits"]) != BITS:
        raise CaseError(f"bits must list {BITS} entries")
    checked["bits"] = []
    for index, bit in enumerate(case["bits"]):
        where = f"bits[{index}]"
        _fields(where, bit, BIT_FIELDS)
        entry = {name: _number(f"{where}.{name}", bit[name]) for name in ("skew_s", "t0_s", "offset_v")}
        length = None
        for name in BIT_RESPONSES:
            entry[name] = _array(f"{where}.{name}", bit[name], length)
            length = entry[name].size
        checked["bits"].append(entry)
    if len({entry["pulse_v"].size for entry in checked["bits"]}) != 1:
        raise CaseError("the bits' responses differ in length")
    checked["responses"] = np.array([[entry[name] for name in BIT_RESPONSES] for entry in checked["bits"]])
    checked["rows"] = interleaved(checked["responses"])
    for name, field in (("t0", "t0_s"), ("skew", "skew_s"), ("offset", "offset_v")):
        checked[name] = np.array([entry[field] for entry in checked["bits"]])
    return checked


def load(path):
    try:
        with open(path) as handle:
            case = json.load(handle)
    except json.JSONDecodeError as error:
        raise CaseError(f"{path}: not JSON ({error})") from error
    return validate(case)


# ---------------------------------------------------------------------------
# Sampled voltage
# ---------------------------------------------------------------------------
def response_at(rows, length, t0, dt, offsets):
    """Responses of each bit read at offsets (bits x ...), zero outside their window.

    rows holds, for bit b and grid point k, row b * length + k: the responses at k followed by those at k + 1."""
    position = (offsets - t0.reshape((-1,) + (1,) * (offsets.ndim - 1))) / dt
    index = np.floor(position).astype(np.int64)
    fraction = position - index
    outside = (index < 0) | (index >= length - 1)
    index[outside] = 0
    fraction[outside] = 0.0
    flat = np.arange(t0.size).reshape((-1,) + (1,) * (index.ndim - 1)) * length + index
    pair = rows[flat]
    kinds = rows.shape[1] // 2
    read = pair[..., :kinds] + (pair[..., kinds:] - pair[..., :kinds]) * fraction[..., None]
    read[outside] = 0.0
    return np.moveaxis(read, -1, 0)


def interleaved(responses):
    """Rows for response_at from responses (bits x kinds x grid)."""
    bits, kinds, length = responses.shape
    along = responses.transpose(0, 2, 1)
    following = np.concatenate([along[:, 1:], along[:, -1:]], axis=1)
    return np.concatenate([along, following], axis=2).reshape(bits * length, 2 * kinds), length


def symbols(streams, indices):
    """NRZ symbols +1 and -1 of each bit's periodic stream (streams: bits x period)."""
    bits, period = streams.shape
    flat = np.arange(bits).reshape((-1,) + (1,) * (indices.ndim - 1)) * period + np.mod(indices, period)
    return 2.0 * streams.ravel()[flat] - 1.0


def sampled_volts(case, instants, streams, gain=1.0):
    """Each bit's v(t) = sum_m s_m p(t - m UI - skew) + asym + crosstalk of both neighbours + offset.

    instants holds one row for each of the eight bits, and streams one row of bits for each."""
    ui, dt = case["ui_s"], case["dt_s"]
    responses = case["responses"]
    t0 = case["t0"]
    span = (responses.shape[2] - 1) * dt
    local = np.asarray(instants, dtype=float) - case["skew"][:, None]

    # the symbols whose responses reach each instant
    latest = np.floor((local - t0[:, None]) / ui).astype(np.int64)
    m = latest[..., None] - np.arange(math.ceil(span / ui) + 1)
    offsets = local[..., None] - m * ui
    pulse, asym, xtalk_a, xtalk_b = response_at(*case["rows"], t0, dt, offsets)

    # the group is a ring, so every bit has two switching neighbours
    streams = np.asarray(streams)
    own = symbols(streams, m)
    neighbour_a = symbols(np.roll(streams, 1, axis=0), m)
    neighbour_b = symbols(np.roll(streams, -1, axis=0), m)
    v = (pulse * own + asym + xtalk_a * neighbour_a + xtalk_b * neighbour_b).sum(axis=-1)
    return gain * v + case["offset"][:, None]


class TapTable:
    """Each bit's voltage sums for every symbol of a periodic stream and every grid point within a UI.

    It needs a UI that is a whole number of grid steps. The sum of bit b for the latest symbol m and the grid point
    q within that symbol's UI is kept at low[b, m, q], and the same sum read one grid point later at high[b, m, q],
    so a sample between them is interpolated as sampled_volts interpolates each response."""

    def __init__(self, case, streams):
        steps = case["ui_s"] / case["dt_s"]
        self.steps = int(round(steps))
        if abs(steps - self.steps) > 1e-9 * steps:
            raise CaseError("the UI is not a whole number of grid steps")
        responses = case["responses"]
        length = responses.shape[2]
        taps = math.ceil((length - 1) * case["dt_s"] / case["ui_s"]) + 1

        # responses at each grid point of every symbol, zero past the window
        index = np.arange(self.steps)[:, None] + self.steps * np.arange(taps)[None, :]
        inside = index < length - 1
        index = np.where(inside, index, 0)
        low = np.where(inside, responses[:, :, index], 0.0)
        high = np.where(inside, responses[:, :, index + 1], 0.0)

        # symbols of the bit, the asymmetry, and both neighbours, for every latest symbol of the period
        streams = np.asarray(streams)
        self.period = streams.shape[1]
        latest = np.broadcast_to(np.arange(self.period)[:, None] - np.arange(taps)[None, :],
                                 (streams.shape[0], self.period, taps))
        own = symbols(streams, latest)
        signs = np.stack([own, np.ones_like(own), symbols(np.roll(streams, 1, axis=0), latest),
                          symbols(np.roll(streams, -1, axis=0), latest)], axis=1)
        self.low = np.einsum("bkqj,bkmj->bmq", low, signs)
        self.high = np.einsum("bkqj,bkmj->bmq", high, signs)

    def volts(self, case, instants, gain=1.0):
        local = np.asarray(instants, dtype=float) - case["skew"][:, None] - case["t0"][:, None]
        position = local / case["dt_s"]
        latest = np.floor(local / case["ui_s"]).astype(np.int64)
        within = position - latest * self.steps
        point = np.clip(np.floor(within).astype(np.int64), 0, self.steps - 1)
        fraction = within - point
        bits = np.arange(BITS)[:, None]
        row = np.mod(latest, self.period)
        low, high = self.low[bits, row, point], self.high[bits, row, point]
        return gain * (low + (high - low) * fraction) + case["offset"][:, None]


# ---------------------------------------------------------------------------
# Sampler
# ---------------------------------------------------------------------------
class Link:
    """Eight bits sampled a word at a time from their phase and DAC codes.

    delay_s and gain are the clock-delay and h0 drifts, and may be changed between words."""

    def __init__(self, case, streams, seed=1, delay_s=0.0, gain=1.0):
        self.case = validate(case)
        if len(streams) != BITS:
            raise CaseError(f"{len(streams)} streams given, expected {BITS}")
        self.streams = []
        for bit, stream in enumerate(streams):
            stream = np.asarray(stream)
            if stream.ndim != 1 or stream.size == 0 or not np.all((stream == 0) | (stream == 1)):
                raise CaseError(f"stream of bit {bit} is not a non-empty list of 0 and 1")
            self.streams.append(stream.astype(np.int64))
        if len({stream.size for stream in self.streams}) != 1:
            raise CaseError("the eight streams differ in length")
        self.streams = np.array(self.streams)
        self.random = np.random.default_rng(seed)
        self.delay_s = delay_s
        self.gain = gain
        self.codes = [0] * BITS
        self.turns = [0] * BITS
        try:
            self.table = TapTable(self.case, self.streams)
        except CaseError:
            self.table = None

    def start(self, codes):
        """Load phase codes without a slip, as after a register write."""
        self.codes = [self._code(code) for code in codes]
        self.turns = [0] * BITS

    @staticmethod
    def _code(code):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
            raise CaseError(f"code {code!r} is not 0 to {CODES - 1}")
        return int(code)

    def follow(self, bit, code):
        """Move bit's phase code, counting turns across the 63/0 wrap.

        Any other jump of more than one code is a load of a start code, which slips nothing."""
        code = self._code(code)
        if (self.codes[bit], code) == (CODES - 1, 0):
            self.turns[bit] += 1
        elif (self.codes[bit], code) == (0, CODES - 1):
            self.turns[bit] -= 1
        self.codes[bit] = code

    def instants(self, word):
        """Sampling instants of the 32 decisions of a word for each bit, even slicer first."""
        case = self.case
        ui = case["ui_s"]
        slots = np.arange(WORD * word, WORD * (word + 1))
        turns = np.array(self.turns)[:, None]
        # a whole turn of the code moves both slicers by one of their decisions, two symbols
        instants = case["phase_s"][self.codes][:, None] + (slots + 2 * turns) * ui + self.delay_s
        instants = instants + np.where(slots % 2 == 1, case["duty_error_s"], 0.0)
        if case["jitter_s_rms"] > 0:
            instants = instants + self.random.normal(0.0, case["jitter_s_rms"], instants.shape)
        return instants

    def word(self, word, codes, dacs):
        """Data and error decisions (8 x 32, decision 0 first) and the sampled voltages of one word."""
        case = self.case
        for bit in range(BITS):
            self.follow(bit, codes[bit])
        thresholds = case["dac_v"][[self._code(dac) for dac in dacs]][:, None]
        instants = self.instants(word)
        if self.table is not None:
            volts = self.table.volts(case, instants, self.gain)
        else:
            volts = sampled_volts(case, instants, self.streams, self.gain)
        noise = case["noise_v_rms"]
        data_noise = self.random.normal(0.0, noise, volts.shape) if noise > 0 else 0.0
        error_noise = self.random.normal(0.0, noise, volts.shape) if noise > 0 else 0.0
        data = (volts + data_noise > 0).astype(np.uint8)
        # the error slicer sits at the -1 level, so a DAC code's level T reads as -T
        error = (volts + error_noise > -thresholds).astype(np.uint8)
        return data, error, volts
