"""Reading SPICE netlists: subcircuits, instance lines and numbers with scale suffixes."""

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
