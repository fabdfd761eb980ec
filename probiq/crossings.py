"""Record of each block's shortest bench at the crossings of the corner ranges, read from the logs of `make crossings`."""

import argparse
import dataclasses
import math
import re
import sys
import tomllib
from pathlib import Path

# shortest bench of each block, in the order of the record
BENCHES = {
    "supply_trip": ("supply_monitor", "Sweeps the supply slowly up and down and reads the detector's two thresholds."),
    "startup": ("bias_gen", "Starts the reference from en and from the supply ramps."),
    "stability": ("rail_pair, rail_regulator, error_amp", "Breaks each regulator loop, with the filter tuned to 120 and 180 MHz as its load."),
    "gm_gain": ("gm_cell", "Reads the DC gain of eight cells at the filter's own trim for 120, 150 and 180 MHz."),
    "ripple": ("biquad_lq, biquad_hq, vcm_ref", "Tunes the filter once to 150 MHz, with vcm_ref setting the input common mode. "
               "It is the shortest tuned bench, because noise makes the same search and adds a .noise run."),
    "function": ("probiq", "Wakes the whole circuit from en and passes a two-tone transient."),
}

COMMAND = "signoff sim {config} {bench} --corner {crossing} --samples 0 --out {folder}/{crossing}/{bench}"


class RecordError(RuntimeError):
    pass


@dataclasses.dataclass
class Run:
    figures: dict
    netlist: str | None = None
    fault: str | None = None


@dataclasses.dataclass
class Line:
    block: str
    bench: str
    crossing: str
    figure: str
    value: str
    limit: str
    status: str
    netlist: str
    binding: bool


def _read_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"can't read {path}: {error}") from error


def configuration(path, root=Path(".")):
    """The crossings (the configuration's own corners) and every [[spec]] row of it and its includes."""
    own = _read_toml(root / path)
    crossings = own.get("corner", [])
    if not crossings:
        raise RecordError(f"{path} names no corner to cross")
    specs, seen, settings = [], {str(path)}, own
    while True:
        specs += settings.get("spec", [])
        include = settings.get("include")
        if include is None:
            break
        if str(include) in seen:
            raise RecordError(f"{include} includes itself")
        seen.add(str(include))
        settings = _read_toml(root / include)
    if not specs:
        raise RecordError(f"{path} and its includes hold no [[spec]] row")
    return crossings, specs


def bench_rows(specs, bench):
    """The rows judged on one bench's figures. Mismatch rows are left out, because the runs take no samples."""
    return [spec for spec in specs if spec["figure"].split(".", 1)[0] == bench and not spec.get("samples")]


def run_names(crossings, benches=BENCHES):
    return [f"{crossing['name']}/{bench}" for crossing in crossings for bench in benches]


def extracted_cells(path, bench, crossing):
    """Cells that the run simulated from an extraction, as its netlist of cells names them.

    signoff's closing line names only the cells it took from schematics, so the run folder beside the log
    (build/crossings/CROSSING/BENCH/) is read for the rest.
    """
    cells = path.with_suffix("") / "spec" / bench / crossing / "cells.spice"
    if not cells.is_file():
        return []
    return re.findall(r"(?m)^\* (\S+), extracted by ", cells.read_text())


def read_run(path, bench, crossing):
    """The figures that one `signoff sim` run printed, the netlist it names, or the reason it gave none."""
    try:
        text = path.read_text()
    except OSError as error:
        return Run({}, fault=f"no log ({error.strerror})")

    summaries = re.findall(rf"(?m)^{re.escape(bench)} {re.escape(crossing)}: (.*)$", text)
    netlist = "schematic" if re.search(r"(?m)^Not a sign-off\. Schematic of ", text) else None
    if netlist:
        netlist = ", ".join([netlist, *(f"{cell} extracted" for cell in extracted_cells(path, bench, crossing))])
    if len(summaries) != 1:
        return Run({}, netlist, f"the log holds {len(summaries)} summary lines for {bench} at {crossing}, not one")
    pairs = [re.fullmatch(r"([A-Za-z_]\w*)=(\S+)", word) for word in summaries[0].split(", ")]
    if not any(pairs):
        return Run({}, netlist, summaries[0])
    return Run({pair[1]: pair[2] for pair in pairs if pair}, netlist)


def limit_text(spec, crossing):
    low, high, unit = spec.get("min"), spec.get("max"), spec.get("unit", "")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g} {unit}"
    elif low is not None:
        text = f"at least {low:g} {unit}"
    elif high is not None:
        text = f"at most {high:g} {unit}"
    else:
        return "none, reported"
    if spec.get("stretch"):
        text += ", stretch"
    if "corners" in spec and crossing not in spec["corners"]:
        text += f", at {' and '.join(spec['corners'])} only"
    return text


def judge(spec, crossing, value):
    """met, missed or reported, and whether the row binds at this crossing."""
    low, high = spec.get("min"), spec.get("max")
    binding = not spec.get("stretch") and crossing in spec.get("corners", [crossing]) and (low, high) != (None, None)
    if (low, high) == (None, None):
        return "reported", binding
    within = (low is None or value >= low) and (high is None or value <= high)
    return ("met" if within else "missed"), binding


