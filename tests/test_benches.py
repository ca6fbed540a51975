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
    directory: Path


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

    def run(bench, case, **parameters):
        key = (bench, case, *sorted(parameters.items()))
        if key not in runs:
            runs[key] = run_deck(bench, case, tmp_path_factory.mktemp(case), report, parameters)
        return runs[key]

    return run


def run_deck(bench, case, directory, report, parameters=None):
    # point the deck at the stand-in
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    assert lines.count(INCLUDE) == 1, f"{bench}.sp has no single line '{INCLUDE}'"
    lines[lines.index(INCLUDE)] = f".include {(CASES / case).with_suffix('.spice')}"
    lines.insert(1, f".param vdd={SUPPLY_V}")

    # set the deck's own parameters
    for name, value in (parameters or {}).items():
        pattern = re.compile(rf"^(\.param .*\b{name}=)\S+")
        matches = [index for index, line in enumerate(lines) if pattern.match(line)]
        assert len(matches) == 1, f"{bench}.sp has no single .param line setting {name}"
        lines[matches[0]] = pattern.sub(rf"\g<1>{value}", lines[matches[0]])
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
    settings = "".join(f" with {name}={value}" for name, value in (parameters or {}).items())
    report(f"{bench} on {case}{settings}: exit {result.returncode}; {summary or 'no figures'}")
    return Run(result.returncode, figures, log, directory)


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
MARGIN_TOLERANCE_DEG = 1.5
STEP_WINDOW_S = 14e-6
DIVIDER_TOP_OHM = 200e3


def loop_poles(parameters):
    return [value for name, value in parameters.items() if name.startswith("pole")]


def loop_polynomials(parameters):
    """Return the numerators of the loop gain at the FB and G breaks and their denominators, in s (rad/s).

    The plant from G_PASS to VOUT is P = pass_gain/D. The divider is 0.5 with the amplifier's input, and
    a bypass across its top resistor makes it 0.5*(1 + s*tau)/(1 + s*tau/2). A path of gain `local` from
    VOUT to the amplifier's output is opened by the G break only.
    """
    plant = np.array([1.0])
    for pole in loop_poles(parameters):
        plant = np.polymul(plant, [1 / (2 * math.pi * pole), 1])
    plant_numerator = np.array([1.0])
    if "rhp_pole" in parameters:
        # a double zero and a double right-half-plane pole, with the zeros' lead networks' own poles
        for _ in range(2):
            plant = np.polymul(plant, [-1 / (2 * math.pi * parameters["rhp_pole"]), 1])
            plant = np.polymul(plant, [1 / (2 * math.pi * parameters["lead_pole"]), 1])
            plant_numerator = np.polymul(plant_numerator, [1 / (2 * math.pi * parameters["zero"]), 1])
    if "resonance" in parameters:
        omega = 2 * math.pi * parameters["resonance"]
        plant = np.polymul(plant, [1 / omega**2, 2 * parameters["damping"] / omega, 1])
    tau = DIVIDER_TOP_OHM * parameters.get("c_bypass", 0.0)
    divider_numerator = 0.5 * np.array([tau, 1])
    divider_denominator = np.array([tau / 2, 1])
    gain = parameters["gain"]
    pass_gain = parameters["pass_gain"]
    local = parameters.get("local", 0.0)

    gate_numerator = pass_gain * np.polymul(np.polyadd(gain * divider_numerator, local * divider_denominator), plant_numerator)
    gate_denominator = np.polymul(divider_denominator, plant)
    feedback_numerator = pass_gain * gain * np.polymul(divider_numerator, plant_numerator)
    feedback_denominator = np.polymul(divider_denominator, np.polyadd(plant, local * pass_gain * plant_numerator))
    return {"fb": (feedback_numerator, feedback_denominator), "g": (gate_numerator, gate_denominator)}


def loop_gain(frequency, polynomials):
    s = 2j * math.pi * frequency
    numerator, denominator = polynomials
    return np.polyval(numerator, s) / np.polyval(denominator, s)


def principal(margin):
    """Return a margin on the principal branch, -180 to 180 deg."""
    return margin - 360 * math.floor((margin + 180) / 360)


def loop_margin(polynomials):
    """Return 180 deg plus the phase at the single unity crossing, unwrapped from 1 Hz."""
    frequency = np.logspace(0, 10, 100_001)
    gain = loop_gain(frequency, polynomials)
    crossings = np.flatnonzero((abs(gain[:-1]) >= 1) & (abs(gain[1:]) < 1))
    assert len(crossings) == 1, "stand-in has no single unity crossing"
    unwrapped = np.degrees(np.unwrap(np.angle(gain)))

    # bisect in log frequency to the crossing
    low, high = frequency[crossings[0]], frequency[crossings[0] + 1]
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(loop_gain(np.array(middle), polynomials)) >= 1:
            low = middle
        else:
            high = middle
    # Place the exact phase on the unwrapped branch of the grid point below.
    phase = math.degrees(np.angle(loop_gain(np.array(low), polynomials)))
    phase += 360 * round((unwrapped[crossings[0]] - phase) / 360)
    return 180 + phase


