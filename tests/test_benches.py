"""Bench measurement tests on stand-in circuits.

Each test runs an unchanged deck from benches/ against a stand-in from tests/cases/
whose figures follow in closed form, or which must make the deck exit non-zero.
"""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases"

INCLUDE = ".include spice/mosilo.spice"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")
HANG_GUARD_S = 300
SUPPLY_V = 1.8

BOLTZMANN = 1.380649e-23
TEMPERATURE_K = 300.15


@dataclass
class Run:
    returncode: int
    figures: dict
    log: str


@pytest.fixture(scope="module")
def report(pytestconfig):
    """Print one progress line past pytest's output capture."""
    capture = pytestconfig.pluginmanager.get_plugin("capturemanager")
    terminal = pytestconfig.pluginmanager.get_plugin("terminalreporter")

    def write(message):
        # Start a new line, since pytest -q leaves the last test's dot open.
        with capture.global_and_fixture_disabled():
            terminal.write("\n" + message + "\n", flush=True)

    return write


@pytest.fixture(scope="module")
def run_bench(tmp_path_factory, report):
    """Run a deck on a stand-in once per module and keep the result."""
    runs = {}

    def run(bench, case):
        if (bench, case) not in runs:
            runs[bench, case] = run_deck(bench, case, tmp_path_factory.mktemp(case), report)
        return runs[bench, case]

    return run


def run_deck(bench, case, directory, report):
    # point the deck at the stand-in
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    assert lines.count(INCLUDE) == 1, f"{bench}.sp has no single line '{INCLUDE}'"
    lines[lines.index(INCLUDE)] = f".include {(CASES / case).with_suffix('.spice')}"
    lines.insert(1, f".param vdd={SUPPLY_V}")
    deck = directory / f"{bench}.sp"
    deck.write_text("\n".join(lines) + "\n")

    # run ngspice with a hang guard
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=directory,
        capture_output=True,
        text=True,
        timeout=HANG_GUARD_S,
    )
    log = result.stdout + result.stderr
    (directory / "ngspice.log").write_text(log)

    # collect the printed figures
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    summary = ", ".join(f"{name} {values[0]:g}" for name, values in figures.items())
    report(f"{bench} on {case}: exit {result.returncode}; {summary or 'no figures'}")
    return Run(result.returncode, figures, log)


def read_parameters(case):
    """Read the plain-number .param lines of a stand-in."""
    parameters = {}
    for line in (CASES / case).with_suffix(".spice").read_text().splitlines():
        if line.lower().startswith(".param"):
            for assignment in line.split()[1:]:
                name, value = assignment.split("=")
                parameters[name] = float(value)
    return parameters


def read_pwl(case):
    """Read the corners of the stand-in's single PWL source."""
    text = (CASES / case).with_suffix(".spice").read_text()
    values = re.search(r"pwl\(([^)]*)\)", text).group(1).split()
    numbers = [float(value.replace("u", "e-6")) for value in values]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def assert_failed(run, reason):
    assert run.returncode != 0, "deck passed bad input"
    assert reason in run.log, f"deck failed for another reason than '{reason}':\n{run.log}"


# loop
LOOP_LOADS = 5
LOOP_BREAKS = 2
MARGIN_TOLERANCE_DEG = 1.5


def loop_poles(parameters):
    return [value for name, value in parameters.items() if name.startswith("pole")]


def loop_gain(frequency, parameters):
    gain = 0.5 * parameters["gain"] * parameters["pass_gain"] * np.ones_like(frequency, dtype=complex)
    for pole in loop_poles(parameters):
        gain = gain / (1 + 1j * frequency / pole)
    return gain


def phase_margin(parameters):
    """Return the exact margin 180 + phase at |T| = 1, found by bisection in log frequency."""
    low, high = 1.0, 1e12
    assert abs(loop_gain(np.array(low), parameters)) > 1 > abs(loop_gain(np.array(high), parameters))
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(np.array(middle), parameters)) > 1:
            low = middle
        else:
            high = middle
    # Sum the pole angles instead of taking the angle of T, so a margin below zero is not wrapped.
    return 180 - sum(math.degrees(math.atan(low / pole)) for pole in loop_poles(parameters))


