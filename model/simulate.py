"""Block simulations for the model

Each block deck holds the block's nodes at the regulator's bias point with voltage sources. Driving
one source at a time gives the block's admittance between its held nodes, and .noise on each
source's current gives the block's short-circuit noise current into that node.
"""
import pathlib
import re
import shutil
import subprocess

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = pathlib.Path(__file__).resolve().parent / "decks"

# held nodes of each block, in the order of its deck's wrdata columns
BLOCKS = {
    "amplifier": ["vin", "inp", "fb", "g", "vout", "vbp", "y", "diode1", "z", "gate8", "vbna", "x"],
    "pass": ["vin", "g", "vout"],
    "divider": ["vin", "vout", "fb"],
    "bias": ["vin", "vbp"],
}

# nodes whose noise current each block deck writes
NOISE_NODES = {
    "amplifier": ["y", "z", "gate8", "vbna", "x", "g", "vout"],
    "pass": ["g", "vout"],
    "divider": ["fb", "vout"],
    "bias": ["vbp"],
}

BIAS_POINT = ["v_vout", "v_fb", "v_g", "v_vbp", "v_y", "v_diode1", "v_z", "v_gate8", "v_vbna", "v_x", "i_vin"]

# sweeps, 20 points a decade: the block admittances from 10 Hz, the noise from 1 kHz, both to 10 MHz
ADMITTANCE_FREQUENCY = 10 * 10 ** (numpy.arange(121) / 20)
FREQUENCY = ADMITTANCE_FREQUENCY[40:]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set numdgt=10
setcs sourcepath = ( $sourcepath '{root}' )
"""


class SimulationError(Exception):
    """A block simulation that failed or left output that cannot be read."""


def prepare(folder, header, netlist, load):
    """Make a run folder with the corner's header, the cells and the load current."""
    folder.mkdir(parents=True, exist_ok=True)
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if not pathlib.Path(source).is_file():
            raise SimulationError(f"missing {source}")
        shutil.copyfile(source, folder / name)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    (folder / "load.spice").write_text(f".param load={load!r}\n")


def run(folder, deck):
    """Run one deck in batch mode; any error or a non-zero exit fails."""
    shutil.copyfile(DECKS / f"{deck}.sp", folder / f"{deck}.sp")
    result = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{deck}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{deck} in {folder} failed: {errors[:3] or 'exit ' + str(result.returncode)}")
    return log


def bias_point(folder):
    """Run the whole regulator's operating point and write the held voltages for the block decks."""
    log = run(folder, "bias_point")
    values = {}
    for name, number in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE):
        values[name] = float(number)
    missing = [name for name in BIAS_POINT if name not in values]
    if missing:
        raise SimulationError(f"bias point in {folder} lacks {', '.join(missing)}")
    lines = [f".param {name}={values[name]!r}" for name in BIAS_POINT if name.startswith("v_")]
    lines.append(".param v_reference=0.6")
    text = (folder / "load.spice").read_text() + "\n".join(lines) + "\n"
    (folder / "operating_point.spice").write_text(text)
    return values


def read_table(path, columns, frequency=FREQUENCY):
    """Read a wrdata file with one frequency column, checking its names and its sweep."""
    if not path.is_file():
        raise SimulationError(f"missing {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency"] + columns:
        raise SimulationError(f"{path} has the header {lines[:1]}, not {columns}")
    try:
        table = numpy.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path} has an unreadable line: {error}") from None
    if table.shape != (len(frequency), len(columns) + 1) or not numpy.all(numpy.isfinite(table)):
        raise SimulationError(f"{path} holds {table.shape} numbers, not a finite {len(frequency)}-point sweep")
    if not numpy.allclose(table[:, 0], frequency, rtol=1e-6):
        raise SimulationError(f"{path} is not swept from {frequency[0]:g} Hz to {frequency[-1]:g} Hz at 20 points a decade")
    return table[:, 1:]


def admittance(folder, block):
    """Admittance between a block's held nodes: {(node, driven node): complex array}."""
    nodes = BLOCKS[block]
    columns = [f"i(v{node})" for node in nodes for part in (0, 1)]
    entries = {}
    for driven in nodes:
        table = read_table(folder / f"{block}_ac_{driven}", columns, ADMITTANCE_FREQUENCY)
        for index, node in enumerate(nodes):
            # A held source's current flows out of the node, so the block draws its negative.
            entries[node, driven] = -(table[:, 2 * index] + 1j * table[:, 2 * index + 1])
    return entries


def noise(folder, block):
    """Short-circuit noise current densities of a block, in A^2/Hz: {node: array}."""
    return {node: read_table(folder / f"{block}_noise_{node}", ["onoise_spectrum"])[:, 0] ** 2
            for node in NOISE_NODES[block]}


def regulator(folder):
    """The whole regulator's output noise (V^2/Hz) and supply gain, for comparison."""
    run(folder, "regulator")
    noise_density = read_table(folder / "regulator_noise", ["onoise_spectrum"])[:, 0] ** 2
    supply = read_table(folder / "regulator_supply", ["v(vout)", "v(vout)"])
    return noise_density, supply[:, 0] + 1j * supply[:, 1]


def measure(folder):
    """Run every block deck in a prepared folder and read back admittances and noise."""
    values = bias_point(folder)
    blocks = {}
    for block in BLOCKS:
        print(f"model: {folder.name}: {block} block", flush=True)
        run(folder, block)
        blocks[block] = (admittance(folder, block), noise(folder, block))
    return values, blocks
