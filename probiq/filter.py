"""Trim and tuning of the whole filter on transistors, by AC runs of the testbench."""

import dataclasses
import math

import numpy as np

from . import measure, ngspice, testbench, tuning
from .ngspice import printed

VSET1_RANGE = (1.45, 2.9)
VSET2_LOW = 1.25
TRIM_POINTS = 9
TRIM_ROUNDS = 3
TRIM_SPAN = 0.4          # first round of the trim, below vset1
EDGE_TOLERANCE = 0.002   # of the target edge
TUNING_STEPS = 8
REGULATION_VOLTS = 0.02
PASSBAND_LOW = 1e6
PASSBAND_SHARE = 0.8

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

    @property
    def gain_db(self):
        return 20 * np.log10(np.abs(self.transfer))

    @property
    def regulated(self):
        return abs(self.vdd1 - self.vset1) < REGULATION_VOLTS and abs(self.vdd2 - self.vset2) < REGULATION_VOLTS


class Filter:
    def __init__(self, session, cell="probiq", log=print):
        self.session = session
        self.cell = cell
        self.log = log
        self.tried = 0
        # The rails' bias mirrors make a cold Newton start fall back to gmin stepping at every op. The
        # first op of a bench is saved and every later deck starts from it, which is about four times faster.
        self.start = ""

    def netlist(self, vset1, vset2, **options):
        """The testbench, starting from the saved operating point once there is one."""
        lines = [testbench.netlist(vset1, vset2, cell=self.cell, **options)]
        return "\n".join(lines + [self.start] if self.start else lines)

    def responses(self, vset1, vset2_values):
        """AC responses at one vset1 and several vset2, from one ngspice run."""
        self.tried += 1
        name = f"ac{self.tried}"
        control = []
        for number, vset2 in enumerate(vset2_values):
            control += [f"alter VSET2 dc = {vset2:.6g}", "op", f"let rail1_{number} = v(xdut.vdd1)", f"let rail2_{number} = v(xdut.vdd2)",
                        f"let outcm_{number} = (v(outp) + v(outn)) / 2", f"print rail1_{number} rail2_{number} outcm_{number}", "ac dec 100 1meg 1g", "let transfer = (v(outp) - v(outn)) / (v(sp) - v(sn))",
                        f"wrdata {name}_{number}.txt real(transfer) imag(transfer)", "destroy all"]
        if not self.start:
            self.session.run("start", testbench.netlist(vset1, vset2_values[0], cell=self.cell), "op\nprint all > start_op.txt")
            self.start = ngspice.nodesets(self.session.path("start_op.txt"))
        text = self.session.run(name, self.netlist(vset1, vset2_values[0]), "\n".join(control))
        found = []
        for number, vset2 in enumerate(vset2_values):
            table = measure.read_table(self.session.path(f"{name}_{number}.txt"), ["frequency", "real(transfer)", "imag(transfer)"])
            response = Response(vset1, vset2, printed(text, f"rail1_{number}"), printed(text, f"rail2_{number}"), printed(text, f"outcm_{number}"),
                                table["frequency"], table["real(transfer)"] + 1j * table["imag(transfer)"])
            try:
                response.edge = measure.edge_hz(response.frequency, response.gain_db)
                response.ripple = measure.ripple_db(response.frequency, response.gain_db, PASSBAND_LOW, PASSBAND_SHARE * response.edge)
            except measure.MeasureError:
                pass  # no clean lowpass at this trim: it keeps an infinite ripple and loses the trim
            found.append(response)
        return found

    def trim(self, vset1):
        """The vset2 of the flattest passband at this vset1, never above vset1."""
        low = max(VSET2_LOW, vset1 - TRIM_SPAN)
        seen = {}

        def ripple_at(values):
            for response in self.responses(vset1, values):
                seen[response.vset2] = response
            return [seen[value].ripple for value in values]

        vset2, ripple = tuning.grid_minimum(ripple_at, low, vset1, TRIM_POINTS, TRIM_ROUNDS)
        best = seen[vset2]
        if not math.isfinite(ripple):
            raise tuning.TuningError(f"no vset2 from {low:.3f} to {vset1:.3f} V gives a lowpass at vset1 = {vset1:.3f} V")
        self.log(f"trim vset1 {vset1:.4f} V: vset2 {vset2:.4f} V, edge {best.edge / 1e6:.2f} MHz, ripple {ripple:.3f} dB")
        return best

    def tune(self, edge_hz):
        """Secant search on vset1 for an edge, with vset2 trimmed afresh at every step.

        The first two points come from the typical slope of the edge against vset1, so that a search at a
        corner usually ends in three or four trims.
        """
        trimmed = {}
        first = min(max(CENTRE_VSET1 + (edge_hz - CENTRE_EDGE) / EDGE_PER_VOLT, VSET1_RANGE[0]), VSET1_RANGE[1] - FIRST_STEP)
        second = first + FIRST_STEP

        def edge_at(vset1):
            trimmed[vset1] = self.trim(vset1)
            return trimmed[vset1].edge

        vset1, _ = tuning.secant_search(edge_at, edge_hz, *VSET1_RANGE, first, second, EDGE_TOLERANCE, TUNING_STEPS)
        response = trimmed[vset1]
        self.log(f"tuned to {edge_hz / 1e6:.1f} MHz: vset1 {response.vset1:.4f} V, vset2 {response.vset2:.4f} V, "
                 f"edge {response.edge / 1e6:.3f} MHz, ripple {response.ripple:.3f} dB")
        return response

    def transient(self, name, vset1, vset2, stop, vectors, en="high", signal="none", step=100e-12, start=0.0):
        """One transient of the testbench, with the named vectors written to a table and read back."""
        columns = " ".join(vectors)
        control = [f"tran {step:.4g} {stop:.6g} {start:.6g} {step:.4g}", f"wrdata {name}.txt {columns}"]
        # the saved operating point has the rails up, so it only helps a record that starts enabled
        circuit = self.netlist(vset1, vset2, en=en, signal=signal) if en == "high" else testbench.netlist(vset1, vset2, en=en, signal=signal, cell=self.cell)
        text = self.session.run(name, circuit, "\n".join(control))
        table = measure.read_table(self.session.path(f"{name}.txt"), ["time", *vectors])
        return text, table
