"""Supply levels at which the supply detector's enable rises and falls, from DC sweeps of supply_monitor alone."""

import numpy as np

from probiq import measure, ngspice

STEP = 0.002
TOP_MARGIN = 0.3


def thresholds(session, vdd):
    """(rising_v, falling_v): the supply at which enable, with en high, goes above half the supply on a sweep up
    to vdd and below it on the sweep back down."""
    top = vdd + TOP_MARGIN
    body = "\n".join([
        "VDDA vdda 0 {vdd}",
        "REN vdda en 50",
        "XMON vdda 0 en enable supply_monitor",
        "CEN enable 0 1p",
    ])
    control = "\n".join([
        f"dc VDDA 0 {top:.4g} {STEP:g}",
        "wrdata trip_up.txt v(enable)",
        f"dc VDDA {top:.4g} 0 {-STEP:g}",
        "wrdata trip_down.txt v(enable)",
    ])
    session.run("trip", body, control)
    rising = _flip(session.path("trip_up.txt"), up=True)
    falling = _flip(session.path("trip_down.txt"), up=False)
    return rising, falling


def _flip(path, up):
    table = measure.read_table(path, ["v-sweep", "v(enable)"])
    supply, enable = table["v-sweep"], table["v(enable)"]
    high = enable > supply / 2
    flips = np.flatnonzero(high[1:] != high[:-1])
    # the logic has no gain below a few hundred mV, so only the last flip up and the first flip down count
    wanted = [index for index in flips if high[index + 1] == up]
    if not wanted:
        raise measure.MeasureError(f"{path}: enable never goes {'high' if up else 'low'} in the sweep")
    index = wanted[-1] if up else wanted[0]
    return float((supply[index] + supply[index + 1]) / 2)
