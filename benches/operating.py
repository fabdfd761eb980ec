"""Uniqueness of the whole filter's enabled operating point at both ends of the supply range."""

from probiq import filter, measure, ngspice, testbench
from probiq.ngspice import printed

SUPPLIES = (3.0, 3.6)
# near the 150 MHz tuning at typical; any set point in the range serves
VSET1 = 1.978
VSET2 = 1.938
# low enough that the detector reads a bad supply at every corner; its node voltages there, scaled to the
# supply under test, give the detector's other state
LOW_SUPPLY = 1.5
DETECTOR = ("xdut.xmon.", "xdut.enable")
REFERENCE = ("xdut.xbias.", "xdut.nbias", "xdut.start", "xdut.late")
RAILS = ("xdut.vdd1", "xdut.vdd2")
# the reference's output diode
REFERENCE_CURRENT = "@n.xdut.xbias.xmno.nsg13_hv_nmos[ids]"
# A state held against the detector starts it at its other output, so the release waits for its slow input
# node before the wake begins.
RELEASE = 600e-9
STEP = 0.2e-9
TAIL = 1e-9


def picked(lines, prefixes):
    """The .nodeset lines of the nodes whose names start with one of the prefixes, as .ic lines."""
    found = [line.replace(".nodeset", ".ic", 1) for line in lines
             if any(line.startswith(f".nodeset v({prefix}") for prefix in prefixes)]
    if not found:
        raise ngspice.SimulationError(f"no node starts with {' or '.join(prefixes)}")
    return found


def scaled(lines, factor):
    """The .nodeset lines with every voltage multiplied by factor."""
    found = []
    for line in lines:
        node, volts = line.rsplit("=", 1)
        found.append(f"{node}={float(volts) * factor:.6g}")
    return found


def solve(session, name, supply, en, seeds=()):
    """Rails and reference current of one op, and its snapshot as .nodeset lines."""
    circuit = testbench.netlist(VSET1, VSET2, en=en, signal="none").replace("{vdd}", f"{supply:g}")
    control = ["op", f"print all > {name}_op.txt",
               f"let rail1 = v({RAILS[0]})", f"let rail2 = v({RAILS[1]})", f"let reference = {REFERENCE_CURRENT}",
               "print rail1 rail2 reference"]
    text = session.run(name, "\n".join([circuit, *seeds]), "\n".join(control))
    snapshot = ngspice.nodesets(session.path(f"{name}_op.txt")).split("\n")
    return (printed(text, "rail1"), printed(text, "rail2"), printed(text, "reference")), snapshot


def released(session, name, supply, held):
    """Rails and reference current at the end of a record that starts from the held .ic state with en high."""
    circuit = testbench.netlist(VSET1, VSET2, en="high", signal="none").replace("{vdd}", f"{supply:g}")
    control = [f"save {RAILS[0]} {RAILS[1]} {REFERENCE_CURRENT}", f"tran {STEP:g} {RELEASE:g} {RELEASE - TAIL:g} {STEP:g}",
               f"let reference = {REFERENCE_CURRENT}", f"wrdata {name}.txt v({RAILS[0]}) v({RAILS[1]}) reference"]
    session.run(name, "\n".join([circuit, *held]), "\n".join(control))
    table = measure.read_table(session.path(f"{name}.txt"), [f"v({RAILS[0]})", f"v({RAILS[1]})", "reference"])
    return tuple(table[column][-1] for column in (f"v({RAILS[0]})", f"v({RAILS[1]})", "reference"))


def spreads(reference, others):
    """Largest rail difference in volts and reference current difference as a share, against the first op."""
    if not reference[2] > 0:
        raise measure.MeasureError(f"the reference carries {reference[2]:.3g} A in the first op, so it never started")
    rails = max(abs(other[rail] - reference[rail]) for other in others for rail in (0, 1))
    current = max(abs(other[2] - reference[2]) for other in others) / reference[2]
    return rails, current


def main():
    session = ngspice.Session()
    worst_rails, worst_current = 0.0, 0.0
    for supply in SUPPLIES:
        tag = f"{supply * 10:.0f}"
        start = filter.seeded(session, f"start{tag}", VSET1, VSET2, supply=supply).split("\n")
        first, _ = solve(session, f"first{tag}", supply, "high", start)

        # Each state is held by .ic at the start of a record with en high and then released. An op solved from
        # such a state does not converge in ngspice, so the end of the record is compared instead.
        _, low = solve(session, f"low{tag}", LOW_SUPPLY, "low")
        _, off = solve(session, f"off{tag}", supply, "low")
        bad, stopped = picked(scaled(low, supply / LOW_SUPPLY), DETECTOR), picked(off, REFERENCE)
        states = {"detector_bad": bad, "reference_off": stopped, "both": bad + stopped}
        found = []
        for label, held in states.items():
            values = released(session, f"{label}{tag}", supply, held)
            print(f"vdd1_{label}_{tag}_v = {values[0]:.6f}")
            print(f"vdd2_{label}_{tag}_v = {values[1]:.6f}")
            print(f"reference_{label}_{tag}_ua = {values[2] * 1e6:.4f}")
            found.append(values)
        rails, current = spreads(first, found)
        print(f"vdd1_{tag}_v = {first[0]:.6f}")
        print(f"vdd2_{tag}_v = {first[1]:.6f}")
        print(f"reference_{tag}_ua = {first[2] * 1e6:.4f}")
        worst_rails, worst_current = max(worst_rails, rails), max(worst_current, current)
    print(f"op_rail_spread_mv = {worst_rails * 1e3:.4f}")
    print(f"op_reference_spread_pct = {worst_current * 100:.4f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
