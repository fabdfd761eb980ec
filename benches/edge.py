"""Lowest and highest -3 dB edge that vset1 reaches with both rails in regulation and vset2 trimmed."""

from probiq import filter, ngspice


def main():
    bench = filter.Filter(ngspice.Session())
    low = bench.trim(filter.VSET1_RANGE[0])
    regulated, gains = bench.regulated(low.vset1, low.vset2)
    if not regulated:
        raise SystemExit(f"rails out of regulation at vset1 = {low.vset1} V: {filter.loop_text(gains)}")
    high = bench.top_of_range()
    _, top_gains = bench.regulated(high.vset1, high.vset2)

    print(f"f3db_low_mhz = {low.edge / 1e6:.3f}")
    print(f"f3db_high_mhz = {high.edge / 1e6:.3f}")
    print(f"ripple_low_db = {low.ripple:.4f}")
    print(f"ripple_high_db = {high.ripple:.4f}")
    print(f"vset1_low_v = {low.vset1:.4f}")
    print(f"vset1_high_v = {high.vset1:.4f}")
    print(f"vdd1_high_error_mv = {(high.vdd1 - high.vset1) * 1e3:.2f}")
    for rail, low, unity in zip((1, 2), top_gains[:2], top_gains[2:]):
        print(f"vdd{rail}_high_loop_db = {low:.2f}")
        print(f"vdd{rail}_high_loop_5mhz_db = {unity:.2f}")
    print(f"ngspice_runs = {bench.session.runs}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