def closed_loop_damping(polynomials):
    """Return the damping of the closed loop's single complex pair."""
    numerator, denominator = polynomials
    roots = np.roots(np.polyadd(denominator, numerator))
    pairs = roots[roots.imag > 1e-9 * abs(roots)]
    assert len(pairs) == 1, f"stand-in has {len(pairs)} complex pairs"
    return -pairs[0].real / abs(pairs[0])


def equivalent_margin(damping):
    """Return the phase margin of the second-order loop with this closed-loop damping."""
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping**4) - 2 * damping**2)))


def loop_answer(case):
    """Return the margins at both breaks and the step's equivalent margin of a stand-in."""
    polynomials = loop_polynomials(read_parameters(case))
    margins = {name: principal(loop_margin(pair)) for name, pair in polynomials.items()}
    # Both breaks close the same loop, so either gives the closed loop's poles.
    step = equivalent_margin(closed_loop_damping(polynomials["g"]))
    return margins, step


def assert_loop_figures(run, margins, step):
    assert run.returncode == 0, run.log
    lowest = min(margins["fb"], margins["g"], step)
    for suffix, count in (("deg", LOOP_LOADS), ("noload_deg", 1)):
        expected = {
            f"fb_margin_{suffix}": margins["fb"],
            f"g_margin_{suffix}": margins["g"],
            f"step_margin_{suffix}": step,
            f"pm_{suffix}": lowest,
        }
        for name, value in expected.items():
            assert run.figures.get(name) == [pytest.approx(value, abs=MARGIN_TOLERANCE_DEG)] * count, name


@pytest.mark.parametrize(
    "case", ["loop_margin_76", "loop_margin_52", "loop_damping_20", "loop_slow_settling", "loop_step_bump"]
)
def test_loop_margin(run_bench, case):
    margins, step = loop_answer(case)
    assert_loop_figures(run_bench("loop", case), margins, step)


def test_loop_damping_cases_differ():
    # Check that the stand-ins span overdamped to lightly damped, so a swapped damping reading shows.
    steps = [loop_answer(case)[1] for case in ("loop_margin_76", "loop_margin_52", "loop_damping_20")]
    assert steps[0] > 75 and 50 < steps[1] < 53 and steps[2] < 25


def test_loop_slow_settling_case():
    # Check that the bypass gives a slow real closed-loop pole near 1/(2*pi*tau).
    polynomials = loop_polynomials(read_parameters("loop_slow_settling"))
    numerator, denominator = polynomials["g"]
    roots = np.roots(np.polyadd(denominator, numerator))
    slowest = roots[np.argmin(abs(roots))]
    assert slowest.imag == 0 and 40e3 < -slowest.real / (2 * math.pi) < 60e3


@pytest.mark.parametrize("case", ["loop_gate_lower", "loop_feedback_lower"])
def test_loop_lowest_break(run_bench, case):
    margins, step = loop_answer(case)
    assert abs(margins["fb"] - margins["g"]) > 10
    assert_loop_figures(run_bench("loop", case), margins, step)


def test_loop_no_crossing(run_bench):
    polynomials = loop_polynomials(read_parameters("loop_no_crossing"))
    frequency = np.logspace(0, 10, 1001)
    assert np.all(abs(loop_gain(frequency, polynomials["fb"])) < 1)
    run = run_bench("loop", "loop_no_crossing")
    assert_failed(run, "no unity crossing")


def test_loop_growing_ring(run_bench):
    margins, step = loop_answer("loop_oscillating")
    assert step < 0
    run = run_bench("loop", "loop_oscillating")
    assert run.returncode == 0, run.log
    assert run.figures.get("step_margin_deg") == [pytest.approx(step, abs=MARGIN_TOLERANCE_DEG)] * LOOP_LOADS
    assert run.figures.get("step_margin_noload_deg") == [pytest.approx(step, abs=MARGIN_TOLERANCE_DEG)]


def test_loop_negative_margin_reported(run_bench):
    expected = loop_answer("loop_oscillating")[0]["fb"]
    run = run_bench("loop", "loop_oscillating")
    margins = run.figures.get("pm_deg", [])
    assert margins, "deck printed no margin"
    for margin in margins:
        assert margin == pytest.approx(expected, abs=MARGIN_TOLERANCE_DEG)


