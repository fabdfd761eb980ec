"""Loop gain of each rail regulator, broken at its sense input, with the whole filter as load.

The loop is broken in a copy of the probiq netlist: each regulator senses its rail through a 0 V source that
carries the AC injection. The sense input is a gate, so voltage injection gives the loop gain directly.
The lightest and heaviest loads of the tuning range are the filter tuned to 120 and 180 MHz.
"""

import re

from probiq import filter, measure, ngspice, testbench

LOADS = {"light": 120e6, "heavy": 180e6}


def broken_netlist(text):
    """probiq_loop: probiq with each rail's sense input moved onto its own injection source."""
    found = re.search(r"(?ims)^\.subckt\s+probiq\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise SystemExit("the netlist holds no .subckt probiq")
    lines = found[0].split("\n")
    rails = [number for number, line in enumerate(lines) if re.match(r"(?i)x\S*\s.*\srail_pair\b", line)]
    if len(rails) != 1:
        raise SystemExit(f"probiq holds {len(rails)} rail_pair instances, not one")
    words = lines[rails[0]].split()
    if words[9:11] != [words[7], words[8]]:
        raise SystemExit(f"the rails of probiq do not sense their own outputs: {lines[rails[0]]}")
    words[9:11] = ["sense1_loop", "sense2_loop"]
    lines[rails[0]] = " ".join(words)
    lines[0] = re.sub(r"(?i)^\.subckt\s+probiq\b", ".subckt probiq_loop", lines[0])
    lines.insert(1, f"VLOOP1 sense1_loop {words[7]} DC 0 AC {{loop1}}")
    lines.insert(2, f"VLOOP2 sense2_loop {words[8]} DC 0 AC {{loop2}}")
    lines[-1] = ".ends probiq_loop"
    return "\n".join(lines)


def loop_gain(bench, tuned, rail, name):
    session = bench.session
    body = [broken_netlist(session.circuits()),
            f".param loop1={int(rail == 1)} loop2={int(rail == 2)}",
            testbench.netlist(tuned.vset1, tuned.vset2, cell="probiq_loop"), bench.start(tuned.vset1, tuned.vset2)]
    control = ["ac dec 40 1k 10g", f"let loop = -v(xdut.vdd{rail}) / v(xdut.sense{rail}_loop)", f"wrdata {name}.txt real(loop) imag(loop)"]
    session.run(name, "\n".join(body), "\n".join(control))
    table = measure.read_table(session.path(f"{name}.txt"), ["frequency", "real(loop)", "imag(loop)"])
    return measure.loop_margins(table["frequency"], table["real(loop)"] + 1j * table["imag(loop)"])


def main():
    session = ngspice.Session()
    bench = filter.Filter(session)
    margins = {1: [], 2: []}
    for load, edge in LOADS.items():
        tuned = bench.tune(edge)
        for rail in (1, 2):
            phase, gain, unity = loop_gain(bench, tuned, rail, f"loop{rail}_{load}")
            margins[rail].append((phase, gain))
            print(f"vdd{rail}_{load}_phase_margin_deg = {phase:.2f}")
            print(f"vdd{rail}_{load}_gain_margin_db = {gain:.2f}")
            print(f"vdd{rail}_{load}_unity_mhz = {unity / 1e6:.3f}")
    for rail in (1, 2):
        print(f"vdd{rail}_phase_margin_deg = {measure.worst([phase for phase, _ in margins[rail]], 'min'):.2f}")
        print(f"vdd{rail}_gain_margin_db = {measure.worst([gain for _, gain in margins[rail]], 'min'):.2f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
