"""Differential output noise from 1 MHz to the edge, tuned to a 150 MHz edge, from .noise."""

from probiq import filter, measure, ngspice


def main():
    bench = filter.Filter(ngspice.Session())
    tuned = bench.tune(150e6)
    rms = measure.band_noise_rms(*bench.noise(tuned), 1e6, tuned.edge)
    print(f"noise_uvrms = {rms * 1e6:.2f}")
    print(f"edge_mhz = {tuned.edge / 1e6:.3f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