@pytest.mark.parametrize("case", ["loop_margin_76", "loop_margin_52"])
def test_loop_margin(run_bench, case):
    expected = phase_margin(read_parameters(case))
    run = run_bench("loop", case)
    assert run.returncode == 0, run.log
    margins = run.figures.get("pm_deg", [])
    noload = run.figures.get("pm_noload_deg", [])
    assert len(margins) == LOOP_LOADS * LOOP_BREAKS
    assert len(noload) == LOOP_BREAKS
    for margin in margins + noload:
        assert margin == pytest.approx(expected, abs=MARGIN_TOLERANCE_DEG)
    assert run.figures.get("step_noload_decays") == [1]


def test_loop_no_crossing(run_bench):
    parameters = read_parameters("loop_no_crossing")
    frequency = np.logspace(0, 10, 1001)
    assert np.all(abs(loop_gain(frequency, parameters)) < 1)
    run = run_bench("loop", "loop_no_crossing")
    assert_failed(run, "no unity crossing")


def test_loop_oscillating_fails(run_bench):
    assert phase_margin(read_parameters("loop_oscillating")) < 0
    run = run_bench("loop", "loop_oscillating")
    assert run.returncode != 0, "deck passed an oscillating loop"
    assert any(reason in run.log for reason in ("does not decay", "no unity crossing", "stopped early")), run.log


@pytest.mark.xfail(strict=True, reason="listed miss: the deck reports the distance to the critical point modulo "
                   "360 degrees, because the gate break of the regulator opens a loop with right-half-plane poles; "
                   "it prints +13.5 here, and the run still fails on its step check")
def test_loop_negative_margin_reported(run_bench):
    expected = phase_margin(read_parameters("loop_oscillating"))
    run = run_bench("loop", "loop_oscillating")
    margins = run.figures.get("pm_deg", [])
    assert margins, "deck printed no margin before it failed"
    for margin in margins:
        assert margin == pytest.approx(expected, abs=MARGIN_TOLERANCE_DEG)


# start-up
STARTUP_LOADS_OHM = [12e3, 240.0]
STARTUP_TARGET_V = 1.2
STARTUP_BAND_V = 0.012
STARTUP_STOP_S = 80e-6
SETTLE_TOLERANCE_US = 0.2


def startup_answer(case):
    """Return the last exit from the band, the peak and the final value of the stand-in's PWL."""
    corners_s, corners_v = read_pwl(case)
    time = np.linspace(0, STARTUP_STOP_S, 800_001)
    voltage = np.interp(time, corners_s, corners_v)
    outside = np.abs(voltage - STARTUP_TARGET_V) > STARTUP_BAND_V
    settle_us = 1e6 * time[outside].max()
    return settle_us, corners_v.max(), corners_v[-1]


@pytest.mark.parametrize("case", ["startup_overshoot", "startup_sag"])
def test_startup_settles(run_bench, case):
    settle_us, peak_v, final_v = startup_answer(case)
    series_ohm = read_parameters(case)["r_output"]
    run = run_bench("startup", case)
    assert run.returncode == 0, run.log
    for name in ("vout_v", "settle_us", "peak_v", "load_ma"):
        assert len(run.figures.get(name, [])) == len(STARTUP_LOADS_OHM), name
    for index, load_ohm in enumerate(STARTUP_LOADS_OHM):
        divider = load_ohm / (load_ohm + series_ohm)
        assert run.figures["settle_us"][index] == pytest.approx(settle_us, abs=SETTLE_TOLERANCE_US)
        assert run.figures["peak_v"][index] == pytest.approx(peak_v * divider, abs=1e-4)
        assert run.figures["vout_v"][index] == pytest.approx(final_v * divider, abs=1e-4)
        assert run.figures["load_ma"][index] == pytest.approx(1e3 * final_v / load_ohm, rel=1e-3)


