"""Turn-off from en falling, then the supply current with en low, from one transient."""

from probiq import filter, measure, ngspice

OFF_AT = 20e-9
LIMIT = 5e-6        # the specification's disabled current
SETTLE = 1e-6
STOP = 2e-6


def main():
    bench = filter.Filter(ngspice.Session())
    _, table = bench.transient("disabled", 1.9, 1.86, STOP, ["i(vdda)"], en=[(0.0, True), (OFF_AT, False)], step=1e-9)
    # VDDA's current flows into its plus node, so the supply delivers -i(vdda)
    time, current = table["time"], -table["i(vdda)"]
    turn_off = measure.time_below(time, current, LIMIT, OFF_AT)
    if OFF_AT + turn_off >= SETTLE:
        raise measure.MeasureError(f"the supply current falls under {LIMIT * 1e6:g} uA only {turn_off * 1e9:.0f} ns after en, "
                                   f"past the {SETTLE * 1e9:.0f} ns where the disabled current is taken")
    print(f"turn_off_ns = {turn_off * 1e9:.2f}")
    print(f"disabled_ua = {measure.mean_over(time, current, SETTLE, STOP) * 1e6:.4f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
