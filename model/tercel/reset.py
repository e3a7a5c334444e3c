# ---------------------------------------------------------------------------
# reset.py : Icarus reset test of the logic's outputs
# ---------------------------------------------------------------------------
import argparse
import pathlib
import re
import shutil
import subprocess
import sys

from . import corners

ROOT = corners.ROOT
TESTBENCH = ROOT / "tb" / "reset_tb.sv"
PORTS = {"tx_data": 64, "pi_therm": 128, "pi_sign": 16, "dac_code": 48, "reg_rdata": 32, "trained": 1,
         "train_fail": 1}
MIN_VERSION = 13
# generous guard for a run that normally takes under a second
RUN_TIMEOUT = 600

COUNT_LINE = re.compile(r"^unknown (\w+) (\d+)$")
DONE_LINE = "reset test done"
FINISH_LINE = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\d+\w+\)$")
VERSION = re.compile(r"Icarus Verilog version (\d+)\.")


class ResetError(RuntimeError):
    pass


def rtl_sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise ResetError("rtl/ holds no SystemVerilog source")
    return files


def simulator(iverilog=None):
    """Paths of iverilog and its vvp, refused below Icarus 13."""
    compiler = shutil.which(iverilog or "iverilog")
    if compiler is None:
        raise ResetError(f"{iverilog or 'iverilog'} is not on PATH")
    runner = pathlib.Path(compiler).with_name("vvp")
    if not runner.is_file():
        raise ResetError(f"no vvp beside {compiler}")
    result = subprocess.run([compiler, "-V"], capture_output=True, text=True)
    found = VERSION.search(result.stdout + result.stderr)
    if found is None:
        raise ResetError(f"{compiler} -V gave no Icarus version")
    if int(found.group(1)) < MIN_VERSION:
        raise ResetError(f"{compiler} is Icarus {found.group(1)}, at least {MIN_VERSION} is needed for SystemVerilog")
    return compiler, str(runner)


def parse_log(text):
    """Unknown bits of each output from the testbench's log; any other line is refused."""
    counts = {}
    done = False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line == DONE_LINE:
            done = True
            continue
        if FINISH_LINE.match(line):
            continue
        found = COUNT_LINE.match(line)
        if found is None:
            raise ResetError(f"unparsed line in the reset log: {line!r}")
        port, count = found.group(1), int(found.group(2))
        if port not in PORTS:
            raise ResetError(f"the reset log names {port}, which is no output of tercel_top")
        if port in counts:
            raise ResetError(f"the reset log gives {port} twice")
        if count > PORTS[port]:
            raise ResetError(f"{count} unknown bits on {port}, which has {PORTS[port]}")
        counts[port] = count
    missing = sorted(set(PORTS) - set(counts))
    if missing:
        raise ResetError(f"the reset log lacks {', '.join(missing)}")
    if not done:
        raise ResetError("the reset test did not finish")
    return counts


def unknown_outputs(folder, sources=None, testbench=TESTBENCH, iverilog=None):
    """Output bits of tercel_top that are X or Z in or after reset, by port."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiler, runner = simulator(iverilog)
    files = [str(path) for path in (sources if sources is not None else rtl_sources())]
    image = folder / "reset.vvp"
    compiled = subprocess.run([compiler, "-g2012", "-s", "reset_tb", "-o", str(image), str(testbench), *files],
                              capture_output=True, text=True)
    (folder / "reset_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise ResetError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()[-400:]}")
    try:
        result = subprocess.run([runner, "-n", str(image)], capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise ResetError(f"the reset test ran past {RUN_TIMEOUT} s") from error
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetError(f"vvp exited with {result.returncode}: {result.stderr.strip()[-400:]}")
    return parse_log(result.stdout + result.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus reset test of tercel_top.")
    parser.add_argument("--dir", default=str(ROOT / "build" / "rtl"))
    args = parser.parse_args(argv)
    counts = unknown_outputs(args.dir)
    for port, count in counts.items():
        print(f"reset_unknown_{port} = {count}")
    print(f"reset_unknown_outputs = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ResetError, OSError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        sys.exit(1)
