# ---------------------------------------------------------------------------
# drift.py : clock-path drift against the data path over temperature
# ---------------------------------------------------------------------------
import dataclasses
import pathlib
import re

import numpy as np

from . import blocks, corners, eye, lanemodel, raw

UI = blocks.UI
START = blocks.START
TEMPERATURES = (0, 105)

# Short runs keep the drift's CPU small. The data run sends 0011 from rest for
# 1.0 ns and the clock run holds one code for 1.3 ns. At tt, runs of 1.85 and
# 2.4 ns showed the difference of the two temperatures settled within 0.1 ps by
# 0.5 ns on the data and by 1.0 ns on CK, while the timing itself still moves, so
# both temperatures are read over the same window. The data run keeps the pulse
# run's 2 ps steps, because it stopped at 33 ps (tt) with 4 ps and at 52 ps (ss,
# 105 C) with 3 ps (timestep too small). The clock run takes 3 ps, because
# with 4 ps it stopped at 17 ps in the clock line at ff_hr and 0 C at code 51.
DATA_STOP = 1.0e-9
DATA_FROM = 0.5e-9
DATA_STEP = 2e-12
CLOCK_STOP = 1.3e-9
CLOCK_FROM = 1.0e-9
CLOCK_STEP = 3e-12


class DriftError(RuntimeError):
    pass


@dataclasses.dataclass
class Drift:
    """Clock and data path timing at each temperature, in seconds; drift is the clock's move less the data's."""
    temperatures: tuple
    clock: tuple
    data: tuple

    @property
    def drift(self):
        return difference(self.clock[1], self.clock[0]) - difference(self.data[1], self.data[0])


# ---------------------------------------------------------------------------
# Header at a temperature
# ---------------------------------------------------------------------------
TEMP_LINE = re.compile(r"^\.temp\s+\S+\s*$", re.MULTILINE)


def header_at(text, temperature):
    """The corner's header with its one .temp line set to temperature."""
    if len(TEMP_LINE.findall(text)) != 1:
        raise DriftError("the corner header holds no single .temp line")
    return TEMP_LINE.sub(f".temp {temperature:g}", text)


# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------
def with_steps(sources, stop, step):
    """Sources with their .tran line replaced by one of the given stop and largest step."""
    lines = sources.rstrip("\n").split("\n")
    if not lines[-1].startswith(".tran"):
        raise DriftError("the written sources do not end with a .tran line")
    return "\n".join(lines[:-1] + [f".tran 2p {stop * 1e12:.0f}p 0 {step * 1e12:g}p"]) + "\n"


