"""Small-signal parameters from the block simulations

Every parameter is one entry of a block's measured admittance, split into a conductance (its real
part at 10 Hz) and a capacitance (its imaginary part at 1 MHz over omega). Capacitances between
held nodes are taken out of each node's own capacitance, so the equations in network.py add them
back as branches. The pass device's gate-drain terms are transcapacitances, unequal in the two
directions, so they stay in the nodes' own capacitances and appear only between the nodes.
"""
import dataclasses
import math

import numpy

from model import simulate

LOW = 0
REFERENCE = int(numpy.argmin(abs(simulate.ADMITTANCE_FREQUENCY - 1e6)))
OMEGA = 2 * math.pi * simulate.ADMITTANCE_FREQUENCY[REFERENCE]

# nodes that the supply reaches
SUPPLY_NODES = ["fb", "y", "diode1", "z", "gate8", "vbna", "x", "g", "vout", "vbp"]


@dataclasses.dataclass
class Parameters:
    # divider: R1 with Cbp from VOUT to FB, R2 and the amplifier's input from FB to ground
    g_upper: float
    c_bypass: float
    g_lower: float
    c_fb: float
    # stage 1: the pair steers its tail current between Y and the mirror diode
    gm_pair: float
    gm_mirror: float
    g_diode: float
    c_diode: float
    g_y: float
    c_y: float
    g_return: float
    gm_tail: float
    # stage 2: M6 into the diode Z, M7 mirrors it into X, M8 at X with its gate on the RC network
    gm6: float
    g_z: float
    c_z: float
    gm7: float
    cf: float
    rf: float
    c_gate8: float
    gm8: float
    g_vbna: float
    c_vbna: float
    gm_sense: float
    gm_copy: float
    g_x: float
    c_x: float
    # follower M9 from X to G, with its current source on VBP
    gm9: float
    c_gs9: float
    gm_follower_source: float
    g_g: float
    c_g: float
    # pass device from G to VOUT, with the load, the 22 pF and the amplifier's loads at VOUT
    gm_pass: float
    c_drain_gate: float
    c_gate_drain: float
    g_out: float
    c_out: float
    # nested Miller capacitors
    cm1: float
    cm2: float
    # bias line VBP from the bias block
    g_vbp: float
    c_vbp: float
    # supply coupling into each node: {node: (conductance, capacitance)}
    supply: dict


def total(blocks, node, driven):
    """Sum of every block's admittance entry between two held nodes."""
    entries = [admittance[node, driven] for admittance, _ in blocks.values() if (node, driven) in admittance]
    if not entries:
        raise KeyError(f"no block holds both {node} and {driven}")
    return sum(entries)


def conductance(entry):
    return float(entry[LOW].real)


def capacitance(entry):
    return float(entry[REFERENCE].imag / OMEGA)


def extract(blocks):
    """Named parameters of the regulator from the measured block admittances."""
    def entry(node, driven):
        return total(blocks, node, driven)

    def block(name, node, driven):
        return blocks[name][0][node, driven]

    # branches between held nodes
    g_upper = -conductance(entry("fb", "vout"))
    c_bypass = -capacitance(entry("fb", "vout"))
    cm1 = -capacitance(block("amplifier", "y", "vout"))
    cm2 = -capacitance(block("amplifier", "x", "vout"))
    cf = -capacitance(entry("gate8", "z"))
    rf = -1 / conductance(entry("gate8", "vbna"))
    c_gs9 = -capacitance(entry("x", "g"))
    c_drain_gate = -capacitance(block("pass", "vout", "g"))
    c_gate_drain = -capacitance(block("pass", "g", "vout"))
    gm9 = -conductance(entry("g", "x"))

    return Parameters(
        g_upper=g_upper,
        c_bypass=c_bypass,
        g_lower=conductance(entry("fb", "fb")) - g_upper,
        c_fb=capacitance(entry("fb", "fb")) - c_bypass,
        gm_pair=conductance(entry("diode1", "fb")),
        gm_mirror=conductance(entry("y", "diode1")),
        g_diode=conductance(entry("diode1", "diode1")),
        c_diode=capacitance(entry("diode1", "diode1")),
        g_y=conductance(entry("y", "y")),
        c_y=capacitance(entry("y", "y")) - cm1,
        g_return=-conductance(entry("diode1", "y")),
        gm_tail=-conductance(entry("y", "vbna")) - conductance(entry("diode1", "vbna")),
        gm6=conductance(entry("z", "y")),
        g_z=conductance(entry("z", "z")),
        c_z=capacitance(entry("z", "z")) - cf,
        gm7=conductance(entry("x", "z")),
        cf=cf,
        rf=rf,
        c_gate8=capacitance(entry("gate8", "gate8")) - cf,
        gm8=conductance(entry("x", "gate8")),
        g_vbna=conductance(entry("vbna", "vbna")) - 1 / rf,
        c_vbna=capacitance(entry("vbna", "vbna")),
        gm_sense=conductance(entry("vbna", "g")),
        gm_copy=conductance(entry("vbna", "vbp")),
        g_x=conductance(entry("x", "x")),
        c_x=capacitance(entry("x", "x")) - cm2 - c_gs9,
        gm9=gm9,
        c_gs9=c_gs9,
        gm_follower_source=conductance(entry("g", "vbp")),
        g_g=conductance(entry("g", "g")) - gm9,
        c_g=capacitance(entry("g", "g")) - c_gs9,
        gm_pass=conductance(block("pass", "vout", "g")),
        c_drain_gate=c_drain_gate,
        c_gate_drain=c_gate_drain,
        g_out=conductance(entry("vout", "vout")) - g_upper,
        c_out=capacitance(entry("vout", "vout")) - cm1 - cm2 - c_bypass,
        cm1=cm1,
        cm2=cm2,
        g_vbp=conductance(entry("vbp", "vbp")),
        c_vbp=capacitance(entry("vbp", "vbp")),
        supply={node: (conductance(entry(node, "vin")), capacitance(entry(node, "vin"))) for node in SUPPLY_NODES},
    )
