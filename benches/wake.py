"""Wake-up from en at 120, 150 and 180 MHz, from a full discharge and after short off times."""

import numpy as np

from probiq import filter, measure, ngspice

# Off times of each tuning's record, after a first wake from a full discharge. The full discharge was the
# slowest wake at every corner and tuning, the wake time grew with the off time at 150 MHz, and 30 ns off was
# slower than 10 ns at 120 and 180 MHz, so the middle tuning takes the shortest and the longest gap and the outer
# ones 30 ns.
GAPS = {120e6: (30e-9,), 150e6: (10e-9, 50e-9), 180e6: (30e-9,)}
FIRST_WAKE = 20e-9
# Every wake took 92 ns at most once the rails were clamped and started through transmission gates (wake bench,
# five corners), so the windows leave about 60 ns of margin and keep the bench within its CPU budget. A wake that
# has not settled by the end of its window fails the bench, so a slower one is never counted as met.
FULL_ON = 150e-9
GAP_ON = 120e-9
STEP = 0.2e-9
TAIL = 1e-9
EDGE_BAND = 0.02
CM_BAND = 0.02
# With no input the differential output must settle too, because a wake in which vdd2 lags vdd1 lets the
# cross-coupled inverters win and the filter rings or latches while the rails already look settled.
DIFF_BAND = 0.01
NUDGE = 0.005
RAILS = ("v(xdut.vdd1)", "v(xdut.vdd2)")


def sensitivities(bench, tuned):
    """Edge against each rail, from AC runs with each set point moved by a few millivolts."""
    lower = bench.responses(tuned.vset1 - NUDGE, [tuned.vset2], operating=True)[0]
    upper = bench.responses(tuned.vset1 + NUDGE, [tuned.vset2], operating=True)[0]
    rail1 = (upper.edge - lower.edge) / (upper.vdd1 - lower.vdd1)
    lower, upper = bench.responses(tuned.vset1, [tuned.vset2 - NUDGE, tuned.vset2 + NUDGE], operating=True)
    rail2 = (upper.edge - lower.edge) / (upper.vdd2 - lower.vdd2)
    return rail1, rail2


def schedule(gaps, first=FIRST_WAKE, full_on=FULL_ON, gap_on=GAP_ON):
    """en edges for one record, and the (label, rise, fall) of every wake in it.

    The first wake is from a full discharge, and each later one follows an off time from gaps.
    """
    edges = [(0.0, False), (first, True)]
    wakes = [("full", first, first + full_on)]
    for gap in gaps:
        fall = wakes[-1][2]
        rise = fall + gap
        edges += [(fall, False), (rise, True)]
        wakes.append((f"off{gap * 1e9:.0f}", rise, rise + gap_on))
    return edges, wakes


def settling(table, tuned, rail1, rail2, start, stop, late=None):
    """Settling of the edge, the output common mode and the differential output from start, in a record cut at
    stop, and the latest of the three as "wake".

    A part still outside its band at stop raises measure.Unsettled, unless late is given, which then takes the
    place of its time.
    """
    time = table["time"]
    inside = time <= stop
    error = (np.abs(rail1 * (table[RAILS[0]] - tuned.vdd1)) + np.abs(rail2 * (table[RAILS[1]] - tuned.vdd2))) / tuned.edge
    common = (table["v(outp)"] + table["v(outn)"]) / 2
    differential = table["v(outp)"] - table["v(outn)"]
    parts = {"edge": (error, 0.0, EDGE_BAND), "cm": (common, tuned.output_cm, CM_BAND),
             "diff": (differential, tuned.output_diff, DIFF_BAND)}
    times = {}
    for part, (values, final, band) in parts.items():
        try:
            times[part] = measure.settling_time(time[inside], values[inside], final, band, start)
        except measure.Unsettled:
            if late is None:
                raise
            times[part] = late
    return {"wake": max(times.values()), **times}


