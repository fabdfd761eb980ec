"""Long records on the error and noise model, read from the runs of `make records` into doc/model_records.md."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy import signal

from probiq import crossings, measure, testbench, tuning

from . import filter as model_filter
from . import mismatch
from .cell import ModelError
from .trim import FREQUENCY

CONFIG = "records/model.toml"
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
BENCHES = ("model_sweep", "model_tuning")
MISMATCH = "model_mismatch"
NOMINAL = "typical"
SAMPLES = "samples"
SAMPLE_RUNS = 2
MODEL_SAMPLES = 100
MODEL_SEED = 1
RIPPLE_DB = 0.1
ORDER = 4
COMMAND = "signoff sim {config} {bench} --corner {corner} --samples {samples} --out {folder}/{where}/{bench}"

# the transistors' figure that the mismatch record is set against
TRANSISTOR_GAIN_DB = 39.01
TRANSISTOR_SAMPLES = 10
TRANSISTOR_MISSES = 1
TRANSISTOR_RUN = "sample 6 of the sign-off's dc_gain_mismatch row at typical, commit 9b5add9, biquad_hq extracted"


class RecordError(RuntimeError):
    pass


# results of a bench run

def save(bench, data, folder=None):
    """Write a bench's results as BENCH.json in its run folder."""
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ".")
    (folder / f"{bench}.json").write_text(json.dumps({"bench": bench, **data}, default=_plain))


def _plain(value):
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    if isinstance(value, (set, tuple)):
        return list(value)
    raise TypeError(f"{type(value).__name__} is not written to a record")


def load(path, bench):
    """The results that one run of bench wrote. A missing, garbled or foreign file raises RecordError."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise RecordError(f"no results ({error.strerror}: {path})") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} is garbled ({error})") from None
    if not isinstance(data, dict) or data.get("bench") != bench:
        raise RecordError(f"{path} holds no results of {bench}")
    return data


def number(entry, key, where):
    """A finite number from a dict of results."""
    value = entry.get(key) if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{where}: {key} is {value!r}, not a finite number")
    return float(value)


def items(data, key, where):
    found = data.get(key)
    if not isinstance(found, list) or not found:
        raise RecordError(f"{where}: no {key}")
    return found


# measurements on the model's responses

def peak_delay(prediction):
    """Highest group delay from the lowest frequency up to the edge, in seconds."""
    inside = prediction.frequency <= prediction.edge
    if inside.sum() < 2:
        raise measure.MeasureError("fewer than two frequencies up to the edge")
    return float(prediction.group_delay()[inside].max())


def ideal(frequency, edge):
    """Transfer of the fourth-order 0.1 dB Chebyshev lowpass whose edge, 3 dB under its DC gain, lies at edge."""
    if not edge > 0:
        raise measure.MeasureError(f"edge {edge} Hz is not positive")
    frequency = np.asarray(frequency, float)
    prototype = np.logspace(-1, 1, 4001)
    _, response = signal.freqs(*signal.cheby1(ORDER, RIPPLE_DB, 1.0, analog=True), worN=prototype)
    scale = measure.edge_hz(prototype, 20 * np.log10(np.abs(response)))
    _, transfer = signal.freqs(*signal.cheby1(ORDER, RIPPLE_DB, 2 * np.pi * edge / scale, analog=True),
                               worN=2 * np.pi * frequency)
    return transfer


# reading the runs

def run_folder(folder, where, bench):
    return Path(folder) / where / bench


def results(folder, where, bench, corner, log_name=None):
    """The results of one run, or the reason that it has none: (data, netlist, fault)."""
    log = Path(folder) / where / f"{log_name or bench}.log"
    run = crossings.read_run(log, bench, corner)
    if run.fault:
        return None, run.netlist, run.fault
    if not run.netlist:
        return None, None, "the log does not say that the schematic was simulated"
    try:
        return load(run_folder(folder, where, bench) / "spec" / bench / corner / f"{bench}.json", bench), run.netlist, None
    except RecordError as error:
        return None, run.netlist, str(error)


def sample_results(folder):
    """Each mismatch sample run's results, or its fault, as (data, fault) pairs, and the netlist."""
    log = Path(folder) / SAMPLES / f"{MISMATCH}.log"
    run = crossings.read_run(log, MISMATCH, f"{NOMINAL} mismatch")
    netlist = run.netlist
    if netlist:
        # the summary line names the samples together, and each sample's folder holds its netlist of cells
        cells = crossings.extracted_cells(log, MISMATCH, f"{NOMINAL}_sample_1")
        netlist = ", ".join(["schematic", *(f"{cell} extracted" for cell in cells)])
    found = []
    for seed in range(1, SAMPLE_RUNS + 1):
        where = run_folder(folder, SAMPLES, MISMATCH) / "spec" / MISMATCH / f"{NOMINAL}_sample_{seed}"
        if run.fault:
            found.append((None, run.fault))
            continue
        try:
            data = load(where / f"{MISMATCH}.json", MISMATCH)
        except RecordError as error:
            found.append((None, str(error)))
            continue
        if data.get("mismatch_header") is not True or str(data.get("seed")) != str(seed):
            found.append((None, f"sample {seed} did not run under a mismatch header with seed {seed}"))
            continue
        found.append((data, None))
    return found, netlist


