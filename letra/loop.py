"""Small-signal network of the regulator for the sizing code: loop gain by Tian's method, margins and a stepped transient."""

import math

import numpy as np


class LoopError(ValueError):
    pass


class Network:
    """Nodal admittance model. Node "0" is AC ground (GND, VIN, VREF and the bias lines)."""

    def __init__(self):
        self.nodes = {}
        self.conductances = []
        self.capacitances = []
        self.sources = []

    def node(self, name):
        if name == "0":
            return None
        return self.nodes.setdefault(name, len(self.nodes))

    def g(self, a, b, value):
        self._check(value, a, b)
        self.conductances.append((self.node(a), self.node(b), value))

    def r(self, a, b, value):
        if not value > 0:
            raise LoopError(f"resistor {a}-{b} of {value} ohm")
        self.g(a, b, 1.0 / value)

    def c(self, a, b, value):
        self._check(value, a, b)
        self.capacitances.append((self.node(a), self.node(b), value))

    def gm(self, into, control, value, reference="0"):
        """Current value * (v(control) - v(reference)) flowing into node `into`."""
        if not math.isfinite(value):
            raise LoopError(f"transconductance into {into} is {value}")
        self.sources.append((self.node(into), self.node(control), self.node(reference), value))

    @staticmethod
    def _check(value, a, b):
        if not (math.isfinite(value) and value >= 0):
            raise LoopError(f"element {a}-{b} of value {value}")

    def matrices(self, extra=0):
        size = len(self.nodes) + extra
        conductance = np.zeros((size, size))
        capacitance = np.zeros((size, size))
        for table, elements in ((conductance, self.conductances), (capacitance, self.capacitances)):
            for a, b, value in elements:
                for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                    if i is not None and j is not None:
                        table[i, j] += sign * value
        for into, control, reference, value in self.sources:
            if into is None:
                continue
            if control is not None:
                conductance[into, control] -= value
            if reference is not None:
                conductance[into, reference] += value
        return conductance, capacitance


def loop_gain(network, drive, sense, frequencies):
    """Return ratio of the loop broken between `drive` (VOUT) and `sense` (VSENSE), Tian's method.

    Two solves per frequency: a unit voltage in series from drive to sense, then a unit current
    into drive. The combination is the same one that the loop bench computes from its two AC runs.
    """
    x = network.node(drive)
    y = network.node(sense)
    if x is None or y is None:
        raise LoopError("the probe needs two nodes other than ground")
    branch = len(network.nodes)
    conductance, capacitance = network.matrices(extra=1)
    conductance[x, branch] += 1.0
    conductance[y, branch] -= 1.0
    conductance[branch, x] += 1.0
    conductance[branch, y] -= 1.0
    result = []
    for frequency in frequencies:
        matrix = conductance + 2j * math.pi * frequency * capacitance
        voltage = np.zeros(branch + 1, complex)
        voltage[branch] = 1.0
        current = np.zeros(branch + 1, complex)
        current[x] = 1.0
        first = np.linalg.solve(matrix, voltage)
        second = np.linalg.solve(matrix, current)
        vx1, ix1 = first[x], first[branch]
        vx2, ix2 = second[x], second[branch]
        d = 2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2
        result.append(-1.0 / (1.0 - 1.0 / d))
    return np.array(result)


def margins(frequencies, gain):
    """Unity-gain frequency, phase margin and low-frequency gain in dB of a loop gain."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # A return ratio starts near 0 deg at DC and only falls from there, so the unwrapped curve is moved
    # by whole turns until its first point lies in (-300, 60] deg.
    phase -= 360.0 * math.ceil((phase[0] - 60.0) / 360.0)
    if magnitude[0] <= 1.0:
        raise LoopError("loop gain is below one at the lowest frequency")
    crossings = np.nonzero((magnitude[:-1] > 1.0) & (magnitude[1:] <= 1.0))[0]
    if len(crossings) == 0:
        raise LoopError("loop gain does not cross one in the frequency range")
    k = crossings[0]
    # log-log interpolation between the two points around the crossing
    t = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    unity = math.exp(math.log(frequencies[k]) + t * (math.log(frequencies[k + 1]) - math.log(frequencies[k])))
    at_unity = phase[k] + t * (phase[k + 1] - phase[k])
    return unity, 180.0 + at_unity, 20 * math.log10(magnitude[0])


def frequencies(low=10.0, high=1e9, per_decade=40):
    count = int(round(per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)
