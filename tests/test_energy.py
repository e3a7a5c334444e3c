# ---------------------------------------------------------------------------
# test_energy.py : block supply energy and pJ/bit
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from tercel.energy import EnergyError, block_energy, energy_per_bit

VDD = 0.7
T   = np.linspace(0.0, 1e-9, 11)


# ---------------------------------------------------------------------------
# Energy from each supply
# ---------------------------------------------------------------------------
def test_constant_current():
    energies = block_energy(T, {"rx_amp": np.full(T.size, -1e-3)}, VDD)
    assert energies["rx_amp"] == pytest.approx(0.7e-12, rel=1e-9, abs=0)


def test_reversed_current_reads_negative_and_is_refused():
    energies = block_energy(T, {"rx_amp": np.full(T.size, 1e-3)}, VDD)
    assert energies["rx_amp"] == pytest.approx(-0.7e-12, rel=1e-9, abs=0)
    with pytest.raises(EnergyError, match="rx_amp"):
        energy_per_bit(energies, 16)


def test_ramp_on_uneven_steps():
    t = np.array([0.0, 0.1, 0.15, 0.6, 1.0]) * 1e-9
    energies = block_energy(t, {"tx_drv": -2e-3 * t / 1e-9, "rx_slicer": np.full(t.size, -0.5e-3)}, VDD)
    assert energies["tx_drv"] == pytest.approx(0.7e-12, rel=1e-9, abs=0)
    assert energies["rx_slicer"] == pytest.approx(0.35e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("t, current, vdd", [
    (T, np.full(T.size - 1, -1e-3), VDD),
    (T, np.where(T > 0.5e-9, np.nan, -1e-3), VDD),
    (T[::-1], np.full(T.size, -1e-3), VDD),
    (T[:1], [-1e-3], VDD),
    (T, np.full(T.size, -1e-3), 0.0),
    (T, np.full(T.size, -1e-3), "vdd"),
    (T, ["a"] * T.size, VDD),
])
def test_garbled_supply_raises(t, current, vdd):
    with pytest.raises(EnergyError):
        block_energy(t, {"rx_amp": current}, vdd)


def test_no_currents_raises():
    with pytest.raises(EnergyError):
        block_energy(T, {}, VDD)


# ---------------------------------------------------------------------------
# Energy per bit
# ---------------------------------------------------------------------------
def test_sharing_divides_only_the_shared_block():
    energies = {"tx_drv": 3.2e-12, "clock_lane": 8.0e-12}
    alone = energy_per_bit(energies, 10)
    shared = energy_per_bit(energies, 10, shared=["clock_lane"])
    assert alone.total == pytest.approx(1.12)
    assert shared.blocks == pytest.approx({"tx_drv": 0.32, "clock_lane": 0.1})
    assert shared.total == pytest.approx(0.42)


@pytest.mark.parametrize("energies, bits, shared, share", [
    ({"tx_drv": 1e-12}, 0, None, 8),
    ({"tx_drv": 1e-12}, 2.5, None, 8),
    ({"tx_drv": 1e-12}, 16, ["clock_lane"], 8),
    ({"tx_drv": 1e-12}, 16, ["tx_drv"], 0),
    ({"tx_drv": 1e-12, "rx_amp": -2e-12}, 16, None, 8),
    ({"tx_drv": 1e-12, "rx_amp": 0.0}, 16, None, 8),
    ({"tx_drv": np.nan}, 16, None, 8),
    ({}, 16, None, 8),
])
def test_bad_totals_raise(energies, bits, shared, share):
    with pytest.raises(EnergyError):
        energy_per_bit(energies, bits, shared, share)