def _entries(data, bench, corner, listed, named, label):
    """(key, entry, where) for every entry of a run's list, with the reason text as entry for a failed one."""
    for entry in items(data, listed, f"{bench} at {corner}"):
        key = number(entry, named, f"{bench} at {corner}")
        if "failed" in entry:
            yield key, str(entry["failed"]), None
        else:
            yield key, entry, f"{bench} at {corner}, {label(key)}"


def sweep_points(data, corner):
    """(vset1, point dict or the reason it failed) for every point of a sweep."""
    found = []
    for vset1, point, where in _entries(data, "model_sweep", corner, "points", "vset1", lambda key: f"vset1 {key:.2f} V"):
        if where is None:
            found.append((vset1, point))
            continue
        figures = {key: number(point, key, where) for key in ("vdd2", "edge_hz", "ripple_db", "g", "go", "level")}
        if figures["vdd2"] > vset1:
            raise RecordError(f"{where}: vdd2 {figures['vdd2']:.4f} V lies above vdd1")
        found.append((vset1, {**figures, "offset": vset1 - figures["vdd2"]}))
    return found


def tunings(data, corner):
    found = []
    for target, entry, where in _entries(data, "model_tuning", corner, "tunings", "target_hz",
                                         lambda key: f"{key / 1e6:.0f} MHz"):
        if where is None:
            found.append((target, entry))
            continue
        figures = {key: number(entry, key, where) for key in
                   ("vset1", "vdd2", "edge_hz", "ripple_db", "dc_gain_db", "group_delay_s", "group_delay_peak_s")}
        for key in ("frequency", "gain_db"):
            values = np.asarray(entry.get(key, []), float)
            if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
                raise RecordError(f"{where}: no usable {key}")
            figures[key] = values
        if len(figures["frequency"]) != len(figures["gain_db"]):
            raise RecordError(f"{where}: frequency and gain_db differ in length")
        found.append((target, figures))
    return found


def mismatch_record(nominal, sample_runs, count=MODEL_SAMPLES, seed=MODEL_SEED):
    """The spread, the model's samples and their summaries, from the nominal run and the sample runs."""
    if nominal.get("mismatch_header") is not False:
        raise RecordError("the nominal run of model_mismatch ran under a mismatch header")
    rows, runs = mismatch.deviations([items(data, "instances", "a sample run") for data in sample_runs])
    cov = mismatch.covariance(rows, runs)
    cells = nominal.get("nominal")
    if not isinstance(cells, dict) or set(cells) != set(model_filter.SECTIONS):
        raise RecordError("the nominal run holds no cell for each section")
    capacitors = [(_terminal(a), _terminal(b), float(farads)) for a, b, farads in items(nominal, "capacitors", "nominal")]
    kelvin = number(nominal, "kelvin", "nominal")

    def predict(placed):
        network = model_filter.probiq(placed, capacitors, testbench.SOURCE_OHMS, testbench.SAMPLER_FARADS, kelvin)
        return model_filter.predict(network, FREQUENCY, testbench.SOURCE_OHMS, noise=False)

    centre = mismatch.trimmed({section: [mismatch.cell_of(cells[section])] * model_filter.CELLS
                               for section in model_filter.SECTIONS}, predict)
    found = mismatch.samples(cells, cov, predict, count, seed)
    good = [sample for sample in found if not isinstance(sample, str)]
    summaries = {}
    if len(good) >= 2:
        summaries = {
            "worst_gain_db": mismatch.summary([sample.worst_gain_db for sample in good], "min", mismatch.GAIN_LIMIT),
            "ripple_db": mismatch.summary([sample.ripple for sample in good], "max"),
            "shift_mv": mismatch.summary([1e3 * sample.shift for sample in good], "abs"),
            "edge_mhz": mismatch.summary([sample.edge / 1e6 for sample in good], None),
        }
    sigma = np.sqrt(np.diag(cov))
    return {"rows": len(rows), "runs": runs, "sigma": dict(zip(mismatch.PARAMETERS, sigma)), "centre": centre,
            "samples": found, "summaries": summaries, "cells": cells}


