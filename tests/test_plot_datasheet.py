"""Datasheet plot reader tests.

Each test feeds a model bench's noise file from tests/cases/ to the plot script's reading functions,
which must return every column of a good file and fail on a missing, garbled or cut one.
"""

import importlib.util
from pathlib import Path

import pytest

# The progress line goes past pytest's capture, as for the benches.
from test_benches import report  # noqa: F401

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# load the script as a module
_spec = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "scripts/plot_datasheet.py")
plot = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plot)


def read_noise(path):
    table = plot.read_csv(path, plot.NOISE_COLUMNS)
    plot.check_span(path, table["frequency_hz"], *plot.NOISE_SPAN_HZ)
    return table


def test_good_file(report):
    table = read_noise(CASES / "plot_noise_good.csv")
    report(f"plot reader on plot_noise_good: {len(table['frequency_hz'])} rows")
    assert list(table) == plot.NOISE_COLUMNS
    assert table["model_nv_per_rthz"][3] == pytest.approx(28.4)


def test_missing_file(tmp_path, report):
    with pytest.raises(plot.DataError, match="is missing") as failure:
        read_noise(tmp_path / "noise.csv")
    report(f"plot reader on a missing file: {failure.value}")


@pytest.mark.parametrize("case, reason", [
    ("plot_noise_text", "no finite number"),
    ("plot_noise_short_row", "has 2 fields, not 3"),
    ("plot_noise_no_model", "has the columns"),
    ("plot_noise_cut", "spans 1000 to 100000,"),
])
def test_garbled_file(case, reason, report):
    with pytest.raises(plot.DataError, match=reason) as failure:
        read_noise(CASES / f"{case}.csv")
    report(f"plot reader on {case}: {failure.value}")