def test_loop_hidden_poles(run_bench):
    # Both breaks' unwrapped phase reads 99 deg from the critical point, a healthy margin modulo 360 deg, yet the
    # closed loop grows, so no margin of 45 deg may be printed.
    polynomials = loop_polynomials(read_parameters("loop_hidden_poles"))
    assert all(loop_margin(pair) > 180 for pair in polynomials.values())
    margins, step = loop_answer("loop_hidden_poles")
    assert max(margins.values()) < 0 and step < 0
    run = run_bench("loop", "loop_hidden_poles")
    assert_loop_figures(run, margins, step)
    assert max(run.figures["pm_deg"] + run.figures["pm_noload_deg"]) < 45


@pytest.mark.parametrize("case, turned", [("loop_gate_turn", "g"), ("loop_feedback_turn", "fb")])
def test_loop_full_turn(run_bench, case, turned):
    # The lower break's unwrapped phase reads a full turn above its principal value; the deck must print the
    # principal margins and take the lowest figure. The closed loop has two complex pairs whose rings overlap,
    # so the step margin has no closed form here and only its place in the lowest is checked.
    polynomials = loop_polynomials(read_parameters(case))
    assert loop_margin(polynomials[turned]) > 360
    margins = {name: principal(loop_margin(pair)) for name, pair in polynomials.items()}
    assert min(margins, key=margins.get) == turned and abs(margins["fb"] - margins["g"]) > 10
    run = run_bench("loop", case)
    assert run.returncode == 0, run.log
    for suffix, count in (("deg", LOOP_LOADS), ("noload_deg", 1)):
        for name in ("fb", "g"):
            expected = [pytest.approx(margins[name], abs=MARGIN_TOLERANCE_DEG)] * count
            assert run.figures.get(f"{name}_margin_{suffix}") == expected, name
        printed = zip(run.figures[f"fb_margin_{suffix}"], run.figures[f"g_margin_{suffix}"], run.figures[f"step_margin_{suffix}"])
        assert run.figures[f"pm_{suffix}"] == [min(values) for values in printed]


@pytest.mark.parametrize(
    "case, reason",
    [
        ("loop_step_missing", "no step response"),
        ("loop_step_stopped", "stopped early"),
        ("loop_ring_slow", "before the step ends"),
        ("loop_step_drifting", "do not alternate"),
    ],
)
def test_loop_step_undecided(run_bench, case, reason):
    run = run_bench("loop", case)
    assert_failed(run, reason)
    assert "pm_deg" not in run.figures, "deck printed a margin it could not judge"


@pytest.mark.parametrize("order", [1, 2])
def test_loop_order(run_bench, order):
    # Check that the no-load case run first or alone prints what it prints last, and that alone it prints no loaded figure.
    last = run_bench("loop", "loop_margin_52")
    run = run_bench("loop", "loop_margin_52", loop_order=order)
    assert last.returncode == 0 and run.returncode == 0, run.log
    names = [name for name in last.figures if name.endswith("_noload_deg")]
    assert len(names) == 4
    for name in names:
        assert run.figures.get(name) == last.figures[name], name
    if order == 1:
        assert run.figures == last.figures
    else:
        assert "pm_deg" not in run.figures


def test_loop_gain_files(run_bench):
    # Check that the loop gain at 0.1 and 5 mA lands in the files that the datasheet plot reads.
    run = run_bench("loop", "loop_margin_52")
    assert run.returncode == 0, run.log
    written = sorted(path.name for path in run.directory.glob("loop_gain_*.txt"))
    assert written == ["loop_gain_0.1m.txt", "loop_gain_5m.txt"]


def test_loop_ring_slow_case():
    # Check that the stand-in rings slower than the step window.
    polynomials = loop_polynomials(read_parameters("loop_ring_slow"))
    numerator, denominator = polynomials["g"]
    roots = np.roots(np.polyadd(denominator, numerator))
    assert 2 * math.pi / roots.imag.max() > STEP_WINDOW_S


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


def test_noise_shorted_off_branch(run_bench):
    run = run_bench("noise", "noise_shorted_off_branch")
    assert_failed(run, "off the regulating branch with RF shorted")
    assert "rc_gain_db" not in run.figures


# quiescent current
IQ_TARGET_V = 1.2


def test_iq_resistor(run_bench):
    expected_ua = 1e6 * SUPPLY_V / read_parameters("iq_resistor")["r_quiescent"]
    run = run_bench("iq", "iq_resistor")
    assert run.returncode == 0, run.log
    assert run.figures.get("iq_ua") == [pytest.approx(expected_ua, rel=0.005)]
    assert run.figures.get("vout_noload_v") == [pytest.approx(IQ_TARGET_V, abs=1e-3)]


