#!/usr/bin/env python3
"""Datasheet plots: noise, supply rejection, loop gain, start-up, trim and layout.

Reads the run folders that `signoff run signoff/mosilo.toml` leaves in build/signoff/mosilo/spec/BENCH/CORNER/
and writes noise.png, psrr.png, loop.png, startup.png, trim.png and layout.png to doc/. Every file and column
is read and checked before the first plot is drawn, so a missing or garbled one stops the script with no plot.
Run it with Debian's Python, which has matplotlib; the layout is drawn by scripts/plot_layout.py with $PYTHON_EXE.
"""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker as ticker  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/mosilo"
OUTPUT = ROOT / "doc"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# figure size, 640 x 400 px
SIZE_INCHES = (6.4, 4.0)
DPI = 100

# limits from the specification
NOISE_LIMIT_NV = 40.0
PSRR_LIMIT_DB = 20.0
PSRR_LIMIT_HZ = 100e3

# spans that every curve must cover
NOISE_SPAN_HZ = (1e3, 10e6)
PSRR_SPAN_HZ = (1e3, 10e6)
LOOP_SPAN_HZ = (10.0, 1e9)
STARTUP_SPAN_S = (0.0, 80e-6)
TRIM_CODES = list(range(-8, 8))

# the model bench's files
NOISE_COLUMNS = ["frequency_hz", "transistor_nv_per_rthz", "model_nv_per_rthz"]
SUPPLY_COLUMNS = ["frequency_hz", "transistor_psrr_db", "model_psrr_db"]
LOOP_COLUMNS = ["frequency_hz", "gain_db_100u", "phase_deg_100u", "gain_db_5m", "phase_deg_5m"]

# the benches' files, written by wrdata with wr_singlescale and wr_vecnames
PSRR_FILE, PSRR_COLUMNS = "psrr.txt", ["frequency", "rejection_db"]
LOOP_TABLE_COLUMNS = ["frequency", "gain_db", "phase"]
STARTUP_COLUMNS = ["time", "v(vout)"]
NOISE_TABLE_COLUMNS = ["frequency", "onoise_spectrum"]

# loads: label, loop bench's file, model's column suffix, start-up bench's file
LOADS = [
    ("0.1 mA", "loop_gain_0.1m.txt", "100u", "startup_12k.txt"),
    ("5 mA", "loop_gain_5m.txt", "5m", "startup_240.txt"),
]

# The noise bench's run.sp is rerun with this control block for the curve with RF shorted; the bench itself
# runs .noise at 1 MHz only, so that its figures stay as they are.
SHORTED_CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter rshort 1m
op
if abs(v(vout) - 1.2) > 0.05
  echo plot_datasheet: operating point off the regulating branch with RF shorted
  quit 1
end
destroy all
noise v(vout) vreference dec 20 1k 10meg
setplot noise1
wrdata shorted.txt onoise_spectrum
quit 0
.endc
.end
"""


class DataError(Exception):
    """A file or column that a plot needs is missing or garbled."""


def show(path):
    """Name a path from the project's root where it lies inside it."""
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_lines(path):
    """Return the lines of a text file, or fail when it is missing, unreadable or empty."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DataError(f"{show(path)} is missing")
    try:
        lines = path.read_text().strip("\n").split("\n")
    except UnicodeDecodeError:
        raise DataError(f"{show(path)} is not text") from None
    if not lines[0].strip():
        raise DataError(f"{show(path)} is empty")
    return lines


def number(text):
    """Return the finite number that a field holds, or None."""
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def parse_rows(path, rows, columns):
    """Turn split rows into one array for each column, or fail on a short row or a bad number."""
    if len(rows) < 2:
        raise DataError(f"{show(path)} has {len(rows)} data rows, fewer than 2")
    values = []
    for line, fields in enumerate(rows, start=2):
        if len(fields) != len(columns):
            raise DataError(f"{show(path)} line {line} has {len(fields)} fields, not {len(columns)}")
        row = [number(field) for field in fields]
        if None in row:
            raise DataError(f"{show(path)} line {line} holds a field that is no finite number: {' '.join(fields)}")
        values.append(row)
    return {name: np.array(column) for name, column in zip(columns, zip(*values))}


def read_csv(path, columns):
    """Read a comma-separated file whose header is exactly these columns, all numbers."""
    lines = read_lines(path)
    header = [name.strip() for name in lines[0].split(",")]
    if header != columns:
        raise DataError(f"{show(path)} has the columns {','.join(header)}, not {','.join(columns)}")
    return parse_rows(path, [[field.strip() for field in line.split(",")] for line in lines[1:]], columns)


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = read_lines(path)
    header = lines[0].split()
    if header != columns:
        raise DataError(f"{show(path)} has the columns {' '.join(header)}, not {' '.join(columns)}")
    return parse_rows(path, [line.split() for line in lines[1:]], columns)


def check_span(path, scale, low, high):
    """Fail unless the scale rises at every row and covers low to high, so a cut file shows."""
    if np.any(np.diff(scale) <= 0):
        raise DataError(f"{show(path)}: the first column does not rise at every row")
    if scale[0] > low * (1 + 1e-3) or scale[-1] < high * (1 - 1e-3):
        raise DataError(f"{show(path)} spans {scale[0]:g} to {scale[-1]:g}, not {low:g} to {high:g}")


def read_trim(path):
    """Read the lines 'code N vout_v V' of the trim bench's log, one for each code from -8 to 7."""
    pattern = re.compile(r"code (-?\d+) vout_v (\S+)")
    codes, outputs = [], []
    for line in read_lines(path):
        if not line.startswith("code "):
            continue
        match = pattern.fullmatch(line.strip())
        output = number(match[2]) if match else None
        if output is None:
            raise DataError(f"{show(path)} has a garbled trim line: {line.strip()}")
        codes.append(int(match[1]))
        outputs.append(output)
    if codes != TRIM_CODES:
        raise DataError(f"{show(path)} gives the codes {codes}, not -8 to 7 once each in order")
    return np.array(codes), np.array(outputs)


