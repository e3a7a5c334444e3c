# ---------------------------------------------------------------------------
# sim.py : run one ngspice deck at one corner
# ---------------------------------------------------------------------------
import argparse
import os
import pathlib
import re
import subprocess
import sys

from . import corners

ROOT = corners.ROOT
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s.*)?$")
# ngspice goes on after these and may still exit 0, so the log is read
FATAL = ("error", "fatal", "aborted", "timestep too small", "singular matrix", "no such vector",
         "failed", "undefined", "cannot compute", "unknown subckt", "could not find")


class SimError(RuntimeError):
    pass


def block_netlist():
    """Every block of analog/, as the sign-off command would put them in front of a bench."""
    files = sorted((ROOT / "analog").glob("*.sp"))
    if not files:
        raise SimError("analog/ holds no block netlist")
    return "".join(path.read_text() + "\n" for path in files)


def parts(deck, corner, netlist=None, header=None, wscale=1.0):
    """Title, header, wire load, block netlist and body of a deck, in the order that assemble joins them."""
    lines = deck.splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    header_text = pathlib.Path(header).read_text() if header else corners.header(corner)
    netlist_text = pathlib.Path(netlist).read_text() if netlist else block_netlist()
    body = body.replace("$ROOT", str(ROOT))
    return title, header_text, f".param wscale={wscale}", netlist_text, body


def join(title, header_text, wire_load, netlist_text, body):
    return "\n".join([title, header_text, wire_load, netlist_text, body, ""])


def assemble(deck, corner, netlist=None, header=None, wscale=1.0):
    return join(*parts(deck, corner, netlist, header, wscale))


def check_log(log):
    bad = [line for line in log.splitlines()
           if any(word in line.lower() for word in FATAL) and "warning" not in line.lower()
           and not FIGURE.match(line)]
    if bad:
        raise SimError("ngspice reported: " + " | ".join(bad[:5]))


def execute(command, folder, log_path):
    """Runs command in folder with its output in log_path; exit code, log text and the child's own CPU seconds.

    The CPU comes from the child's rusage, so runs made side by side in threads each count only their own."""
    with open(log_path, "w") as out:
        process = subprocess.Popen(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                   env={**os.environ, "OMP_NUM_THREADS": "1"})
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, pathlib.Path(log_path).read_text(), usage.ru_utime + usage.ru_stime


def run(deck, folder, corner="tt", netlist=None, header=None, wscale=1.0, name="run", cpu=None):
    """Writes the deck with its header into folder, runs ngspice, returns the log text.

    cpu, a dict, gets the run's own CPU seconds under name."""
    return simulate(assemble(deck, corner, netlist, header, wscale), folder, name, cpu)


def simulate(text, folder, name="run", cpu=None):
    """Runs an assembled deck in folder as name.sp, like run."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(corners.spiceinit())
    (folder / f"{name}.sp").write_text(text)
    code, log, seconds = execute(["ngspice", "-b", f"{name}.sp"], folder, folder / f"{name}.log")
    if cpu is not None:
        cpu[name] = seconds
    if code != 0:
        raise SimError(f"ngspice exited {code}; see {folder / (name + '.log')}")
    check_log(log)
    return log


def printed(log):
    """Every (name, value) that a log prints as 'name = number', measures with their trailing text included,
    repeats kept in order."""
    found = []
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            found.append((match.group(1), float(match.group(2))))
    return found


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a deck at one corner with the blocks of analog/.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder (default build/run/DECK_CORNER)")
    parser.add_argument("--wscale", type=float, default=1.0)
    args = parser.parse_args(argv)
    deck = pathlib.Path(args.deck)
    folder = pathlib.Path(args.dir) if args.dir else ROOT / "build" / "run" / f"{deck.stem}_{args.corner}"
    try:
        log = run(deck.read_text(), folder, args.corner, wscale=args.wscale)
    except (SimError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures(log).items():
        print(f"{name} = {value:g}")
    print(f"run folder: {folder}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
