"""Reading SPICE netlists: subcircuits, instance lines and numbers with scale suffixes."""

import math
import re

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(ValueError):
    """A netlist line that can't be read."""


def number(text):
    """A SPICE number such as 10.14u, 2.9e-15 or 1meg. Anything else raises NetlistError."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not found:
        raise NetlistError(f"{text!r} is not a number")
    return float(found[1]) * SCALES.get(found[2], 1.0)


def subcircuits(text):
    """Ports and body lines of every .subckt in a netlist, by lower-case name."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b", text):
        words = match[2].split()
        ports = [word.lower() for word in words if "=" not in word]
        body = []
        for line in match[3].split("\n"):
            line = line.split(";")[0].strip()
            if line.startswith("+") and body:
                body[-1] += " " + line[1:].strip()
            elif line and not line.startswith("*"):
                body.append(line)
        found[match[1].lower()] = (ports, body)
    return found


def instance(line):
    """(name, nodes, subcircuit, parameters) of an X line, or None for any other line."""
    words = line.split()
    if not words[0].lower().startswith("x"):
        return None
    plain = [word for word in words[1:] if "=" not in word]
    parameters = [word for word in words[1:] if "=" in word]
    if not plain:
        raise NetlistError(f"unreadable instance: {line}")
    return words[0].lower(), [node.lower() for node in plain[:-1]], plain[-1].lower(), parameters


def parameters(words):
    """Dict of lower-case name to value text for words like w=10.14u."""
    found = {}
    for word in words:
        name, _, value = word.partition("=")
        if not name or not value:
            raise NetlistError(f"unreadable parameter {word!r}")
        found[name.lower()] = value
    return found


MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
# kit cells with no MOS gate
PASSIVE_MODELS = ("rppd", "cap_cmim", "cparasitic")


def value(text, known):
    """A parameter value: a SPICE number, or a {expression} of numbers, names in known and sqrt."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return number(text)
    expression = re.sub(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[tgkmunpfa])?)(?![\w.])",
                        lambda found: repr(number(found[1])), text[1:-1].lower())
    try:
        return float(eval(expression, {"__builtins__": {}, "sqrt": math.sqrt}, dict(known)))
    except Exception as error:
        raise NetlistError(f"can't evaluate {text}: {error}") from None


def _defaults(text, cell):
    """Parameter defaults on a .subckt line and its continuation lines."""
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\b([^\n]*(?:\n\+[^\n]*)*)", text)
    words = found[1].replace("\n+", " ").split() if found else []
    return parameters([word for word in words if "=" in word])


def gate_load(text, cell, net):
    """Total gate width in metres of each (MOS model, length in metres) whose gate is on one net of a cell.

    Every level below the cell is followed, with each instance's parameters over its subcircuit's defaults, so
    that a width such as {20u*slices} counts at its instance's value.
    """
    cells = subcircuits(text)
    load = {}

    def visit(name, net, known):
        if name not in cells:
            raise NetlistError(f"no subcircuit {name}")
        for line in cells[name][1]:
            if line.startswith("+"):
                continue
            found = instance(line)
            if found is None or net not in found[1]:
                continue
            _, nodes, model, words = found
            given = parameters(words)
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise NetlistError(f"MOS instance with {len(nodes)} nodes: {line}")
                if nodes[1] == net:
                    key = (model, round(value(given["l"], known), 12))
                    load[key] = load.get(key, 0.0) + value(given["w"], known)
                continue
            if model in PASSIVE_MODELS:
                continue
            if model not in cells:
                raise NetlistError(f"no subcircuit {model}, which {net} reaches in {name}")
            inner = {}
            for key, text_value in _defaults(text, model).items():
                inner[key] = value(text_value, inner)
            inner.update({key: value(text_value, known) for key, text_value in given.items()})
            inner_ports = cells[model][0]
            if len(inner_ports) != len(nodes):
                raise NetlistError(f"{len(nodes)} nodes on {model}, which has {len(inner_ports)} ports: {line}")
            for inner_net, outer_net in zip(inner_ports, nodes):
                if outer_net == net:
                    visit(model, inner_net, inner)

    known = {}
    for key, text_value in _defaults(text, cell).items():
        known[key] = value(text_value, known)
    visit(cell.lower(), net.lower(), known)
    if not load:
        raise NetlistError(f"no MOS gate on {net} in {cell}")
    return load
