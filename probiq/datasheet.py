"""Tables of the datasheet from one whole sign-off run: every row at every corner, the tuning, the wake, the
power-up and the model.

    python -m probiq.datasheet RUN --commit C --date D [--output doc/datasheet.md]

RUN is the folder that `signoff run signoff/probiq.toml` leaves (build/signoff/probiq). Each table is written
between its markers in the output, and the rest of the file is left as it is.
"""

import argparse
import csv
import math
import re
import tomllib
from pathlib import Path

CONFIG = Path("signoff/probiq.toml")
PENDING = Path("signoff/pending")
LIMITS = Path("signoff/probiq.limits.toml")
TUNINGS = ("120", "150", "180")
DISABLED_CORNER = "fast_hot"


class DatasheetError(ValueError):
    """A run folder or configuration that the tables can't be made from."""


def read_values(path):
    """{(row, where): (value, unit)} from a run's spec/values.csv. A missing file or a garbled line fails."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: the header lacks row, where, value or unit")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: {line['row']} at {line['where']} has no number ({line['value']!r})") from None
            if math.isnan(value):
                raise DatasheetError(f"{path}: {line['row']} at {line['where']} is NaN")
            values[(line["row"], line["where"])] = (value, line["unit"])
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def printed(path):
    """Every 'name = number' line that a bench printed into its command.log."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    found = {}
    for name, value in re.findall(r"(?m)^([a-z][a-z0-9_]*) = (\S+)\s*$", path.read_text()):
        try:
            found[name] = float(value)
        except ValueError:
            raise DatasheetError(f"{path}: {name} = {value} is not a number") from None
    if not found:
        raise DatasheetError(f"{path}: the bench printed no figure")
    return found


def printed_or_none(path):
    """The figures of a log, or none where it printed none."""
    try:
        return printed(path)
    except DatasheetError:
        return {}


def figure(run, bench, corner, name):
    found = printed(Path(run) / "spec" / bench / corner / "command.log")
    if name not in found:
        raise DatasheetError(f"{bench} at {corner} printed no {name}")
    return found[name]


def pending_rows(text, design):
    """Names of the rows that the pending list holds for design, from keys design:spec:ROW."""
    found = set()
    for line in text.splitlines():
        if not line.strip():
            continue
        parts = line.split()[0].split(":")
        if len(parts) == 3 and parts[0] == design and parts[1] == "spec":
            found.add(parts[2])
    return found


def sources(config, limits):
    """For each row, where its figure comes from: the model, or the transistors with biquad_hq extracted or as a
    schematic, as the configuration lists the bench's cells and the drawn cells."""
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    found = {}
    for spec in limits["spec"]:
        bench = spec["figure"].split(".")[0]
        if bench not in benches:
            raise DatasheetError(f"row {spec['name']}: the configuration has no bench {bench}")
        cells = benches[bench].get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        extracted = sorted(drawn & set(cells))
        kind = f"extracted {', '.join(extracted)}" if extracted else "schematic"
        found[spec["name"]] = f"model against transistors, {kind}" if bench == "model" else kind
    return found


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g} {unit}"
    elif "min" in spec:
        text = f"at least {spec['min']:g} {unit}"
    elif "max" in spec:
        text = f"at most {spec['max']:g} {unit}"
    else:
        text = "reported"
    return text + (" (stretch)" if spec.get("stretch") else "")


def _number(value):
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:.0f}"


