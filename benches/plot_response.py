"""Responses of the filter tuned to 120, 150 and 180 MHz, written as tables for the datasheet's plots."""

from pathlib import Path

from plots import tables
from probiq import filter, ngspice

TUNINGS = (120e6, 150e6, 180e6)


def main():
    session = ngspice.Session()
    bench = filter.Filter(session)
    found = [bench.tune(target) for target in TUNINGS]

    for target, tuned in zip(TUNINGS, found):
        tag = f"{target / 1e6:.0f}"
        tables.write(Path(session.folder) / f"response_{tag}.txt",
                     {"frequency": tuned.frequency, "gain_db": tuned.gain_db})
        print(f"edge_{tag}_mhz = {tuned.edge / 1e6:.3f}")
        print(f"ripple_{tag}_db = {tuned.ripple:.4f}")
    tables.write(Path(session.folder) / "tunings.txt", {
        "target": TUNINGS, "edge": [tuned.edge for tuned in found], "ripple_db": [tuned.ripple for tuned in found],
        "vset1": [tuned.vset1 for tuned in found], "vset2": [tuned.vset2 for tuned in found]})
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
