"""DC gain of the transconductor: the filter's eight cells, each held at its own place's voltages in the tuned filter.

The filter is tuned and trimmed at 120, 150 and 180 MHz, and its vset2 is the one shared trim. The worst of the
eight cells counts. The untrimmed figure takes vset2 equal to vset1.

ngspice hands out mismatch draws in expansion order, so the gain deck expands the biquads' cells and capacitors in
the filter's own order, and the cells then carry the filter's draws. The deck proves it: with every cell at its
place's voltages, the DC currents of the cells on each node of the filter must add up to zero, as they do in the
filter. A biquad that is not built of gm_cell instances (an extracted layout) can't be mirrored, so its cells are
schematic cells with draws of their own, and the bench prints that they are.
"""

import dataclasses

from probiq import measure, ngspice
from probiq.filter import Filter
from probiq.netlist import instance, subcircuits

EDGES = (120e6, 150e6, 180e6)
PROBE = 1e3
TOP_NETS = ("inp", "inn", "outp", "outn")
KIT_PASSIVES = ("cap_cmim", "cparasitic", "rppd")
# A node of mirrored cells carries at most this sum of DC current. Cells with other draws leave microamperes.
KCL_LIMIT = 0.1e-6


@dataclasses.dataclass
class Place:
    section: str
    inputs: tuple
    outputs: tuple
    mirrored: bool


def expansion(text, top="probiq"):
    """The cells of the filter in expansion order, and the gain deck's instance lines in that order.

    A biquad of the top level is mirrored while it holds gm_cell instances and kit passives only and nothing but
    mirrored biquads expands ahead of it. Its cells get private nodes and its passives are tied to ground, so that
    each expands, and draws, as in the filter. Biquads that can't be mirrored are left to independent().
    """
    circuits = subcircuits(text)
    if top not in circuits or "gm_cell" not in circuits:
        raise SystemExit(f"the netlist lacks .subckt {top} or gm_cell")
    places, lines, mirroring = [], [], True
    for line in circuits[top][1]:
        found = instance(line)
        if found is None:
            continue
        name, nodes, biquad, _ = found
        if not biquad.startswith("biquad") or biquad not in circuits:
            mirroring = False
            continue
        ports, body = circuits[biquad]
        cells = [instance(item) for item in body]
        mirroring = mirroring and all(cell is not None and cell[2] in ("gm_cell", *KIT_PASSIVES) for cell in cells)
        if not mirroring:
            continue
        net = dict(zip(ports, nodes))
        for cell in cells:
            if cell[2] == "gm_cell":
                _add_cell(places, lines, _place(name, cell[1], net, True))
            else:
                lines.append(f"XD{len(lines) + 1} {' '.join('0' for _ in cell[1])} {cell[2]} {' '.join(cell[3])}".rstrip())
    return places, lines


def _add_cell(places, lines, place):
    """One more cell of the gain deck, on private nodes that its held sources drive."""
    places.append(place)
    number = len(places)
    lines.append(f"XG{number} ip{number} in{number} op{number} on{number} vdd1 vdd2 0 gm_cell")


def _place(section, nodes, net, mirrored):
    def top(node):
        return net.get(node, f"{section}.{node}")
    return Place(section, (top(nodes[0]), top(nodes[1])), (top(nodes[2]), top(nodes[3])), mirrored)


def independent(text, places, lines, schematic, top="probiq"):
    """Append the cells of the biquads that expansion() could not mirror, wired as their schematics."""
    circuits = subcircuits(text)
    done = {place.section for place in places}
    for line in circuits[top][1]:
        found = instance(line)
        if found is None or not found[2].startswith("biquad") or found[0] in done:
            continue
        name, nodes, biquad, _ = found
        ports, body = subcircuits(schematic[biquad])[biquad]
        net = dict(zip(ports, nodes))
        for item in body:
            cell = instance(item)
            if cell is not None and cell[2] == "gm_cell":
                _add_cell(places, lines, _place(name, cell[1], net, False))
    return places, lines


def probe(node):
    return f"v({node})" if node in TOP_NETS else f"v(xdut.{node})"


def kcl_residuals(places, currents):
    """Sum of the DC currents that the held sources feed into each filter node whose cells are all mirrored.

    currents maps (cell number from 1, port) to the current of that port's source, ports "ip", "in", "op", "on".
    Only nodes inside the filter count, because the top nets are also fed by the testbench.
    """
    sums, whole = {}, {}
    for number, place in enumerate(places, 1):
        for port, node in zip(("ip", "in", "op", "on"), (*place.inputs, *place.outputs)):
            if node in TOP_NETS:
                continue
            if (number, port) not in currents:
                raise measure.MeasureError(f"no current for port {port} of cell {number}")
            sums[node] = sums.get(node, 0.0) + currents[(number, port)]
            whole[node] = whole.get(node, True) and place.mirrored
    return {node: value for node, value in sums.items() if whole[node]}


