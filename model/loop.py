"""Loop gain, poles and phase margin"""
import numpy

from model import network as nodal

# the loop bench's span, 10 Hz to 1 GHz, since the lumped equations can be evaluated anywhere
FREQUENCY = 10 * 10 ** (numpy.arange(321) / 40)


def loop_gain(network, frequency=FREQUENCY):
    """T(f) with the loop opened at the pair's FB input, which loads nothing but a gate."""
    response = numpy.linalg.solve(nodal.matrix(network, frequency, open_loop=True),
                                  numpy.broadcast_to(-network.input[:, None], (len(frequency), len(nodal.NODES), 1)))
    return -response[:, nodal.NODES.index("fb"), 0]


def phase_margin(frequency, gain):
    """Margin at the first fall of |T| through 1, from the phase unwrapped from low frequency."""
    magnitude = abs(gain)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    if magnitude[0] <= 1:
        raise ValueError("loop gain is below 1 at the lowest frequency")
    crossings = numpy.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(crossings) == 0:
        raise ValueError("loop gain never falls through 1")
    index = crossings[0]
    # interpolate on log frequency and log magnitude
    weight = numpy.log(magnitude[index]) / (numpy.log(magnitude[index]) - numpy.log(magnitude[index + 1]))
    crossing = frequency[index] * (frequency[index + 1] / frequency[index]) ** weight
    phase_at = phase[index] + weight * (phase[index + 1] - phase[index])
    return 180.0 + phase_at, crossing
