"""Power-up from the supply with en tied to it, timed from the supply reaching 95 % with the wake's criterion."""

import argparse
import math

from benches import wake
from probiq import filter, measure, ngspice

# label: tuning, ramp, set points ramping with the supply
RECORDS = {
    "180_20ns": (180e6, 20e-9, False),
    "180_100ns": (180e6, 100e-9, False),
    "180_1us": (180e6, 1e-6, False),
    "180_5us": (180e6, 5e-6, False),
    "150_20ns_tracking": (150e6, 20e-9, True),
}
# The slow ramps take a larger maximum step, because gear with reltol 1e-4 still cuts its steps down around a start
# in the middle of a ramp. At typical, the 1 us and 5 us records gave the same rail and supply current peaks at
# these steps as at 0.2 ns, to 0.2 mV and 0.1 mA, for 6 to 18 CPU s instead of 31 to 109, both on the design of
# commit 8e46b1a and with the supply detector. A fast edge after a long flat stretch is another matter (brownout).
MAX_STEP = {20e-9: 0.2e-9, 100e-9: 0.2e-9, 1e-6: 1e-9, 5e-6: 2e-9}
STEP = 0.2e-9
REACHED = 0.95
WINDOW = 200e-9
TAIL = 1e-9
ENABLE = "v(xdut.enable)"
READY = "v(ready)"
VECTORS = [*wake.RAILS, "v(outp)", "v(outn)", "v(vdda)", "i(vdda)", ENABLE, READY]


def record_figures(table, tuned, rail1, rail2, start):
    """The wake's criterion from start, each rail's peak over its tuned value and its lowest value, the supply
    current's peak and the enable's rises, each over the whole record.

    A part of the criterion that has not settled by the end of the record takes an infinite time. It is printed
    as inf, which signoff reads as no value, so its row fails while the peaks and counts are still judged.
    """
    time = table["time"]
    begin, end = time[0], time[-1]
    figures = wake.settling(table, tuned, rail1, rail2, start, end, late=math.inf)
    for rail, vector, final in zip(("vdd1", "vdd2"), wake.RAILS, (tuned.vdd1, tuned.vdd2)):
        figures[f"{rail}_peak"] = measure.overshoot(time, table[vector], final, begin, end)
        figures[f"{rail}_min"] = measure.lowest(time, table[vector], begin, end)
    # VDDA's current flows into its plus node, so the supply delivers -i(vdda)
    figures["supply_peak"] = measure.highest(time, -table["i(vdda)"], begin, end)
    figures["enable_rises"] = measure.rising_edges(time, table[ENABLE], table["v(vdda)"])
    figures["ready_rises"] = measure.rising_edges(time, table[READY], table["v(vdda)"])
    # ready's first rise at half the final supply, from the supply reaching 95 %, so it is negative on a slow ramp
    try:
        figures["ready"] = measure.crossing_time(time, table[READY], table["v(vdda)"][-1] / 2, begin, True) - start
    except measure.MeasureError:
        figures["ready"] = math.inf
    return figures


def print_record(bench_name, label, figures, cpu):
    late = [part for part in ("edge", "cm", "diff") if math.isinf(figures[part])]
    if late:
        print(f"{label}: {', '.join(late)} still outside the band {WINDOW * 1e9:.0f} ns after the supply reached 95 %")
    print(f"{bench_name}_{label}_ns = {figures['wake'] * 1e9:.2f}")
    for part in ("edge", "cm", "diff"):
        print(f"{bench_name}_{part}_{label}_ns = {figures[part] * 1e9:.2f}")
    for rail in ("vdd1", "vdd2"):
        print(f"{rail}_peak_{label}_mv = {figures[f'{rail}_peak'] * 1e3:.1f}")
        print(f"{rail}_min_{label}_mv = {figures[f'{rail}_min'] * 1e3:.1f}")
    print(f"supply_peak_{label}_ma = {figures['supply_peak'] * 1e3:.1f}")
    print(f"enable_rises_{label} = {figures['enable_rises']}")
    print(f"ready_rises_{label} = {figures['ready_rises']}")
    print(f"ready_{label}_ns = {figures['ready'] * 1e9:.2f}")
    print(f"cpu_{label}_s = {cpu:.1f}")


def print_worst(bench_name, found, rises, ready_rises):
    print(f"{bench_name}_ns = {measure.worst([figures['wake'] for figures in found], 'max') * 1e9:.2f}")
    peaks = [figures[f"{rail}_peak"] for figures in found for rail in ("vdd1", "vdd2")]
    lows = [figures[f"{rail}_min"] for figures in found for rail in ("vdd1", "vdd2")]
    print(f"rail_peak_mv = {measure.worst(peaks, 'max') * 1e3:.1f}")
    print(f"rail_min_mv = {measure.worst(lows, 'min') * 1e3:.1f}")
    print(f"supply_peak_ma = {measure.worst([figures['supply_peak'] for figures in found], 'max') * 1e3:.1f}")
    print(f"enable_rises = {rises:g}")
    print(f"ready_rises = {ready_rises:g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--records", nargs="+", choices=list(RECORDS), default=list(RECORDS))
    parser.add_argument("--max-step", type=float, help="one maximum step in seconds for every record")
    options = parser.parse_args()

    bench = filter.Filter(ngspice.Session())
    vdd = ngspice.corner_supply()
    tunings = {}
    found = []
    for label in options.records:
        edge, ramp, tracking = RECORDS[label]
        if edge not in tunings:
            tuned = bench.tune(edge)
            tunings[edge] = (tuned, *wake.sensitivities(bench, tuned))
        tuned, rail1, rail2 = tunings[edge]
        before = ngspice.cpu_seconds()
        supply = [(0.0, 0.0), (ramp, vdd)]
        start = measure.pwl_reaches(supply, REACHED)
        # run a little past the window, because ngspice may stop a rounding error short of its stop time
        _, table = bench.transient(f"powerup{label}", tuned.vset1, tuned.vset2, start + WINDOW + TAIL, VECTORS,
                                   en="supply", step=STEP, max_step=options.max_step or MAX_STEP[ramp],
                                   supply=supply, tracking=tracking)
        figures = record_figures(table, tuned, rail1, rail2, start)
        print_record("powerup", label, figures, ngspice.cpu_seconds() - before)
        found.append(figures)
    print_worst("powerup", found, *(measure.farthest([figures[name] for figures in found], 1)
                                     for name in ("enable_rises", "ready_rises")))
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
