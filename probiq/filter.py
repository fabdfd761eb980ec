"""Trim and tuning of the whole filter on transistors, by AC runs of the testbench."""

import dataclasses
import math
import re

import numpy as np

from . import measure, ngspice, testbench, tuning
from .ngspice import printed

VSET1_RANGE = (1.45, 2.9)
VSET2_LOW = 1.25
TRIM_POINTS = 13
TRIM_ROUNDS = 3
TRIM_SPAN = 0.4          # first round of the trim, below vset1
TRIM_NEAR = 0.04         # either side of the offset of an earlier trim
TRIM_NEAR_ROUNDS = 2
START_SPAN = 0.1         # of vset1 that one saved operating point serves
# A wake that carries a failed cold op to the enabled state. Its steps are coarse, because its last point only
# seeds an op, but it runs until the one-shot's delay node has nearly settled: from the end of a 150 ns wake the op
# did not converge (power bench, typical).
WAKE_AT = 5e-9
WAKE_STOP = 250e-9
WAKE_TAIL = 1e-9
WAKE_STEP = 0.5e-9
WAKE_LONGEST_STEP = 1e-9
EDGE_TOLERANCE = 0.002   # of the target edge
TUNING_STEPS = 10
# A rail counts as regulated while its loop, broken at the sense input, has at least 30 dB of gain at low
# frequency and still has gain at 5 MHz, about half the unity-gain frequency at the lightest load. A voltage
# error alone can't tell a pass device near triode, whose loop has already lost its gain and bandwidth.
REGULATION_LOOP_DB = 30
REGULATION_FREQUENCY = 1e3
REGULATION_UNITY = 5e6
PASSBAND_LOW = 1e6
PASSBAND_SHARE = 0.8

# scan of the top of the range, with vset2 below vset1 while no trim is known
TOP_STEP = 0.05
TOP_POINTS = 13
TOP_OFFSET = 0.05

# starting points of the edge search, from the typical corner
CENTRE_VSET1 = 1.9
CENTRE_EDGE = 150e6
EDGE_PER_VOLT = 210e6
FIRST_STEP = 0.05


@dataclasses.dataclass
class Response:
    vset1: float
    vset2: float
    vdd1: float
    vdd2: float
    output_cm: float
    frequency: np.ndarray
    transfer: np.ndarray
    edge: float = math.nan
    ripple: float = math.inf
    output_diff: float = math.nan

    @property
    def gain_db(self):
        return 20 * np.log10(np.abs(self.transfer))

    def measured(self):
        """Edge and ripple from the transfer. A trim with no clean lowpass keeps an infinite ripple and loses."""
        try:
            self.edge = measure.edge_hz(self.frequency, self.gain_db)
            self.ripple = measure.ripple_db(self.frequency, self.gain_db, PASSBAND_LOW, PASSBAND_SHARE * self.edge)
        except measure.MeasureError:
            pass
        return self


