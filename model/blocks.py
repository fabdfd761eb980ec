"""Block simulations that give the model its parameters, at the corner and rails of the run."""

import re

import numpy as np

from probiq import measure
from probiq.netlist import NetlistError, subcircuits
from probiq.ngspice import printed

from . import capacitors
from . import cell as cell_model

SWEEP = "dec 100 1meg 1g"
FIT_HIGH = 400e6          # capacitances are fitted up to here
PART_PROBE = 100e6


def drawn_cell(text):
    """gm_cell as a drawn section holds it: every transistor with the kit's pre-layout estimate of overlap and
    fringe capacitance turned off, because the extraction carries the wiring instead."""
    circuits = subcircuits(text)
    if "gm_cell" not in circuits:
        raise NetlistError("the netlist has no .subckt gm_cell")
    ports, body = circuits["gm_cell"]
    lines = []
    for line in body:
        if re.search(r"\ssg13_hv_[np]mos\b", line, re.I):
            if re.search(r"\bpre_layout\s*=", line, re.I):
                raise NetlistError(f"gm_cell sets pre_layout already: {line}")
            line += " pre_layout=0"
        lines.append(line)
    return "\n".join([f".subckt gm_cell_drawn {' '.join(ports)}", *lines, ".ends gm_cell_drawn"])


def _held(session, vdd1, vdd2, level, drawn, suffixes):
    """Rails, one cell for each suffix, and the sources that hold its ports at the common mode."""
    kind = "gm_cell_drawn" if drawn else "gm_cell"
    lines = [f"VDD1 vdd1 0 DC {vdd1:.10g}", f"VDD2 vdd2 0 DC {vdd2}", *([drawn_cell(session.circuits())] if drawn else [])]
    for suffix in suffixes:
        lines += [
            f"XG{suffix} ip{suffix} in{suffix} op{suffix} on{suffix} vdd1 vdd2 0 {kind}",
            f"VIP{suffix} ip{suffix} 0 DC {level:.10g} AC {{input_ac}}",
            f"VIN{suffix} in{suffix} 0 DC {level:.10g} AC {{-input_ac}}",
            f"VOP{suffix} op{suffix} 0 DC {level:.10g} AC {{output_ac}}",
            f"VON{suffix} on{suffix} 0 DC {level:.10g} AC {{-output_ac}}",
        ]
    return lines


def gm_cell(session, vdd1, vdd2, level, name="cell", drawn=False, noise=True):
    """One gm_cell with its ports held at the filter's common mode: Y parameters by two AC runs and the
    short-circuit output noise current by a .noise run. drawn=True simulates it as a drawn section holds it.
    noise=False leaves the .noise run out, and the cell then carries no noise."""
    if not noise:
        return gm_cells(session, vdd1, [vdd2], level, name, drawn)[0][0]
    body = [
        *_held(session, vdd1, f"{vdd2:.10g}", level, drawn, [""]),
        ".param input_ac=0.5 output_ac=0",
        "* i(VOP) - i(VON) as a voltage, for .noise",
        "HSP half 0 VOP 1",
        "HSN sense half VON -1",
    ]
    # the default solver: KLU breaks .noise
    control = [
        f"noise v(sense) VIP {SWEEP}", "setplot noise1", f"wrdata {name}_noise.txt onoise_spectrum", "setplot const",
        f"ac {SWEEP}", "let y11 = -(i(vip) - i(vin))", "let y21 = -(i(vop) - i(von))", f"wrdata {name}_input.txt y11 y21",
        "alterparam input_ac=0", "alterparam output_ac=0.5", "reset",
        f"ac {SWEEP}", "let y12 = -(i(vip) - i(vin))", "let y22 = -(i(vop) - i(von))", f"wrdata {name}_output.txt y12 y22",
    ]
    session.run(name, "\n".join(body), "\n".join(control))
    driven = measure.read_table(session.path(f"{name}_input.txt"), ["frequency", "y11", "y21"])
    held = measure.read_table(session.path(f"{name}_output.txt"), ["frequency", "y12", "y22"])
    noise = measure.read_table(session.path(f"{name}_noise.txt"), ["frequency", "onoise_spectrum"])
    return _fitted(driven, held, "", noise["frequency"], noise["onoise_spectrum"] ** 2)