def run_folder(run, bench, corner):
    """Return a bench's folder at a corner, or fail when the run did not make it."""
    if not (pathlib.Path(run) / "spec").is_dir():
        raise DataError(f"{show(run)} holds no sign-off run; run signoff run signoff/mosilo.toml first")
    folder = pathlib.Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise DataError(f"{show(folder)} is missing: the run holds no {bench} bench at {corner}")
    return folder


def netlist_name(*folders):
    """Name the netlist that the runs in these folders simulated, the same in each."""
    names = set()
    for folder in folders:
        text = "\n".join(read_lines(folder / "cells.spice"))
        if ".subckt" not in text.lower():
            raise DataError(f"{show(folder / 'cells.spice')} holds no subcircuit")
        extracted = re.findall(r"(?m)^\* (\w+), extracted by Magic$", text)
        names.add("extracted " + ", ".join(extracted) if extracted else "schematics")
    if len(names) != 1:
        raise DataError(f"the runs in {', '.join(map(show, folders))} simulated different netlists: {', '.join(sorted(names))}")
    return names.pop()


def sweep_shorted(run, folder):
    """Rerun the noise bench's deck with RF shorted from 1 kHz to 10 MHz, in a folder of its own."""
    deck = "\n".join(read_lines(folder / "run.sp"))
    if deck.count(".control") != 1 or not re.search(r"(?m)^rshort ", deck) or deck.count(".include cells.spice") != 1:
        raise DataError(f"{show(folder / 'run.sp')} is not the noise bench's deck with its RF bypass")
    spice_init = pathlib.Path(run) / "spice"
    if not (spice_init / ".spiceinit").is_file():
        raise DataError(f"{show(spice_init / '.spiceinit')} is missing")
    deck = deck[: deck.index(".control")].replace(".include cells.spice", f".include {folder.resolve() / 'cells.spice'}")
    with tempfile.TemporaryDirectory() as scratch:
        scratch = pathlib.Path(scratch)
        (scratch / "shorted.sp").write_text(deck + SHORTED_CONTROL)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice_init.resolve()))
        result = subprocess.run(["ngspice", "-b", "shorted.sp"], cwd=scratch, env=environment, capture_output=True, text=True)
        log = result.stdout + result.stderr
        errors = [line for line in log.split("\n") if re.match(r"\s*(error|fatal)", line, re.I)]
        if result.returncode != 0 or errors:
            raise DataError(f"ngspice failed on the noise bench's deck with RF shorted:\n{log[-2000:]}")
        table = read_table(scratch / "shorted.txt", NOISE_TABLE_COLUMNS)
        check_span(scratch / "shorted.txt", table["frequency"], *NOISE_SPAN_HZ)
    return table["frequency"], 1e9 * table["onoise_spectrum"]


