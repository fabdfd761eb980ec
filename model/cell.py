"""One gm_cell as a differential two-port: g, net output conductance and the conductances' rise over the band,
capacitances and output noise current.

Every figure is per side of the differential circuit. The currents are the difference of the two sides, i(p) - i(n),
taken into the cell, and the voltages the difference v(p) - v(n). With these units a capacitor from one side to
ground counts at its own value and a floating one at twice its value.
"""

import dataclasses
import math

import numpy as np


class ModelError(ValueError):
    """A parameter or input of the model that is missing, garbled or impossible."""


@dataclasses.dataclass(frozen=True)
class Cell:
    g: float            # transconductance
    go: float           # net output conductance at the lowest frequency, after the common-mode inverters' cancellation
    c_in: float         # input capacitance with the output held
    c_out: float        # output capacitance with the input held
    c_forward: float    # imaginary part of the transfer over omega: feedthrough less the phase lag of g
    c_reverse: float    # output to input: feedthrough capacitor less gate-drain capacitance
    # A^2/Hz of the short-circuit output current, or both None for a cell simulated without its .noise run
    noise_frequency: np.ndarray = dataclasses.field(default=None, repr=False)
    noise_density: np.ndarray = dataclasses.field(default=None, repr=False)
    # rise of each Y parameter's real part over its value at the lowest frequency, shape (frequencies, 2, 2), or
    # both None for a cell whose conductances hold at every frequency
    rise_frequency: np.ndarray = dataclasses.field(default=None, repr=False)
    conductance_rise: np.ndarray = dataclasses.field(default=None, repr=False)

    def __post_init__(self):
        for name in ("g", "go", "c_in", "c_out", "c_forward", "c_reverse"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"cell parameter {name} = {value!r} is not a finite number")
        if not self.g > 0:
            raise ModelError(f"g = {self.g} is not positive: is the cell wired the other way round?")
        if self.c_in <= 0 or self.c_out <= 0:
            raise ModelError(f"input and output capacitance must be positive, got {self.c_in} and {self.c_out}")
        if (self.rise_frequency is None) != (self.conductance_rise is None):
            raise ModelError("the conductance rise needs both its frequencies and its values")
        if self.rise_frequency is not None:
            frequency, rise = np.asarray(self.rise_frequency, float), np.asarray(self.conductance_rise, float)
            if frequency.ndim != 1 or len(frequency) < 2 or rise.shape != (len(frequency), 2, 2):
                raise ModelError(f"the conductance rise needs a 2 x 2 matrix at each of two frequencies or more, "
                                 f"got {rise.shape} at {frequency.shape}")
            if not (np.all(np.isfinite(rise)) and np.all(np.diff(frequency) > 0) and frequency[0] > 0):
                raise ModelError("the conductance rise must be finite on rising positive frequencies")
        if self.noise_frequency is None and self.noise_density is None:
            return
        frequency, density = np.asarray(self.noise_frequency, float), np.asarray(self.noise_density, float)
        if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
            raise ModelError("the noise spectrum needs matching frequency and density columns of two points or more")
        if not (np.all(np.isfinite(density)) and np.all(density >= 0) and np.all(np.diff(frequency) > 0) and frequency[0] > 0):
            raise ModelError("the noise spectrum must be finite and non-negative on rising positive frequencies")

    def admittance(self, frequency):
        """Y matrix [[y11, y12], [y21, y22]] at each frequency, shape (len(frequency), 2, 2)."""
        s = 2j * np.pi * np.asarray(frequency, float)
        y = np.empty((len(s), 2, 2), complex)
        y[:, 0, 0] = s * self.c_in
        y[:, 0, 1] = s * self.c_reverse
        y[:, 1, 0] = self.g + s * self.c_forward
        y[:, 1, 1] = self.go + s * self.c_out
        if self.rise_frequency is not None:
            frequency, simulated = np.asarray(frequency, float), np.asarray(self.rise_frequency, float)
            _inside(frequency, simulated, "conductance")
            rise = np.asarray(self.conductance_rise, float)
            for row in range(2):
                for column in range(2):
                    y[:, row, column] += np.interp(frequency, simulated, rise[:, row, column])
        return y

    def noise(self, frequency):
        """Output noise current density (A^2/Hz) at each frequency, interpolated in log-log.

        A frequency outside the simulated spectrum raises ModelError, because flicker noise makes the ends unsafe
        to extrapolate."""
        if self.noise_frequency is None:
            raise ModelError("the cell was simulated without its noise")
        frequency = np.asarray(frequency, float)
        _inside(frequency, self.noise_frequency, "noise")
        floor = np.maximum(self.noise_density, 1e-300)
        return np.exp(np.interp(np.log(frequency), np.log(self.noise_frequency), np.log(floor)))


def _inside(frequency, simulated, what):
    low, high = simulated[0], simulated[-1]
    if frequency.min() < low * (1 - 1e-9) or frequency.max() > high * (1 + 1e-9):
        raise ModelError(f"{what} wanted from {frequency.min():.4g} to {frequency.max():.4g} Hz, "
                         f"simulated from {low:.4g} to {high:.4g} Hz")


def fit(frequency, y11, y12, y21, y22, noise_frequency, noise_density, band_high):
    """Cell parameters from simulated Y parameters: conductances at the lowest frequency with their rise over the
    whole simulated band, and each capacitance as the least-squares slope of the imaginary part against omega up to
    band_high. Both noise arguments None give a cell without noise."""
    frequency = np.asarray(frequency, float)
    columns = [np.asarray(column, complex) for column in (y11, y12, y21, y22)]
    if frequency.ndim != 1 or len(frequency) < 3 or any(column.shape != frequency.shape for column in columns):
        raise ModelError("Y parameters need one value per frequency, at three frequencies or more")
    if not (np.all(np.diff(frequency) > 0) and frequency[0] > 0):
        raise ModelError("Y parameters need rising positive frequencies")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise ModelError("a Y parameter is not finite")
    band = frequency <= band_high
    if band.sum() < 3:
        raise ModelError(f"fewer than three frequencies up to {band_high:.4g} Hz")
    omega = 2 * np.pi * frequency[band]

    def slope(column):
        return float(np.sum(omega * column[band].imag) / np.sum(omega ** 2))

    y11, y12, y21, y22 = columns
    if noise_frequency is not None:
        noise_frequency, noise_density = np.asarray(noise_frequency, float), np.asarray(noise_density, float)
    real = np.stack([np.stack([y11.real, y12.real], axis=-1), np.stack([y21.real, y22.real], axis=-1)], axis=-2)
    return Cell(g=float(y21[0].real), go=float(y22[0].real), c_in=slope(y11), c_out=slope(y22),
                c_forward=slope(y21), c_reverse=slope(y12), noise_frequency=noise_frequency, noise_density=noise_density,
                rise_frequency=frequency, conductance_rise=real - real[0])
