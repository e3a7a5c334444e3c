# ---------------------------------------------------------------------------
# txbench.py : PRBS and clock sources for the transmit benches
# ---------------------------------------------------------------------------
import argparse
import math
import sys

from .corners import ROOT
from .prbs import prbs7

UI = 62.5e-12
FRAME = 8 * UI
EDGE = 20e-12
START = 100e-12

BEGIN = "* sources written by tercel.txbench"
END = "* end of written sources"
CHECK_BEGIN = "* checks written by tercel.txbench"
CHECK_END = "* end of written checks"


def streams(bits):
    """The eight 2 Gb/s streams by (mux, input): serial bit 8n + m + 4j goes to tx_mux2 m, input dj."""
    if len(bits) % 8:
        raise ValueError("the serial sequence must fill whole 8-bit frames")
    frames = len(bits) // 8
    return {(mux, j): [bits[8 * n + mux + 4 * j] for n in range(frames)] for mux in range(4) for j in range(2)}


# ---------------------------------------------------------------------------
# Clock plan
# ---------------------------------------------------------------------------
# Times are 50% points at the bench sources, with p0 rising at START.
def p_rise(i):
    return START + i * UI


def ck_rise(mux):
    return START + (mux * UI - 2 * UI) % FRAME


def word_change(mux):
    """Word n reaches tx_mux2 number mux at this time plus n frames, 125 ps before its ck rises."""
    return START + mux * UI - 4 * UI


def clock_pulse(name, node, rise, period, vdd="{vdd}", stop=None):
    """A 50% pulse source whose 50% crossings rise at rise + k*period, right from t = 0.

    With stop, the same crossings up to stop are written as a smooth source, which sets no breakpoints."""
    half = period / 2
    first_rise = rise % period
    first_fall = (rise + half) % period
    if first_fall < first_rise:
        levels, edge = (vdd, "0"), first_fall
    else:
        levels, edge = ("0", vdd), first_rise
    delay = max(edge - EDGE / 2, 0.0)
    if stop is None:
        return (f"V{name:<9} {node:<8} 0  pulse({levels[0]} {levels[1]} {ps(delay)} {ps(EDGE)} {ps(EDGE)} "
                f"{ps(half - EDGE)} {ps(period)})")
    starts_high = levels[0] != "0"
    edges = []
    centre = delay + EDGE / 2
    while centre < stop:
        edges += [(centre, not starts_high), (centre + half, starts_high)]
        centre += period
    return smooth_source(name, node, starts_high, edges, vdd)


def pwl_source(name, node, points):
    """A V source of (time, value) points, which sets a breakpoint at every corner."""
    body = " ".join(f"{ps(time)} {value}" for time, value in points)
    return f"V{name:<9} {node:<8} 0  pwl({body})"


# A tanh edge of this time constant rises from 10% to 90% in 16 ps, as the EDGE-long ramp does.
SMOOTH_TAU = 0.8 * EDGE / (2 * math.atanh(0.8))


def smooth_source(name, node, starts_high, edges, high):
    """A B source from 0 or high with a tanh edge at each (centre, rising) of edges.

    After each corner of a V source ngspice restarts with small steps, so sources on several time grids
    cost many steps. This wave has no corner and sets no breakpoint."""
    terms = "".join(f"{'+' if rising else '-'}tanh((time-{centre:.5e})*{1 / SMOOTH_TAU:.6e})"
                    for centre, rising in edges)
    offset = (1 if starts_high else 0) + sum(0.5 if rising else -0.5 for _, rising in edges)
    return f"B{name:<9} {node:<8} 0  V={high}*({offset:g}+0.5*(0{terms}))"


def ramp_edges(values, centres):
    """Edges of a sequence of levels whose change before level n is centred on centres[n]."""
    return [(centres[n], bool(values[n])) for n in range(1, len(values)) if values[n] != values[n - 1]]


def ramp_points(values, centres, high):
    """Corners of EDGE-long ramps between the levels."""
    points = [(0.0, high if values[0] else 0)]
    for centre, rising in ramp_edges(values, centres):
        points += [(centre - EDGE / 2, 0 if rising else high), (centre + EDGE / 2, high if rising else 0)]
    return points


