"""The datasheet's plots and doc/plots.md, drawn from the tables of the runs of `make plots`."""

import argparse
import functools
import math
import re
import sys
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from scipy import optimize, signal

from plots import tables
from probiq import measure
from probiq.filter import PASSBAND_SHARE

CONFIG = "plots/probiq.toml"
CORNER = "typical"
RUNS = ("response", "wake", "noise")
ORDER = 4
RIPPLE_DB = 0.1
SIZE = (8, 5)          # inches, at DPI
DPI = 100
COLOURS = ("tab:blue", "tab:green", "tab:red", "tab:purple")
NETLIST = "transistors, biquad_hq extracted"


class DrawError(RuntimeError):
    pass


def command(run, folder="build/plots"):
    return f"signoff sim {CONFIG} plot_{run} --corner {CORNER} --samples 0 --out {folder}/{run}"


def run_folder(folder, run):
    return Path(folder) / run / "spec" / f"plot_{run}" / CORNER


def check_extracted(path):
    """Refuse a run folder whose netlist of cells does not hold biquad_hq from its extraction."""
    cells = Path(path) / "cells.spice"
    if not cells.is_file():
        raise DrawError(f"{cells} is missing, so the run's netlist is unknown")
    if not re.search(r"(?m)^\* biquad_hq, extracted by ", cells.read_text()):
        raise DrawError(f"{cells} does not simulate biquad_hq from its extraction")


# reference

@functools.cache
def _prototype():
    return signal.cheby1(ORDER, RIPPLE_DB, 1, analog=True)


def _prototype_db(omega):
    _, response = signal.freqs(*_prototype(), np.atleast_1d(omega))
    return 20 * np.log10(np.abs(response))


@functools.cache
def edge_ratio():
    """Half-power edge of the 0.1 dB Chebyshev prototype over its ripple edge (about 1.213)."""
    return optimize.brentq(lambda omega: _prototype_db(omega)[0] + 10 * math.log10(2), 1, 2, xtol=1e-12)


def chebyshev_db(frequency, edge):
    """Gain of the ideal fourth-order 0.1 dB Chebyshev lowpass whose half-power edge is at edge (Hz)."""
    frequency = np.asarray(frequency, float)
    if not (edge > 0 and math.isfinite(edge)):
        raise measure.MeasureError(f"edge {edge} Hz must be positive")
    if frequency.ndim != 1 or len(frequency) == 0 or not np.all(np.isfinite(frequency)) or np.any(frequency < 0):
        raise measure.MeasureError("frequencies must be a non-empty 1-D array of non-negative values")
    return _prototype_db(frequency / edge * edge_ratio())


# tables of the runs

def read_runs(folder):
    """Every table that the plots need, after checking that each run simulated biquad_hq extracted."""
    paths = {run: run_folder(folder, run) for run in RUNS}
    for path in paths.values():
        check_extracted(path)

    tunings = tables.read(paths["response"] / "tunings.txt", ["target", "edge", "ripple_db"])
    responses = [tables.read(paths["response"] / f"response_{target / 1e6:.0f}.txt", ["frequency", "gain_db"])
                 for target in tunings["target"]]
    return {
        "tunings": tunings,
        "responses": responses,
        "wake": tables.read(paths["wake"] / "wake.txt", ["time", "en", "vdd1", "vdd2", "output_cm"]),
        "wake_summary": tables.row(paths["wake"] / "wake_summary.txt",
                                   ["rise", "wake", "edge_settled", "cm_settled", "vdd1", "vdd2", "output_cm", "edge"]),
        "noise": tables.read(paths["noise"] / "noise.txt", ["frequency", "density", "model_density"]),
        "noise_summary": tables.row(paths["noise"] / "noise_summary.txt", ["edge", "noise", "model_noise"]),
    }


# figures

def _figure(*panels, **options):
    figure = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    return figure, figure.subplots(*panels, **options)


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)