def _terminal(value):
    if value is None:
        return None
    if not isinstance(value, list) or len(value) != 2:
        raise RecordError(f"unreadable capacitor terminal {value!r}")
    return value[0], int(value[1])


# the record

def collect(folder):
    """Everything that the record shows, read from the runs in folder, and the reasons of every failure."""
    failures = []
    sweeps, tuned, netlists, drawn = {}, {}, {}, set()
    for corner in CORNERS:
        for bench, into, reader in (("model_sweep", sweeps, sweep_points), ("model_tuning", tuned, tunings)):
            data, netlist, fault = results(folder, corner, bench, corner)
            netlists[(bench, corner)] = netlist
            drawn.add(tuple((data or {}).get("drawn_sections", ())))
            if fault is None:
                try:
                    into[corner] = reader(data, corner)
                except RecordError as error:
                    fault = str(error)
            if fault:
                failures.append(f"{bench} at {corner}: {fault}")
                continue
            failures += [f"{bench} at {corner}, {_where(bench, key)}: {entry}"
                         for key, entry in into[corner] if isinstance(entry, str)]

    spread = None
    nominal, netlist, fault = results(folder, NOMINAL, MISMATCH, NOMINAL)
    netlists[(MISMATCH, NOMINAL)] = netlist
    samples, netlists[(MISMATCH, SAMPLES)] = sample_results(folder)
    for seed, (_, sample_fault) in enumerate(samples, 1):
        if sample_fault:
            failures.append(f"{MISMATCH} sample {seed}: {sample_fault}")
    if fault:
        failures.append(f"{MISMATCH} at {NOMINAL} (nominal): {fault}")
    elif all(data is not None for data, _ in samples):
        try:
            spread = mismatch_record(nominal, [data for data, _ in samples])
        except (RecordError, ModelError, measure.MeasureError, tuning.TuningError) as error:
            failures.append(f"mismatch record: {error}")
    if spread:
        failures += [f"model mismatch sample {number}: {sample}"
                     for number, sample in enumerate(spread["samples"], 1) if isinstance(sample, str)]
    drawn.update(tuple(data.get("drawn_sections", ())) for data in [nominal, *(data for data, _ in samples)] if data)
    return {"sweeps": sweeps, "tunings": tuned, "spread": spread, "netlists": netlists, "drawn": drawn}, failures


def _where(bench, key):
    return f"vset1 {key:.2f} V" if bench == "model_sweep" else f"{key / 1e6:.0f} MHz"


def _cell(entry, format):
    if entry is None:
        return "not run"
    if isinstance(entry, str):
        return "failed"
    return format(entry)


def sweep_table(sweeps, title, format):
    grid = sorted({vset1 for points in sweeps.values() for vset1, _ in points})
    text = [f"| vset1 (V) | {' | '.join(CORNERS)} |", "|---|" + "---|" * len(CORNERS)]
    for vset1 in grid:
        row = [_cell(dict(sweeps[corner]).get(vset1) if corner in sweeps else None, format) for corner in CORNERS]
        text.append(f"| {vset1:.2f} | {' | '.join(row)} |")
    return [title, "", *text, ""]


