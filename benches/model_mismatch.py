"""Parameters of many gm_cell instances in one deck, and the model's nominal filter, at a 150 MHz edge.

Under a mismatch header every instance carries its own draws, so the instances give the spread of each cell
parameter. The nominal run gives the model's nominal cells, capacitors and trim. model/records.py draws the
model's mismatch samples from both.
"""

import os
from pathlib import Path

from benches.model import kelvin
from model import blocks, mismatch, records
from model.trim import ModelFilter
from probiq import ngspice

EDGE = 150e6
INSTANCES = 50
STEP = 0.005             # either side of the trim, for go's slope against vdd2


def main():
    session = ngspice.Session()
    bench = ModelFilter(session, kelvin())
    tuned = bench.tune(EDGE)
    vdd1, vdd2 = tuned.vdd1, tuned.vdd2
    nominal = bench.simulated[(vdd1, vdd2)]
    below, above = bench.cells(vdd1, [vdd2 - STEP, vdd2 + STEP])

    found = blocks.gm_cells(session, vdd1, [vdd2 - STEP, vdd2, vdd2 + STEP], tuned.output_cm, "instances",
                            instances=INSTANCES)
    instances = [mismatch.parameters(cell, mismatch.slope(low, high, STEP))
                 for low, cell, high in zip(found[0], found[1], found[2])]

    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    records.save("model_mismatch", {
        "mismatch_header": "_mismatch" in header,
        "seed": os.environ.get("SIGNOFF_SEED"),
        "drawn_sections": sorted(bench.drawn),
        "vset1": vdd1, "vdd2": vdd2, "level": tuned.output_cm, "edge_hz": tuned.edge, "ripple_db": tuned.ripple,
        "kelvin": bench.kelvin,
        "nominal": {section: mismatch.parameters(cell, mismatch.slope(below[section], above[section], STEP))
                    for section, cell in nominal.items()},
        "capacitors": bench.capacitors,
        "instances": instances,
    })
    spread, _ = mismatch.deviations([instances])
    print(f"instances = {len(instances)}")
    print(f"mismatch_header = {int('_mismatch' in header)}")
    print(f"edge_mhz = {tuned.edge / 1e6:.3f}")
    print(f"go_spread_us = {1e6 * spread[:, mismatch.PARAMETERS.index('go')].std(ddof=1):.4f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
