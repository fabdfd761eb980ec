"""Measurements on ngspice results: tables, tones, settling, loop margins and responses."""

import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline


class MeasureError(ValueError):
    """A measurement that can't be made from the data it was given."""


# wrdata tables

def read_table(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from each requested name (as spelled by the caller) to a
    numpy array. Names are matched case-insensitively against the header.
    ngspice writes a complex vector as two columns under the same name (real,
    then imaginary), and such a pair is returned as one complex array, so a
    real vector must not be written twice in a row.
    """
    if isinstance(names, str):
        names = [names]
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [(number, line.split())
             for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = [word.lower() for word in lines[0][1]]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: no header line (wr_vecnames not set)")

    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if name in columns:
            raise MeasureError(f"{path}: vector {name} appears twice in the header")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = (index, index + 1)
            index += 2
        else:
            columns[name] = (index, None)
            index += 1

    wanted = {}
    for name in names:
        if name.lower() not in columns:
            raise MeasureError(f"{path}: no vector {name} (header has {' '.join(header)})")
        wanted[name] = columns[name.lower()]

    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: header but no data rows")
    data = np.empty((len(rows), len(header)))
    for row, (number, words) in enumerate(rows):
        if [word.lower() for word in words] == header:
            raise MeasureError(f"{path}:{number}: a second header, so the file was appended to")
        if len(words) != len(header):
            raise MeasureError(
                f"{path}:{number}: {len(words)} fields, header has {len(header)}")
        try:
            data[row] = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(words)}") from None
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasureError(
            f"{path}:{rows[row][0]}: {rows[row][1][column]} in {header[column]}")

    table = {}
    for name, (real, imaginary) in wanted.items():
        if imaginary is None:
            table[name] = data[:, real].copy()
        else:
            table[name] = data[:, real] + 1j * data[:, imaginary]
    return table


# input checks

def _curve(x, y, what, complex_values=False):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=complex if complex_values else float)
    if x.ndim != 1 or y.shape != x.shape:
        raise MeasureError(f"{what}: need two 1-D arrays of one length, got {x.shape} and {y.shape}")
    if len(x) < 2:
        raise MeasureError(f"{what}: need at least two points, got {len(x)}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what}: NaN or infinite value in the data")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what}: the sweep is not strictly increasing")
    return x, y


def _frequencies(frequency, values, what, complex_values=False):
    frequency, values = _curve(frequency, values, what, complex_values)
    if frequency[0] <= 0:
        raise MeasureError(f"{what}: frequencies must be positive")
    return frequency, values


def _between(x0, x1, y0, y1, level):
    return x0 + (x1 - x0) * (level - y0) / (y1 - y0)


def _log_interp(frequency, values, at):
    return np.interp(np.log(at), np.log(frequency), values)


# tones

def _samples(t, y, period, highest, cycles):
    """Resample the last `cycles` periods of y onto a uniform grid."""
    t, y = _curve(t, y, "transient record")
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a whole number of at least 1, got {cycles}")
    span = cycles * period
    start = t[-1] - span
    if start < t[0]:
        raise MeasureError(
            f"record of {t[-1] - t[0]:.4g} s is shorter than the {span:.4g} s window")

    # The spline is only as good as the points under it, so a record with
    # fewer than 8 points per period of the highest tone is refused.
    inside = t[np.searchsorted(t, start, side="right") - 1:]
    step = np.max(np.diff(inside))
    if step * highest > 1 / 8:
        raise MeasureError(
            f"record too coarse: step {step:.3g} s against a {1 / highest:.3g} s period")

    points = int(math.ceil(64 * highest * span))
    grid = start + span * np.arange(points) / points
    return grid, CubicSpline(t, y)(grid)


def _bin(grid, samples, frequency):
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def tone(t, y, frequency, cycles):
    """Complex peak amplitude A of y at one frequency, y ~ |A| cos(2 pi f t + angle(A)).

    A single-bin DFT over the last `cycles` whole periods of the record,
    taken after cubic resampling onto a uniform grid of 64 points per period.
    """
    if frequency <= 0:
        raise MeasureError(f"tone frequency must be positive, got {frequency}")
    grid, samples = _samples(t, y, 1 / frequency, frequency, cycles)
    return _bin(grid, samples, frequency)


def harmonic_dbc(t, y, fundamental, order, cycles):
    """Level of harmonic `order` relative to the fundamental, in dBc."""
    if fundamental <= 0 or int(order) != order or order < 2:
        raise MeasureError(f"need a positive fundamental and an order of 2 or more, "
                           f"got {fundamental} and {order}")
    grid, samples = _samples(t, y, 1 / fundamental, order * fundamental, cycles)
    carrier = abs(_bin(grid, samples, fundamental))
    if carrier == 0:
        raise MeasureError("no fundamental in the record")
    return 20 * math.log10(abs(_bin(grid, samples, order * fundamental)) / carrier)


def tone_gain_db(t, vin, vout, frequency, cycles):
    """Gain from vin to vout at one frequency, in dB."""
    source = abs(tone(t, vin, frequency, cycles))
    if source == 0:
        raise MeasureError("no input tone in the record")
    return 20 * math.log10(abs(tone(t, vout, frequency, cycles)) / source)


# transients

def settling_time(t, y, final, band, start):
    """Time from `start` after which y stays within final +- band to the end.

    Zero if y never leaves the band after start.
    """
    t, y = _curve(t, y, "transient record")
    if band <= 0:
        raise MeasureError(f"band must be positive, got {band}")
    _inside(t, start)

    times, values = _from(t, y, start)
    outside = np.abs(values - final) > band
    if outside[-1]:
        raise MeasureError(
            f"still outside {final:.4g} +- {band:.3g} at the end of the record "
            f"({values[-1]:.6g} at {times[-1]:.4g} s)")
    if not outside.any():
        return 0.0

    last = np.flatnonzero(outside)[-1]
    level = final + band if values[last] > final else final - band
    leaves = _between(times[last], times[last + 1], values[last], values[last + 1], level)
    return leaves - start


def time_below(t, y, level, start):
    """Time from `start` after which y stays at or below level to the end.

    Zero if y never rises above level after start.
    """
    t, y = _curve(t, y, "transient record")
    _inside(t, start)
    times, values = _from(t, y, start)
    above = values > level
    if above[-1]:
        raise MeasureError(f"still above {level:.4g} at the end of the record "
                           f"({values[-1]:.6g} at {times[-1]:.4g} s)")
    if not above.any():
        return 0.0
    last = np.flatnonzero(above)[-1]
    return _between(times[last], times[last + 1], values[last], values[last + 1], level) - start


def overshoot(t, y, final, start, stop):
    """Highest excursion of y above final from start to stop, negative if y stays below final."""
    return float(_window(t, y, start, stop).max() - final)


def lowest(t, y, start, stop):
    """Lowest value of y from start to stop."""
    return float(_window(t, y, start, stop).min())


def _window(t, y, start, stop):
    """Samples of y from start to stop, both ends interpolated."""
    t, y = _curve(t, y, "transient record")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the record ({t[0]:.4g} to {t[-1]:.4g} s)")
    inside = (t > start) & (t < stop)
    return np.concatenate((np.interp([start, stop], t, y), y[inside]))


def _inside(t, start):
    if not t[0] <= start <= t[-1]:
        raise MeasureError(f"start {start:.4g} s is outside the record "
                           f"({t[0]:.4g} to {t[-1]:.4g} s)")


def _from(t, y, start):
    first = np.searchsorted(t, start, side="right")
    return np.concatenate(([start], t[first:])), np.concatenate(([np.interp(start, t, y)], y[first:]))


# loops

def loop_margins(frequency, loop_gain):
    """Phase margin (degrees), gain margin (dB) and unity-gain frequency (Hz).

    loop_gain is T(j 2 pi f) of a negative-feedback loop, about +A0 with a
    phase near 0 at low frequency. The phase margin is 180 degrees plus the
    unwrapped phase where |T| first falls through 1. The gain margin is
    -20 log10 |T| where the phase first falls through -180 degrees above
    that frequency. If the phase never gets to -180 degrees within the sweep,
    the gain margin is -20 log10 |T| at the top of the sweep, which is only a
    lower bound. If the phase is already past -180 degrees at unity gain, the
    loop is unstable and the gain margin is taken at the last crossing below
    unity, so it comes out negative. Crossings are interpolated in log f.
    """
    frequency, loop_gain = _frequencies(frequency, loop_gain, "loop gain", complex_values=True)
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain: zero magnitude in the sweep")
    gain_db = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    logf = np.log(frequency)

    # T written as -A0 puts the phase near 180 degrees and every margin
    # would be wrong by half a turn.
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop gain phase is {phase[0]:.1f} degrees at the lowest "
                           "frequency, expected near 0 (check the sign of T)")
    if gain_db[0] <= 0:
        raise MeasureError(f"loop gain is {gain_db[0]:.2f} dB at the lowest frequency, "
                           "already below unity")
    below = np.flatnonzero(gain_db < 0)
    if len(below) == 0:
        raise MeasureError("loop gain never falls through unity within the sweep")

    # unity crossing
    k = below[0] - 1
    fraction = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    unity_logf = logf[k] + fraction * (logf[k + 1] - logf[k])
    unity_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
    phase_margin = 180 + unity_phase

    # phase crossing
    if unity_phase > -180:
        logs = np.concatenate(([unity_logf], logf[k + 1:]))
        phases = np.concatenate(([unity_phase], phase[k + 1:]))
        gains = np.concatenate(([0.0], gain_db[k + 1:]))
        falls = np.flatnonzero((phases[:-1] > -180) & (phases[1:] <= -180))
        if len(falls) == 0:
            return phase_margin, -gain_db[-1], math.exp(unity_logf)
        j = falls[0]
    else:
        logs = np.concatenate((logf[:k + 1], [unity_logf]))
        phases = np.concatenate((phase[:k + 1], [unity_phase]))
        gains = np.concatenate((gain_db[:k + 1], [0.0]))
        j = np.flatnonzero((phases[:-1] > -180) & (phases[1:] <= -180))[-1]
    fraction = (phases[j] + 180) / (phases[j] - phases[j + 1])
    gain_margin = -(gains[j] + fraction * (gains[j + 1] - gains[j]))
    return phase_margin, gain_margin, math.exp(unity_logf)


# frequency responses

def edge_hz(frequency, gain_db):
    """Frequency where the gain first falls 3 dB below its value at the lowest frequency."""
    frequency, gain_db = _frequencies(frequency, gain_db, "frequency response")
    level = gain_db[0] - 3
    fallen = np.flatnonzero(gain_db < level)
    if len(fallen) == 0:
        raise MeasureError(f"response never falls 3 dB below {gain_db[0]:.3f} dB "
                           f"up to {frequency[-1]:.4g} Hz")
    k = fallen[0]
    logf = _between(math.log(frequency[k - 1]), math.log(frequency[k]),
                    gain_db[k - 1], gain_db[k], level)
    return math.exp(logf)


def peak(frequency, gain_db):
    """Frequency and gain of a response's maximum, by a parabola in log f through the highest sample and its
    neighbours. A maximum on either end of the sweep is no peak and raises MeasureError."""
    frequency, gain_db = _frequencies(frequency, gain_db, "frequency response")
    k = int(np.argmax(gain_db))
    if k == 0 or k == len(gain_db) - 1:
        raise MeasureError(f"the largest gain lies on the end of the sweep at {frequency[k]:.4g} Hz, so there is no peak inside it")
    x = np.log(frequency[k - 1:k + 2])
    y = gain_db[k - 1:k + 2]
    slope_left, slope_right = (y[1] - y[0]) / (x[1] - x[0]), (y[2] - y[1]) / (x[2] - x[1])
    curvature = (slope_right - slope_left) / (x[2] - x[0])
    if curvature >= 0:
        return float(frequency[k]), float(gain_db[k])
    top = (x[0] + x[1]) / 2 - slope_left / (2 * curvature)
    return float(math.exp(top)), float(y[1] + slope_left * (top - x[1]) + curvature * (top - x[0]) * (top - x[1]))


def peaking_db(frequency, gain_db, reference):
    """Gain of the peak above the gain at a reference frequency in the sweep (interpolated in log f)."""
    frequency, gain_db = _frequencies(frequency, gain_db, "frequency response")
    if not frequency[0] <= reference <= frequency[-1]:
        raise MeasureError(f"reference {reference:.4g} Hz is outside the sweep ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    return peak(frequency, gain_db)[1] - float(_log_interp(frequency, gain_db, reference))


def lowpass_peaking_db(quality):
    """Peaking of an ideal second-order lowpass of quality factor Q above its DC gain."""
    if not quality > math.sqrt(0.5):
        raise MeasureError(f"a lowpass of Q = {quality} has no peak")
    return -10 * math.log10(1 / quality ** 2 - 1 / (4 * quality ** 4))


def _band(frequency, low, high, what):
    if not low < high:
        raise MeasureError(f"{what}: band {low:.4g} to {high:.4g} Hz is empty")
    if low < frequency[0] or high > frequency[-1]:
        raise MeasureError(f"{what}: band {low:.4g} to {high:.4g} Hz is outside the sweep "
                           f"({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    return (frequency > low) & (frequency < high)


def ripple_db(frequency, gain_db, low, high):
    """Largest minus smallest gain from low to high, both ends interpolated in log f."""
    frequency, gain_db = _frequencies(frequency, gain_db, "frequency response")
    inside = _band(frequency, low, high, "ripple")
    values = np.concatenate((_log_interp(frequency, gain_db, [low, high]), gain_db[inside]))
    return float(values.max() - values.min())


def band_noise_rms(frequency, density, low, high):
    """RMS voltage of a noise density (V/sqrt(Hz)) integrated from low to high."""
    frequency, density = _frequencies(frequency, density, "noise density")
    if np.any(density < 0):
        raise MeasureError("noise density: negative value (not a V/sqrt(Hz) column)")
    inside = _band(frequency, low, high, "noise")
    power = density ** 2
    ends = np.interp([low, high], frequency, power)
    f = np.concatenate(([low], frequency[inside], [high]))
    p = np.concatenate(([ends[0]], power[inside], [ends[1]]))
    return math.sqrt(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(f)))


def mean_over(t, y, start, stop):
    """Time average of y from start to stop, by the trapezoid rule on the simulator's own steps."""
    t, y = _curve(t, y, "transient record")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the record ({t[0]:.4g} to {t[-1]:.4g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))


# transconductors

def dc_gain_db(transconductance, conductance):
    """DC gain 20 log10(g / |go|) of a transconductor from its g and net output conductance."""
    if not transconductance > 0:
        raise MeasureError(f"transconductance {transconductance} is not positive: is the cell wired the other way round?")
    if conductance == 0 or math.isnan(conductance):
        raise MeasureError(f"output conductance {conductance} gives no finite gain")
    return 20 * math.log10(transconductance / abs(conductance))


# corners

def worst(values, sense):
    """Worst of a list of results, sense "max" (largest is worst) or "min"."""
    if sense not in ("max", "min"):
        raise MeasureError(f'sense must be "max" or "min", got {sense!r}')
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to take the worst of")
    if any(math.isnan(value) for value in values):
        raise MeasureError(f"NaN among the values {values}")
    return max(values) if sense == "max" else min(values)


# detectors

def hysteresis_trips(supply, output, floor=0.0):
    """Supply levels (rising, falling) where a detector's output crosses half the supply upwards and downwards.

    The record is a supply swept up and down, in either order. Above floor it must hold exactly one crossing each
    way, the upward one while the supply rises and the downward one while it falls, or MeasureError is raised,
    because a detector that chatters or never trips has no thresholds. Below floor the output is left to leakage
    and is not read.
    """
    supply, output = np.asarray(supply, dtype=float), np.asarray(output, dtype=float)
    if supply.ndim != 1 or output.shape != supply.shape or len(supply) < 2:
        raise MeasureError(f"detector record: need two 1-D arrays of one length, got {supply.shape} and {output.shape}")
    if not (np.all(np.isfinite(supply)) and np.all(np.isfinite(output))):
        raise MeasureError("detector record: NaN or infinite value in the data")
    above = output > supply / 2
    changes = [k for k in np.flatnonzero(above[1:] != above[:-1]) if min(supply[k], supply[k + 1]) >= floor]
    ups = [k for k in changes if above[k + 1]]
    downs = [k for k in changes if not above[k + 1]]
    if len(ups) != 1 or len(downs) != 1:
        raise MeasureError(f"detector record: {len(ups)} rising and {len(downs)} falling crossings of half the supply, "
                           "expected exactly one of each")
    # The sweep's direction is read over a hundredth of the record, because the output's own edge can dip the
    # supply for a point or two.
    span = max(1, len(supply) // 100)
    trips = []
    for k, sense in ((ups[0], 1), (downs[0], -1)):
        if sense * (supply[min(k + 1 + span, len(supply) - 1)] - supply[max(k - span, 0)]) <= 0:
            raise MeasureError(f"detector record: the output crosses {'up' if sense > 0 else 'down'} at "
                               f"{supply[k]:.4g} V while the supply moves the other way")
        margin = output - supply / 2
        trips.append(float(_between(supply[k], supply[k + 1], margin[k], margin[k + 1], 0.0)))
    return tuple(trips)


def crossing_time(t, y, level, start, rising):
    """First time after start at which y crosses level, upwards if rising, else downwards."""
    t, y = _curve(t, y, "transient record")
    _inside(t, start)
    times, values = _from(t, y, start)
    side = values > level if rising else values < level
    found = np.flatnonzero(side[1:] & ~side[:-1])
    if len(found) == 0:
        raise MeasureError(f"no {'upward' if rising else 'downward'} crossing of {level:.4g} after {start:.4g} s")
    k = found[0]
    return float(_between(times[k], times[k + 1], values[k], values[k + 1], level))
