"""Mismatch samples of the model: eight cells drawn from the spread of simulated gm_cell instances, one shared
vdd2 trim, and the worst cell's DC gain."""

import dataclasses
import math

import numpy as np
from scipy import stats

from probiq import measure, tuning

from .cell import Cell, ModelError
from .filter import CELLS, SECTIONS

PARAMETERS = ("g", "go", "c_in", "c_out", "c_forward", "c_reverse", "slope")
TRIM_SPAN = 0.03         # either side of the nominal vdd2, where go is taken as linear in vdd2
TRIM_POINTS = 13
TRIM_ROUNDS = 3
GAIN_LIMIT = 40.0


def slope(low, high, step):
    """go's slope against vdd2 from cells at vdd2 - step and vdd2 + step."""
    if not step > 0:
        raise ModelError(f"step {step} V is not positive")
    return (high.go - low.go) / (2 * step)


def parameters(cell, go_slope):
    return {**{name: getattr(cell, name) for name in PARAMETERS[:-1]}, "slope": go_slope}


def _row(values, where):
    try:
        row = np.array([float(values[name]) for name in PARAMETERS])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"{where}: unreadable cell parameters ({error})") from None
    if not np.all(np.isfinite(row)):
        raise ModelError(f"{where}: a cell parameter is not finite")
    return row


def deviations(runs):
    """Each instance's parameters less the mean of its own run, rows in the order of PARAMETERS, and the count of
    runs.

    Every run is a mismatch sample of its own, tuned on its own, so its rails differ a little from the others'.
    Taking each run about its own mean keeps that difference out of the spread."""
    rows = []
    for number, instances in enumerate(runs, 1):
        if len(instances) < 2:
            raise ModelError(f"run {number} holds {len(instances)} instances, a spread needs two or more")
        table = np.array([_row(values, f"run {number}, instance {index}") for index, values in enumerate(instances, 1)])
        rows.append(table - table.mean(axis=0))
    if not rows:
        raise ModelError("no run of instances to take a spread from")
    return np.vstack(rows), len(rows)


def covariance(rows, runs):
    """Covariance of deviations that were taken about the means of runs runs, pooled."""
    rows = np.asarray(rows, float)
    if rows.ndim != 2 or rows.shape[1] != len(PARAMETERS) or len(rows) <= runs:
        raise ModelError(f"need more deviations than runs, of {len(PARAMETERS)} parameters each, got shape {rows.shape}")
    spread = rows.std(axis=0)
    for name, value in zip(PARAMETERS, spread):
        if name in ("g", "go", "slope") and not value > 0:
            raise ModelError(f"{name} has no spread: the instances carry no mismatch")
    return rows.T @ rows / (len(rows) - runs)


def cell_of(values):
    """(Cell, slope) from a row or a dict of PARAMETERS."""
    settings = dict(zip(PARAMETERS, _row(values, "cell") if isinstance(values, dict) else values))
    go_slope = settings.pop("slope")
    return Cell(**{name: float(value) for name, value in settings.items()}), float(go_slope)


def draw(nominal, cov, generator, count=CELLS):
    """count (Cell, slope) pairs about one nominal parameter dict, with deviations drawn from cov."""
    base = _row(nominal, "nominal")
    return [cell_of(values) for values in base + generator.multivariate_normal(np.zeros(len(PARAMETERS)), cov, count,
                                                                               method="eigh")]


def shifted(cells, shift):
    """{section: [Cell]} with every cell's go moved along its slope by a vdd2 shift."""
    return {section: [dataclasses.replace(cell, go=cell.go + go_slope * shift) for cell, go_slope in pairs]
            for section, pairs in cells.items()}


@dataclasses.dataclass
class Sample:
    shift: float             # shared vdd2 trim, from the nominal vdd2
    edge: float
    ripple: float
    worst_gain_db: float
    worst_cell: str          # section and place of the worst cell


def trimmed(cells, predict, span=TRIM_SPAN):
    """The flattest passband over a shared vdd2 shift within span, with the worst cell's DC gain there.

    cells is {section: [(Cell, slope)] * 4}, and predict(cells) gives a model Prediction for {section: [Cell]}. A
    best shift at either end of the span is refused, because go is linear in vdd2 only near the trim."""
    if set(cells) != set(SECTIONS) or any(len(pairs) != CELLS for pairs in cells.values()):
        raise ModelError(f"need {CELLS} cells in each of {', '.join(SECTIONS)}")

    def ripple(shifts):
        values = []
        for shift in shifts:
            try:
                values.append(predict(shifted(cells, shift)).ripple)
            except measure.MeasureError:
                values.append(math.inf)
        return values

    shift, _ = tuning.grid_minimum(ripple, -span, span, TRIM_POINTS, TRIM_ROUNDS)
    if abs(shift) >= span * (1 - 1e-9):
        raise tuning.TuningError(f"the flattest passband lies at a vdd2 shift of {shift * 1e3:+.1f} mV, the end of the span")
    predicted = predict(shifted(cells, shift))
    gains = {f"{section} gm{place}": measure.dc_gain_db(cell.g, cell.go)
             for section, placed in shifted(cells, shift).items() for place, cell in enumerate(placed, 1)}
    worst = worst_cell(gains)
    return Sample(shift, predicted.edge, predicted.ripple, gains[worst], worst)


def worst_cell(gains):
    """Name of the cell with the lowest DC gain in a dict of name to dB."""
    if not gains:
        raise ModelError("no cell gains to take the worst of")
    lowest = measure.worst(list(gains.values()), "min")
    return next(name for name, value in gains.items() if value == lowest)


def samples(nominal, cov, predict, count, seed):
    """count model samples, each of eight cells drawn about its section's nominal cell with a fixed seed.

    A sample whose trim fails is kept as a failure (its reason) and never dropped."""
    generator = np.random.default_rng(seed)
    found = []
    for _ in range(count):
        cells = {section: draw(nominal[section], cov, generator) for section in SECTIONS}
        try:
            found.append(trimmed(cells, predict))
        except (tuning.TuningError, ModelError, measure.MeasureError) as error:
            found.append(str(error))
    return found


def summary(values, sense, limit=None):
    """Mean, standard deviation, worst, and how many lie beyond limit (below it for "min", above for "max").

    sense "abs" takes the value of largest magnitude as the worst, and None takes no worst."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise ModelError("a spread needs two values or more")
    if sense in ("min", "max"):
        worst = measure.worst(values, sense)
    elif sense in ("abs", None):
        measure.worst(values, "max")
        worst = max(values, key=abs) if sense else None
    else:
        raise ModelError(f"unknown sense {sense!r}")
    array = np.asarray(values)
    beyond = None
    if limit is not None:
        beyond = int(np.sum(array < limit) if sense == "min" else np.sum(array > limit))
    return {"mean": float(array.mean()), "sigma": float(array.std(ddof=1)), "worst": worst, "beyond": beyond}


def interval(count, samples, confidence=0.95):
    """Two-sided Clopper-Pearson interval of a rate seen count times in samples."""
    if not (isinstance(count, int) and isinstance(samples, int) and 0 <= count <= samples and samples > 0):
        raise ModelError(f"{count} of {samples} is not a count of samples")
    tail = (1 - confidence) / 2
    low = 0.0 if count == 0 else float(stats.beta.ppf(tail, count, samples - count + 1))
    high = 1.0 if count == samples else float(stats.beta.ppf(1 - tail, count + 1, samples - count))
    return low, high
