"""The filter's capacitors, read from the netlist that the transistors simulate.

The sections' wiring of cells is the model's own, so a cell wired to the wrong net in the netlist is not seen here.
Capacitors are read with their nets: the MIM arrays and the wire loads of the schematic, and for a drawn section
every capacitor of its extraction. Kit capacitors follow the corner, so their values come from a simulation.
"""

import dataclasses

from probiq.netlist import NetlistError, instance, number, parameters, subcircuits

from .filter import SECTIONS

GROUND = {"0", "gnd", "vssa", "vdda", "vdd1", "vdd2"}
KIT_CAPACITORS = ("cap_cmim", "cparasitic")
DEVICES = ("gm_cell", "sg13_hv_nmos", "sg13_hv_pmos")     # held in the model as cells
TOP = "probiq"
CELLS = 4                                                  # in each section
TOP_NETS = {"inp": ("in", 1), "inn": ("in", -1), "midp": ("mid", 1), "midn": ("mid", -1),
            "outp": ("out", 1), "outn": ("out", -1)}


@dataclasses.dataclass(frozen=True)
class Part:
    """A kit capacitor as instantiated, to be simulated at the corner."""
    device: str
    settings: tuple      # sorted (name, value text)

    def line(self, name, plus, minus):
        return f"{name} {plus} {minus} {self.device} {' '.join(f'{key}={value}' for key, value in self.settings)}"


@dataclasses.dataclass(frozen=True)
class Capacitor:
    name: str
    a: tuple             # (net, polarity) or None for AC ground
    b: tuple
    part: Part = None    # a kit capacitor, or
    farads: float = None  # a plain one


def _local_nets(section):
    input_net, first, output = SECTIONS[section]
    return {"inp": (input_net, 1), "inn": (input_net, -1), "n1p": (first, 1), "n1n": (first, -1),
            "outp": (output, 1), "outn": (output, -1)}


def _terminal(node, nets, where, strict):
    if node in GROUND:
        return None, True
    if node in nets:
        return nets[node], True
    if strict:
        raise NetlistError(f"{where}: net {node} is neither a filter net nor a rail")
    return None, False


def read(text):
    """Every capacitor on the filter's nets: both sections whole, and the top level's loads on its filter nets.

    A drawn section is flat, so its cells' own capacitors (the feedthrough pair) appear among its capacitors. The
    model holds them in the cell, so one set for each of the four cells is taken out again.
    """
    circuits = subcircuits(text)
    if "gm_cell" not in circuits:
        raise NetlistError("the netlist has no .subckt gm_cell")
    own = _section("gm_cell", circuits["gm_cell"][1], {}, strict=False, nets_known=False)
    found = []
    for section in SECTIONS:
        if section not in circuits:
            raise NetlistError(f"the netlist has no .subckt {section}")
        body = circuits[section][1]
        capacitors = _section(section, body, _local_nets(section), strict=True)
        if section in drawn_sections(text):
            capacitors = _without(capacitors, [capacitor.part for capacitor in own] * CELLS, section)
        found += capacitors
    if TOP not in circuits:
        raise NetlistError(f"the netlist has no .subckt {TOP}")
    found += _section(TOP, circuits[TOP][1], TOP_NETS, strict=False)
    return found


def drawn_sections(text):
    """The sections that the netlist holds flat, as extracted from a layout, and not as gm_cell instances.

    Their transistors must carry pre_layout=0, as the extraction writes them, because the model's cell for a
    drawn section is simulated that way."""
    circuits = subcircuits(text)
    found = set()
    for section in SECTIONS:
        if section not in circuits:
            raise NetlistError(f"the netlist has no .subckt {section}")
        body = circuits[section][1]
        if any((instance(line) or (0, 0, None))[2] == "gm_cell" for line in body):
            continue
        for line in body:
            found_instance = instance(line)
            if found_instance and found_instance[2] in DEVICES[1:]:
                if parameters(found_instance[3]).get("pre_layout") != "0":
                    raise NetlistError(f"{section} is flat but a transistor lacks pre_layout=0: {line}")
        found.add(section)
    return found


def _without(capacitors, parts, section):
    """The capacitors less one of the given kit parts for each entry of parts."""
    left = list(capacitors)
    for part in parts:
        match = next((capacitor for capacitor in left if capacitor.part == part), None)
        if match is None:
            raise NetlistError(f"{section} is flat but lacks its cells' {part.device} {dict(part.settings)}")
        left.remove(match)
    return left


def _section(section, body, nets, strict, nets_known=True):
    found = []
    for line in body:
        where = f"{section}: {line}"
        kind = line[0].lower()
        if kind == "c":
            words = line.split()
            if len(words) < 4:
                raise NetlistError(f"{where}: unreadable capacitor")
            nodes, farads, part = [word.lower() for word in words[1:3]], number(words[3]), None
        elif kind == "x":
            name, nodes, device, settings = instance(line)
            if device in DEVICES or device in SECTIONS:
                continue
            if device not in KIT_CAPACITORS:
                if strict:
                    raise NetlistError(f"{where}: the model knows no {device}")
                continue
            if len(nodes) != 2:
                raise NetlistError(f"{where}: a capacitor has two nets")
            farads, part = None, Part(device, tuple(sorted(parameters(settings).items())))
        elif strict:
            raise NetlistError(f"{where}: the model knows no such element")
        else:
            continue
        if not nets_known:
            found.append(Capacitor(f"{section}.{line.split()[0].lower()}", None, None, part, farads))
            continue
        ends = [_terminal(node, nets, where, strict) for node in nodes]
        known = [terminal for terminal, known in ends if known]
        if len(known) < 2:
            if any(terminal is not None for terminal in known):
                raise NetlistError(f"{where}: a filter net is joined to a net that the model does not know")
            continue
        if all(terminal is None for terminal in known):
            continue
        found.append(Capacitor(f"{section}.{line.split()[0].lower()}", ends[0][0], ends[1][0], part, farads))
    return found


def parts(capacitors):
    """The distinct kit capacitors among them, in order of first use."""
    return list(dict.fromkeys(capacitor.part for capacitor in capacitors if capacitor.part is not None))


def valued(capacitors, values):
    """(terminal, terminal, farads) of each capacitor, kit ones from values, a dict of Part to farads."""
    out = []
    for capacitor in capacitors:
        if capacitor.part is None:
            farads = capacitor.farads
        elif capacitor.part in values:
            farads = values[capacitor.part]
        else:
            raise NetlistError(f"{capacitor.name}: no simulated value for {capacitor.part}")
        if not farads >= 0:
            raise NetlistError(f"{capacitor.name}: {farads} F is not a capacitance")
        out.append((capacitor.a, capacitor.b, farads))
    return out