def gather(run, corner):
    """Read and check every file that the plots need, before any is drawn."""
    data = {}

    # read the model bench
    model = run_folder(run, "model", corner)
    print(f"plot_datasheet: reading {show(model)}")
    noise = read_csv(model / "noise.csv", NOISE_COLUMNS)
    check_span(model / "noise.csv", noise["frequency_hz"], *NOISE_SPAN_HZ)
    supply = read_csv(model / "supply.csv", SUPPLY_COLUMNS)
    check_span(model / "supply.csv", supply["frequency_hz"], *PSRR_SPAN_HZ)
    loop_model = read_csv(model / "loop.csv", LOOP_COLUMNS)
    check_span(model / "loop.csv", loop_model["frequency_hz"], *LOOP_SPAN_HZ)

    # sweep the noise with RF shorted
    folder = run_folder(run, "noise", corner)
    print(f"plot_datasheet: sweeping .noise with RF shorted from {show(folder)}")
    shorted = sweep_shorted(run, folder)
    data["noise"] = {"model": noise, "shorted": shorted, "netlist": netlist_name(model, folder)}

    # read the supply rejection bench
    folder = run_folder(run, "psrr", corner)
    print(f"plot_datasheet: reading {show(folder)}")
    psrr = read_table(folder / PSRR_FILE, PSRR_COLUMNS)
    check_span(folder / PSRR_FILE, psrr["frequency"], *PSRR_SPAN_HZ)
    data["psrr"] = {"bench": psrr, "model": supply, "netlist": netlist_name(model, folder)}

    # read the loop bench
    folder = run_folder(run, "loop", corner)
    print(f"plot_datasheet: reading {show(folder)}")
    curves = []
    for label, name, suffix, _ in LOADS:
        table = read_table(folder / name, LOOP_TABLE_COLUMNS)
        check_span(folder / name, table["frequency"], *LOOP_SPAN_HZ)
        curves.append((label, table, loop_model[f"gain_db_{suffix}"], loop_model[f"phase_deg_{suffix}"]))
    data["loop"] = {"curves": curves, "frequency": loop_model["frequency_hz"], "netlist": netlist_name(model, folder)}

    # read the start-up bench
    folder = run_folder(run, "startup", corner)
    print(f"plot_datasheet: reading {show(folder)}")
    ramps = []
    for label, _, _, name in LOADS:
        table = read_table(folder / name, STARTUP_COLUMNS)
        check_span(folder / name, table["time"], *STARTUP_SPAN_S)
        ramps.append((label, table))
    data["startup"] = {"ramps": ramps, "netlist": netlist_name(folder)}

    # read the trim bench
    folder = run_folder(run, "trim", corner)
    print(f"plot_datasheet: reading {show(folder / 'run.log')}")
    data["trim"] = {"steps": read_trim(folder / "run.log"), "netlist": netlist_name(folder)}
    return data


def figure(title):
    """Start a figure of 640 x 400 px with a title."""
    plot = plt.figure(figsize=SIZE_INCHES, dpi=DPI, layout="constrained")
    plot.suptitle(title, fontsize=11)
    return plot


def frequency_axis(axes, span):
    """Label a logarithmic frequency axis in Hz, kHz and MHz."""
    axes.set_xlim(*span)
    axes.xaxis.set_major_formatter(ticker.EngFormatter(unit="Hz"))
    axes.set_xlabel("frequency")
    axes.grid(True, which="both", color="0.9")


def save(plot, path):
    """Write a figure and report its size."""
    plot.savefig(path, dpi=DPI)
    plt.close(plot)
    print(f"plot_datasheet: wrote {show(path)}, {path.stat().st_size // 1000} kB")


