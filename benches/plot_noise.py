"""Output noise at the 150 MHz tuning from .noise and from the model, written as a table for the datasheet's plots."""

from pathlib import Path

import numpy as np

from benches import model
from model import filter as model_filter
from plots import tables
from probiq import filter, measure, ngspice, testbench

def main():
    session = ngspice.Session()
    bench = filter.Filter(session)
    tuned = bench.tune(model.EDGE)
    frequency, density = bench.noise(tuned)
    network, _, _ = model.model_of(session, tuned)
    predicted = model_filter.predict(network, frequency, testbench.SOURCE_OHMS)

    folder = Path(session.folder)
    tables.write(folder / "noise.txt", {"frequency": frequency, "density": density,
                                        "model_density": np.sqrt(predicted.noise_density)})
    noise = measure.band_noise_rms(frequency, density, model.NOISE_LOW, tuned.edge)
    model_noise = predicted.noise_rms(model.NOISE_LOW, tuned.edge)
    tables.write(folder / "noise_summary.txt", {"edge": [tuned.edge], "noise": [noise], "model_noise": [model_noise]})
    print(f"noise_uvrms = {noise * 1e6:.2f}")
    print(f"model_noise_uvrms = {model_noise * 1e6:.2f}")
    print(f"edge_mhz = {tuned.edge / 1e6:.3f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")

if __name__ == "__main__":
    main()
