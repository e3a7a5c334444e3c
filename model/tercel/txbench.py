# ---------------------------------------------------------------------------
# txbench.py : PRBS and clock sources for the transmit benches
# ---------------------------------------------------------------------------
import argparse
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

    With stop, the same wave up to stop is written as a behavioural pwl, which sets no breakpoints."""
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
    points = [(0.0, levels[0])]
    start = delay
    while start < stop:
        points += [(start, levels[0]), (start + EDGE, levels[1]),
                   (start + half, levels[1]), (start + half + EDGE, levels[0])]
        start += period
    if points[1][0] == 0.0:
        points = points[1:]
    return pwl_source(name, node, points, breakpoints=False)


def pwl_source(name, node, points, breakpoints=True):
    """A pwl source of (time, value) points.

    A V source sets a breakpoint at every corner, and after each one ngspice restarts with small steps. A B
    source of the same pwl sets none, so a deck with sources on many time grids takes a third to half fewer
    steps."""
    if breakpoints:
        body = " ".join(f"{ps(time)} {value}" for time, value in points)
        return f"V{name:<9} {node:<8} 0  pwl({body})"
    if len(points) == 1:
        # ngspice refuses a behavioural pwl of one point
        return f"B{name:<9} {node:<8} 0  V={points[0][1]}"
    body = ", ".join(f"{time * 1e12:.2f}e-12, {value}" for time, value in points)
    return f"B{name:<9} {node:<8} 0  V=pwl(time, {body})"


def data_pwl(name, node, values, change, breakpoints=True):
    """PWL with EDGE-long ramps centred on change + n*FRAME, word n held for one frame."""
    points = [(0.0, values[0])]
    for n in range(1, len(values)):
        if values[n] != values[n - 1]:
            centre = change + n * FRAME
            points.append((centre - EDGE / 2, values[n - 1]))
            points.append((centre + EDGE / 2, values[n]))
    return pwl_source(name, node, [(time, "{vdd}" if level else "0") for time, level in points], breakpoints)


def ps(value):
    return f"{value * 1e12:.2f}p"


def source_block(bits, stop=None):
    """Sources of the serialiser; with stop, behavioural sources up to stop that set no breakpoints."""
    breakpoints = stop is None
    lines = [BEGIN]
    lines.append("")
    lines.append("* quarter-rate phases")
    for i in range(4):
        lines.append(clock_pulse(f"p{i}", f"p{i}_src", p_rise(i), 4 * UI, stop=stop))
    lines.append("")
    lines.append("* 2 GHz clock pairs")
    for mux in range(4):
        lines.append(clock_pulse(f"ck{mux}", f"ck{mux}_src", ck_rise(mux), 8 * UI, stop=stop))
        lines.append(clock_pulse(f"ckb{mux}", f"ckb{mux}_src", ck_rise(mux) + 4 * UI, 8 * UI, stop=stop))
    lines.append("")
    lines.append("* data words")
    for (mux, j), values in streams(bits).items():
        lines.append(data_pwl(f"d{mux}{j}", f"d{mux}{j}_src", values, word_change(mux), breakpoints=breakpoints))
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
