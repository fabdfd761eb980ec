"""PROBIQ as two biquads of gm_cells and capacitors between a 100 ohm source and a 200 fF sampler.

Each biquad is biquad #1 of the thesis (Chapter 2.3.2): gm1 charges C1 from the input, gm2 damps C1, gm3 charges
C2 from C1 and gm4 feeds C2 back. With ideal cells of transconductance g the section has w0 = g / sqrt(C1 C2),
Q = sqrt(C1 / C2) and a DC gain of gm1 / gm4 = 1, where C1 and C2 are the node capacitances per side.
"""

import dataclasses
import math

import numpy as np

from probiq import measure
from probiq.filter import PASSBAND_LOW, PASSBAND_SHARE

from .cell import Cell, ModelError
from .network import Network

BOLTZMANN = 1.380649e-23
SECTIONS = {"biquad_lq": ("in", "lq1", "mid"), "biquad_hq": ("mid", "hq1", "out")}
NETS = ("in", "lq1", "mid", "hq1", "out")
CELLS = 4


def biquad(network, cells, input_net, first, output):
    """The four cells of one section, one Cell for all or a sequence of gm1 to gm4; a crossed output pair makes a
    cell non-inverting."""
    if isinstance(cells, Cell):
        cells = [cells] * CELLS
    if len(cells) != CELLS:
        raise ModelError(f"a section holds {CELLS} cells, got {len(cells)}")
    places = [(input_net, first, -1),      # gm1
              (first, first, 1),           # gm2, damping
              (first, output, -1),         # gm3
              (output, first, 1)]          # gm4, feedback
    for cell, (source, sink, sign) in zip(cells, places):
        network.add_cell(cell, source, sink, sign)
        network.add_noise(sink, cell.noise)


def probiq(cells, capacitors, source_ohms, sampler_farads, kelvin):
    """The whole filter: source resistors of source_ohms on each side, both sections with their cells (a dict of
    section name to a Cell or a sequence of four), every capacitor (a list of (terminal, terminal, farads)) and
    the sampler on each output."""
    if not (source_ohms > 0 and sampler_farads >= 0 and kelvin > 0):
        raise ModelError(f"source {source_ohms} ohm, sampler {sampler_farads} F and {kelvin} K must be positive")
    network = Network(NETS)
    for side in (1, -1):
        network.add_resistor(("in", side), None, source_ohms)
        network.add_capacitor(("out", side), None, sampler_farads)
    thermal = 2 * 4 * BOLTZMANN * kelvin / source_ohms
    network.add_noise("in", lambda frequency: np.full(len(frequency), thermal))
    for section, nets in SECTIONS.items():
        if section not in cells:
            raise ModelError(f"no cell for {section}")
        biquad(network, cells[section], *nets)
    for a, b, farads in capacitors:
        network.add_capacitor(a, b, farads)
    return network


@dataclasses.dataclass
class Prediction:
    frequency: np.ndarray
    transfer: np.ndarray
    noise_density: np.ndarray       # V^2/Hz at the output, None when predicted without noise

    @property
    def gain_db(self):
        return 20 * np.log10(np.abs(self.transfer))

    @property
    def edge(self):
        return measure.edge_hz(self.frequency, self.gain_db)

    @property
    def ripple(self):
        return measure.ripple_db(self.frequency, self.gain_db, PASSBAND_LOW, PASSBAND_SHARE * self.edge)

    @property
    def dc_gain_db(self):
        return float(self.gain_db[0])

    def group_delay(self):
        """Group delay -d(phase)/d(omega) at each frequency, by differences of the unwrapped phase."""
        phase = np.unwrap(np.angle(self.transfer))
        return -np.gradient(phase, 2 * np.pi * self.frequency)

    def noise_rms(self, low, high):
        if self.noise_density is None:
            raise ModelError("the response was predicted without noise")
        return measure.band_noise_rms(self.frequency, np.sqrt(self.noise_density), low, high)


def predict(network, frequency, source_ohms, noise=True):
    """Response v(out) / v(source) and the output noise of a network made by probiq()."""
    frequency = np.asarray(frequency, float)
    transfer = network.transfer(frequency, 1 / source_ohms, "in", "out")
    return Prediction(frequency, transfer, network.output_noise(frequency, "out") if noise else None)


def ideal_section(g, c1, c2):
    """w0 / 2 pi and Q of one section with ideal cells and node capacitances c1 and c2 per side."""
    if not (g > 0 and c1 > 0 and c2 > 0):
        raise ModelError(f"g {g}, C1 {c1} and C2 {c2} must be positive")
    return g / math.sqrt(c1 * c2) / (2 * math.pi), math.sqrt(c1 / c2)