def record(config, folder, root=Path("."), benches=BENCHES):
    """Every line of the record, and the reasons of the failed ones."""
    crossings, specs = configuration(config, root)
    lines, failures = [], []
    for bench, (block, _) in benches.items():
        rows = bench_rows(specs, bench)
        if not rows:
            raise RecordError(f"no row of the specification reads a figure of {bench}")
        for crossing in (corner["name"] for corner in crossings):
            run = read_run(root / folder / crossing / f"{bench}.log", bench, crossing)
            fault = run.fault or (None if run.netlist else "the log does not say that the schematic was simulated")
            if fault:
                failures.append(f"{bench} at {crossing}: {fault}")
            for spec in rows:
                name = spec["figure"].split(".", 1)[1]
                printed = run.figures.get(name, "")
                value = _number(printed)
                if fault:
                    status, binding = "failed", True
                elif value is None:
                    failures.append(f"{bench} at {crossing}: " + (f"{name} printed as {printed}" if printed else f"no {name} printed"))
                    status, binding = "failed", True
                else:
                    status, binding = judge(spec, crossing, value)
                lines.append(Line(block, bench, crossing, name, printed, limit_text(spec, crossing), status, run.netlist or "", binding))
    return crossings, lines, failures


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def unmet(lines):
    return [line for line in lines if line.binding and line.status in ("missed", "failed")]


def render(config, folder, crossings, lines, failures, commit, date, benches=BENCHES):
    missed = unmet(lines)
    text = [
        "# Crossings of the corner ranges",
        "",
        f"Generated by `make crossings` (probiq/crossings.py) from the runs of commit {commit} on {date}. "
        "Edit the generator or rerun the target, not this file.",
        "",
        "The sign-off corners pair slow transistors with wcs passives and fast ones with bcs, and hold the supply "
        "at 3.0 V when slow and 3.6 V when fast. Before the corners count as closed, each block's shortest bench "
        "is also run once at the crossings that the ranges allow. These runs are kept out of CI, which runs "
        "every configuration in signoff/ whole. The crossings are the corners of "
        f"{config}, which includes the sign-off configuration and so reuses its benches, circuits and rows. "
        "The reason for each crossing is given beside it there.",
        "",
        "| crossing | process | vdda | temperature | res, cap, hbt |",
        "|---|---|---|---|---|",
    ]
    for corner in crossings:
        passives = ", ".join(corner.get(part, "typ") for part in ("res", "cap", "hbt"))
        text.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | {passives} |")
    text += [
        "",
        "Each block is run on the shortest bench that exercises it.",
        "",
        "| block | bench | what the bench does |",
        "|---|---|---|",
        *[f"| {block} | {bench} | {about} |" for bench, (block, about) in benches.items()],
        "",
        "## Results",
        "",
        "Every figure is from the schematic, with the cells that its netlist column names extracted, and is judged against the specification's "
        "limit as read from the locked limits that the configuration includes. A limit that holds at other "
        "corners only, or a stretch goal, is shown and does not bind here.",
        "",
        "| block | bench | crossing | figure | value | limit | status | netlist |",
        "|---|---|---|---|---|---|---|---|",
    ]
    text += [f"| {line.block} | {line.bench} | {line.crossing} | {line.figure} | {line.value} | {line.limit} | "
             f"{line.status} | {line.netlist} |" for line in lines]
    binding = sum(line.binding for line in lines)
    text += ["", f"{len(missed)} of the {binding} binding lines are missed or failed." if missed else
             f"All {binding} binding lines are met."]
    if failures:
        text += ["", "## Failed runs", "", *[f"- {failure}" for failure in failures]]
    text += [
        "",
        "## What was run",
        "",
        "`make crossings` runs every bench above at every crossing, two runs at a time, each as "
        f"`{COMMAND.format(config=config, bench='BENCH', crossing='CROSSING', folder=folder)}`, and then writes "
        f"this file from the runs' logs ({folder}/CROSSING/BENCH.log). The mismatch rows are left out by "
        "`--samples 0`, and no other bench is run at the crossings.",
        "",
    ]
    return "\n".join(text)


def main(argv=None, benches=BENCHES):
    parser = argparse.ArgumentParser(prog="python -m probiq.crossings")
    parser.add_argument("action", choices=["runs", "record"])
    parser.add_argument("config")
    parser.add_argument("folder")
    parser.add_argument("--commit")
    parser.add_argument("--date")
    parser.add_argument("--output")
    args = parser.parse_args(argv)

    try:
        if args.action == "runs":
            crossings, _ = configuration(args.config)
            print(" ".join(f"{args.folder}/{name}.log" for name in run_names(crossings, benches)))
            return 0
        if not (args.commit and args.date and args.output):
            parser.error("record needs --commit, --date and --output")
        crossings, lines, failures = record(args.config, args.folder, benches=benches)
    except RecordError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    Path(args.output).write_text(render(args.config, args.folder, crossings, lines, failures, args.commit, args.date, benches))
    missed = unmet(lines)
    for line in missed:
        print(f"crossings: {line.block} {line.bench} at {line.crossing}: {line.figure} {line.status}", file=sys.stderr)
    print(f"crossings: {len(lines)} lines, {len(missed)} binding ones missed or failed, written to {args.output}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