def filter_voltages(bench, vset1, vset2, places, name):
    """DC voltages of every cell node and both rails in the filter at these set points."""
    nodes = sorted({node for place in places for node in (*place.inputs, *place.outputs)})
    probes = [probe(node) for node in nodes] + ["v(xdut.vdd1)", "v(xdut.vdd2)"]
    control = ["set numdgt=12", "op"] + [f"let node{number} = {item}\nprint node{number}" for number, item in enumerate(probes)]
    text = bench.session.run(name, bench.netlist(vset1, vset2), "\n".join(control))
    values = {item: ngspice.printed(text, f"node{number}") for number, item in enumerate(probes)}
    return {node: values[probe(node)] for node in nodes}, values["v(xdut.vdd1)"], values["v(xdut.vdd2)"]


def cell_gains(session, places, lines, voltages, rails, name):
    """g and net output conductance of each cell from two AC runs at a low frequency, and the DC current sums on
    the filter's nodes."""
    body = [*lines, f"VDD1 vdd1 0 DC {rails[0]:.10g}", f"VDD2 vdd2 0 DC {rails[1]:.10g}"]
    for number, place in enumerate(places, 1):
        for port, node, sign in zip(("ip", "in", "op", "on"), (*place.inputs, *place.outputs), (1, -1, 1, -1)):
            kind = "{input_ac}" if port in ("ip", "in") else "{output_ac}"
            body.append(f"V{port.upper()}{number} {port}{number} 0 DC {voltages[node]:.10g} AC {{{sign}*{kind}}}")
    body.append(".param input_ac=0.5 output_ac=0")
    count = len(places)
    ports = [(number, port) for number in range(1, count + 1) for port in ("ip", "in", "op", "on")]
    control = ["set numdgt=12", "op"]
    control += [f"let dc_{port}{number} = i(v{port}{number})\nprint dc_{port}{number}" for number, port in ports]
    control += [f"ac lin 1 {PROBE:g} {PROBE:g}"]
    control += [f"let gm{number} = -real(i(vop{number}) - i(von{number}))\nprint gm{number}" for number in range(1, count + 1)]
    control += ["alterparam input_ac=0", "alterparam output_ac=0.5", "reset", f"ac lin 1 {PROBE:g} {PROBE:g}"]
    control += [f"let go{number} = -real(i(vop{number}) - i(von{number}))\nprint go{number}" for number in range(1, count + 1)]
    text = session.run(name, "\n".join(body), "\n".join(control))
    cells = [(ngspice.printed(text, f"gm{number}"), ngspice.printed(text, f"go{number}")) for number in range(1, count + 1)]
    currents = {(number, port): ngspice.printed(text, f"dc_{port}{number}") for number, port in ports}
    return cells, kcl_residuals(places, currents)


def measure_at(bench, places, lines, vset1, vset2, name):
    """Each cell's (g, net output conductance), and the largest current sum on a node of mirrored cells."""
    voltages, *rails = filter_voltages(bench, vset1, vset2, places, f"op{name}")
    cells, sums = cell_gains(bench.session, places, lines, voltages, rails, f"cells{name}")
    residual = max((abs(value) for value in sums.values()), default=0.0)
    if residual > KCL_LIMIT:
        raise SystemExit(f"the gain deck's cells are not the filter's: {residual * 1e6:.3f} uA left on a node "
                         f"({', '.join(f'{node} {value * 1e6:.3f} uA' for node, value in sorted(sums.items()))})")
    return cells, residual


def main():
    session = ngspice.Session()
    text = session.circuits()
    places, lines = expansion(text)
    if len(places) < 8:
        schematic = {name: open(f"circuits/{name}.sp").read() for name in ("biquad_lq", "biquad_hq")}
        places, lines = independent(text, places, lines, schematic)
    if len(places) != 8:
        raise SystemExit(f"found {len(places)} cells in the filter, not eight")
    print(f"cells_with_filter_draws = {sum(place.mirrored for place in places)}")

    bench = Filter(session)
    trimmed, untrimmed, residuals = [], [], []
    for edge in EDGES:
        tuned = bench.tune(edge)
        label = f"{edge / 1e6:.0f}"
        cells, residual = measure_at(bench, places, lines, tuned.vset1, tuned.vset2, label)
        plain, _ = measure_at(bench, places, lines, tuned.vset1, tuned.vset1, f"{label}u")
        trimmed.append(measure.worst([measure.dc_gain_db(*cell) for cell in cells], "min"))
        untrimmed.append(measure.worst([measure.dc_gain_db(*cell) for cell in plain], "min"))
        residuals.append(residual)
        shares = [100 * conductance / transconductance for transconductance, conductance in cells]
        print(f"dc_gain_{label}_db = {trimmed[-1]:.2f}")
        print(f"dc_gain_untrimmed_{label}_db = {untrimmed[-1]:.2f}")
        print(f"go_mean_{label}_pct = {sum(shares) / len(shares):.4f}")
        print(f"go_lowest_{label}_pct = {min(shares):.4f}")
        print(f"go_highest_{label}_pct = {max(shares):.4f}")
        print(f"trim_offset_{label}_mv = {(tuned.vset1 - tuned.vset2) * 1e3:.1f}")
        print(f"vset1_{label}_v = {tuned.vset1:.4f}")
    print(f"kcl_residual_ua = {max(residuals) * 1e6:.4f}")
    print(f"dc_gain_db = {measure.worst(trimmed, 'min'):.2f}")
    print(f"dc_gain_untrimmed_db = {measure.worst(untrimmed, 'min'):.2f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
