"""Wake-up from en at 120, 150 and 180 MHz: until the edge is within 2 % and the output common mode within 20 mV."""

import numpy as np

from probiq import filter, measure, ngspice

EDGES = (120e6, 150e6, 180e6)
WAKE_AT = 20e-9
STOP = 420e-9
EDGE_BAND = 0.02
CM_BAND = 0.02
NUDGE = 0.005


def sensitivities(bench, tuned):
    """Edge against each rail, from AC runs with each set point moved by a few millivolts."""
    lower = bench.responses(tuned.vset1 - NUDGE, [tuned.vset2], operating=True)[0]
    upper = bench.responses(tuned.vset1 + NUDGE, [tuned.vset2], operating=True)[0]
    rail1 = (upper.edge - lower.edge) / (upper.vdd1 - lower.vdd1)
    lower, upper = bench.responses(tuned.vset1, [tuned.vset2 - NUDGE, tuned.vset2 + NUDGE], operating=True)
    rail2 = (upper.edge - lower.edge) / (upper.vdd2 - lower.vdd2)
    return rail1, rail2


def main():
    bench = filter.Filter(ngspice.Session())
    times = []
    for edge in EDGES:
        tuned = bench.tune(edge)
        rail1, rail2 = sensitivities(bench, tuned)
        name = f"wake{edge / 1e6:.0f}"
        _, table = bench.transient(name, tuned.vset1, tuned.vset2, STOP, ["v(xdut.vdd1)", "v(xdut.vdd2)", "v(outp)", "v(outn)"], en=WAKE_AT)
        time = table["time"]
        error = (np.abs(rail1 * (table["v(xdut.vdd1)"] - tuned.vdd1)) + np.abs(rail2 * (table["v(xdut.vdd2)"] - tuned.vdd2))) / tuned.edge
        common = (table["v(outp)"] + table["v(outn)"]) / 2
        edge_time = measure.settling_time(time, error, 0.0, EDGE_BAND, WAKE_AT)
        common_time = measure.settling_time(time, common, tuned.output_cm, CM_BAND, WAKE_AT)
        times.append(max(edge_time, common_time))
        label = f"{edge / 1e6:.0f}"
        print(f"wake_{label}_ns = {times[-1] * 1e9:.2f}")
        print(f"wake_edge_{label}_ns = {edge_time * 1e9:.2f}")
        print(f"wake_cm_{label}_ns = {common_time * 1e9:.2f}")
        print(f"edge_per_vdd1_{label}_mhz_per_v = {rail1 / 1e6:.2f}")
        print(f"edge_per_vdd2_{label}_mhz_per_v = {rail2 / 1e6:.2f}")
    print(f"wake_ns = {measure.worst(times, 'max') * 1e9:.2f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