def draw_response(data, path):
    figure, (whole, passband) = _figure(1, 2, gridspec_kw={"width_ratios": [3, 2]})
    for colour, target, edge, response in zip(COLOURS, data["tunings"]["target"], data["tunings"]["edge"], data["responses"]):
        frequency = response["frequency"]
        whole.semilogx(frequency / 1e6, response["gain_db"], color=colour, label=f"tuned to {target / 1e6:.0f} MHz, edge {edge / 1e6:.1f} MHz")
        whole.semilogx(frequency / 1e6, chebyshev_db(frequency, edge), color=colour, linestyle="--", linewidth=0.9)
        inside = frequency <= PASSBAND_SHARE * edge
        passband.plot(frequency[inside] / edge, response["gain_db"][inside], color=colour)

    share = np.linspace(0, PASSBAND_SHARE, 400)
    passband.plot(share, chebyshev_db(share, 1.0), color="black", linestyle="--", linewidth=0.9, label="ideal Chebyshev")
    whole.plot([], [], color="black", linestyle="--", linewidth=0.9, label="ideal Chebyshev at the same edge")

    whole.set(xlim=(10, 1000), ylim=(-60, 5), xlabel="frequency (MHz)", ylabel="gain (dB)", title="Response over the tuning range")
    passband.set(xlim=(0, PASSBAND_SHARE), ylim=(-0.3, 0.2), xlabel="frequency / edge", title="Passband")
    whole.grid(True, which="both", linewidth=0.3)
    passband.grid(True, linewidth=0.3)
    whole.legend(loc="lower left", fontsize=8)
    passband.legend(loc="lower left", fontsize=8)
    _save(figure, path)


def draw_wake(data, path):
    table, summary = data["wake"], data["wake_summary"]
    time = (table["time"] - summary["rise"]) * 1e9
    figure, axes = _figure()
    axes.plot(time, table["en"], color="grey", linewidth=0.9, label="en")
    for colour, name in zip(COLOURS, ("vdd1", "vdd2", "output_cm")):
        axes.plot(time, table[name], color=colour, label=f"{name.replace('_', ' ')}, final {summary[name]:.3f} V")
        axes.axhline(summary[name], color=colour, linestyle=":", linewidth=0.9)
    wake_ns = summary["wake"] * 1e9
    axes.axvline(wake_ns, color="black", linestyle="--", linewidth=0.9)
    axes.annotate(f"woken after {wake_ns:.1f} ns", (wake_ns, 3.0), xytext=(4, 0), textcoords="offset points", fontsize=8)
    axes.set(xlim=(time[0], time[-1]), ylim=(-0.2, 3.5), xlabel="time after en rises (ns)", ylabel="voltage (V)",
             title=f"Wake from a full discharge, tuned to {summary['edge'] / 1e6:.1f} MHz")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    _save(figure, path)


def draw_noise(data, path):
    table, summary = data["noise"], data["noise_summary"]
    figure, axes = _figure()
    axes.semilogx(table["frequency"] / 1e6, table["density"] * 1e9, color=COLOURS[0],
                  label=f"transistors, {summary['noise'] * 1e6:.1f} uVrms from 1 MHz to the edge")
    axes.semilogx(table["frequency"] / 1e6, table["model_density"] * 1e9, color=COLOURS[2], linestyle="--",
                  label=f"model, {summary['model_noise'] * 1e6:.1f} uVrms")
    axes.axvline(summary["edge"] / 1e6, color="black", linestyle=":", linewidth=0.9)
    axes.annotate(f"edge {summary['edge'] / 1e6:.1f} MHz", (summary["edge"] / 1e6, 0), xytext=(-4, 8),
                  textcoords="offset points", xycoords=("data", "axes fraction"), ha="right", fontsize=8)
    axes.set(xlim=(table["frequency"][0] / 1e6, table["frequency"][-1] / 1e6), ylim=(0, None), xlabel="frequency (MHz)",
             ylabel="output noise (nV/sqrt(Hz))", title="Differential output noise")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    _save(figure, path)


