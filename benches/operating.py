"""Uniqueness of the whole filter's enabled operating point at both ends of the supply range.

The detector reads the supply alone, bias_gen reads the detector's enable, and the rails read bias_gen, so each is
shown unique on its own: the detector released alone from its low-supply state, bias_gen alone solved from its
zero-current state and from a running one, and the whole filter solved with both rails' start latches each way.
"""

import math

from benches import supply_trip
from probiq import filter, measure, ngspice, testbench
from probiq.ngspice import printed

SUPPLIES = (3.0, 3.6)
# near the 150 MHz tuning at typical; any set point in the range serves
VSET1 = 1.978
VSET2 = 1.938
RAILS = ("xdut.vdd1", "xdut.vdd2")
# the reference's output diode
REFERENCE_CURRENT = "@n.xdut.xbias.xmno.nsg13_hv_nmos[ids]"

# The detector depends on nothing downstream, so it is released alone from its other state. Its comparator moves
# on tens of nA near the trip, so the record is long, and cheap because the detector is small.
LOW_SUPPLY = 1.5
DETECTOR_RELEASE = 50e-6
DETECTOR_STEP = 5e-9

# bias_gen alone, on a copy of its nbias mirror as in the start-up bench
REFERENCE_LOAD = """XCOPY copy_drain nbias 0 0 sg13_hv_nmos w=4u l=2u
VCOPY copy_drain 0 1.5
CGATES nbias 0 200f
CSTART start 0 100f
CLATE late 0 20f"""
ZERO_CURRENT = ("pgate={supply}", "ngate=0", "vref=0", "nbias=0")
LATCHES = ("xdut.xrails.xreg{rail}.done_b", "xdut.xrails.done{rail}", "xdut.xrails.xreg{rail}.idle",
           "xdut.xrails.xreg{rail}.idle_b")


def solve(session, name, supply, seeds=()):
    """Rails and reference current of one op of the whole filter with en high."""
    circuit = testbench.netlist(VSET1, VSET2, en="high", signal="none").replace("{vdd}", f"{supply:g}")
    control = ["op", f"let rail1 = v({RAILS[0]})", f"let rail2 = v({RAILS[1]})", f"let reference = {REFERENCE_CURRENT}",
               "print rail1 rail2 reference"]
    text = session.run(name, "\n".join([circuit, *seeds]), "\n".join(control))
    return printed(text, "rail1"), printed(text, "rail2"), printed(text, "reference")


def flipped(seeds, supply):
    """The .nodeset lines with both rails' start latches set the other way."""
    found = []
    for line in seeds:
        node, volts = line[len(".nodeset v("):].split(")=")
        if any(node == pattern.format(rail=rail) for pattern in LATCHES for rail in (1, 2)):
            line = f".nodeset v({node})={supply - float(volts):.6g}"
        found.append(line)
    return found


def reference_ops(session, name, supply):
    """The reference current of bias_gen alone with en high, from its zero-current state and from a running one."""
    found = []
    for label, seeds in (("zero", [f".nodeset v({value.format(supply=supply)})" for value in ZERO_CURRENT]),
                         ("running", [])):
        circuit = "\n".join([".option method=gear reltol=1e-4", f"VDDA vdda 0 {supply:g}", "REN vdda en 50",
                             "XDUT vdda 0 en nbias start late bias_gen", REFERENCE_LOAD, *seeds])
        circuit = circuit.replace("v(pgate)", "v(xdut.pgate)").replace("v(ngate)", "v(xdut.ngate)").replace("v(vref)", "v(xdut.vref)")
        text = session.run(f"{name}_{label}", circuit, "op\nlet reference = -i(vcopy)\nprint reference")
        found.append(printed(text, "reference"))
    return found


def detector_release(session, name, supply):
    """Time in seconds for the detector alone, started in the state it holds at LOW_SUPPLY, to raise enable at
    supply, or infinity if it never does."""
    session.run(f"{name}_low", supply_trip.deck(session, f"{LOW_SUPPLY:g}", f"{LOW_SUPPLY:g}"), f"op\nprint all > {name}_low.txt")
    held = [f".ic v({node})={float(volts) * supply / LOW_SUPPLY:.6g}" for node, volts in
            (line[len(".nodeset v("):].split(")=") for line in ngspice.nodesets(session.path(f"{name}_low.txt")).split("\n"))
            if node.startswith("xmon.") or node == "enable"]
    control = ["save v(vdda) v(enable)", f"tran {DETECTOR_STEP:g} {DETECTOR_RELEASE:g} 0 {DETECTOR_STEP:g}",
               f"wrdata {name}.txt v(vdda) v(enable)"]
    session.run(name, "\n".join([supply_trip.deck(session, f"{supply:g}", f"{supply:g}"), *held]), "\n".join(control))
    table = measure.read_table(session.path(f"{name}.txt"), ["time", "v(vdda)", "v(enable)"])
    if measure.rising_edges(table["time"], table["v(enable)"], table["v(vdda)"]) != 1 or table["v(enable)"][-1] < 0.7 * supply:
        return math.inf
    return measure.crossing_time(table["time"], table["v(enable)"], 0.7 * supply, 0.0, True)


def main():
    session = ngspice.Session()
    worst_rails, worst_current, worst_detector = 0.0, 0.0, 0.0
    for supply in SUPPLIES:
        tag = f"{supply * 10:.0f}"
        detector = detector_release(session, f"detector{tag}", supply)
        print(f"detector_release_{tag}_us = {detector * 1e6:.3f}")

        zero, running = reference_ops(session, f"reference{tag}", supply)
        if not running > 0:
            raise measure.MeasureError(f"the reference carries {running:.3g} A, so it never started")
        print(f"reference_zero_state_{tag}_ua = {zero * 1e6:.4f}")
        print(f"reference_{tag}_ua = {running * 1e6:.4f}")

        start = filter.seeded(session, f"start{tag}", VSET1, VSET2, supply=supply).split("\n")
        first = solve(session, f"first{tag}", supply, start)
        other = solve(session, f"latches{tag}", supply, flipped(start, supply))
        for label, values in (("", first), ("_latches_flipped", other)):
            print(f"vdd1{label}_{tag}_v = {values[0]:.6f}")
            print(f"vdd2{label}_{tag}_v = {values[1]:.6f}")
        worst_rails = max(worst_rails, *(abs(other[rail] - first[rail]) for rail in (0, 1)))
        worst_current = max(worst_current, abs(zero - running) / running)
        worst_detector = max(worst_detector, detector)
    print(f"op_rail_spread_mv = {worst_rails * 1e3:.4f}")
    print(f"op_reference_spread_pct = {worst_current * 100:.4f}")
    print(f"detector_release_us = {worst_detector * 1e6:.3f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