def render(found, failures, commit, date, figures):
    sweeps, tuned, spread = found["sweeps"], found["tunings"], found["spread"]
    text = [
        "# Records on the error and noise model",
        "",
        f"Generated by `make records` (model/records.py) from the runs of commit {commit} on {date}. "
        "Edit the generator or rerun the target, not this file.",
        "",
        "Every figure here comes from the model (model/), not from the transistors. Its cell parameters come from "
        "block simulations, made in the same run, of the schematic gm_cell" + drawn_text(found["drawn"]) + ". "
        "The kit capacitors are simulated at the corner. The model takes vset1 and vset2 as the rails themselves, so the regulators' "
        "offset of a few millivolts is not in these figures. The cells sit at the output of vcm_ref on the same "
        "vdd1, and vdd2 is trimmed on the model for the flattest passband from 1 MHz to 0.8 of the edge, never "
        "above vdd1, by the same search that trims the transistor filter.",
        "",
        "## Edge against vset1",
        "",
        "At each vset1 the model has vdd1 = vset1 and its own vdd2 trim. The grid runs from 1.45 to 2.9 V in "
        "50 mV steps. The trim's last grid has steps of about 1 mV, which is why the offsets repeat from corner "
        "to corner. The model has no regulators, so it reaches vset1 = 2.9 V at every corner, whereas the "
        "transistors' edge bench stops at the last vset1 that both regulators hold.",
        "",
        f"![Edge against vset1 on the model at every corner]({figures['edge']})",
        "",
    ]
    text += sweep_table(sweeps, "The model's -3 dB edge in MHz:", lambda point: f"{point['edge_hz'] / 1e6:.1f}")
    text += sweep_table(sweeps, "The model's trim offset vdd1 - vdd2 in mV:", lambda point: f"{1e3 * point['offset']:.1f}")
    text += sweep_table(sweeps, "The model's passband ripple at its trim in dB:", lambda point: f"{point['ripple_db']:.3f}")

    text += [
        "## Response over the tuning range",
        "",
        "At each corner the model is tuned by the secant search on vset1 that tunes the transistor filter, with "
        "vdd2 trimmed afresh at every step, until its edge lies within 0.2 % of 120, 150 and 180 MHz. The DC gain "
        "is the filter's, from the 100 ohm source to the sampler. The group delay is given at 1 MHz and at its "
        "peak below the edge. Every figure of the table is the model's.",
        "",
        "| corner | target | vset1 (V) | vdd2 (V) | edge (MHz) | ripple (dB) | DC gain (dB) | delay at 1 MHz (ns) "
        "| peak delay (ns) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for target, entry in tuned.get(corner, [(None, None)]):
            label = f"{target / 1e6:.0f} MHz" if target else ""
            if not isinstance(entry, dict):
                text.append(f"| {corner} | {label} | {_cell(entry, str)} | | | | | | |")
                continue
            text.append(f"| {corner} | {label} | {entry['vset1']:.4f} | {entry['vdd2']:.4f} | "
                        f"{entry['edge_hz'] / 1e6:.2f} | {entry['ripple_db']:.3f} | {entry['dc_gain_db']:.3f} | "
                        f"{1e9 * entry['group_delay_s']:.2f} | {1e9 * entry['group_delay_peak_s']:.2f} |")
    text += [
        "",
        "The picture holds the typical tunings against the ideal fourth-order 0.1 dB Chebyshev lowpass with the "
        "same edge (scipy.signal.cheby1), on the left whole and on the right as the model less the ideal up to "
        "1.2 times the edge.",
        "",
        f"![Typical responses of the model against the ideal Chebyshev lowpass]({figures['response']})",
        "",
    ]
    text += mismatch_text(spread)
    text += ["## Failed runs", ""]
    text += [f"- {failure}" for failure in failures] if failures else ["None: every run, point and sample gave its figures."]
    text += [
        "",
        "## What was run",
        "",
        "`make records` runs these, two at a time, each with its own out folder under build/records:",
        "",
        *[f"- `{COMMAND.format(config=CONFIG, bench=bench, corner='CORNER', samples=0, folder='build/records', where='CORNER')}` "
          f"at every corner" for bench in BENCHES],
        f"- `{COMMAND.format(config=CONFIG, bench=MISMATCH, corner=NOMINAL, samples=0, folder='build/records', where=NOMINAL)}`",
        "",
        "and then, alone because signoff runs its two samples at once,",
        "",
        f"- `{COMMAND.format(config=CONFIG, bench=MISMATCH, corner=NOMINAL, samples=SAMPLE_RUNS, folder='build/records', where=SAMPLES)}`",
        "",
        f"The runs' netlists, as their logs name them: {'; '.join(sorted(set(filter(None, found['netlists'].values()))) or ['none'])}. "
        "The model's mismatch samples are drawn in model/records.py from the files that those "
        "runs wrote. "
        "No transistor filter is simulated for these records, and no HD3 record is kept on the model.",
        "",
    ]
    return "\n".join(text)


def drawn_text(drawn):
    if drawn == {("biquad_hq",)}:
        return (", and of the drawn cell (its transistors with pre_layout=0) for biquad_hq's four places, because "
                "biquad_hq is extracted. Its capacitors are read from the netlist that the run simulates, "
                "biquad_hq's extraction included")
    if drawn == {()}:
        return ". Its capacitors are read from the netlist that the run simulates, where both sections are schematics"
    return (f". The runs disagree on which sections are extracted ({sorted(drawn)}), so the record mixes "
            "netlists. Its capacitors are read from each run's own netlist")


def mismatch_text(spread):
    instances = f"{spread['rows'] // spread['runs']} " if spread else ""
    text = [
        "## DC gain and ripple under mismatch",
        "",
        f"One deck of {instances}schematic gm_cell instances is simulated under the kit's mismatch models in "
        f"each of {SAMPLE_RUNS} sample runs (seeds 1 to {SAMPLE_RUNS}) at typical, every instance with its own "
        "draws, at the rails where the model of that sample run tunes to 150 MHz. Each instance gives g, go, the "
        "four capacitances, and go's slope against vdd2 from cells 5 mV either side of the trim. The spread is "
        "taken about the mean of each run and pooled. The nominal run, which has no mismatch, gives the nominal "
        "cells and is never taken for a spread.",
        "",
    ]
    if spread is None:
        return text + ["The record could not be made: see the failed runs below.", ""]
    units = {"g": ("uS", 1e6), "go": ("uS", 1e6), "c_in": ("fF", 1e15), "c_out": ("fF", 1e15),
             "c_forward": ("fF", 1e15), "c_reverse": ("fF", 1e15), "slope": ("uS/mV", 1e3)}
    text += ["The nominal cells below are the model's, from the nominal run's block simulations. The sigma is that "
             "of the simulated schematic instances.",
             "",
             f"| parameter | nominal, schematic cell | nominal, drawn cell | sigma of {spread['rows']} instances |",
             "|---|---|---|---|"]
    for name in mismatch.PARAMETERS:
        unit, scale = units[name]
        values = [spread["cells"][section][name] * scale for section in ("biquad_lq", "biquad_hq")]
        text.append(f"| {name} | {values[0]:.4g} {unit} | {values[1]:.4g} {unit} | {spread['sigma'][name] * scale:.3g} {unit} |")
    centre = spread["centre"]
    good = [sample for sample in spread["samples"] if not isinstance(sample, str)]
    text += [
        "",
        f"Each of the {MODEL_SAMPLES} model samples draws eight cells (numpy seed {MODEL_SEED}) from a normal "
        "distribution with the covariance of the instances, about the nominal schematic cell in biquad_lq and "
        "the nominal drawn cell in biquad_hq. One vdd2 shift, shared by all eight cells, is then trimmed for the "
        "flattest passband, with go moving along each cell's own slope and everything else held. The nominal "
        f"cells alone trim at a shift of {1e3 * centre.shift:+.2f} mV with {centre.ripple:.4f} dB ripple, and "
        f"their DC gain there is {centre.worst_gain_db:.2f} dB.",
        "",
        "The model's samples:",
        "",
        "| figure | mean | sigma | worst | below 40 dB |",
        "|---|---|---|---|---|",
    ]
    labels = {"worst_gain_db": "worst cell's DC gain, 20 log10(g / abs(go)) (dB)", "ripple_db": "ripple (dB)",
              "shift_mv": "vdd2 shift of the trim, worst as the largest magnitude (mV)", "edge_mhz": "edge (MHz)"}
    for key, label in labels.items():
        figures = spread["summaries"].get(key)
        if figures is None:
            continue
        beyond = "" if figures["beyond"] is None else f"{figures['beyond']} of {len(good)}"
        worst = "" if figures["worst"] is None else f"{figures['worst']:.3f}"
        text.append(f"| {label} | {figures['mean']:.3f} | {figures['sigma']:.3f} | {worst} | {beyond} |")
    text += [
        "",
        f"{len(good)} of the {MODEL_SAMPLES} samples trimmed. The MIM capacitors and wire loads keep their "
        "nominal values in every sample.",
        "",
    ]
    gains = spread["summaries"].get("worst_gain_db")
    if gains:
        low, high = mismatch.interval(gains["beyond"], len(good))
        transistor_low, transistor_high = mismatch.interval(TRANSISTOR_MISSES, TRANSISTOR_SAMPLES)
        text += [
            f"The transistors' dc_gain_mismatch row reads {TRANSISTOR_GAIN_DB:.2f} dB worst of {TRANSISTOR_SAMPLES} "
            f"samples ({TRANSISTOR_RUN}), with {TRANSISTOR_MISSES} of {TRANSISTOR_SAMPLES} below 40 dB. That row "
            "takes the worst of the 120, 150 and 180 MHz trims of each sample, and the model's samples are trimmed "
            "at 150 MHz alone, so the two are not quite the same figure. The 95 % interval of the share below "
            f"40 dB is {100 * transistor_low:.1f} to {100 * transistor_high:.0f} % from the transistors' samples "
            f"and {100 * low:.2f} to {100 * high:.1f} % from the model's {gains['beyond']} of {len(good)}. "
            + ("The two intervals overlap, so the transistors' samples neither confirm nor refute the model's share."
               if low <= transistor_high and transistor_low <= high else
               "The two intervals do not overlap, so the model's spread disagrees with the transistors'."),
            "",
        ]
    return text


# pictures

def _figure(width, height):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot, pyplot.figure(figsize=(width, height), dpi=80)


def edge_picture(sweeps, path):
    pyplot, figure = _figure(6, 3.6)
    axes = figure.add_subplot()
    for corner in CORNERS:
        points = [(vset1, point["edge_hz"] / 1e6) for vset1, point in sweeps.get(corner, []) if isinstance(point, dict)]
        if points:
            axes.plot(*zip(*points), marker=".", label=corner)
    axes.axhspan(120, 180, color="0.9", zorder=0)
    axes.set_xlabel("vset1 = vdd1 (V)")
    axes.set_ylabel("-3 dB edge (MHz)")
    axes.set_title("Model, cells from block simulations: edge against vset1, vdd2 trimmed", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)


def response_picture(tuned, path):
    pyplot, figure = _figure(8, 3.4)
    whole, error = figure.subplots(1, 2)
    for target, entry in tuned:
        if not isinstance(entry, dict):
            continue
        frequency, gain = entry["frequency"], entry["gain_db"]
        reference = 20 * np.log10(np.abs(ideal(frequency, entry["edge_hz"])))
        line, = whole.semilogx(frequency / 1e6, gain, label=f"model, {target / 1e6:.0f} MHz")
        whole.semilogx(frequency / 1e6, reference, color=line.get_color(), linestyle=":", linewidth=1)
        band = frequency <= 1.2 * entry["edge_hz"]
        error.semilogx(frequency[band] / 1e6, gain[band] - reference[band], color=line.get_color())
    whole.set_ylim(-40, 3)
    whole.set_xlabel("frequency (MHz)")
    whole.set_ylabel("gain (dB), dotted: ideal")
    whole.set_title("Model at typical, cells from block simulations", fontsize=9)
    whole.legend(fontsize=8)
    error.set_xlabel("frequency (MHz)")
    error.set_ylabel("model less ideal (dB)")
    error.set_title("Model less ideal Chebyshev, up to 1.2 times the edge", fontsize=9)
    for axes in (whole, error):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.records")
    parser.add_argument("action", choices=["runs", "record"])
    parser.add_argument("folder")
    parser.add_argument("--commit")
    parser.add_argument("--date")
    parser.add_argument("--output")
    args = parser.parse_args(argv)

    if args.action == "runs":
        logs = [f"{args.folder}/{corner}/{bench}.log" for corner in CORNERS for bench in BENCHES]
        print(" ".join([*logs, f"{args.folder}/{NOMINAL}/{MISMATCH}.log"]))
        return 0
    if not (args.commit and args.date and args.output):
        parser.error("record needs --commit, --date and --output")

    output = Path(args.output)
    figures = {"edge": f"{output.stem}_edge.png", "response": f"{output.stem}_response.png"}
    found, failures = collect(args.folder)
    edge_picture(found["sweeps"], output.parent / figures["edge"])
    response_picture(found["tunings"].get(NOMINAL, []), output.parent / figures["response"])
    output.write_text(render(found, failures, args.commit, args.date, figures))
    for failure in failures:
        print(f"records: {failure}", file=sys.stderr)
    print(f"records: {len(failures)} failures, written to {output}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
