"""Merge the fingers of an extracted netlist into multi-finger devices.

Magic writes one transistor for every finger of a PCell, so the extracted biquad_hq holds about eight times the
devices of its schematic and simulates several times slower. Fingers in parallel (same model, length, gate, bulk,
and the same two diffusion nets in either order) become one device with their summed width, junction areas and
perimeters and ng set to their count. Every capacitor and every other line is kept as it is.

    python3 -m probiq.extraction build/extracted/biquad_hq.spice build/extracted/biquad_hq_merged.spice
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"(?i)^sg13_(hv|lv)_(nmos|pmos)$")
SUMMED = ("w", "as", "ad", "ps", "pd")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class ExtractionError(ValueError):
    """An extracted netlist that can't be merged as it stands."""


def value(text):
    """A SPICE number with an optional scale suffix (9.5u, 0.29125n, 3.23p, 1e-15)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise ExtractionError(f"not a number: {text!r}")
    return float(found[1]) * UNITS.get(found[2] or "", 1.0)


def _lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ExtractionError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _device(line):
    """(name, nodes, model, parameters) of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x") or not MOS.match(words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise ExtractionError(f"unreadable parameter {word!r} in: {line}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise ExtractionError(f"no {key} in: {line}")
    if "ng" in parameters or "m" in parameters:
        raise ExtractionError(f"already merged or multiplied: {line}")
    return words[0], words[1:5], words[5], parameters


def merge_fingers(text):
    """The netlist text with every group of parallel fingers written as one device, in first-seen order, and the
    counts of fingers and devices."""
    groups, out = {}, []
    for line in _lines(text):
        found = _device(line)
        if found is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = found
        rest = tuple(sorted((key, text) for key, text in parameters.items() if key not in (*SUMMED, "l")))
        key = (model.lower(), value(parameters["l"]), gate, bulk, frozenset((drain, source)), rest)
        if key not in groups:
            groups[key] = {"name": name, "nodes": (drain, gate, source, bulk), "model": model, "l": parameters["l"],
                           "rest": rest, "count": 0, **{item: 0.0 for item in SUMMED}}
            out.append(key)
        group = groups[key]
        flipped = drain != group["nodes"][0]
        group["count"] += 1
        group["w"] += value(parameters["w"])
        for item, other in (("as", "ad"), ("ps", "pd")):
            first, second = (other, item) if flipped else (item, other)
            group[item] += value(parameters.get(first, "0"))
            group[other] += value(parameters.get(second, "0"))

    written = []
    for entry in out:
        if not isinstance(entry, tuple):
            written.append(entry)
            continue
        group = groups[entry]
        words = [group["name"], *group["nodes"], group["model"], f"w={group['w']:.6g}", f"l={group['l']}",
                 f"ng={group['count']}", *(f"{item}={group[item]:.6g}" for item in ("as", "ad", "ps", "pd")),
                 *(f"{key}={text}" for key, text in group["rest"])]
        written.append(" ".join(words))
    return "\n".join(written) + "\n", sum(group["count"] for group in groups.values()), len(groups)


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m probiq.extraction EXTRACTED MERGED")
    source, target = (Path(argument) for argument in arguments)
    if not source.is_file():
        raise SystemExit(f"{source} is missing: run signoff extract first")
    merged, fingers, devices = merge_fingers(source.read_text())
    if fingers == 0:
        raise SystemExit(f"{source} holds no transistor")
    target.write_text(f"* merged from {source.name} by probiq.extraction: {fingers} fingers in {devices} devices\n" + merged)
    print(f"{target}: {fingers} fingers in {devices} devices")


if __name__ == "__main__":
    main(sys.argv[1:])