def test_startup_cases_enter_band_early():
    # Check that each stand-in enters the band well before it settles.
    for case in ("startup_overshoot", "startup_sag"):
        corners_s, corners_v = read_pwl(case)
        time = np.linspace(0, STARTUP_STOP_S, 800_001)
        inside = np.abs(np.interp(time, corners_s, corners_v) - STARTUP_TARGET_V) <= STARTUP_BAND_V
        first_entry_us = 1e6 * time[inside.argmax()]
        assert startup_answer(case)[0] - first_entry_us > 10


def test_startup_never_settles(run_bench):
    run = run_bench("startup", "startup_low")
    assert_failed(run, "never settles")


# noise
REFERENCE_OHM = 1e3
OPEN_OHM = 1e12
SHORT_OHM = 1e-3
NOISE_FREQUENCY_HZ = 1e6


def parallel(first, second):
    return first * second / (first + second)


def output_noise_nv(parameters, bypass_ohm):
    """Return the noise of the whole series resistance into the filter capacitor, times the output gain."""
    resistance = REFERENCE_OHM + parameters["r_input"] + parallel(parameters["r_filter"], bypass_ohm)
    thermal = math.sqrt(4 * BOLTZMANN * TEMPERATURE_K * resistance)
    filtered = thermal / abs(1 + 2j * math.pi * NOISE_FREQUENCY_HZ * resistance * parameters["c_filter"])
    return 1e9 * parameters["output_gain"] * filtered


def test_noise_filter(run_bench):
    parameters = read_parameters("noise_filter")
    network_nv = output_noise_nv(parameters, OPEN_OHM)
    shorted_nv = output_noise_nv(parameters, SHORT_OHM)
    gain_db = 20 * math.log10(shorted_nv / network_nv)
    run = run_bench("noise", "noise_filter")
    assert run.returncode == 0, run.log
    assert run.figures.get("vn_1m_nv") == [pytest.approx(network_nv, rel=0.02)]
    assert run.figures.get("vn_shorted_nv") == [pytest.approx(shorted_nv, rel=0.02)]
    assert run.figures.get("rc_gain_db") == [pytest.approx(gain_db, abs=0.1)]
    # Shorting the filter resistor raises the noise here, so the network's benefit reads positive.
    assert gain_db > 3 and run.figures["rc_gain_db"][0] > 0


def test_noise_off_branch(run_bench):
    run = run_bench("noise", "noise_off_branch")
    assert_failed(run, "off the regulating branch")


# quiescent current
def test_iq_resistor(run_bench):
    expected_ua = 1e6 * SUPPLY_V / read_parameters("iq_resistor")["r_quiescent"]
    run = run_bench("iq", "iq_resistor")
    assert run.returncode == 0, run.log
    assert run.figures.get("iq_ua") == [pytest.approx(expected_ua, rel=0.005)]
    assert run.figures.get("vout_noload_v") == [pytest.approx(1.2, abs=1e-3)]


def test_iq_ripple(run_bench):
    run = run_bench("iq", "iq_ripple")
    assert_failed(run, "output varies")


# overload
OVERLOAD_SHORT_OHM = 0.2
OVERLOAD_LOAD_OHM = 12e3
OVERLOAD_TARGET_V = 1.2
# The stiff edge of the ideal stand-ins leaves a few tenths of a millivolt of overshoot in the simulator.
OVERLOAD_PEAK_TOLERANCE_V = 5e-4


def short_ma(limit_a):
    """Return the part of a limited current that flows through the short rather than the load."""
    return 1e3 * limit_a * OVERLOAD_LOAD_OHM / (OVERLOAD_LOAD_OHM + OVERLOAD_SHORT_OHM)


def behind_output(target_v, output_ohm):
    return target_v * OVERLOAD_LOAD_OHM / (OVERLOAD_LOAD_OHM + output_ohm)


def test_overload_limit(run_bench):
    parameters = read_parameters("overload_limit")
    run = run_bench("overload", "overload_limit")
    assert run.returncode == 0, run.log
    assert run.figures.get("i_short_ma") == [pytest.approx(short_ma(parameters["i_limit"]), rel=1e-3)]
    assert run.figures.get("i_short_peak_ma") == [pytest.approx(short_ma(parameters["i_limit"]), rel=1e-3)]
    expected_v = behind_output(OVERLOAD_TARGET_V, parameters["r_output"])
    assert run.figures.get("peak_v") == [pytest.approx(expected_v, abs=OVERLOAD_PEAK_TOLERANCE_V)]


