"""The error and noise model against the transistors, at a 150 MHz edge.

The transistor filter is tuned and trimmed first. One gm_cell is then simulated at its rails and common mode (for
a drawn section, as the extraction holds its transistors), the kit capacitors at the corner, and the model
predicts the response and the output noise from those parameters and the netlist's capacitors. The model then
trims vdd2 on its own at the transistors' vdd1, and a trim of either kind that stopped on a bound of its search
is counted in trim_at_bound.
"""

import math
import os

import numpy as np

from model import blocks
from model import filter as model_filter
from model.trim import ModelFilter
from probiq import filter, measure, ngspice, testbench

EDGE = 150e6
NOISE_LOW = 1e6


def kelvin():
    celsius = os.environ.get("SIGNOFF_TEMP")
    if celsius is None:
        raise SystemExit("SIGNOFF_TEMP is not set: run this bench through signoff")
    return 273.15 + float(celsius)


def cells_at(session, tuned, drawn):
    """The model's cell for each section, a drawn one simulated apart, each kind once."""
    kinds = {}
    for section in model_filter.SECTIONS:
        kind = section in drawn
        if kind not in kinds:
            kinds[kind] = blocks.gm_cell(session, tuned.vdd1, tuned.vdd2, tuned.output_cm,
                                         name="cell_drawn" if kind else "cell", drawn=kind)
    return {section: kinds[section in drawn] for section in model_filter.SECTIONS}


def edge_error_pct(model_edge, edge):
    """Size of the model's edge error against the transistors', in percent."""
    if not (math.isfinite(model_edge) and math.isfinite(edge) and edge > 0 and model_edge > 0):
        raise ValueError(f"edges {model_edge} and {edge} Hz can't be compared")
    return 100 * abs(model_edge - edge) / edge


def model_of(session, tuned):
    """The model's network of the tuned filter from this session's block simulations, its cells and the drawn sections."""
    drawn, found = blocks.filter_capacitors(session)
    cells = cells_at(session, tuned, drawn)
    network = model_filter.probiq(cells, found, testbench.SOURCE_OHMS, testbench.SAMPLER_FARADS, kelvin())
    return network, cells, drawn


def group_delay_ns(frequency, transfer):
    return 1e9 * float(model_filter.Prediction(frequency, transfer, np.zeros(len(frequency))).group_delay()[0])


def main():
    session = ngspice.Session()
    bench = filter.Filter(session)
    tuned = bench.tune(EDGE)
    noise_frequency, noise_density = bench.noise(tuned)

    network, cells, drawn = model_of(session, tuned)
    predicted = model_filter.predict(network, tuned.frequency, testbench.SOURCE_OHMS)
    noisy = model_filter.predict(network, noise_frequency, testbench.SOURCE_OHMS)

    model = ModelFilter(session, kelvin(), log=lambda line: print(f"model {line}"))
    model_trim = model.trim(tuned.vdd1)
    bounds = [bound for bound in (bench.bound(tuned), model.bound(model_trim)) if bound]

    error = math.copysign(edge_error_pct(predicted.edge, tuned.edge), predicted.edge - tuned.edge)
    noise = measure.band_noise_rms(noise_frequency, noise_density, NOISE_LOW, tuned.edge)
    model_noise = noisy.noise_rms(NOISE_LOW, tuned.edge)
    print(f"drawn_sections = {len(drawn)}")
    print(f"edge_error_pct = {abs(error):.3f}")
    print(f"edge_error_signed_pct = {error:.3f}")
    print(f"edge_mhz = {tuned.edge / 1e6:.3f}")
    print(f"model_edge_mhz = {predicted.edge / 1e6:.3f}")
    print(f"ripple_db = {tuned.ripple:.4f}")
    print(f"model_ripple_db = {predicted.ripple:.4f}")
    print(f"dc_gain_db = {float(tuned.gain_db[0]):.4f}")
    print(f"model_dc_gain_db = {predicted.dc_gain_db:.4f}")
    print(f"group_delay_ns = {group_delay_ns(tuned.frequency, tuned.transfer):.4f}")
    print(f"model_group_delay_ns = {group_delay_ns(predicted.frequency, predicted.transfer):.4f}")
    print(f"noise_uvrms = {noise * 1e6:.2f}")
    print(f"model_noise_uvrms = {model_noise * 1e6:.2f}")
    print(f"noise_error_pct = {100 * (model_noise - noise) / noise:.2f}")
    for kind, cell in (("", cells["biquad_lq"]), ("drawn_", cells["biquad_hq"] if drawn else None)):
        if cell is None:
            continue
        print(f"cell_{kind}g_ms = {cell.g * 1e3:.4f}")
        print(f"cell_{kind}go_us = {cell.go * 1e6:.4f}")
        print(f"cell_{kind}go_edge_us = {cell.admittance([tuned.edge])[0, 1, 1].real * 1e6:.4f}")
        print(f"cell_{kind}c_in_ff = {cell.c_in * 1e15:.2f}")
        print(f"cell_{kind}c_out_ff = {cell.c_out * 1e15:.2f}")
        print(f"cell_{kind}c_forward_ff = {cell.c_forward * 1e15:.2f}")
        print(f"cell_{kind}c_reverse_ff = {cell.c_reverse * 1e15:.2f}")
    print(f"vset1_v = {tuned.vset1:.4f}")
    print(f"vset2_v = {tuned.vset2:.4f}")
    print(f"vdd2_v = {tuned.vdd2:.4f}")
    print(f"model_vdd2_v = {model_trim.vdd2:.4f}")
    print(f"trim_at_bound = {int(bool(bounds))}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
