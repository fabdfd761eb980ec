"""Lowest and highest -3 dB edge that vset1 reaches with both rails in regulation and vset2 trimmed."""

from probiq import filter, ngspice

TOP_STEP = 0.05
TOP_POINTS = 13
TOP_OFFSET = 0.05      # vset2 below vset1 while the top of the range is scanned


def regulated_tops(bench):
    """vset1 values from the top of the range down, with both rails' regulation at each, from one run of ops."""
    values = [filter.VSET1_RANGE[1] - TOP_STEP * number for number in range(TOP_POINTS)]
    control = []
    for number, vset1 in enumerate(values):
        control += [f"alter VSET1 dc = {vset1:.6g}", f"alter VSET2 dc = {vset1 - TOP_OFFSET:.6g}", "op",
                    f"let top1_{number} = v(xdut.vdd1) - {vset1:.6g}", f"let top2_{number} = v(xdut.vdd2) - {vset1 - TOP_OFFSET:.6g}",
                    f"print top1_{number} top2_{number}"]
    text = bench.session.run("tops", bench.netlist(values[0], values[0] - TOP_OFFSET), "\n".join(control))
    for number, vset1 in enumerate(values):
        errors = ngspice.printed(text, f"top1_{number}"), ngspice.printed(text, f"top2_{number}")
        yield vset1, all(abs(error) < filter.REGULATION_VOLTS for error in errors)


def main():
    bench = filter.Filter(ngspice.Session())
    low = bench.trim(filter.VSET1_RANGE[0])
    if not low.regulated:
        raise SystemExit(f"rails out of regulation at vset1 = {low.vset1} V: vdd1 {low.vdd1:.4f} V, vdd2 {low.vdd2:.4f} V")

    # trim only where the scan found both rails in regulation, and take the first trim that stays there
    high = None
    for vset1, regulated in regulated_tops(bench):
        if not regulated:
            print(f"vset1 {vset1:.3f} V out of regulation")
            continue
        response = bench.trim(vset1)
        if response.regulated:
            high = response
            break
        print(f"vset1 {vset1:.3f} V out of regulation once trimmed: vdd1 {response.vdd1:.4f} V, vdd2 {response.vdd2:.4f} V")
    if high is None:
        raise SystemExit("no vset1 in the top of the range keeps both rails in regulation")

    print(f"f3db_low_mhz = {low.edge / 1e6:.3f}")
    print(f"f3db_high_mhz = {high.edge / 1e6:.3f}")
    print(f"ripple_low_db = {low.ripple:.4f}")
    print(f"ripple_high_db = {high.ripple:.4f}")
    print(f"vset1_low_v = {low.vset1:.4f}")
    print(f"vset1_high_v = {high.vset1:.4f}")
    print(f"ngspice_runs = {bench.session.runs}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
