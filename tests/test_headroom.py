"""Headroom bench tests on stand-in amplifiers.

Each stand-in holds the nets that the bench reads at known voltages and replaces the kit devices by
level-1 MOSFETs, whose saturation voltage is Vgs - Vth, so the headroom follows by hand. A stand-in
without one of those nets, or off the regulating branch, must stop the deck. The deck's copies of M8
and MTAIL must keep the schematic's sizes.
"""

import re

import pytest

# The fixtures run the deck on a stand-in, as for the regulator's benches.
from test_benches import BENCHES, ROOT, assert_failed, read_parameters, report, run_bench  # noqa: F401

HEADROOM_TOLERANCE_MV = 0.5


def headroom_answer(case):
    """Return the headroom of M8 and MTAIL in mV from the stand-in's voltages."""
    parameters = read_parameters(case)
    m8_vdsat = parameters["v_gate8"] - parameters["vto_n"]
    tail_vdsat = parameters["vsg_vbpa"] - parameters["vto_p"]
    return {
        "m8_headroom_mv": 1e3 * (parameters["v_x"] - m8_vdsat),
        "tail_headroom_mv": 1e3 * (parameters["vsd_tail"] - tail_vdsat),
    }


@pytest.mark.parametrize("case", ["headroom_saturated", "headroom_triode"])
def test_headroom(run_bench, case):
    expected = headroom_answer(case)
    run = run_bench("headroom", case)
    assert run.returncode == 0, run.log
    for name, value in expected.items():
        assert run.figures.get(name) == [pytest.approx(value, abs=HEADROOM_TOLERANCE_MV)], name


def test_headroom_cases_differ():
    # Check that the stand-ins tell both figures apart and hold M8 on both sides of saturation, so a
    # swapped sign, a factor of 2 or the two figures swapped shows.
    saturated = headroom_answer("headroom_saturated")
    triode = headroom_answer("headroom_triode")
    assert saturated["m8_headroom_mv"] > 100 and triode["m8_headroom_mv"] < -50
    assert abs(saturated["m8_headroom_mv"] - saturated["tail_headroom_mv"]) > 100
    assert abs(triode["m8_headroom_mv"] - triode["tail_headroom_mv"]) > 100


@pytest.mark.parametrize(
    "case, reason",
    [
        ("headroom_missing_net", "a probed net is missing"),
        ("headroom_off_branch", "off the regulating branch"),
    ],
)
def test_headroom_fails(run_bench, case, reason):
    run = run_bench("headroom", case)
    assert_failed(run, reason)
    assert "m8_headroom_mv" not in run.figures and "tail_headroom_mv" not in run.figures


def schematic_size(name):
    """Return W, L and mult of a device in the amplifier's schematic."""
    text = (ROOT / "xschem" / "mosilo_ea.sch").read_text()
    block = re.search(r"\{name=%s\n(.*?)\}" % name, text, re.S).group(1)
    return {key: float(re.search(rf"^{key}=(\S+)$", block, re.M).group(1)) for key in ("W", "L", "mult")}


@pytest.mark.parametrize("copy, name", [("xm8", "M8"), ("xmtail", "MTAIL")])
def test_headroom_copies_match_schematic(copy, name):
    # Check that each copy in the deck has its amplifier device's size, so a resize cannot leave it behind.
    line = next(line for line in (BENCHES / "headroom.sp").read_text().splitlines() if line.startswith(copy + " "))
    size = {key: float(value) for key, value in re.findall(r"\b(W|L|mult)=(\S+)", line)}
    assert size == schematic_size(name)
