"""Lowest and highest -3 dB edge that vset1 reaches with both rails in regulation and vset2 trimmed."""

from probiq import filter, ngspice

HIGHEST_STEPS = 6


def main():
    bench = filter.Filter(ngspice.Session())
    low = bench.trim(filter.VSET1_RANGE[0])
    if not low.regulated:
        raise SystemExit(f"rails out of regulation at vset1 = {low.vset1} V: vdd1 {low.vdd1:.4f} V, vdd2 {low.vdd2:.4f} V")

    # step down from the top of the vset1 range to the first point where both rails regulate
    vset1, high = filter.VSET1_RANGE[1], None
    for _ in range(HIGHEST_STEPS):
        response = bench.trim(vset1)
        if response.regulated:
            high = response
            break
        print(f"vset1 {vset1:.3f} V out of regulation: vdd1 {response.vdd1:.4f} V, vdd2 {response.vdd2:.4f} V")
        vset1 -= 0.1
    if high is None:
        raise SystemExit("no vset1 in the top of the range keeps both rails in regulation")

    print(f"f3db_low_mhz = {low.edge / 1e6:.3f}")
    print(f"f3db_high_mhz = {high.edge / 1e6:.3f}")
    print(f"ripple_low_db = {low.ripple:.4f}")
    print(f"ripple_high_db = {high.ripple:.4f}")
    print(f"vset1_low_v = {low.vset1:.4f}")
    print(f"vset1_high_v = {high.vset1:.4f}")
    print(f"ac_runs = {bench.session.runs}")


if __name__ == "__main__":
    main()