def performance(values, config, limits, specs=None, pending=()):
    """Every row: its limit, the figure at each corner, the worst mismatch sample, and where it comes from.

    The rows are the locked ones, or specs, the project's own rows from the configuration. A row named in pending
    may lack a figure, which its cell says; any other missing figure fails.
    """
    corners = [corner["name"] for corner in limits["corner"]]
    specs = limits["spec"] if specs is None else specs
    origin = sources(config, {"spec": specs})
    lines = [f"| row | limit | {' | '.join(corners)} | mismatch, worst | from |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    for spec in specs:
        name = spec["name"]
        samples = sorted(((where, value) for (row, where), (value, _) in values.items()
                          if row == name and " sample " in where), key=lambda item: item[1])
        if spec.get("samples"):
            if len(samples) != spec["samples"] and name not in pending:
                raise DatasheetError(f"row {name}: {len(samples)} mismatch samples in the run, {spec['samples']} asked")
            worst = samples[-1] if "max" in spec and "min" not in spec else samples[0]
            cells = [""] * len(corners) + [f"{_number(worst[1])} (sample {worst[0].split(' sample ')[1]} of {len(samples)})"]
        else:
            wanted = spec.get("corners", corners)
            cells = []
            for corner in corners:
                if corner not in wanted:
                    cells.append("")
                elif (name, corner) not in values:
                    if name not in pending:
                        raise DatasheetError(f"row {name} has no figure at {corner}")
                    cells.append("no value")
                else:
                    cells.append(_number(values[(name, corner)][0]))
            cells.append("")
        lines.append(f"| {name} | {limit_text(spec)} | {' | '.join(cells)} | {origin[name]} |")
    return "\n".join(lines)


def tuning(run, corners):
    """vset1 and the vset2 trim offset at 120, 150 and 180 MHz at each corner, from the gain bench's tunings, and
    the highest vset1 at which both rails regulate, with its edge, from the edge bench."""
    lines = ["| corner | " + " | ".join(f"vset1 at {edge} MHz (V) | vset1 - vset2 (mV)" for edge in TUNINGS) +
             " | highest regulated vset1 (V) | edge there (MHz) |", "|---|" + "---|---|" * (len(TUNINGS) + 1)]
    for corner in corners:
        cells = []
        for edge in TUNINGS:
            cells += [f"{figure(run, 'gm_gain', corner, f'vset1_{edge}_v'):.3f}",
                      f"{figure(run, 'gm_gain', corner, f'trim_offset_{edge}_mv'):.1f}"]
        cells += [f"{figure(run, 'edge', corner, 'vset1_high_v'):.2f}", f"{figure(run, 'edge', corner, 'f3db_high_mhz'):.1f}"]
        lines.append(f"| {corner} | {' | '.join(cells)} |")
    return "\n".join(lines)


def wake(run, corners, limits):
    """The longest wake at each tuning and corner over the off times that the bench covers, and the turn-off against
    the disabled-current limit, which is also the disabled bench's threshold."""
    lines = ["| corner | " + " | ".join(f"wake at {edge} MHz (ns)" for edge in TUNINGS) +
             " | largest rail overshoot (mV) | lowest rail (mV) | largest differential peak (mV) |",
             "|---|" + "---|" * (len(TUNINGS) + 3)]
    for corner in corners:
        found = printed(Path(run) / "spec" / "wake" / corner / "command.log")
        cells = []
        for edge in TUNINGS:
            if f"wake_{edge}_ns" not in found:
                raise DatasheetError(f"wake at {corner} printed no wake_{edge}_ns")
            cells.append(f"{found[f'wake_{edge}_ns']:.1f}")
        overshoots = [value for name, value in found.items() if re.fullmatch(r"vdd[12]_overshoot_\w+_mv", name)]
        if not overshoots:
            raise DatasheetError(f"wake at {corner} printed no rail overshoot")
        for name in ("rail_min_mv", "diff_peak_mv"):
            if name not in found:
                raise DatasheetError(f"wake at {corner} printed no {name}")
        lines.append(f"| {corner} | {' | '.join(cells)} | {max(overshoots):.1f} | {found['rail_min_mv']:.1f} | "
                     f"{found['diff_peak_mv']:.1f} |")
    off = printed(Path(run) / "spec" / "disabled" / DISABLED_CORNER / "command.log")
    if "turn_off_ns" not in off or "disabled_ua" not in off:
        raise DatasheetError(f"disabled at {DISABLED_CORNER} printed no turn_off_ns or disabled_ua")
    limit = next((spec for spec in limits["spec"] if spec["name"] == "disabled_current"), None)
    if limit is None or "max" not in limit:
        raise DatasheetError("the limits give no disabled_current maximum")
    lines += ["", f"At {DISABLED_CORNER} the supply current falls under {limit['max']:g} {limit['unit']} within "
                  f"{off['turn_off_ns']:.0f} ns of en falling and settles at {off['disabled_ua']:.3g} uA."]
    return "\n".join(lines)


POWERUP_FIGURES = (("supply_trip", "trip_rise_v", "rising trip (V)", 3), ("supply_trip", "trip_fall_v", "falling trip (V)", 3),
                   ("supply_trip", "monitor_ua", "detector current (uA)", 3),
                   ("powerup", "powerup_ns", "slowest power-up (ns)", 1), ("powerup", "rail_peak_mv", "highest rail peak (mV)", 1),
                   ("powerup", "rail_min_mv", "lowest rail (mV)", 1), ("powerup", "supply_peak_ma", "largest supply current (mA)", 1))
BROWNOUT_FIGURES = (("brownout_ns", "slowest recovery (ns)", 1), ("rail_peak_mv", "highest rail peak (mV)", 1),
                    ("rail_min_mv", "lowest rail (mV)", 1), ("supply_peak_ma", "largest supply current (mA)", 1),
                    ("enable_rises", "most enable rises in a dip", 0), ("deep_enable_rises", "enable rises after 0.5 V", 0))


def powerup(run, corners, brownout_corners):
    """The detector's thresholds and each corner's power-up records, then the brown-out records where they run."""
    lines = ["| corner | " + " | ".join(title for _, _, title, _ in POWERUP_FIGURES) + " | latest ready after 95 % (ns) |",
             "|---|" + "---|" * (len(POWERUP_FIGURES) + 1)]
    for corner in corners:
        cells = [f"{figure(run, bench, corner, name):.{digits}f}" for bench, name, _, digits in POWERUP_FIGURES]
        found = printed(Path(run) / "spec" / "powerup" / corner / "command.log")
        ready = [value for name, value in found.items() if re.fullmatch(r"ready_\w+_ns", name)]
        if not ready:
            raise DatasheetError(f"powerup at {corner} printed no ready time")
        lines.append(f"| {corner} | {' | '.join(cells)} | {max(ready):.1f} |")
    lines += ["", "| corner | " + " | ".join(title for _, title, _ in BROWNOUT_FIGURES) + " |",
              "|---|" + "---|" * len(BROWNOUT_FIGURES)]
    for corner in brownout_corners:
        cells = [f"{figure(run, 'brownout', corner, name):.{digits}f}" for name, _, digits in BROWNOUT_FIGURES]
        lines.append(f"| {corner} | {' | '.join(cells)} |")
    return "\n".join(lines)


def cpu(run, benches, corners):
    """CPU seconds of each bench at each corner where it ran, and the most of its mismatch samples."""
    spec = Path(run) / "spec"
    lines = ["| bench | " + " | ".join(corners) + " | mismatch samples, most |", "|---|" + "---|" * (len(corners) + 1)]
    for bench in benches:
        folder = spec / bench
        if not folder.is_dir():
            raise DatasheetError(f"the run holds no folder for bench {bench}")
        ran = {path.parent.name: path for path in folder.glob("*/command.log")}
        if not ran:
            raise DatasheetError(f"bench {bench} has no run")
        cells = []
        for corner in corners:
            if corner not in ran:
                cells.append("")
            elif "Traceback" in ran[corner].read_text() and "cpu_s" not in printed_or_none(ran[corner]):
                cells.append("failed")
            else:
                cells.append(f"{figure(run, bench, corner, 'cpu_s'):.1f}")
        samples = [figure(run, bench, where, "cpu_s") for where in ran if " sample " in where or "_sample_" in where]
        cells.append(f"{max(samples):.1f}" if samples else "")
        lines.append(f"| {bench} | {' | '.join(cells)} |")
    return "\n".join(lines)


MODEL_FIGURES = (("edge_mhz", "transistors' edge (MHz)", 2), ("model_edge_mhz", "model's edge (MHz)", 2),
                 ("edge_error_signed_pct", "edge error (%)", 2), ("ripple_db", "transistors' ripple (dB)", 3),
                 ("model_ripple_db", "model's ripple (dB)", 3), ("noise_uvrms", "transistors' noise (uVrms)", 1),
                 ("model_noise_uvrms", "model's noise (uVrms)", 1), ("noise_error_pct", "noise error (%)", 2))


def model(run, corners):
    """The model against the transistors at the 150 MHz tuning, at each corner."""
    lines = ["| corner | " + " | ".join(title for _, title, _ in MODEL_FIGURES) + " |",
             "|---|" + "---|" * len(MODEL_FIGURES)]
    for corner in corners:
        cells = [f"{figure(run, 'model', corner, name):.{digits}f}" for name, _, digits in MODEL_FIGURES]
        lines.append(f"| {corner} | {' | '.join(cells)} |")
    return "\n".join(lines)


def replace_block(text, name, body, stamp):
    """text with the lines between the markers of block name replaced by a stamp line and body."""
    begin, end = f"<!-- begin generated {name} -->", f"<!-- end generated {name} -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetError(f"the datasheet needs exactly one pair of markers for {name}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{stamp}\n\n{body}\n{end}{tail}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--output", default="doc/datasheet.md")
    options = parser.parse_args(arguments)

    config = tomllib.loads(CONFIG.read_text())
    pending = pending_rows(PENDING.read_text(), config.get("name", CONFIG.stem))
    limits = tomllib.loads(LIMITS.read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    values = read_values(Path(options.run) / "spec" / "values.csv")
    stamp = (f"Generated by `python -m probiq.datasheet` from the run of `signoff run {CONFIG}` at commit "
             f"{options.commit} ({options.date}).")
    output = Path(options.output)
    text = output.read_text()
    brownout_corners = next(spec.get("corners", corners) for spec in config["spec"] if spec["name"] == "brownout")
    for name, body in (("performance", performance(values, config, limits, pending=pending)),
                       ("project", performance(values, config, limits, config["spec"], pending)),
                       ("tuning", tuning(options.run, corners)), ("wake", wake(options.run, corners, limits)),
                       ("powerup", powerup(options.run, corners, brownout_corners)), ("model", model(options.run, corners)),
                       ("cpu", cpu(options.run, [bench["name"] for bench in config["bench"]], corners))):
        text = replace_block(text, name, body, stamp)
    output.write_text(text)


if __name__ == "__main__":
    main()
