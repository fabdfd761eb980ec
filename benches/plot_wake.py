"""Wake from a full discharge at the 150 MHz tuning, written as a table for the datasheet's plots."""

from pathlib import Path

from benches import wake
from plots import tables
from probiq import filter, ngspice

EDGE = 150e6


def main():
    session = ngspice.Session()
    bench = filter.Filter(session)
    tuned = bench.tune(EDGE)
    rail1, rail2 = wake.sensitivities(bench, tuned)
    edges, wakes = wake.schedule(())
    _, table = bench.transient("wake", tuned.vset1, tuned.vset2, wakes[-1][2] + wake.TAIL,
                               ["v(en)", *wake.RAILS, "v(outp)", "v(outn)"], en=edges, step=wake.STEP)
    figures = wake.wake_figures(table, wakes, tuned, rail1, rail2)["full"]

    folder = Path(session.folder)
    tables.write(folder / "wake.txt", {
        "time": table["time"], "en": table["v(en)"], "vdd1": table[wake.RAILS[0]], "vdd2": table[wake.RAILS[1]],
        "output_cm": (table["v(outp)"] + table["v(outn)"]) / 2})
    tables.write(folder / "wake_summary.txt", {
        "rise": [wakes[0][1]], "wake": [figures["wake"]], "edge_settled": [figures["edge"]], "cm_settled": [figures["cm"]],
        "vdd1": [tuned.vdd1], "vdd2": [tuned.vdd2], "output_cm": [tuned.output_cm], "edge": [tuned.edge]})
    print(f"wake_ns = {figures['wake'] * 1e9:.2f}")
    print(f"wake_edge_ns = {figures['edge'] * 1e9:.2f}")
    print(f"wake_cm_ns = {figures['cm'] * 1e9:.2f}")
    print(f"edge_mhz = {tuned.edge / 1e6:.3f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
