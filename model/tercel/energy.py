# ---------------------------------------------------------------------------
# energy.py : supply energy of each block and pJ/bit
# ---------------------------------------------------------------------------
from dataclasses import dataclass
from numbers import Integral

import numpy as np

from . import checks


class EnergyError(ValueError):
    pass


@dataclass(frozen=True)
class EnergyPerBit:
    total: float
    blocks: dict


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------
def _floats(name, values):
    return checks.floats(name, values, EnergyError)


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, Integral) or value < 1:
        raise EnergyError(f"{name} must be a positive integer, got {value!r}")
    return int(value)


# ---------------------------------------------------------------------------
# Energy from each supply
# ---------------------------------------------------------------------------
def block_energy(t, currents, vdd):
    """Joules delivered by each block supply, the trapezoidal integral of vdd * -i over t.

    Each current is ngspice's i(vdd_x), positive from + to - inside the source, so a supply that delivers power
    reads negative.
    """
    t = _floats("t", t)
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise EnergyError("t needs at least two points rising strictly")
    try:
        vdd = float(vdd)
    except (TypeError, ValueError) as error:
        raise EnergyError(f"vdd is not a number: {vdd!r}") from error
    if not np.isfinite(vdd) or vdd <= 0:
        raise EnergyError(f"vdd must be finite and positive, got {vdd!r}")
    if not currents:
        raise EnergyError("no supply currents given")

    energies = {}
    for name, current in currents.items():
        current = _floats(f"current of {name}", current)
        if current.shape != t.shape:
            raise EnergyError(f"current of {name} has {current.size} points, t has {t.size}")
        power = vdd * -current
        energies[name] = float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(t)))
    return energies


# ---------------------------------------------------------------------------
# Energy per bit
# ---------------------------------------------------------------------------
def energy_per_bit(energies, bits, shared=None, share=8):
    """Lane pJ/bit and the pJ/bit of each block, with every block named in shared divided by share.

    A block that drew zero or negative energy is refused, which also keeps the total above zero.
    """
    if not energies:
        raise EnergyError("no block energies given")
    bits, share = _count("bits", bits), _count("share", share)
    shared = [shared] if isinstance(shared, str) else list(shared or [])
    missing = [name for name in shared if name not in energies]
    if missing:
        raise EnergyError(f"shared blocks without an energy: {', '.join(missing)}")

    blocks = {}
    for name, joules in energies.items():
        joules = float(joules)
        if not np.isfinite(joules):
            raise EnergyError(f"energy of {name} is not finite")

        # A real block always draws some current, so zero or less means an unsaved or reversed supply.
        if joules <= 0:
            raise EnergyError(f"{name} drew {joules:.4g} J; a supply that delivers power must read i(v) < 0")
        divider = share if name in shared else 1
        blocks[name] = joules / divider / bits * 1e12

    total = sum(blocks.values())
    return EnergyPerBit(total, blocks)