PLOTS = {
    "response": ("datasheet_response.png", draw_response),
    "wake": ("datasheet_wake.png", draw_wake),
    "noise": ("datasheet_noise.png", draw_noise),
}


# record

def render(data, commit, date, folder="build/plots"):
    tunings, wake, noise = data["tunings"], data["wake_summary"], data["noise_summary"]
    caption = {run: f"Run `{command(run, folder)}`, {NETLIST}." for run in RUNS}
    text = [
        "# Datasheet plots",
        "",
        f"Generated by `make plots` (plots/draw.py) from the runs of commit {commit} on {date}. "
        "Edit the generator or rerun the target, not this file.",
        "",
        "Each plot is drawn from one run at the typical corner of the whole filter on transistors, with biquad_hq "
        f"simulated from its extraction. The runs are command benches of {CONFIG}, which includes the sign-off "
        "configuration and so uses its circuits and corners. Every bench tunes vset1 and trims vset2 as the "
        "sign-off benches do.",
        "",
        "## Response over the tuning range",
        "",
        f"![response]({PLOTS['response'][0]})",
        "",
        caption["response"] + " The dashed curves are the ideal fourth-order 0.1 dB Chebyshev lowpass with its "
        f"half-power point at the measured edge ({edge_ratio():.4f} times its ripple edge). The measured edge is "
        "3 dB below the gain at 1 MHz. The right panel shows each passband against frequency over its own edge.",
        "",
        "| tuned to | edge reached | ripple to 0.8 of the edge |",
        "|---|---|---|",
        *[f"| {target / 1e6:.0f} MHz | {edge / 1e6:.2f} MHz | {ripple:.3f} dB |"
          for target, edge, ripple in zip(tunings["target"], tunings["edge"], tunings["ripple_db"])],
        "",
        "## Wake-up",
        "",
        f"![wake]({PLOTS['wake'][0]})",
        "",
        caption["wake"] + f" The filter is tuned to 150 MHz (edge {wake['edge'] / 1e6:.2f} MHz) and en rises at "
        f"{wake['rise'] * 1e9:.0f} ns on a fully discharged filter. The dotted lines are the final values from the "
        "operating point of the tuned filter. The wake ends when the edge, read from both rails through their "
        "measured sensitivities, is within 2 % of final and the output common mode within 20 mV.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| wake time | {wake['wake'] * 1e9:.1f} ns |",
        f"| edge within 2 % | {wake['edge_settled'] * 1e9:.1f} ns |",
        f"| output common mode within 20 mV | {wake['cm_settled'] * 1e9:.1f} ns |",
        f"| final vdd1, vdd2, output common mode | {wake['vdd1']:.3f} V, {wake['vdd2']:.3f} V, {wake['output_cm']:.3f} V |",
        "",
        "## Output noise",
        "",
        f"![noise]({PLOTS['noise'][0]})",
        "",
        caption["noise"] + f" The spectrum is from .noise at the 150 MHz tuning (edge {noise['edge'] / 1e6:.2f} MHz). "
        "The dashed curve is the model's prediction of the same spectrum, built in the same run from one gm_cell's "
        "simulations and the netlist's capacitors.",
        "",
        "| from 1 MHz to the edge | value |",
        "|---|---|",
        f"| transistors, from .noise | {noise['noise'] * 1e6:.1f} uVrms |",
        f"| model | {noise['model_noise'] * 1e6:.1f} uVrms |",
        "",
        "The layout picture (biquad_hq_layout.png) is made by `make picture` and is not part of this record.",
        "",
    ]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plots.draw")
    parser.add_argument("folder")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--output", default="doc")
    args = parser.parse_args(argv)

    try:
        data = read_runs(args.folder)
    except (DrawError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2

    output = Path(args.output)
    for name, draw in PLOTS.values():
        draw(data, output / name)
    (output / "plots.md").write_text(render(data, args.commit, args.date, args.folder))
    print(f"plots: {len(PLOTS)} plots and plots.md written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
