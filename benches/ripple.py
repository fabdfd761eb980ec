"""Passband ripple from 1 MHz to 0.8 of the edge, tuned to a 150 MHz edge."""

from probiq import filter, ngspice


def main():
    tuned = filter.Filter(ngspice.Session()).tune(150e6)
    print(f"ripple_db = {tuned.ripple:.4f}")
    print(f"edge_mhz = {tuned.edge / 1e6:.3f}")
    print(f"vset1_v = {tuned.vset1:.4f}")
    print(f"vset2_v = {tuned.vset2:.4f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
