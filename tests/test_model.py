"""Model arithmetic tests

Loops, noise sums and sweeps with answers in closed form, and simulation output that is missing or
garbled, which must fail.
"""
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from model import loop, network, noise, simulate  # noqa: E402

SWEEP = 10 ** numpy.linspace(1, 9, 2001)


def two_pole_margin(dc_gain, first, second):
    """Unity-gain frequency and margin of dc_gain / ((1 + jf/first)(1 + jf/second))."""
    # solve (1 + x/first^2)(1 + x/second^2) = dc_gain^2 for x = f^2
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - dc_gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossing, 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


def two_pole_network(gm_first, gm_second, first, second):
    """The model's network reduced to two gain stages and a divider of one half."""
    regulator = network.Network()
    for node in network.NODES:
        if node not in ("fb", "y", "vout"):
            regulator.shunt(node, 1.0, 1e-15)
    conductance_first, conductance_second = 1e-6, 1e-3
    regulator.input[network.NODES.index("y")] -= gm_first
    regulator.shunt("y", conductance_first, conductance_first / (2 * math.pi * first))
    regulator.coupling("vout", "y", gm_second)
    regulator.shunt("vout", conductance_second, conductance_second / (2 * math.pi * second))
    regulator.branch("vout", "fb", 1e-9)
    regulator.shunt("fb", 1e-9, 1e-24)
    dc_gain = 0.5 * gm_first / conductance_first * gm_second / conductance_second
    return regulator, dc_gain


def test_phase_margin_of_two_pole_loop():
    print("model: two-pole loop, margin from the sweep against closed form")
    for first, second in ((1e3, 3e6), (3e6, 1e3)):
        gain = 1e4 / ((1 + 1j * SWEEP / first) * (1 + 1j * SWEEP / second))
        margin, crossing = loop.phase_margin(SWEEP, gain)
        expected_crossing, expected_margin = two_pole_margin(1e4, first, second)
        assert margin == pytest.approx(expected_margin, abs=0.2)
        assert crossing == pytest.approx(expected_crossing, rel=0.01)


def test_loop_gain_of_network_equations():
    print("model: loop gain of a two-stage network through the model's own equations")
    regulator, dc_gain = two_pole_network(1e-4, 1e-2, 100.0, 1e6)
    gain = loop.loop_gain(regulator, SWEEP)
    expected = dc_gain / ((1 + 1j * SWEEP[0] / 100.0) * (1 + 1j * SWEEP[0] / 1e6))
    assert gain[0] == pytest.approx(expected, rel=1e-5)
    margin, crossing = loop.phase_margin(SWEEP, gain)
    expected_crossing, expected_margin = two_pole_margin(dc_gain, 100.0, 1e6)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert crossing == pytest.approx(expected_crossing, rel=0.02)
    poles = sorted(abs(pole.real) for pole in network.poles(regulator, open_loop=True))[:2]
    assert poles == pytest.approx([100.0, 1e6], rel=1e-6)


def test_phase_margin_takes_first_crossing():
    print("model: a loop that crosses unity twice gives the first crossing's margin")
    gain = 1e3 / (1 + 1j * SWEEP / 1e3) * (1 + 1j * SWEEP / 3e6) ** 2 / (1 + 1j * SWEEP / 3e7) ** 2
    assert numpy.count_nonzero(numpy.diff(numpy.sign(abs(gain) - 1))) == 3
    margin, crossing = loop.phase_margin(SWEEP, gain)
    assert 1e6 < crossing < 3e6


def test_phase_margin_without_crossing_fails():
    print("model: a loop gain that never falls through 1 fails")
    with pytest.raises(ValueError):
        loop.phase_margin(SWEEP, 1e3 * numpy.ones_like(SWEEP))
    with pytest.raises(ValueError):
        loop.phase_margin(SWEEP, 0.5 / (1 + 1j * SWEEP / 1e3))


def test_noise_sum_of_powers():
    print("model: sources add as powers, and a density integrates to its closed form")
    density = noise.output_density([2.0, 3.0], [1e-18, 4e-18])
    assert density == pytest.approx(40e-18)
    flat = numpy.full_like(simulate.FREQUENCY, 1e-16)
    assert noise.integrate(simulate.FREQUENCY, flat) == pytest.approx(math.sqrt(1e-16 * (1e7 - 1e3)), rel=1e-9)
    flicker = 1e-12 / simulate.FREQUENCY
    assert noise.integrate(simulate.FREQUENCY, flicker) == pytest.approx(math.sqrt(1e-12 * math.log(1e4)), rel=0.002)


def test_reference_resistor_noise():
    print("model: a 1 kohm reference at 27 C gives 4.07 nV/rtHz at a gain of one")
    thermal = 4 * noise.BOLTZMANN * (27 + 273.15) * noise.REFERENCE_RESISTANCE
    assert math.sqrt(thermal) * 1e9 == pytest.approx(4.07, abs=0.01)


def test_good_sweep_is_read(tmp_path):
    print("model: a complete sweep is read with its frequency checked")
    path = tmp_path / "block_noise_y"
    lines = [" frequency         onoise_spectrum"]
    lines += [f" {frequency:.10e}  {1e-12:.10e}" for frequency in simulate.FREQUENCY]
    path.write_text("\n".join(lines) + "\n")
    table = simulate.read_table(path, ["onoise_spectrum"])
    assert table.shape == (81, 1)
    assert table[60, 0] == pytest.approx(1e-12)


@pytest.mark.parametrize("case", ["model_noise_short", "model_noise_garbled", "model_noise_header", "missing"])
def test_bad_sweep_fails(case):
    print(f"model: {case} fails")
    with pytest.raises(simulate.SimulationError):
        simulate.read_table(CASES / case, ["onoise_spectrum"])


def test_deck_error_fails(tmp_path, monkeypatch):
    print("model: a deck that ngspice cannot run fails")
    monkeypatch.setattr(simulate, "DECKS", CASES)
    with pytest.raises(simulate.SimulationError):
        simulate.run(tmp_path, "model_deck_error")


def test_bench_without_signoff_fails(tmp_path):
    print("model: the bench outside signoff exits non-zero")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_bench_with_missing_netlist_fails(tmp_path):
    print("model: the bench with a missing netlist exits non-zero")
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, "-m", "model"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert shutil.which("ngspice")
