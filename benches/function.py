"""The whole circuit woken from en, tuned to 150 MHz, with a two-tone signal at 10 and 400 MHz."""

from probiq import filter, measure, ngspice

WAKE_AT = 20e-9
PASS_TONE = 10e6
STOP_TONE = 400e6
PEAK = 0.1
CYCLES = 2
STOP = 620e-9


def main():
    bench = filter.Filter(ngspice.Session())
    tuned = bench.tune(150e6)
    _, table = bench.transient("function", tuned.vset1, tuned.vset2, STOP, ["v(sp)", "v(sn)", "v(outp)", "v(outn)"],
                               en=WAKE_AT, signal=[(PASS_TONE, PEAK), (STOP_TONE, PEAK)], step=50e-12)
    time = table["time"]
    source = table["v(sp)"] - table["v(sn)"]
    output = table["v(outp)"] - table["v(outn)"]
    passband = measure.tone_gain_db(time, source, output, PASS_TONE, CYCLES)
    stopband = measure.tone_gain_db(time, source, output, STOP_TONE, CYCLES * STOP_TONE / PASS_TONE)
    print(f"passband_gain_db = {passband:.3f}")
    print(f"stopband_gain_db = {stopband:.3f}")
    print(f"selectivity_db = {passband - stopband:.3f}")
    print(f"edge_mhz = {tuned.edge / 1e6:.3f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
