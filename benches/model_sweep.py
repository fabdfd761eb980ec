"""Edge against vset1 on the model, with vdd2 trimmed on the model at every point."""

import numpy as np

from benches.model import kelvin
from model import records
from model.trim import ModelFilter
from probiq import ngspice, tuning
from probiq.filter import VSET1_RANGE

STEP = 0.05


def grid():
    count = round((VSET1_RANGE[1] - VSET1_RANGE[0]) / STEP) + 1
    return [round(value, 4) for value in np.linspace(*VSET1_RANGE, count)]


def main():
    bench = ModelFilter(ngspice.Session(), kelvin())
    points = []
    for vset1 in grid():
        try:
            trimmed = bench.trim(vset1)
        except tuning.TuningError as error:
            points.append({"vset1": vset1, "failed": str(error)})
            continue
        cell = bench.simulated[(trimmed.vdd1, trimmed.vdd2)]["biquad_lq"]
        points.append({"vset1": vset1, "vdd2": trimmed.vdd2, "level": trimmed.output_cm, "edge_hz": trimmed.edge,
                       "ripple_db": trimmed.ripple, "g": cell.g, "go": cell.go})

    edges = [point["edge_hz"] for point in points if "failed" not in point]
    records.save("model_sweep", {"drawn_sections": sorted(bench.drawn), "points": points})
    print(f"points = {len(points)}")
    print(f"failed_points = {len(points) - len(edges)}")
    if edges:
        print(f"edge_lowest_mhz = {min(edges) / 1e6:.3f}")
        print(f"edge_highest_mhz = {max(edges) / 1e6:.3f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