def wake_figures(table, wakes, tuned, rail1, rail2):
    """Settling times, rail overshoots and dips and the differential peak of every wake in a record.

    A wake is the latest of the edge, the output common mode and the differential output settling. Each rail's
    lowest value is taken from en rising until en rises again, so a dip during the turn-off counts too.
    """
    time = table["time"]
    differential = table["v(outp)"] - table["v(outn)"]
    ends = [rise for _, rise, _ in wakes[1:]] + [wakes[-1][2]]
    figures = {}
    for (label, rise, fall), end in zip(wakes, ends):
        figures[label] = {
            **settling(table, tuned, rail1, rail2, rise, fall),
            "diff_peak": measure.overshoot(time, np.abs(differential - tuned.output_diff), 0.0, rise, fall),
            "vdd1_overshoot": measure.overshoot(time, table[RAILS[0]], tuned.vdd1, rise, fall),
            "vdd2_overshoot": measure.overshoot(time, table[RAILS[1]], tuned.vdd2, rise, fall),
            "vdd1_min": measure.lowest(time, table[RAILS[0]], rise, end),
            "vdd2_min": measure.lowest(time, table[RAILS[1]], rise, end),
        }
    return figures


def main():
    bench = filter.Filter(ngspice.Session())
    found = []
    for edge, gaps in GAPS.items():
        tuned = bench.tune(edge)
        rail1, rail2 = sensitivities(bench, tuned)
        edges, wakes = schedule(gaps)
        tag = f"{edge / 1e6:.0f}"
        # run a little past the last window, because ngspice may stop a rounding error short of its stop time
        _, table = bench.transient(f"wake{tag}", tuned.vset1, tuned.vset2, wakes[-1][2] + TAIL,
                                   [*RAILS, "v(outp)", "v(outn)"], en=edges, step=STEP)
        figures = wake_figures(table, wakes, tuned, rail1, rail2)
        for label, values in figures.items():
            print(f"wake_{tag}_{label}_ns = {values['wake'] * 1e9:.2f}")
            for part in ("edge", "cm", "diff"):
                print(f"wake_{part}_{tag}_{label}_ns = {values[part] * 1e9:.2f}")
            print(f"diff_peak_{tag}_{label}_mv = {values['diff_peak'] * 1e3:.1f}")
            for rail in ("vdd1", "vdd2"):
                print(f"{rail}_overshoot_{tag}_{label}_mv = {values[f'{rail}_overshoot'] * 1e3:.1f}")
                print(f"{rail}_min_{tag}_{label}_mv = {values[f'{rail}_min'] * 1e3:.1f}")
        print(f"wake_{tag}_ns = {measure.worst([values['wake'] for values in figures.values()], 'max') * 1e9:.2f}")
        print(f"edge_per_vdd1_{tag}_mhz_per_v = {rail1 / 1e6:.2f}")
        print(f"edge_per_vdd2_{tag}_mhz_per_v = {rail2 / 1e6:.2f}")
        found += figures.values()
    print(f"wake_ns = {measure.worst([values['wake'] for values in found], 'max') * 1e9:.2f}")
    for rail in ("vdd1", "vdd2"):
        print(f"{rail}_overshoot_mv = {measure.worst([values[f'{rail}_overshoot'] for values in found], 'max') * 1e3:.1f}")
        print(f"{rail}_min_mv = {measure.worst([values[f'{rail}_min'] for values in found], 'min') * 1e3:.1f}")
    print(f"rail_peak_mv = {measure.worst([values[f'{rail}_overshoot'] for values in found for rail in ('vdd1', 'vdd2')], 'max') * 1e3:.1f}")
    print(f"rail_min_mv = {measure.worst([values[f'{rail}_min'] for values in found for rail in ('vdd1', 'vdd2')], 'min') * 1e3:.1f}")
    print(f"diff_peak_mv = {measure.worst([values['diff_peak'] for values in found], 'max') * 1e3:.1f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
