"""The circuit around the filter that every bench shares: supply, en, set points, source and sampler load."""

import math

SOURCE_OHMS = 50       # each side of the 100 ohm differential source
SAMPLER_FARADS = 200e-15
SET_OHMS = 10e3        # the lane's DAC, seen through its output resistance
EN_OHMS = 50
SUPPLY_OHMS = 1        # the board's supply, for records that drive vdda from a PWL source
EDGE_SECONDS = 1e-9
READY_FARADS = 50e-15


def netlist(vset1, vset2, en="high", signal="ac", cell="probiq", dut=None, supply=None, tracking=False):
    """The testbench around one probiq.

    en is "high", "low", "supply" (tied to vdda), a wake time in seconds (en rises then, with a 1 ns edge), or a
    list of (seconds, high) edges whose first entry, at time 0, gives the starting level. signal is "ac" (1 V
    differential small signal), "none", or a list of (frequency, volts peak differential) tones. dut, a list of
    instance lines on the same nets, takes the place of the probiq instance. supply, a list of (seconds, volts)
    points, drives vdda from a PWL source behind SUPPLY_OHMS in place of the corner's DC supply. With tracking,
    each set point is its value times the supply over the corner's supply, as from a DAC on the same supply.
    """
    lines = [
        "* A disabled filter floats on leakage alone, and at -20 C its operating point fails without a 1 Tohm",
        "* shunt on every node. The shunts add under 1 nA of supply current.",
        ".option rshunt=1e12",
        *_supply(supply),
        *_set_point(1, vset1, tracking, supply),
        *_set_point(2, vset2, tracking, supply),
        *_enable(en),
        *(dut or [f"XDUT vdda 0 en vset1 vset2 inp inn outp outn vcm ready {cell}"]),
        "* the logic input that reads ready",
        f"CREADY ready 0 {READY_FARADS:g}",
        "* the stage in front centres its output on vcm",
        "ECM cm 0 vcm 0 1",
        *_source(signal),
        f"RSP sp inp {SOURCE_OHMS:g}",
        f"RSN sn inn {SOURCE_OHMS:g}",
        "* sampler",
        f"CLP outp 0 {SAMPLER_FARADS:g}",
        f"CLN outn 0 {SAMPLER_FARADS:g}",
    ]
    return "\n".join(lines)


def _supply(points):
    if points is None:
        return ["VDDA vdda 0 {vdd}"]
    times = [time for time, _ in points]
    if not points or times[0] != 0 or any(later <= time for time, later in zip(times, times[1:])):
        raise ValueError(f"supply points must start at time 0 and rise in time, got {points}")
    levels = " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)
    return [f"VDDA vdda_source 0 PWL({levels})", f"RDDA vdda_source vdda {SUPPLY_OHMS:g}"]


def _set_point(number, volts, tracking, supply):
    if tracking:
        # The set points follow the source and not vdda, whose drop across SUPPLY_OHMS would move their final
        # values by the order of the edge's 2 % band.
        node = "vdda" if supply is None else "vdda_source"
        source = f"ESET{number} vset{number}_dac 0 {node} 0 {{{volts:.6g}/vdd}}"
    else:
        source = f"VSET{number} vset{number}_dac 0 DC {volts:.6g}"
    return [source, f"RSET{number} vset{number}_dac vset{number} {SET_OHMS:g}"]


def _enable(en):
    if en == "supply":
        return [f"REN vdda en {EN_OHMS:g}"]
    if en == "high":
        source = "VEN en_drive 0 DC {vdd}"
    elif en == "low":
        source = "VEN en_drive 0 DC 0"
    else:
        if isinstance(en, (int, float)):
            en = [(0.0, False), (en, True)]
        source = f"VEN en_drive 0 PWL({' '.join(_levels(en))})"
    return [source, f"REN en_drive en {EN_OHMS:g}"]


def _levels(edges):
    """PWL points of en for a list of (seconds, high) edges, the first at time 0 giving the starting level."""
    if not edges or edges[0][0] != 0:
        raise ValueError(f"en edges must start with the level at time 0, got {edges}")
    high = bool(edges[0][1])
    points = [f"0 {_level(high)}"]
    for (time, level), (later, _) in zip(edges[1:], [*edges[2:], (math.inf, None)]):
        if bool(level) == high or time <= 0 or later < time + EDGE_SECONDS:
            raise ValueError(f"en edges must alternate, each at least {EDGE_SECONDS:g} s after the last: {edges}")
        points += [f"{time:.6g} {_level(high)}", f"{time + EDGE_SECONDS:.6g} {_level(level)}"]
        high = bool(level)
    return points


def _level(high):
    return "{vdd}" if high else "0"


def _source(signal):
    if signal == "ac":
        return ["VSP sp cm DC 0 AC 0.5", "VSN sn cm DC 0 AC -0.5"]
    if signal == "none":
        return ["VSP sp cm DC 0", "VSN sn cm DC 0"]
    lines = []
    for side, sign in (("sp", 1), ("sn", -1)):
        nodes = ["cm", *(f"{side}_tone{number}" for number in range(1, len(signal))), side]
        for number, (frequency, peak) in enumerate(signal):
            lines.append(f"V{side.upper()}{number} {nodes[number + 1]} {nodes[number]} DC 0 SIN(0 {sign * peak / 2:.6g} {frequency:.6g})")
    return lines
