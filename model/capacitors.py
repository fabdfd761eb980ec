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
TRANSISTORS = ("sg13_hv_nmos", "sg13_hv_pmos")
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


def read(text):
    """Every capacitor on the filter's nets: both sections whole, and the top level's loads on its filter nets.

    A drawn section is flat, so its cells' own capacitors (the feedthrough pair) appear among its capacitors. The
    model holds them in the cell, so one set for each of the four cells is taken out again.
    """
    circuits = subcircuits(text)
    if "gm_cell" not in circuits or TOP not in circuits:
        raise NetlistError(f"the netlist lacks .subckt gm_cell or {TOP}")
    own = [part for _, _, part, _ in _elements("gm_cell", circuits["gm_cell"][1], strict=False) if part]
    drawn = drawn_sections(text)
    found = []
    for section in SECTIONS:
        capacitors = _on_nets(section, circuits[section][1], _local_nets(section), strict=True)
        if section in drawn:
            capacitors = _without(capacitors, own * CELLS, section)
        found += capacitors
    return found + _on_nets(TOP, circuits[TOP][1], TOP_NETS, strict=False)


def drawn_sections(text):
    """The sections that the netlist holds flat, as extracted from a layout, and not as gm_cell instances.

    Their transistors must carry pre_layout=0, as the extraction writes them, because the model's cell for a
    drawn section is simulated that way."""
    circuits = subcircuits(text)
    found = set()
    for section in SECTIONS:
        if section not in circuits:
            raise NetlistError(f"the netlist has no .subckt {section}")
        devices = [found for found in map(instance, circuits[section][1]) if found]
        if any(device == "gm_cell" for _, _, device, _ in devices):
            continue
        for name, _, device, settings in devices:
            if device in TRANSISTORS and parameters(settings).get("pre_layout") != "0":
                raise NetlistError(f"{section} is flat but its transistor {name} lacks pre_layout=0")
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


def _elements(section, body, strict):
    """(name, nodes, part, farads) of every capacitor in a subcircuit's body. Cells and transistors are passed
    over, and with strict any other element fails."""
    for line in body:
        where = f"{section}: {line}"
        kind = line[0].lower()
        if kind == "c":
            words = line.split()
            if len(words) < 4:
                raise NetlistError(f"{where}: unreadable capacitor")
            yield words[0].lower(), [word.lower() for word in words[1:3]], None, number(words[3])
        elif kind == "x":
            name, nodes, device, settings = instance(line)
            if device in KIT_CAPACITORS:
                if len(nodes) != 2:
                    raise NetlistError(f"{where}: a capacitor has two nets")
                yield name, nodes, Part(device, tuple(sorted(parameters(settings).items()))), None
            elif strict and device not in ("gm_cell", *TRANSISTORS):
                raise NetlistError(f"{where}: the model knows no {device}")
        elif strict:
            raise NetlistError(f"{where}: the model knows no such element")


def _on_nets(section, body, nets, strict):
    """The capacitors of a subcircuit with a filter net on at least one end. With strict, every net must be a
    filter net or a rail; without, a capacitor between other nets is passed over."""
    found = []
    for name, nodes, part, farads in _elements(section, body, strict):
        ends = []
        for node in nodes:
            if node in GROUND:
                ends.append(None)
            elif node in nets:
                ends.append(nets[node])
            elif strict:
                raise NetlistError(f"{section}.{name}: net {node} is neither a filter net nor a rail")
            else:
                ends.append(node)
        terminals = [end for end in ends if end is None or isinstance(end, tuple)]
        if all(end is None or isinstance(end, str) for end in ends):
            continue
        if len(terminals) < 2:
            raise NetlistError(f"{section}.{name}: a filter net is joined to a net that the model does not know")
        found.append(Capacitor(f"{section}.{name}", ends[0], ends[1], part, farads))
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
