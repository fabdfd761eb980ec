"""Supply current with en low, from a transient."""

from probiq import filter, measure, ngspice

SETTLE = 1e-6
STOP = 2e-6


def main():
    bench = filter.Filter(ngspice.Session())
    _, table = bench.transient("disabled", 1.9, 1.86, STOP, ["i(vdda)"], en="low", step=5e-9)
    # VDDA's current flows into its plus node, so the supply delivers -i(vdda)
    current = -measure.mean_over(table["time"], table["i(vdda)"], SETTLE, STOP)
    print(f"disabled_ua = {current * 1e6:.4f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