def data_pwl(name, node, values, change):
    """EDGE-long ramps centred on change + n*FRAME, word n held for one frame."""
    centres = [change + n * FRAME for n in range(len(values))]
    return pwl_source(name, node, ramp_points(values, centres, "{vdd}"))


def ps(value):
    return f"{value * 1e12:.2f}p"


def source_block(bits):
    """Sources of the serialiser. They keep their corners as breakpoints: without them the ff_hr lane and the
    pulse and crossing runs stopped in the p0 source buffer (timestep too small)."""
    lines = [BEGIN]
    lines.append("")
    lines.append("* quarter-rate phases")
    for i in range(4):
        lines.append(clock_pulse(f"p{i}", f"p{i}_src", p_rise(i), 4 * UI))
    lines.append("")
    lines.append("* 2 GHz clock pairs")
    for mux in range(4):
        lines.append(clock_pulse(f"ck{mux}", f"ck{mux}_src", ck_rise(mux), 8 * UI))
        lines.append(clock_pulse(f"ckb{mux}", f"ckb{mux}_src", ck_rise(mux) + 4 * UI, 8 * UI))
    lines.append("")
    lines.append("* data words")
    for (mux, j), values in streams(bits).items():
        lines.append(data_pwl(f"d{mux}{j}", f"d{mux}{j}_src", values, word_change(mux)))
    lines.append("")
    lines.append(END)
    return lines


def check_block(bits, skip_frames):
    """Sent bits from frame skip_frames on, the slot start of the first, and a clean transition to align on."""
    first = skip_frames * 8
    sent = bits[first:]
    align = None
    for k in range(first + 3, len(bits) - 1):
        if bits[k] != bits[k - 1] and bits[k - 1] == bits[k - 2] == bits[k - 3]:
            align = k
            break
    if align is None:
        raise ValueError("no transition after three equal bits to align the pad on")
    lines = [CHECK_BEGIN]
    lines.append(f"let first_slot = {START + first * UI:.4e}")
    lines.append(f"let align_slot = {START + align * UI:.4e}")
    lines.append(f"let bit_count  = {len(sent)}")
    lines.append("compose sent values " + " ".join(str(bit) for bit in sent))
    lines.append(CHECK_END)
    return lines


def leg_block(bits, stop, skip_edges=2):
    """For each tx_mux4 input, where to start looking for its transitions and how many there are."""
    lines = [CHECK_BEGIN]
    for mux in range(4):
        first_edge = START + mux * UI - 2 * UI
        halves = [values for pair in zip(streams(bits)[(mux, 0)], streams(bits)[(mux, 1)]) for values in pair]
        count = 0
        for edge in range(skip_edges, len(halves)):
            if first_edge + edge * 4 * UI > stop - 150e-12:
                break
            count += halves[edge] != halves[edge - 1]
        start = first_edge + skip_edges * 4 * UI - 100e-12
        lines.append(f"let td{mux} = {start:.4e}")
        lines.append(f"let crossings{mux} = {count}")
    lines.append(CHECK_END)
    return lines


def replace_block(text, begin, end, lines):
    head, found, rest = text.partition(begin)
    if not found:
        raise ValueError(f"marker {begin!r} missing")
    _, found, tail = rest.partition(end)
    if not found:
        raise ValueError(f"marker {end!r} missing")
    return head + "\n".join(lines) + tail


def write(deck, frames, check, skip_frames=2):
    bits = [int(bit) for bit in prbs7(8 * frames)]
    text = deck.read_text()
    text = replace_block(text, BEGIN, END, source_block(bits))
    text = replace_block(text, CHECK_BEGIN, CHECK_END, check(bits, skip_frames))
    deck.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the PRBS and clock sources into the transmit benches.")
    parser.add_argument("--frames", type=int, default=10, help="500 ps frames of eight bits in benches/tx.sp")
    parser.add_argument("--mux-frames", type=int, default=6, help="frames in benches/tx_mux4.sp")
    args = parser.parse_args(argv)
    try:
        write(ROOT / "benches" / "tx.sp", args.frames, check_block)
        stop = START + args.mux_frames * FRAME
        write(ROOT / "benches" / "tx_mux4.sp", args.mux_frames, lambda bits, skip: leg_block(bits, stop, skip))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