def draw_noise(data, corner, path):
    """Draw the noise density of transistors and model, and with RF shorted."""
    plot = figure(f"Output noise at 5 mA, {corner}, {data['netlist']}")
    axes = plot.add_subplot()
    model = data["model"]
    axes.loglog(*data["shorted"], color="0.6", label="transistors, RF shorted")
    axes.loglog(model["frequency_hz"], model["transistor_nv_per_rthz"], color="C0", label="transistors")
    axes.loglog(model["frequency_hz"], model["model_nv_per_rthz"], "--", color="C1", label="model")
    axes.axhline(NOISE_LIMIT_NV, color="red", linestyle=":", label=f"limit {NOISE_LIMIT_NV:g} nV/rtHz at 1 MHz")
    axes.plot(1e6, NOISE_LIMIT_NV, "v", color="red")
    frequency_axis(axes, NOISE_SPAN_HZ)
    axes.yaxis.set_major_locator(ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    axes.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_ylabel("noise density (nV/rtHz)")
    axes.legend(fontsize=9)
    save(plot, path)


def draw_psrr(data, corner, path):
    """Draw the supply rejection of transistors and model."""
    plot = figure(f"Supply rejection at 5 mA, {corner}, {data['netlist']}")
    axes = plot.add_subplot()
    axes.semilogx(data["bench"]["frequency"], data["bench"]["rejection_db"], color="C0", label="transistors")
    axes.semilogx(data["model"]["frequency_hz"], data["model"]["model_psrr_db"], "--", color="C1", label="model")
    axes.plot(PSRR_LIMIT_HZ, PSRR_LIMIT_DB, "^", color="red", markersize=9,
              label=f"limit {PSRR_LIMIT_DB:g} dB at {PSRR_LIMIT_HZ / 1e3:g} kHz")
    frequency_axis(axes, PSRR_SPAN_HZ)
    axes.set_ylabel("rejection (dB)")
    axes.legend(fontsize=9)
    save(plot, path)


def draw_loop(data, corner, path):
    """Draw the loop gain's magnitude over its phase at both loads."""
    plot = figure(f"Loop gain broken at FB, {corner}, {data['netlist']}")
    gain, phase = plot.subplots(2, 1, sharex=True)
    for colour, (label, bench, model_gain, model_phase) in zip(("C0", "C2"), data["curves"]):
        gain.semilogx(bench["frequency"], bench["gain_db"], color=colour, label=f"transistors, {label}")
        gain.semilogx(data["frequency"], model_gain, "--", color=colour, label=f"model, {label}")
        phase.semilogx(bench["frequency"], bench["phase"], color=colour)
        phase.semilogx(data["frequency"], model_phase, "--", color=colour)
    gain.axhline(0, color="0.4", linewidth=0.8)
    phase.axhline(-180, color="red", linestyle=":", linewidth=1)
    gain.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.yaxis.set_major_locator(ticker.MultipleLocator(90))
    for axes in (gain, phase):
        frequency_axis(axes, LOOP_SPAN_HZ)
    gain.set_xlabel("")
    gain.legend(fontsize=8, ncol=2)
    save(plot, path)


def draw_startup(data, corner, path):
    """Draw VOUT during the input ramp at both loads."""
    plot = figure(f"Start-up from a 10 us input ramp, {corner}, {data['netlist']}")
    axes = plot.add_subplot()
    axes.axhspan(1.2 * 0.99, 1.2 * 1.01, color="0.9", label="1.2 V +-1%")
    for colour, (label, table) in zip(("C0", "C2"), data["ramps"]):
        axes.plot(1e6 * table["time"], table["v(vout)"], color=colour, label=f"load {label}")
    axes.set_xlim(1e6 * STARTUP_SPAN_S[0], 1e6 * STARTUP_SPAN_S[1])
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    axes.grid(True, color="0.9")
    axes.legend(fontsize=9, loc="lower right")
    save(plot, path)


def draw_trim(data, corner, path):
    """Draw VOUT at each trim code."""
    codes, outputs = data["steps"]
    steps_mv = 1e3 * np.diff(outputs)
    plot = figure(f"Output against trim code, {corner}, {data['netlist']}")
    axes = plot.add_subplot()
    axes.plot(codes, outputs, "o-", color="C0",
              label=f"steps {steps_mv.min():.1f} to {steps_mv.max():.1f} mV")
    axes.axhline(1.2, color="0.4", linewidth=0.8)
    axes.set_xticks(codes)
    axes.set_xlabel("trim code (two's complement)")
    axes.set_ylabel("VOUT (V)")
    axes.grid(True, color="0.9")
    axes.legend(fontsize=9, loc="upper left")
    save(plot, path)


def draw_layout(path):
    """Draw the layout with the Python that has KLayout's module."""
    result = subprocess.run([PYTHON_EXE, str(ROOT / "scripts/plot_layout.py"), "--output", str(path)])
    if result.returncode != 0:
        raise DataError(f"scripts/plot_layout.py failed with {PYTHON_EXE}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", type=pathlib.Path, default=RUN, help="the sign-off's output folder (default build/signoff/mosilo)")
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT, help="folder for the PNG files (default doc)")
    parser.add_argument("--corner", default="tt", help="the corner's folder name (default tt)")
    arguments = parser.parse_args()
    try:
        data = gather(arguments.run, arguments.corner)
        arguments.output.mkdir(parents=True, exist_ok=True)
        draw_layout(arguments.output / "layout.png")
        for name, draw in (("noise", draw_noise), ("psrr", draw_psrr), ("loop", draw_loop),
                           ("startup", draw_startup), ("trim", draw_trim)):
            draw(data[name], arguments.corner, arguments.output / f"{name}.png")
    except DataError as error:
        sys.exit(f"plot_datasheet: {error}")
    print(f"plot_datasheet: done, six plots in {show(arguments.output)}")


if __name__ == "__main__":
    main()
