"""Third harmonic at 200 mVpp differential and 10 MHz, tuned to a 150 MHz edge."""

from probiq import filter, measure, ngspice

TONE = 10e6
PEAK = 0.1      # 200 mVpp differential
CYCLES = 3
STOP = 500e-9


def main():
    bench = filter.Filter(ngspice.Session())
    tuned = bench.tune(150e6)
    _, table = bench.transient("hd3", tuned.vset1, tuned.vset2, STOP, ["v(outp)", "v(outn)"], signal=[(TONE, PEAK)], step=50e-12)
    output = table["v(outp)"] - table["v(outn)"]
    print(f"hd3_dbc = {measure.harmonic_dbc(table['time'], output, TONE, 3, CYCLES):.2f}")
    print(f"hd2_dbc = {measure.harmonic_dbc(table['time'], output, TONE, 2, CYCLES):.2f}")
    print(f"edge_mhz = {tuned.edge / 1e6:.3f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