def test_overload_resistive(run_bench):
    parameters = read_parameters("overload_resistive")
    shorted_ohm = parallel(OVERLOAD_SHORT_OHM, OVERLOAD_LOAD_OHM)
    expected_ma = 1e3 * OVERLOAD_TARGET_V / (parameters["r_output"] + shorted_ohm) * shorted_ohm / OVERLOAD_SHORT_OHM
    run = run_bench("overload", "overload_resistive")
    assert run.returncode == 0, run.log
    assert run.figures.get("i_short_ma") == [pytest.approx(expected_ma, rel=1e-3)]
    assert run.figures.get("i_short_peak_ma") == [pytest.approx(expected_ma, rel=1e-3)]
    expected_v = behind_output(OVERLOAD_TARGET_V, parameters["r_output"])
    assert run.figures.get("peak_v") == [pytest.approx(expected_v, abs=OVERLOAD_PEAK_TOLERANCE_V)]


def test_overload_foldback(run_bench):
    parameters = read_parameters("overload_foldback")
    run = run_bench("overload", "overload_foldback")
    assert run.returncode == 0, run.log
    # Check the settled current against the fold-back, and the peak against the limit before it.
    assert run.figures.get("i_short_ma") == [pytest.approx(short_ma(parameters["limit_settled"]), rel=1e-3)]
    assert run.figures.get("i_short_peak_ma") == [pytest.approx(short_ma(parameters["limit_peak"]), rel=1e-3)]
    # The start-up overshoot to 1.35 V lies before the window, so only the bump after release counts.
    expected_v = behind_output(OVERLOAD_TARGET_V + parameters["bump"], parameters["r_output"])
    assert run.figures.get("peak_v") == [pytest.approx(expected_v, abs=OVERLOAD_PEAK_TOLERANCE_V)]


def test_overload_late(run_bench):
    run = run_bench("overload", "overload_late")
    assert_failed(run, "does not recover")


def test_overload_latch(run_bench):
    run = run_bench("overload", "overload_latch")
    assert_failed(run, "does not recover")


def test_overload_unsettled(run_bench):
    run = run_bench("overload", "overload_unsettled")
    assert_failed(run, "not settled before the short")
    assert "i_short_ma" not in run.figures


def test_overload_wandering(run_bench):
    run = run_bench("overload", "overload_wandering")
    assert_failed(run, "short current not settled")
    assert "i_short_ma" not in run.figures


# dropout
DROPOUT_DIPS_V = [1.0, 0.8]
DROPOUT_RAMP_S = 10e-6
DROPOUT_TARGET_V = 1.2
DROPOUT_LOAD_OHM = 12e3


def dropout_peak(parameters, dip_v):
    """Return the plateau of the slope stand-in during the recovery ramp, behind its output resistor."""
    slope_v_per_s = (SUPPLY_V - dip_v) / DROPOUT_RAMP_S
    time_constant_s = parameters["r_slope"] * parameters["c_slope"]
    target_v = DROPOUT_TARGET_V + parameters["slope_gain"] * time_constant_s * slope_v_per_s
    return target_v * DROPOUT_LOAD_OHM / (DROPOUT_LOAD_OHM + parameters["r_output"])


def test_dropout_slope(run_bench):
    parameters = read_parameters("dropout_slope")
    expected = [dropout_peak(parameters, dip_v) for dip_v in DROPOUT_DIPS_V]
    assert expected[1] - expected[0] > 0.01
    run = run_bench("dropout", "dropout_slope")
    assert run.returncode == 0, run.log
    assert run.figures.get("peak_v") == [pytest.approx(value, abs=1e-4) for value in expected]


def test_dropout_stuck(run_bench):
    run = run_bench("dropout", "dropout_stuck")
    assert_failed(run, "does not recover")


def test_dropout_unsettled(run_bench):
    run = run_bench("dropout", "dropout_unsettled")
    assert_failed(run, "not settled before the dip")
    assert "peak_v" not in run.figures