def test_iq_output_offset(run_bench):
    # Check that the no-load output is read from the run, not printed as its target.
    parameters = read_parameters("iq_offset")
    expected_v = IQ_TARGET_V + parameters["offset"]
    assert abs(expected_v - IQ_TARGET_V) > 0.01
    run = run_bench("iq", "iq_offset")
    assert run.returncode == 0, run.log
    assert run.figures.get("iq_ua") == [pytest.approx(1e6 * SUPPLY_V / parameters["r_quiescent"], rel=0.005)]
    assert run.figures.get("vout_noload_v") == [pytest.approx(expected_v, abs=1e-4)]


def test_iq_ripple(run_bench):
    run = run_bench("iq", "iq_ripple")
    assert_failed(run, "output varies")
    assert "vout_noload_v" not in run.figures


# load release
RELEASE_LOAD_LOW_A = 0.1e-3
RELEASE_LOAD_HIGH_A = 5e-3
RELEASE_TARGET_V = 1.2
RELEASE_CURRENT_TOLERANCE_UA = 0.2


def release_answer(case):
    """Return the figures of a release stand-in fed from VIN behind its output resistance."""
    parameters = read_parameters(case)
    quiescent_a = SUPPLY_V / parameters["r_quiescent"]
    # The output sits below its target by the load current through r_output, and the bump adds at 160 us.
    returned_v = RELEASE_TARGET_V - RELEASE_LOAD_HIGH_A * parameters["r_output"]
    return {
        "settled_ua": 1e6 * (RELEASE_LOAD_LOW_A + quiescent_a + parameters["i_before"]),
        "excess_ua": 1e6 * (parameters["i_after"] - parameters["i_before"]),
        "return_droop_mv": 1e3 * (RELEASE_TARGET_V - returned_v),
        "return_peak_v": returned_v + parameters["bump"],
    }


@pytest.mark.parametrize("case", ["release_current_up", "release_current_down"])
def test_release_figures(run_bench, case):
    expected = release_answer(case)
    run = run_bench("release", case)
    assert run.returncode == 0, run.log
    assert run.figures.get("excess_ua") == [pytest.approx(expected["excess_ua"], abs=RELEASE_CURRENT_TOLERANCE_UA)]
    assert run.figures.get("settled_ua") == [pytest.approx(expected["settled_ua"], abs=RELEASE_CURRENT_TOLERANCE_UA)]
    assert run.figures.get("return_droop_mv") == [pytest.approx(expected["return_droop_mv"], abs=0.1)]
    assert run.figures.get("return_peak_v") == [pytest.approx(expected["return_peak_v"], abs=1e-4)]


def test_release_cases_differ():
    # Check that the two stand-ins step by the same amount in opposite directions, well above the tolerance.
    up, down = (release_answer(case)["excess_ua"] for case in ("release_current_up", "release_current_down"))
    assert up == -down and up > 20 * RELEASE_CURRENT_TOLERANCE_UA
    droop = release_answer("release_current_up")["return_droop_mv"]
    assert droop > 5 and release_answer("release_current_up")["return_peak_v"] > RELEASE_TARGET_V + 0.02


@pytest.mark.parametrize(
    "case, reason",
    [
        ("release_unsettled", "not settled at 0.1 mA"),
        ("release_no_current", "below the 0.1 mA load"),
        ("release_stopped", "stopped early"),
    ],
)
def test_release_fails(run_bench, case, reason):
    run = run_bench("release", case)
    assert_failed(run, reason)
    assert "excess_ua" not in run.figures, "deck printed an excess it could not judge"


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


# dropout
DROPOUT_DIPS_V = [1.0, 0.8]
DROPOUT_FALLS = 2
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
    # The stand-in does not depend on the fall, so both falls give the same two peaks.
    expected = DROPOUT_FALLS * [dropout_peak(parameters, dip_v) for dip_v in DROPOUT_DIPS_V]
    assert expected[1] - expected[0] > 0.01
    run = run_bench("dropout", "dropout_slope")
    assert run.returncode == 0, run.log
    assert run.figures.get("peak_v") == [pytest.approx(value, abs=1e-4) for value in expected]


@pytest.mark.parametrize("bench, case, reason, withheld", [
    ("overload", "overload_late", "does not recover", None),
    ("overload", "overload_latch", "does not recover", None),
    ("overload", "overload_unsettled", "not settled before the short", "i_short_ma"),
    ("overload", "overload_wandering", "short current not settled", "i_short_ma"),
    ("dropout", "dropout_stuck", "does not recover", None),
    ("dropout", "dropout_unsettled", "not settled before the dip", "peak_v"),
])
def test_recovery_bench_fails(run_bench, bench, case, reason, withheld):
    run = run_bench(bench, case)
    assert_failed(run, reason)
    if withheld:
        assert withheld not in run.figures