def broken_loops(text):
    """probiq_loop: probiq with each rail's sense input moved onto its own injection source.

    Each regulator then senses its rail through a 0 V source that carries the AC injection. The sense input is
    a gate, so voltage injection gives the loop gain directly.
    """
    found = re.search(r"(?ims)^\.subckt\s+probiq\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise ngspice.SimulationError("the netlist holds no .subckt probiq")
    lines = found[0].split("\n")
    rails = [number for number, line in enumerate(lines) if re.match(r"(?i)x\S*\s.*\srail_pair\b", line)]
    if len(rails) != 1:
        raise ngspice.SimulationError(f"probiq holds {len(rails)} rail_pair instances, not one")
    words = lines[rails[0]].split()
    if words[9:11] != [words[7], words[8]]:
        raise ngspice.SimulationError(f"the rails of probiq do not sense their own outputs: {lines[rails[0]]}")
    words[9:11] = ["sense1_loop", "sense2_loop"]
    lines[rails[0]] = " ".join(words)
    lines[0] = re.sub(r"(?i)^\.subckt\s+probiq\b", ".subckt probiq_loop", lines[0])
    lines.insert(1, f"VLOOP1 sense1_loop {words[7]} DC 0 AC {{loop1}}")
    lines.insert(2, f"VLOOP2 sense2_loop {words[8]} DC 0 AC {{loop2}}")
    lines[-1] = ".ends probiq_loop"
    return "\n".join(lines)


# A plain buffer of en in the supply detector's place, for the seed of a cold op.
DETECTOR_STAND_IN = """.subckt supply_monitor_seed vdda vssa en enable
XP1 en_b en vdda vdda sg13_hv_pmos w=4u l=0.4u
XN1 en_b en vssa vssa sg13_hv_nmos w=2u l=0.45u
XP2 enable en_b vdda vdda sg13_hv_pmos w=40u l=0.4u
XN2 enable en_b vssa vssa sg13_hv_nmos w=20u l=0.45u
.ends supply_monitor_seed"""


def seed_circuit(text, top="probiq", name="probiq_seed"):
    """name: top (probiq) with its supply detector replaced by a buffer of en, and that buffer.

    From 3.0 to 3.6 V the detector has one state, supply good, so there enable equals en and the operating point
    of probiq_seed is that of probiq. The detector's hysteresis is a fold that neither gmin nor source stepping
    can cross while the bias and both rails turn on behind it, so a cold op of probiq fails and starts from this
    one instead.
    """
    found = re.search(rf"(?ims)^\.subckt\s+{top}\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise ngspice.SimulationError(f"the netlist holds no .subckt {top}")
    lines = found[0].split("\n")
    detectors = [number for number, line in enumerate(lines) if re.match(r"(?i)x\S*\s.*\ssupply_monitor\s*(;.*)?$", line)]
    if len(detectors) != 1:
        raise ngspice.SimulationError(f"{top} holds {len(detectors)} supply_monitor instances, not one")
    lines[detectors[0]] = re.sub(r"(?i)\ssupply_monitor\b", " supply_monitor_seed", lines[detectors[0]].split(";")[0].rstrip())
    lines[0] = re.sub(rf"(?i)^\.subckt\s+{top}\b", f".subckt {name}", lines[0])
    lines[-1] = f".ends {name}"
    return "\n".join([DETECTOR_STAND_IN, *lines])


def detector_free(nodesets):
    """.nodeset lines without the detector's own nodes, which differ between the detector and its stand-in."""
    return "\n".join(line for line in nodesets.split("\n") if not line.lower().startswith(".nodeset v(xdut.xmon."))


def seeded(session, name, vset1, vset2, cell="probiq", supply=None):
    """.nodeset lines of the enabled operating point, solved from that of probiq_seed, or from the end of a wake.

    The seed's own cold op failed at vset1 = 2.9 V at fast_cold and slow_cold (edge bench). There the disabled op,
    which converges and names every node, is followed by a wake of the real netlist, and the op starts from the
    wake's last point. supply, in volts, replaces the corner's supply.
    """
    def circuit(cell, **options):
        text = testbench.netlist(vset1, vset2, cell=cell, **options)
        return text if supply is None else text.replace("{vdd}", f"{supply:g}")

    seed = f"{name}_seed"
    try:
        session.run(seed, "\n".join([seed_circuit(session.circuits()), circuit("probiq_seed")]), f"op\nprint all > {seed}_op.txt")
        lines = detector_free(ngspice.nodesets(session.path(f"{seed}_op.txt")))
    except ngspice.SimulationError:
        session.run(f"{name}_off", circuit(cell, en="low"), f"op\nprint all > {name}_off.txt")
        nodes = [line.split("v(", 1)[1].split(")=", 1)[0]
                 for line in ngspice.nodesets(session.path(f"{name}_off.txt")).split("\n")]
        control = [f"tran {WAKE_STEP:g} {WAKE_STOP:g} {WAKE_STOP - WAKE_TAIL:g} {WAKE_LONGEST_STEP:g}",
                   f"wrdata {name}_woken.txt {' '.join(f'v({node})' for node in nodes)}"]
        session.run(f"{name}_wake", circuit(cell, en=WAKE_AT), "\n".join(control))
        table = measure.read_table(session.path(f"{name}_woken.txt"), [f"v({node})" for node in nodes])
        lines = "\n".join(f".nodeset v({node})={table[f'v({node})'][-1]:.6g}" for node in nodes)
    session.run(name, "\n".join([circuit(cell), lines]), f"op\nprint all > {name}_op.txt")
    return ngspice.nodesets(session.path(f"{name}_op.txt"))


def regulating(gains):
    """Whether loop gains (low1, low2, unity1, unity2) in dB count as both rails in regulation."""
    low1, low2, unity1, unity2 = gains
    return min(low1, low2) >= REGULATION_LOOP_DB and min(unity1, unity2) >= 0


def loop_text(gains):
    low1, low2, unity1, unity2 = gains
    return (f"loop gains {low1:.1f} and {low2:.1f} dB at {REGULATION_FREQUENCY:g} Hz, "
            f"{unity1:.1f} and {unity2:.1f} dB at {REGULATION_UNITY:g} Hz")


class Filter:
    def __init__(self, session, cell="probiq", log=print):
        self.session = session
        self.cell = cell
        self.log = log
        self.tried = 0
        # The rails' bias mirrors make a cold Newton start fall back to gmin stepping at every op. One op
        # is saved for each stretch of vset1 and later decks start from the nearest, about four times faster.
        self.starts = {}
        self.trimmed = {}

    def start(self, vset1, vset2):
        """.nodeset lines from the saved operating point nearest vset1, made first if none is near.

        A new one is solved from the nearest saved one, which spares the cold op of probiq_seed, and from
        probiq_seed where there is none or that op fails.
        """
        nearest = min(self.starts, key=lambda saved: abs(saved - vset1), default=None)
        if nearest is None or abs(nearest - vset1) > START_SPAN:
            name = f"start{len(self.starts) + 1}"
            try:
                if nearest is None:
                    raise ngspice.SimulationError("no saved operating point yet")
                circuit = "\n".join([testbench.netlist(vset1, vset2, cell=self.cell), self.starts[nearest]])
                self.session.run(name, circuit, f"op\nprint all > {name}_op.txt")
                self.starts[vset1] = ngspice.nodesets(self.session.path(f"{name}_op.txt"))
            except ngspice.SimulationError:
                self.starts[vset1] = seeded(self.session, name, vset1, vset2, self.cell)
            nearest = vset1
        return self.starts[nearest]

    def netlist(self, vset1, vset2, **options):
        """The testbench, starting from a saved operating point."""
        return "\n".join([testbench.netlist(vset1, vset2, cell=self.cell, **options), self.start(vset1, vset2)])

    def small_signal_netlist(self, vset1, vset2):
        """The testbench for the AC runs of a trim, with probiq's detector as the seed's buffer of en.

        From 3.0 to 3.6 V the detector's enable is a static high, so the response is the same. With the detector in
        place the ops of a trim grid far from the saved operating point failed in source stepping (edge and
        stability benches, typical).
        """
        if self.cell != "probiq":
            return self.netlist(vset1, vset2)
        return "\n".join([seed_circuit(self.session.circuits()), testbench.netlist(vset1, vset2, cell="probiq_seed"),
                          detector_free(self.start(vset1, vset2))])

    def responses(self, vset1, vset2_values, operating=False):
        """AC responses at one vset1 and several vset2, from one ngspice run.

        The rails and output common mode are read only with operating=True, because an op of its own before
        each AC doubles the cost of a trim grid. Without it they stay NaN.
        """
        self.tried += 1
        name = f"ac{self.tried}"
        control = []
        for number, vset2 in enumerate(vset2_values):
            control.append(f"alter VSET2 dc = {vset2:.6g}")
            if operating:
                control += ["op", f"let rail1_{number} = v(xdut.vdd1)", f"let rail2_{number} = v(xdut.vdd2)",
                            f"let outcm_{number} = (v(outp) + v(outn)) / 2", f"let outdiff_{number} = v(outp) - v(outn)",
                            f"print rail1_{number} rail2_{number} outcm_{number} outdiff_{number}"]
            control += ["ac dec 100 1meg 1g", "let transfer = (v(outp) - v(outn)) / (v(sp) - v(sn))",
                        f"wrdata {name}_{number}.txt real(transfer) imag(transfer)", "destroy all"]
        text = self.session.run(name, self.small_signal_netlist(vset1, vset2_values[0]), "\n".join(control))
        found = []
        for number, vset2 in enumerate(vset2_values):
            table = measure.read_table(self.session.path(f"{name}_{number}.txt"), ["frequency", "real(transfer)", "imag(transfer)"])
            levels = [printed(text, f"{level}_{number}") if operating else math.nan for level in ("rail1", "rail2", "outcm")]
            response = Response(vset1, vset2, *levels, table["frequency"], table["real(transfer)"] + 1j * table["imag(transfer)"])
            if operating:
                response.output_diff = printed(text, f"outdiff_{number}")
            found.append(response.measured())
        return found

    def trim(self, vset1):
        """The vset2 of the flattest passband at this vset1, never above vset1.

        Once the bench has trimmed, the offset vset1 - vset2 of the nearest earlier trim centres a narrow
        first grid. A best point on an end of that grid sends the search back to the whole span. A trim that ends on
        vset1 or on the low end of the whole span says so in its log line, because the flattest passband may lie
        beyond it.
        """
        best = None
        if self.trimmed:
            nearest = min(self.trimmed.values(), key=lambda response: abs(response.vset1 - vset1))
            centre = vset1 - (nearest.vset1 - nearest.vset2)
            low, high = max(VSET2_LOW, centre - TRIM_NEAR), min(vset1, centre + TRIM_NEAR)
            if low < high:
                best = self._flattest(vset1, low, high, TRIM_NEAR_ROUNDS)
                if best is not None and (best.vset2 <= low or (high < vset1 and best.vset2 >= high)):
                    best = None
        if best is None:
            low = max(VSET2_LOW, vset1 - TRIM_SPAN)
            best = self._flattest(vset1, low, vset1, TRIM_ROUNDS)
        if best is None:
            raise tuning.TuningError(f"no vset2 from {low:.3f} to {vset1:.3f} V gives a lowpass at vset1 = {vset1:.3f} V")
        best = self.responses(vset1, [best.vset2], operating=True)[0]
        self.trimmed[vset1] = best
        bound = self.bound(best)
        self.log(f"trim vset1 {vset1:.4f} V: vset2 {best.vset2:.4f} V, edge {best.edge / 1e6:.2f} MHz, ripple {best.ripple:.3f} dB"
                 + (f", stopped at the bound {bound}" if bound else ""))
        return best

    @staticmethod
    def bound(response):
        """The bound of the trim's search on which a trimmed response's vset2 lies, as text, or None inside them."""
        # within 1 uV, because the grid's last point is summed up and can miss its end by a rounding error
        if response.vset2 >= response.vset1 - 1e-6:
            return "vset2 = vset1"
        low = max(VSET2_LOW, response.vset1 - TRIM_SPAN)
        if response.vset2 <= low + 1e-6:
            return f"vset2 = {low:.4f} V"
        return None

    def _flattest(self, vset1, low, high, rounds):
        seen = {}

        def ripple_at(values):
            for response in self.responses(vset1, values):
                seen[response.vset2] = response
            return [seen[value].ripple for value in values]

        vset2, ripple = tuning.grid_minimum(ripple_at, low, high, TRIM_POINTS, rounds)
        return seen[vset2] if math.isfinite(ripple) else None

    def tune(self, edge_hz):
        """Secant search on vset1 for an edge, with vset2 trimmed afresh at every step.

        A fresh bench starts from the typical slope of the edge against vset1. Later searches in the same
        bench start from the trims already made, which are evaluations of the same curve.
        """
        known = sorted(((vset1, response.edge) for vset1, response in self.trimmed.items()),
                       key=lambda point: abs(point[1] - edge_hz), reverse=True)[-2:]
        second = None
        if len(known) == 2 and known[0][1] != known[1][1]:
            (x0, e0), (x1, e1) = known
            first = x1 + (edge_hz - e1) * (x1 - x0) / (e1 - e0)
        elif known:
            first = known[-1][0] + (edge_hz - known[-1][1]) / EDGE_PER_VOLT
        else:
            first = CENTRE_VSET1 + (edge_hz - CENTRE_EDGE) / EDGE_PER_VOLT
            second = first + FIRST_STEP
        first = min(max(first, VSET1_RANGE[0]), VSET1_RANGE[1] - FIRST_STEP)

        vset1, _ = tuning.secant_search(lambda x: self.trim(x).edge, edge_hz, *VSET1_RANGE, first, second,
                                        EDGE_TOLERANCE, TUNING_STEPS, known)
        response = self.trimmed[vset1]
        self.log(f"tuned to {edge_hz / 1e6:.1f} MHz: vset1 {response.vset1:.4f} V, vset2 {response.vset2:.4f} V, "
                 f"edge {response.edge / 1e6:.3f} MHz, ripple {response.ripple:.3f} dB")
        return response

    def loop_netlist(self, vset1, vset2, rail):
        """The testbench with both regulator loops broken and the injection on this rail's loop.

        The detector is the seed's buffer of en here. Its enable is high from 3.0 to 3.6 V and takes no part in the
        loops, and with the detector in place the ops of the top-of-range scan, which alter vset1 down from 2.9 V,
        failed in source stepping (edge and stability benches, typical).
        """
        loops = seed_circuit(broken_loops(self.session.circuits()), "probiq_loop", "probiq_loop")
        seeds = detector_free(self.start(vset1, vset2))
        return "\n".join([loops, f".param loop1={int(rail == 1)} loop2={int(rail == 2)}",
                          testbench.netlist(vset1, vset2, cell="probiq_loop"), seeds])

    def loop_gains(self, points):
        """Loop gain in dB of both regulators at low frequency and at REGULATION_UNITY, at each (vset1, vset2).

        One run for each rail. The result holds (low1, low2, unity1, unity2) for each point. The sweep has three
        points because ngspice's linear sweep of two points makes only one.
        """
        self.tried += 1
        gains = []
        for rail in (1, 2):
            name = f"loops{self.tried}_{rail}"
            control = []
            for number, (vset1, vset2) in enumerate(points):
                control += [f"alter VSET1 dc = {vset1:.6g}", f"alter VSET2 dc = {vset2:.6g}",
                            f"ac lin 3 {REGULATION_FREQUENCY:g} {REGULATION_UNITY:g}",
                            f"let loop = db(-v(xdut.vdd{rail}) / v(xdut.sense{rail}_loop))",
                            f"let low{number} = loop[0]", f"let unity{number} = loop[2]", f"print low{number} unity{number}"]
            try:
                text = self.session.run(name, self.loop_netlist(*points[0], rail), "\n".join(control))
            except ngspice.SimulationError:
                # One run of all the points failed in source stepping at slow_cold (stability bench), where an op
                # after a large step of vset1 starts far from the saved point. Each point then gets a run of its
                # own, from an operating point saved near it, and a point that still fails stops the bench.
                if len(points) == 1:
                    raise
                return [found for point in points for found in self.loop_gains([point])]
            gains.append([(printed(text, f"low{number}"), printed(text, f"unity{number}")) for number in range(len(points))])
        return [(low1, low2, unity1, unity2) for (low1, unity1), (low2, unity2) in zip(*gains)]

    def regulated(self, vset1, vset2):
        """Whether both rails regulate at these set points, judged by their loops, and the four gains."""
        gains = self.loop_gains([(vset1, vset2)])[0]
        return regulating(gains), gains

    def top_of_range(self):
        """The trimmed response at the highest vset1 of the range where both rails regulate.

        The scan steps down from the top of the range with vset2 a little below vset1 and trims only where both
        loops keep their gain. The first trim that still regulates is taken.
        """
        values = [VSET1_RANGE[1] - TOP_STEP * number for number in range(TOP_POINTS)]
        gains = self.loop_gains([(vset1, vset1 - TOP_OFFSET) for vset1 in values])
        for vset1, point in zip(values, gains):
            if not regulating(point):
                self.log(f"vset1 {vset1:.3f} V out of regulation: {loop_text(point)}")
                continue
            response = self.trim(vset1)
            regulated, point = self.regulated(response.vset1, response.vset2)
            if regulated:
                return response
            self.log(f"vset1 {vset1:.3f} V out of regulation once trimmed: {loop_text(point)}")
        raise tuning.TuningError("no vset1 in the top of the range keeps both rails in regulation")

    def noise(self, tuned):
        """Differential output noise density (V/sqrt(Hz)) of the tuned filter from .noise, up to twice its edge."""
        # the default solver: KLU breaks .noise
        control = [f"noise v(outp,outn) VSP dec 100 1meg {2 * tuned.edge:.6g}", "setplot noise1", "wrdata noise.txt onoise_spectrum"]
        self.session.run("noise", self.netlist(tuned.vset1, tuned.vset2), "\n".join(control))
        table = measure.read_table(self.session.path("noise.txt"), ["frequency", "onoise_spectrum"])
        return table["frequency"], table["onoise_spectrum"]

    def transient(self, name, vset1, vset2, stop, vectors, en="high", signal="none", step=100e-12, start=0.0,
                  max_step=None, supply=None, tracking=False):
        """One transient of the testbench, with the named vectors written to a table and read back.

        max_step defaults to step. supply and tracking go to the testbench.
        """
        columns = " ".join(vectors)
        control = [f"tran {step:.4g} {stop:.6g} {start:.6g} {max_step or step:.4g}", f"wrdata {name}.txt {columns}"]
        # the saved operating point has the rails up, so it only helps a record that starts enabled
        enabled = en == "high" or (isinstance(en, list) and bool(en[0][1]))
        options = dict(en=en, signal=signal, supply=supply, tracking=tracking)
        circuit = self.netlist(vset1, vset2, **options) if enabled else testbench.netlist(vset1, vset2, cell=self.cell, **options)
        text = self.session.run(name, circuit, "\n".join(control))
        table = measure.read_table(self.session.path(f"{name}.txt"), ["time", *vectors])
        return text, table
