"""Differential output noise from 1 MHz to the edge, tuned to a 150 MHz edge, from .noise."""

from probiq import filter, measure, ngspice


def main():
    bench = filter.Filter(ngspice.Session())
    tuned = bench.tune(150e6)

    # the default solver: KLU breaks .noise
    control = [f"noise v(outp,outn) VSP dec 100 1meg {2 * tuned.edge:.6g}", "setplot noise1", "wrdata noise.txt onoise_spectrum"]
    bench.session.run("noise", bench.netlist(tuned.vset1, tuned.vset2), "\n".join(control))
    table = measure.read_table(bench.session.path("noise.txt"), ["frequency", "onoise_spectrum"])
    rms = measure.band_noise_rms(table["frequency"], table["onoise_spectrum"], 1e6, tuned.edge)
    print(f"noise_uvrms = {rms * 1e6:.2f}")
    print(f"edge_mhz = {tuned.edge / 1e6:.3f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
