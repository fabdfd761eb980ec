"""Nodal equations of a fully differential circuit, one unknown per differential net.

A terminal is (net, polarity), where polarity +1 is the net's p side and -1 its n side, or None for AC ground.
The unknowns are v(p) - v(n) and each equation is the current balance of the p side less that of the n side.
"""

import numpy as np

from .cell import ModelError


class Network:
    def __init__(self, nets):
        if len(set(nets)) != len(nets) or not nets:
            raise ModelError(f"nets must be distinct and at least one: {nets}")
        self.nets = list(nets)
        self.index = {net: number for number, net in enumerate(self.nets)}
        self.conductance = np.zeros((len(nets), len(nets)))
        self.capacitance = np.zeros((len(nets), len(nets)))
        self.cells = []          # (cell, input net, output net, sign)
        self.sources = []        # (net, polarity, function of frequency giving A^2/Hz)

    def _terminal(self, terminal):
        if terminal is None:
            return None
        net, polarity = terminal
        if net not in self.index or polarity not in (1, -1):
            raise ModelError(f"unknown terminal {terminal}: nets are {self.nets}, polarity +1 or -1")
        return self.index[net], polarity

    def _branch(self, matrix, a, b, value):
        """Stamp an admittance between two single-ended terminals, projected onto the differential unknowns."""
        ends = [end for end in (self._terminal(a), self._terminal(b))]
        signs = [1, -1]
        for (end_i, sign_i) in zip(ends, signs):
            for (end_j, sign_j) in zip(ends, signs):
                if end_i is None or end_j is None:
                    continue
                matrix[end_i[0], end_j[0]] += 0.5 * sign_i * sign_j * end_i[1] * end_j[1] * value

    def add_capacitor(self, a, b, farads):
        self._branch(self.capacitance, a, b, farads)

    def add_resistor(self, a, b, ohms):
        self._branch(self.conductance, a, b, 1.0 / ohms)

    def add_cell(self, cell, input_net, output_net, sign):
        """A gm_cell from input_net to output_net. sign is -1 when exactly one of its port pairs is crossed."""
        if sign not in (1, -1):
            raise ModelError(f"sign must be +1 or -1, got {sign}")
        self._terminal((input_net, 1)), self._terminal((output_net, 1))
        self.cells.append((cell, input_net, output_net, sign))

    def add_noise(self, net, density):
        """A noise current between the two sides of net; density(frequency) gives A^2/Hz of i(p) - i(n)."""
        self._terminal((net, 1))
        self.sources.append((net, density))

    def matrix(self, frequency):
        """The admittance matrix at each frequency, shape (len(frequency), nets, nets)."""
        frequency = np.asarray(frequency, float)
        s = 2j * np.pi * frequency
        y = self.conductance[None] + s[:, None, None] * self.capacitance[None]
        for cell, input_net, output_net, sign in self.cells:
            a, b = self.index[input_net], self.index[output_net]
            two_port = cell.admittance(frequency)
            y[:, a, a] += two_port[:, 0, 0]
            y[:, a, b] += sign * two_port[:, 0, 1]
            y[:, b, a] += sign * two_port[:, 1, 0]
            y[:, b, b] += two_port[:, 1, 1]
        return y

    def transfer(self, frequency, drive, driven_net, output_net):
        """v(output) per volt of a source that feeds drive (siemens) times its voltage into driven_net."""
        y = self.matrix(frequency)
        current = np.zeros((len(y), len(self.nets)), complex)
        current[:, self.index[driven_net]] = drive
        return np.linalg.solve(y, current[..., None])[:, self.index[output_net], 0]

    def output_noise(self, frequency, output_net):
        """Noise voltage density (V^2/Hz) of v(output) from every noise current, uncorrelated."""
        frequency = np.asarray(frequency, float)
        y = self.matrix(frequency)
        pick = np.zeros((len(y), len(self.nets), 1), complex)
        pick[:, self.index[output_net], 0] = 1
        # one row of the inverse by the transpose: v(output) per unit current into each net
        row = np.linalg.solve(np.transpose(y, (0, 2, 1)), pick)[..., 0]
        total = np.zeros(len(frequency))
        for net, density in self.sources:
            total += np.abs(row[:, self.index[net]]) ** 2 * density(frequency)
        return total