def gm_cells(session, vdd1, vdd2_values, level, name="cells", drawn=False, instances=1):
    """Cells without noise at several vdd2 from one deck, as a list over vdd2 of a list over instances.

    Every instance is a gm_cell of its own in the same deck, so under a mismatch header each carries its own
    draws. The rails are moved by alterparam and reset, which keep a run's mismatch."""
    if not vdd2_values or instances < 1:
        raise cell_model.ModelError(f"need one vdd2 or more and one instance or more, got {vdd2_values} and {instances}")
    numbers = range(1, instances + 1)
    body = [*_held(session, vdd1, "{vdd2_level}", level, drawn, [str(number) for number in numbers]),
            f".param input_ac=0.5 output_ac=0 vdd2_level={vdd2_values[0]:.10g}"]
    control = []
    for step, vdd2 in enumerate(vdd2_values):
        control += [f"alterparam vdd2_level={vdd2:.10g}"]
        for drive, held, ports, table in (("input_ac", "output_ac", ("y11", "y21"), "input"),
                                          ("output_ac", "input_ac", ("y12", "y22"), "output")):
            control += [f"alterparam {drive}=0.5", f"alterparam {held}=0", "reset", f"ac {SWEEP}"]
            for number in numbers:
                control += [f"let {ports[0]}_{number} = -(i(vip{number}) - i(vin{number}))",
                            f"let {ports[1]}_{number} = -(i(vop{number}) - i(von{number}))"]
            vectors = " ".join(f"{port}_{number}" for number in numbers for port in ports)
            control += [f"wrdata {name}_{table}{step}.txt {vectors}", "destroy all"]
    session.run(name, "\n".join(body), "\n".join(control))

    found = []
    for step in range(len(vdd2_values)):
        wanted = {"input": ["y11", "y21"], "output": ["y12", "y22"]}
        tables = {table: measure.read_table(session.path(f"{name}_{table}{step}.txt"),
                                            ["frequency", *(f"{port}_{number}" for number in numbers for port in ports)])
                  for table, ports in wanted.items()}
        found.append([_fitted(tables["input"], tables["output"], f"_{number}", None, None) for number in numbers])
    return found


def _fitted(driven, held, suffix, noise_frequency, noise_density):
    if not np.array_equal(driven["frequency"], held["frequency"]):
        raise cell_model.ModelError("the two AC runs of the cell have different frequencies")
    return cell_model.fit(driven["frequency"], driven[f"y11{suffix}"], held[f"y12{suffix}"], driven[f"y21{suffix}"],
                          held[f"y22{suffix}"], noise_frequency, noise_density, FIT_HIGH)


def vcm_level(session, vdd1, name="vcm"):
    """The output of vcm_ref on a vdd1 rail, from an operating point."""
    text = session.run(name, f"VDD1 vdd1 0 DC {vdd1:.10g}\nXR vdd1 0 vcm vcm_ref",
                       "set numdgt=10\nop\nlet level = v(vcm)\nprint level")
    level = printed(text, "level")
    if not 0 < level < vdd1:
        raise cell_model.ModelError(f"vcm_ref gives {level} V on a {vdd1} V rail")
    return level


def filter_capacitors(session):
    """The drawn sections of the session's netlist, and every capacitor on the filter's nets as (terminal,
    terminal, farads), the kit's valued at the corner."""
    text = session.circuits()
    drawn = capacitors.drawn_sections(text)
    found = capacitors.read(text)
    return drawn, capacitors.valued(found, kit_capacitors(session, capacitors.parts(found)))


def kit_capacitors(session, parts, name="capacitors"):
    """Capacitance of each kit capacitor at the corner, from one AC run at PART_PROBE."""
    if not parts:
        return {}
    body = []
    for number, part in enumerate(parts, 1):
        body += [f"VK{number} k{number} 0 DC 0 AC 1", part.line(f"XK{number}", f"k{number}", "0")]
    control = [f"ac lin 1 {PART_PROBE:g} {PART_PROBE:g}"]
    control += [f"let farads{number} = -imag(i(vk{number})) / (2 * pi * {PART_PROBE:g})\nprint farads{number}"
                for number in range(1, len(parts) + 1)]
    text = session.run(name, "\n".join(body), "\n".join(control))
    values = {part: printed(text, f"farads{number}") for number, part in enumerate(parts, 1)}
    for part, farads in values.items():
        if not farads > 0:
            raise cell_model.ModelError(f"{part} simulated at {farads} F")
    return values
