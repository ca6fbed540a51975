"""Amplifier gain bench tests on stand-in amplifiers.

Each stand-in in tests/cases/ drives G from INN with a known DC gain, or holds G where the pass
device cannot regulate, which must stop the deck.
"""

import math

import pytest

# The fixtures run the deck on a stand-in, as for the regulator's benches.
from test_benches import assert_failed, read_parameters, report, run_bench  # noqa: F401

GAIN_TOLERANCE_DB = 0.01


@pytest.mark.parametrize("case", ["amplifier_gain_2000", "amplifier_gain_300"])
def test_amplifier_gain(run_bench, case):
    expected_db = 20 * math.log10(read_parameters(case)["a_gain"])
    run = run_bench("amplifier_gain", case)
    assert run.returncode == 0, run.log
    assert run.figures.get("gain_db") == [pytest.approx(expected_db, abs=GAIN_TOLERANCE_DB)]


def test_amplifier_gain_off_branch(run_bench):
    run = run_bench("amplifier_gain", "amplifier_gain_stuck")
    assert_failed(run, "off the regulating branch")
