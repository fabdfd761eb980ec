"""DC gain of the transconductor: eight cells on common rails, each held at its own place's voltages in the tuned filter.

The filter is tuned and trimmed at 120, 150 and 180 MHz, and its vset2 is the one shared trim. The worst of the
eight cells counts. The untrimmed figure takes vset2 equal to vset1.
"""

from probiq import filter, measure, ngspice, testbench

EDGES = (120e6, 150e6, 180e6)
PROBE = 1e3

# (section, inputs p n, outputs p n) of each cell as wired in biquad_lq and biquad_hq
PLACES = [
    ("xlq", ("inp", "inn"), ("xlq.n1n", "xlq.n1p")),
    ("xlq", ("xlq.n1p", "xlq.n1n"), ("xlq.n1p", "xlq.n1n")),
    ("xlq", ("xlq.n1p", "xlq.n1n"), ("midn", "midp")),
    ("xlq", ("midp", "midn"), ("xlq.n1p", "xlq.n1n")),
    ("xhq", ("midp", "midn"), ("xhq.n1n", "xhq.n1p")),
    ("xhq", ("xhq.n1p", "xhq.n1n"), ("xhq.n1p", "xhq.n1n")),
    ("xhq", ("xhq.n1p", "xhq.n1n"), ("outn", "outp")),
    ("xhq", ("outp", "outn"), ("xhq.n1p", "xhq.n1n")),
]


def probe(node):
    return f"v({node})" if node in ("inp", "inn", "outp", "outn") else f"v(xdut.{node})"


def filter_voltages(bench, vset1, vset2, name):
    """DC voltages of every cell's nodes in the filter at these set points."""
    nodes = sorted({node for _, inputs, outputs in PLACES for node in (*inputs, *outputs)})
    control = ["op"] + [f"let node{number} = {probe(node)}\nprint node{number}" for number, node in enumerate(nodes)]
    text = bench.session.run(name, bench.netlist(vset1, vset2), "\n".join(control))
    return {node: ngspice.printed(text, f"node{number}") for number, node in enumerate(nodes)}


def cell_gains(session, vset1, vset2, voltages, name):
    """g and net output conductance of each of eight cells, from two AC runs at a low frequency."""
    lines = ["VDDA vdda 0 {vdd}", "VEN en_drive 0 DC {vdd}", f"REN en_drive en {testbench.EN_OHMS:g}",
             f"VSET1 vset1_dac 0 DC {vset1:.6g}", f"RSET1 vset1_dac vset1 {testbench.SET_OHMS:g}",
             f"VSET2 vset2_dac 0 DC {vset2:.6g}", f"RSET2 vset2_dac vset2 {testbench.SET_OHMS:g}",
             "XBIAS vdda 0 en nbias start bias_gen",
             "XRAILS vdda 0 en start vset1 vset2 vdd1 vdd2 vdd1 vdd2 nbias rail_pair"]
    for number, (_, inputs, outputs) in enumerate(PLACES, 1):
        lines.append(f"XG{number} ip{number} in{number} op{number} on{number} vdd1 vdd2 0 gm_cell")
        for port, node, sign in (("ip", inputs[0], 1), ("in", inputs[1], -1), ("op", outputs[0], 1), ("on", outputs[1], -1)):
            kind = "{input_ac}" if port in ("ip", "in") else "{output_ac}"
            lines.append(f"V{port.upper()}{number} {port}{number} 0 DC {voltages[node]:.6g} AC {{{sign}*{kind}}}")
    lines.append(".param input_ac=0.5 output_ac=0")
    control = [f"ac lin 1 {PROBE:g} {PROBE:g}"]
    control += [f"let gm{number} = -real(i(vop{number}) - i(von{number}))\nprint gm{number}" for number in range(1, 9)]
    control += ["alterparam input_ac=0", "alterparam output_ac=0.5", "reset", f"ac lin 1 {PROBE:g} {PROBE:g}"]
    control += [f"let go{number} = -real(i(vop{number}) - i(von{number}))\nprint go{number}" for number in range(1, 9)]
    text = session.run(name, "\n".join(lines), "\n".join(control))
    found = []
    for number in range(1, 9):
        gm, go = ngspice.printed(text, f"gm{number}"), ngspice.printed(text, f"go{number}")
        found.append(measure.dc_gain_db(gm, go))
    return found


def main():
    session = ngspice.Session()
    bench = filter.Filter(session)
    trimmed, untrimmed = [], []
    for edge in EDGES:
        tuned = bench.tune(edge)
        label = f"{edge / 1e6:.0f}"
        gains = cell_gains(session, tuned.vset1, tuned.vset2, filter_voltages(bench, tuned.vset1, tuned.vset2, f"op{label}"), f"cells{label}")
        plain = cell_gains(session, tuned.vset1, tuned.vset1, filter_voltages(bench, tuned.vset1, tuned.vset1, f"op{label}u"), f"cells{label}u")
        trimmed.append(measure.worst(gains, "min"))
        untrimmed.append(measure.worst(plain, "min"))
        print(f"dc_gain_{label}_db = {trimmed[-1]:.2f}")
        print(f"dc_gain_untrimmed_{label}_db = {untrimmed[-1]:.2f}")
        print(f"trim_offset_{label}_mv = {(tuned.vset1 - tuned.vset2) * 1e3:.1f}")
    print(f"dc_gain_db = {measure.worst(trimmed, 'min'):.2f}")
    print(f"dc_gain_untrimmed_db = {measure.worst(untrimmed, 'min'):.2f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
