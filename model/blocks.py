"""Block simulations that give the model its parameters, at the corner and rails of the run."""

import re

import numpy as np

from probiq import measure
from probiq.netlist import NetlistError, subcircuits
from probiq.ngspice import printed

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


def gm_cell(session, vdd1, vdd2, level, name="cell", drawn=False):
    """One gm_cell with its ports held at the filter's common mode: Y parameters by two AC runs and the
    short-circuit output noise current by a .noise run. drawn=True simulates it as a drawn section holds it."""
    body = [
        f"VDD1 vdd1 0 DC {vdd1:.10g}",
        f"VDD2 vdd2 0 DC {vdd2:.10g}",
        *([drawn_cell(session.circuits()), "XG ip in op on vdd1 vdd2 0 gm_cell_drawn"] if drawn else
          ["XG ip in op on vdd1 vdd2 0 gm_cell"]),
        ".param input_ac=0.5 output_ac=0",
        f"VIP ip 0 DC {level:.10g} AC {{input_ac}}",
        f"VIN in 0 DC {level:.10g} AC {{-input_ac}}",
        f"VOP op 0 DC {level:.10g} AC {{output_ac}}",
        f"VON on 0 DC {level:.10g} AC {{-output_ac}}",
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
    if not np.array_equal(driven["frequency"], held["frequency"]):
        raise cell_model.ModelError("the two AC runs of the cell have different frequencies")
    return cell_model.fit(driven["frequency"], driven["y11"], held["y12"], driven["y21"], held["y22"],
                          noise["frequency"], noise["onoise_spectrum"] ** 2, FIT_HIGH)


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
