"""The model's filter, trimmed and tuned by the same searches as the transistor filter.

vset1 and vset2 are taken as the rails themselves, so the regulators' offset of a few millivolts is not in it. The
cells sit at the output of vcm_ref on the same vdd1.
"""

import numpy as np

from probiq import testbench
from probiq.filter import Filter, Response

from . import blocks
from . import filter as model_filter

FREQUENCY = np.logspace(6, 9, 301)


class ModelFilter(Filter):
    """probiq.filter.Filter with its AC runs answered by the model. Its trim and tune searches are inherited."""

    def __init__(self, session, kelvin, frequency=FREQUENCY, log=print):
        super().__init__(session, log=log)
        self.drawn, self.capacitors = blocks.filter_capacitors(session)
        self.kelvin = kelvin
        self.frequency = np.asarray(frequency, float)
        self.levels = {}
        self.simulated = {}       # (vdd1, vdd2) to {section: Cell}

    def level(self, vdd1):
        if vdd1 not in self.levels:
            self.levels[vdd1] = blocks.vcm_level(self.session, vdd1, name=f"vcm{len(self.levels) + 1}")
        return self.levels[vdd1]

    def cells(self, vdd1, vdd2_values):
        """{section: Cell} at each vdd2, from one deck for each kind of cell and only for rails not seen yet."""
        missing = list(dict.fromkeys(vdd2 for vdd2 in vdd2_values if (vdd1, vdd2) not in self.simulated))
        if missing:
            self.tried += 1
            kinds = {}
            for drawn in sorted({section in self.drawn for section in model_filter.SECTIONS}):
                name = f"cells{self.tried}" + ("_drawn" if drawn else "")
                found = blocks.gm_cells(self.session, vdd1, missing, self.level(vdd1), name, drawn)
                kinds[drawn] = [instances[0] for instances in found]
            for number, vdd2 in enumerate(missing):
                self.simulated[(vdd1, vdd2)] = {section: kinds[section in self.drawn][number]
                                                for section in model_filter.SECTIONS}
        return [self.simulated[(vdd1, vdd2)] for vdd2 in vdd2_values]

    def network(self, cells):
        return model_filter.probiq(cells, self.capacitors, testbench.SOURCE_OHMS, testbench.SAMPLER_FARADS, self.kelvin)

    def predict(self, cells):
        return model_filter.predict(self.network(cells), self.frequency, testbench.SOURCE_OHMS, noise=False)

    def responses(self, vset1, vset2_values, operating=False):
        found = []
        for vset2, cells in zip(vset2_values, self.cells(vset1, vset2_values)):
            predicted = self.predict(cells)
            found.append(Response(vset1, vset2, vset1, vset2, self.level(vset1), self.frequency,
                                  predicted.transfer).measured())
        return found

    def prediction(self, response):
        """The model's whole prediction, noise left out, at a trimmed response's rails."""
        return self.predict(self.simulated[(response.vdd1, response.vdd2)])
