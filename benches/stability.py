"""Loop gain of each rail regulator, broken at its sense input, with the whole filter as load.

The lightest and heaviest loads of the tuning range are the filter tuned to 120 and 180 MHz. The top load is
the highest vset1 that the edge bench counts as regulated, where the pass device has the least headroom.
"""

from probiq import filter, measure, ngspice

LOADS = {"light": 120e6, "heavy": 180e6}


def loop_gain(bench, tuned, rail, name):
    session = bench.session
    control = ["ac dec 40 1k 10g", f"let loop = -v(xdut.vdd{rail}) / v(xdut.sense{rail}_loop)", f"wrdata {name}.txt real(loop) imag(loop)"]
    session.run(name, bench.loop_netlist(tuned.vset1, tuned.vset2, rail), "\n".join(control))
    table = measure.read_table(session.path(f"{name}.txt"), ["frequency", "real(loop)", "imag(loop)"])
    return measure.loop_margins(table["frequency"], table["real(loop)"] + 1j * table["imag(loop)"])


def main():
    session = ngspice.Session()
    bench = filter.Filter(session)
    margins = {1: [], 2: []}
    loads = {load: bench.tune(edge) for load, edge in LOADS.items()}
    loads["top"] = bench.top_of_range()
    for load, tuned in loads.items():
        print(f"vset1_{load}_v = {tuned.vset1:.4f}")
        for rail in (1, 2):
            phase, gain, unity = loop_gain(bench, tuned, rail, f"loop{rail}_{load}")
            margins[rail].append((phase, gain))
            print(f"vdd{rail}_{load}_phase_margin_deg = {phase:.2f}")
            print(f"vdd{rail}_{load}_gain_margin_db = {gain:.2f}")
            print(f"vdd{rail}_{load}_unity_mhz = {unity / 1e6:.3f}")
    for rail in (1, 2):
        print(f"vdd{rail}_phase_margin_deg = {measure.worst([phase for phase, _ in margins[rail]], 'min'):.2f}")
        print(f"vdd{rail}_gain_margin_db = {measure.worst([gain for _, gain in margins[rail]], 'min'):.2f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
