"""Third harmonic at 200 mVpp differential and 10 MHz, worst of the 120, 150 and 180 MHz tunings."""

from probiq import filter, measure, ngspice

EDGES = (120e6, 150e6, 180e6)
TONE = 10e6
PEAK = 0.1      # 200 mVpp differential
CYCLES = 3
# three cycles after 40 ns, because the tone starts from the operating point and the filter settles in a few ns
STOP = 340e-9


def main():
    bench = filter.Filter(ngspice.Session())
    worst = []
    for edge in EDGES:
        tuned = bench.tune(edge)
        label = f"{edge / 1e6:.0f}"
        _, table = bench.transient(f"hd3_{label}", tuned.vset1, tuned.vset2, STOP, ["v(outp)", "v(outn)"],
                                   signal=[(TONE, PEAK)], step=50e-12)
        output = table["v(outp)"] - table["v(outn)"]
        worst.append(measure.harmonic_dbc(table["time"], output, TONE, 3, CYCLES))
        print(f"hd3_{label}_dbc = {worst[-1]:.2f}")
        print(f"hd2_{label}_dbc = {measure.harmonic_dbc(table['time'], output, TONE, 2, CYCLES):.2f}")
        print(f"edge_{label}_mhz = {tuned.edge / 1e6:.3f}")
    print(f"hd3_dbc = {measure.worst(worst, 'max'):.2f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
