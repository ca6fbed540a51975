"""Nodal equations of the regulator

The regulator is written as G v + s C v + (Gd + s Cd) u = i, with v the node voltages, u the
reference and the supply, and i the noise currents into the nodes. Each group of lines below is
one stage's small-signal equations.
"""
import numpy

NODES = ["fb", "y", "diode1", "z", "gate8", "vbna", "x", "g", "vout", "vbp"]
DRIVES = ["reference", "supply"]


class Network:
    def __init__(self):
        size = len(NODES)
        self.conductance = numpy.zeros((size, size))
        self.capacitance = numpy.zeros((size, size))
        self.drive_conductance = numpy.zeros((size, len(DRIVES)))
        self.drive_capacitance = numpy.zeros((size, len(DRIVES)))
        # the pair's inverting input, kept apart so that the loop can be opened there
        self.input = numpy.zeros(size)

    def shunt(self, node, conductance, capacitance=0.0):
        index = NODES.index(node)
        self.conductance[index, index] += conductance
        self.capacitance[index, index] += capacitance

    def branch(self, first, second, conductance, capacitance=0.0):
        self.shunt(first, conductance, capacitance)
        self.shunt(second, conductance, capacitance)
        self.coupling(first, second, -conductance, -capacitance)
        self.coupling(second, first, -conductance, -capacitance)

    def coupling(self, node, control, conductance, capacitance=0.0):
        """Current drawn from node per volt at control."""
        self.conductance[NODES.index(node), NODES.index(control)] += conductance
        self.capacitance[NODES.index(node), NODES.index(control)] += capacitance

    def drive(self, node, source, conductance, capacitance=0.0):
        self.drive_conductance[NODES.index(node), DRIVES.index(source)] += conductance
        self.drive_capacitance[NODES.index(node), DRIVES.index(source)] += capacitance


def build(p):
    """The regulator's network from its parameters."""
    network = Network()

    # divider: R1 with Cbp from VOUT to FB, R2 and the pair's gate from FB to ground
    network.branch("vout", "fb", p.g_upper, p.c_bypass)
    network.shunt("fb", p.g_lower, p.c_fb)

    # stage 1: FB steers the tail current into the mirror diode, the reference into Y
    network.input[NODES.index("diode1")] += p.gm_pair
    network.input[NODES.index("y")] -= p.gm_pair
    network.drive("diode1", "reference", -p.gm_pair)
    network.drive("y", "reference", p.gm_pair)
    network.shunt("diode1", p.g_diode, p.c_diode)
    network.coupling("y", "diode1", p.gm_mirror)
    network.shunt("y", p.g_y, p.c_y)

    # Y's pull on the tail through M2's output conductance, returned by M1 into the diode, which
    # raises stage 1's output resistance well above g_y alone
    network.coupling("diode1", "y", -p.g_return)

    # stage 1 tail from the local bias line, split between the two sides
    network.coupling("y", "vbna", -p.gm_tail / 2)
    network.coupling("diode1", "vbna", -p.gm_tail / 2)

    # inner Miller capacitor
    network.branch("y", "vout", 0.0, p.cm1)

    # stage 2: M6 into the diode Z, M7 mirrors it into X
    network.coupling("z", "y", p.gm6)
    network.shunt("z", p.g_z, p.c_z)
    network.coupling("x", "z", p.gm7)

    # RC network: CF from Z and RF from VBNA to M8's gate, M8 into X
    network.branch("z", "gate8", 0.0, p.cf)
    network.branch("gate8", "vbna", 1 / p.rf)
    network.shunt("gate8", 0.0, p.c_gate8)
    network.coupling("x", "gate8", p.gm8)

    # local bias line VBNA: its diode, the sense copy of the pass device and the copy of VBP
    network.shunt("vbna", p.g_vbna, p.c_vbna)
    network.coupling("vbna", "g", p.gm_sense)
    network.coupling("vbna", "vbp", p.gm_copy)
    network.shunt("x", p.g_x, p.c_x)

    # outer Miller capacitor
    network.branch("x", "vout", 0.0, p.cm2)

    # follower M9 from X to G, its current source on VBP
    network.coupling("g", "x", -p.gm9)
    network.shunt("g", p.gm9 + p.g_g, p.c_g)
    network.branch("x", "g", 0.0, p.c_gs9)
    network.coupling("g", "vbp", p.gm_follower_source)

    # pass device, the load and the 22 pF at VOUT
    network.coupling("vout", "g", p.gm_pass, -p.c_drain_gate)
    network.coupling("g", "vout", 0.0, -p.c_gate_drain)
    network.shunt("vout", p.g_out, p.c_out)

    # bias line VBP
    network.shunt("vbp", p.g_vbp, p.c_vbp)

    # supply paths
    for node, (conductance, capacitance) in p.supply.items():
        network.drive(node, "supply", conductance, capacitance)
    return network


def matrix(network, frequency, open_loop=False):
    """A(s) at each frequency; with open_loop the pair's FB input is left out."""
    s = 2j * numpy.pi * numpy.asarray(frequency)[:, None, None]
    conductance = network.conductance.copy()
    if not open_loop:
        conductance[:, NODES.index("fb")] += network.input
    return conductance + s * network.capacitance


def drives(network, frequency):
    s = 2j * numpy.pi * numpy.asarray(frequency)[:, None, None]
    return network.drive_conductance + s * network.drive_capacitance


def transfer(network, frequency):
    """Closed-loop transfer from a current into each node to every node voltage."""
    return numpy.linalg.inv(matrix(network, frequency))


def poles(network, open_loop=False):
    """Natural frequencies in Hz, slowest first: the roots of det(G + s C) = 0."""
    conductance = network.conductance.copy()
    if not open_loop:
        conductance[:, NODES.index("fb")] += network.input
    roots = numpy.linalg.eigvals(-numpy.linalg.solve(network.capacitance, conductance))
    return sorted(roots / (2 * numpy.pi), key=abs)
