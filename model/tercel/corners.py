# ---------------------------------------------------------------------------
# corners.py : corner table and ngspice header for a corner
# ---------------------------------------------------------------------------
import os
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "tercel.limits.toml"
MODEL_FILE = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; the ASAP7 models are found through it")
    return pathlib.Path(root)


def table():
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return {corner["name"]: corner for corner in corners}


def corner(name):
    corners = table()
    if name not in corners:
        raise KeyError(f"no corner {name!r}; the corners are {', '.join(corners)}")
    return corners[name]


def header(name, seed=1):
    """The same lines that the sign-off command writes in front of a deck."""
    return header_for(name, corner(name), seed)


def header_for(name, found, seed=1):
    """Header of a corner given as a table entry, locked or not."""
    model = pdk_root() / "asap7" / "models" / "ngspice" / MODEL_FILE[found["process"]]
    if not model.is_file():
        raise FileNotFoundError(f"ASAP7 model card missing: {model}")
    lines = [f"* {name}", f".include {model}", f".option seed={seed}", f".temp {found['temp']}",
             f".param vdd={found['vdd']}"]
    lines += [f".param {key}={value}" for key, value in found.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        raise FileNotFoundError(f"BSIM-CMG OSDI model missing: {osdi}")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                      f"osdi {osdi}", ""])
