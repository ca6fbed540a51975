"""Supply rejection

The supply reaches VOUT through every node that a block connects to VIN. The paths add as phasors,
so each group's share is given alone and the rejection from their sum.
"""
import numpy

from model import network as nodal

# supply paths, by the nodes through which VIN enters
PATHS = {
    "pass device": ["vout"],
    "follower and its current source": ["g"],
    "stage 2 mirror": ["z", "x"],
    "stage 1 tail": ["y", "diode1"],
    "bias lines": ["vbna", "vbp", "gate8"],
    "feedback node": ["fb"],
}


def supply_gain(network, frequency, nodes=None):
    """VOUT per volt of VIN, through all paths or only those entering at the given nodes."""
    drive = nodal.drives(network, frequency)[:, :, nodal.DRIVES.index("supply")].copy()
    if nodes is not None:
        keep = numpy.isin(nodal.NODES, nodes)
        drive[:, ~keep] = 0
    response = numpy.linalg.solve(nodal.matrix(network, frequency), -drive[:, :, None])
    return response[:, nodal.NODES.index("vout"), 0]


def rejection_db(gain):
    return -20 * numpy.log10(abs(gain))