def data_pattern(stop=DATA_STOP):
    slots = int(np.ceil((stop - START) / UI)) + 1
    bits = np.array([(k // 2) % 2 for k in range(slots)], dtype=np.uint8)
    return np.concatenate([bits, np.zeros(-slots % 8, dtype=np.uint8)])


def data_sources(vdd, stop=DATA_STOP):
    bits = data_pattern(stop)
    quiet = np.zeros(bits.size, dtype=np.uint8)
    return with_steps(blocks.serial_sources(bits, quiet, quiet, len(bits), vdd), stop, DATA_STEP)


def clock_sources(vdd, code, stop=CLOCK_STOP):
    return with_steps(blocks.clock_code_sources(vdd, code, stop), stop, CLOCK_STEP)


# ---------------------------------------------------------------------------
# Readings
# ---------------------------------------------------------------------------
def mean_phase(times, period):
    """Mean position of times within their period, counted from the sources' START."""
    angles = 2 * np.pi * (np.asarray(times) - START) / period
    return float((np.angle(np.mean(np.exp(1j * angles))) % (2 * np.pi)) / (2 * np.pi) * period)


def data_timing(t, v, first=DATA_FROM):
    """Mean zero crossing of the 0011 pattern at the slicer input from first on, rises and falls weighed
    alike, within two UI."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    rises, falls = eye.crossings(t, v, 0.0, "rise"), eye.crossings(t, v, 0.0, "fall")
    rises, falls = rises[rises >= first], falls[falls >= first]
    if rises.size < 2 or falls.size < 2:
        raise DriftError(f"{rises.size} rises and {falls.size} falls of the slicer input after "
                         f"{first * 1e9:g} ns, 2 of each needed")
    for found in (rises, falls):
        if np.any(np.abs(np.diff(found) - 4 * UI) > UI / 2):
            raise DriftError("the slicer input does not cross once every two UI")
    rise, fall = mean_phase(rises, 4 * UI), mean_phase(falls, 4 * UI)
    return float((rise + difference(fall - 2 * UI, rise, 2 * UI) / 2) % (2 * UI))


def clock_timing(t, ck, vdd, first=CLOCK_FROM):
    """Mean CK rise from first on, within the clock's period."""
    rises = eye.crossings(np.asarray(t, dtype=float), np.asarray(ck, dtype=float), vdd / 2, "rise")
    rises = rises[rises >= first]
    if rises.size < 2:
        raise DriftError(f"{rises.size} CK rises after {first * 1e9:g} ns, 2 needed")
    if np.any(np.abs(np.diff(rises) - 2 * UI) > UI / 2):
        raise DriftError("CK does not rise once a period")
    return mean_phase(rises, 2 * UI)


def difference(later, earlier, period=2 * UI):
    """later less earlier, taken within half a period of zero."""
    return (later - earlier + period / 2) % period - period / 2


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def run_at(runner, name, deck, includes, temperature):
    """One deck of the runner's corner at temperature, in its own folder; the folder."""
    run_name = f"{name}_{temperature:g}c"
    folder = runner.folder / run_name
    folder.mkdir(parents=True, exist_ok=True)
    base = pathlib.Path(runner.header).read_text() if runner.header else corners.header(runner.corner)
    header = folder / "header.sp"
    header.write_text(header_at(base, temperature))
    found, _ = runner.run(run_name, deck, includes, header=str(header))
    return found


def measure(runner, vdd, code, temperatures=TEMPERATURES):
    """Clock-lane and data-path timing of one code at each temperature."""
    clock, data = [], []
    for temperature in temperatures:
        folder = run_at(runner, "drift_clock", "benches/clock_code.sp",
                        {"clock_sources.inc": clock_sources(vdd, code)}, temperature)
        record = raw.read(folder / "clock.raw")
        clock.append(clock_timing(record["time"], record["v(ck)"], vdd))
        folder = run_at(runner, "drift_data", "benches/lane_pulse.sp", {"pulse_sources.inc": data_sources(vdd)},
                        temperature)
        record = raw.read(folder / "pulse.raw")
        data.append(data_timing(record["time"], record["v(dp)"] - record["v(dn)"]))
    return Drift(tuple(temperatures), tuple(clock), tuple(data))


def holding_margins(results, figures):
    """Timing margin of each bit at its trained code, half its model eye less the allowances and the code's
    largest distance from the eye's centre over the trained starts; None where the eye is closed or no start
    trained."""
    margins = []
    for result in results:
        distance = figures.get(f"trained_bit{result.bit}_from_centre_ps")
        if not result.eye.is_open or distance is None:
            margins.append(None)
            continue
        margins.append(result.eye.width / 2 - abs(distance) * 1e-12 - lanemodel.TIMING_ALLOWANCE)
    return margins


def drift_figures(found, margins):
    """Drift figures, and the holding bits whose timing margin (seconds, None when unknown) fits the drift."""
    low, high = found.temperatures
    values = {f"clock_path_{low:g}c_ps": found.clock[0] * 1e12, f"clock_path_{high:g}c_ps": found.clock[1] * 1e12,
              f"data_path_{low:g}c_ps": found.data[0] * 1e12, f"data_path_{high:g}c_ps": found.data[1] * 1e12,
              "clock_path_drift_ps": found.drift * 1e12}
    values.update({f"bit{bit}_holding_margin_ps": margin * 1e12
                   for bit, margin in enumerate(margins) if margin is not None})
    values["drift_fits_bits"] = sum(margin is not None and margin >= abs(found.drift) for margin in margins)
    known = [margin for margin in margins if margin is not None]
    if known:
        values["holding_margin_ps"] = min(known) * 1e12
        values["holding_margin_less_drift_ps"] = (min(known) - abs(found.drift)) * 1e12
    return values


def bench_figures(runner, vdd, results, figures):
    """Model bench's drift figures, the runs at the model's code for the bit of least timing margin."""
    margins = [result.timing_margin for result in results]
    if all(margin is None for margin in margins):
        raise DriftError("every eye is closed, so no bit gives the drift run a code")
    worst = min((margin, result.bit) for margin, result in zip(margins, results) if margin is not None)[1]
    code = results[worst].code
    before = dict(runner.cpu)
    found = measure(runner, vdd, code)
    values = drift_figures(found, holding_margins(results, figures))
    values["drift_code"] = code
    values["cpu_drift_s"] = sum(seconds for name, seconds in runner.cpu.items() if name not in before)
    return values
