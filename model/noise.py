"""Output noise as a sum of powers

Each block's noise current into a node, times the closed-loop transimpedance from that node to
VOUT, gives one source's output density. The sources are uncorrelated, so their powers add.
"""
import numpy

from model import network as nodal

BOLTZMANN = 1.380649e-23
REFERENCE_RESISTANCE = 1e3

# the block noise currents that make up each source
SOURCES = {
    "divider": [("divider", "fb"), ("divider", "vout")],
    "input pair and mirror": [("amplifier", "y")],
    "M6 and the mirror diode": [("amplifier", "z")],
    "M7 and M8": [("amplifier", "x")],
    "RF": [("amplifier", "gate8")],
    "bias line VBNA": [("amplifier", "vbna")],
    "follower and its current source": [("amplifier", "g")],
    "pass device and its diode": [("pass", "vout"), ("pass", "g")],
    "minimum load and sinks": [("amplifier", "vout")],
    "bias block": [("bias", "vbp")],
}


def output_density(transimpedances, densities):
    """Sum of |Z|^2 S over uncorrelated sources, in V^2/Hz."""
    return sum(abs(impedance) ** 2 * density for impedance, density in zip(transimpedances, densities))


def integrate(frequency, density):
    """RMS voltage of a density over its sweep, by the trapezoid rule."""
    return float(numpy.sqrt(numpy.trapezoid(density, frequency)))


def contributions(network, blocks, frequency, temperature):
    """Each source's output density in V^2/Hz: {source: array}."""
    transfer = nodal.transfer(network, frequency)
    output = nodal.NODES.index("vout")
    result = {}

    # reference resistor at the pair's INP
    drive = nodal.drives(network, frequency)[:, :, nodal.DRIVES.index("reference")]
    reference_gain = -numpy.einsum("fij,fj->fi", transfer, drive)[:, output]
    thermal = 4 * BOLTZMANN * (temperature + 273.15) * REFERENCE_RESISTANCE
    result["reference resistor"] = abs(reference_gain) ** 2 * thermal

    # block noise currents
    for source, parts in SOURCES.items():
        impedances = [transfer[:, output, nodal.NODES.index(node)] for _, node in parts]
        densities = [blocks[block][1][node] for block, node in parts]
        result[source] = output_density(impedances, densities)
    return result
