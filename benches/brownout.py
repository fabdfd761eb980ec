"""Brown-out: supply dips with en high at the 180 MHz tuning, timed from the supply's return reaching 95 %."""

import argparse

from benches import powerup, supply_trip, wake
from probiq import filter, measure, ngspice

EDGE = 180e6
DIP_AT = 20e-9
FALL = 20e-9
MARGIN = 0.05
DEEP = 0.5
# time at the bottom of each dip
WIDTHS = {"100ns": 100e-9, "1us": 1e-6}
# Every dip keeps the 0.2 ns maximum step all through. At 1 ns on the 1 us dips, the return from 0.5 V at typical
# gave vdd2 +644 mV against +1.9 mV at 0.2 ns, although the shallower dips agreed to 0.2 mV.
STEP = 0.2e-9
WINDOW = 200e-9
TAIL = 1e-9


def dips(falling):
    """(label, bottom) of each dip depth."""
    return [("above", falling + MARGIN), ("below", falling - MARGIN), ("deep", DEEP)]


def supply_points(vdd, bottom, width):
    return [(0.0, vdd), (DIP_AT, vdd), (DIP_AT + FALL, bottom), (DIP_AT + FALL + width, bottom),
            (DIP_AT + 2 * FALL + width, vdd)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--max-step", type=float, help="one maximum step in seconds for every record")
    options = parser.parse_args()

    session = ngspice.Session()
    bench = filter.Filter(session)
    vdd = ngspice.corner_supply()
    rising, falling, _ = supply_trip.thresholds(session, vdd)
    print(f"trip_rising_v = {rising:.4f}")
    print(f"trip_falling_v = {falling:.4f}")
    tuned = bench.tune(EDGE)
    rail1, rail2 = wake.sensitivities(bench, tuned)

    found = []
    deep = []
    for depth, bottom in dips(falling):
        for name, width in WIDTHS.items():
            label = f"{depth}_{name}"
            before = ngspice.cpu_seconds()
            supply = supply_points(vdd, bottom, width)
            start = measure.pwl_reaches(supply, powerup.REACHED)
            # run a little past the window, because ngspice may stop a rounding error short of its stop time
            _, table = bench.transient(f"brownout_{label}", tuned.vset1, tuned.vset2, start + WINDOW + TAIL,
                                       powerup.VECTORS, en="high", step=STEP,
                                       max_step=options.max_step or STEP, supply=supply)
            figures = powerup.record_figures(table, tuned, rail1, rail2, start)
            print(f"dip_{label}_v = {bottom:.4f}")
            powerup.print_record("brownout", label, figures, ngspice.cpu_seconds() - before)
            found.append(figures)
            if depth == "deep":
                deep.append(figures["enable_rises"])
    # A dip may restart the rails once, and one to 0.5 V must, because the latches and the detector's own nodes
    # lose their drive there. A dip just below the falling trip may be too short for the detector to see, and
    # the rails' rows hold whichever way it goes.
    powerup.print_worst("brownout", found, *(measure.worst([figures[name] for figures in found], "max")
                                             for name in ("enable_rises", "ready_rises")))
    print(f"deep_enable_rises = {measure.worst(deep, 'min'):g}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
