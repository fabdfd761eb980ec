"""Supply power with a 150 MHz edge, from a transient with no signal."""

from probiq import filter, measure, ngspice

SETTLE = 100e-9
STOP = 200e-9


def main():
    bench = filter.Filter(ngspice.Session())
    tuned = bench.tune(150e6)
    _, table = bench.transient("power", tuned.vset1, tuned.vset2, STOP, ["v(vdda)", "i(vdda)"])
    # VDDA's current flows into its plus node, so the supply delivers -i(vdda)
    power = -measure.mean_over(table["time"], table["v(vdda)"] * table["i(vdda)"], SETTLE, STOP)
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"edge_mhz = {tuned.edge / 1e6:.3f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
