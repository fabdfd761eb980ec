import ast
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from benches.model import edge_error_pct
from model import capacitors
from model import filter as model_filter
from model.blocks import drawn_cell
from model.cell import Cell, ModelError, fit
from model.network import Network
from probiq import measure
from probiq.netlist import NetlistError, number

CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "model_netlist.sp").read_text()
BOLTZMANN = 1.380649e-23


def ideal(g=1e-3, go=0.0):
    frequency = np.array([1e3, 1e12])
    return Cell(g=g, go=go, c_in=1e-21, c_out=1e-21, c_forward=0.0, c_reverse=0.0,
                noise_frequency=frequency, noise_density=np.full(2, 1e-24))


def section(cell, c1, c2, floating):
    """One biquad between a near-ideal source and an open output, with C1 and C2 per side."""
    network = Network(["in", "n1", "out"])
    for side in (1, -1):
        network.add_resistor(("in", side), None, 1e-3)
    model_filter.biquad(network, cell, "in", "n1", "out")
    for net, farads in (("n1", c1), ("out", c2)):
        if floating:
            network.add_capacitor((net, 1), (net, -1), farads / 2)
        else:
            for side in (1, -1):
                network.add_capacitor((net, side), None, farads)
    return network


@pytest.mark.parametrize("floating", [True, False])
def test_biquad_has_the_textbook_w0_and_q(floating):
    f0, quality = model_filter.ideal_section(1e-3, 4e-12, 1e-12)
    assert f0 == pytest.approx(1e-3 / (2 * math.pi * 2e-12), rel=1e-12)
    assert quality == pytest.approx(2.0)
    network = section(ideal(), 4e-12, 1e-12, floating)
    frequency = np.logspace(6, 9, 3001)
    transfer = network.transfer(frequency, 1e3, "in", "out")
    assert transfer[0].real == pytest.approx(1.0, abs=1e-3)
    # a right-half-plane pair has the same magnitude, so the phase must be checked too
    at_f0 = network.transfer([f0], 1e3, "in", "out")[0]
    assert abs(at_f0) == pytest.approx(quality, rel=1e-3)
    assert np.angle(at_f0) == pytest.approx(-math.pi / 2, abs=1e-3)
    peak, _ = measure.peak(frequency, 20 * np.log10(np.abs(transfer)))
    assert peak == pytest.approx(f0 * math.sqrt(1 - 1 / (2 * quality ** 2)), rel=2e-3)


def test_output_conductance_damps_and_lowers_the_gain():
    lossy = section(ideal(go=1e-5), 4e-12, 1e-12, True)
    f0, _ = model_filter.ideal_section(1e-3, 4e-12, 1e-12)
    lossless = abs(section(ideal(), 4e-12, 1e-12, True).transfer([f0], 1e3, "in", "out")[0])
    assert abs(lossy.transfer([f0], 1e3, "in", "out")[0]) < lossless
    assert abs(lossy.transfer([1e3], 1e3, "in", "out")[0]) < 1


def test_rc_noise_integrates_to_kt_over_c():
    ohms, farads, kelvin = 1e3, 1e-12, 300.0
    network = Network(["in"])
    for side in (1, -1):
        network.add_resistor(("in", side), None, ohms)
        network.add_capacitor(("in", side), None, farads)
    network.add_noise("in", lambda frequency: np.full(len(frequency), 2 * 4 * BOLTZMANN * kelvin / ohms))
    frequency = np.logspace(3, 13, 20001)
    power = network.output_noise(frequency, "in")
    total = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))
    assert total == pytest.approx(2 * BOLTZMANN * kelvin / farads, rel=0.01)


def test_group_delay_of_one_pole_is_rc():
    network = Network(["in"])
    for side in (1, -1):
        network.add_resistor(("in", side), None, 1e3)
        network.add_capacitor(("in", side), None, 1e-12)
    frequency = np.logspace(3, 6, 301)
    transfer = network.transfer(frequency, 1e-3, "in", "in")
    delay = model_filter.Prediction(frequency, transfer, np.zeros(len(frequency))).group_delay()
    assert delay[0] == pytest.approx(1e-9, rel=1e-3)


def test_whole_filter_passes_dc_at_unity_and_adds_source_noise():
    cells = {name: ideal() for name in model_filter.SECTIONS}
    found = [(("lq1", 1), ("lq1", -1), 1e-12), (("mid", 1), ("mid", -1), 3e-12),
             (("hq1", 1), ("hq1", -1), 3e-12), (("out", 1), ("out", -1), 0.5e-12)]
    network = model_filter.probiq(cells, found, 50, 200e-15, 300)
    prediction = model_filter.predict(network, np.logspace(6, 9, 301), 50)
    assert prediction.dc_gain_db == pytest.approx(0.0, abs=0.01)
    assert prediction.noise_density[0] > 2 * 4 * BOLTZMANN * 300 * 50 * 0.9
    with pytest.raises(ModelError):
        model_filter.probiq({"biquad_lq": ideal()}, found, 50, 200e-15, 300)
    with pytest.raises(ModelError):
        model_filter.probiq(cells, found, 50, 200e-15, -1)


# cell parameters

def synthetic(cell, frequency):
    s = 2j * np.pi * frequency
    return (s * cell.c_in, s * cell.c_reverse, cell.g + s * cell.c_forward, cell.go + s * cell.c_out)


def test_fit_returns_the_parameters_that_made_the_data():
    frequency = np.logspace(6, 9, 301)
    made = Cell(g=3.9e-3, go=-2e-6, c_in=190e-15, c_out=750e-15, c_forward=-1.2e-15, c_reverse=35e-15,
                noise_frequency=frequency, noise_density=np.full(len(frequency), 1e-22))
    found = fit(frequency, *synthetic(made, frequency), frequency, made.noise_density, 4e8)
    for name in ("g", "go", "c_in", "c_out", "c_forward", "c_reverse"):
        assert getattr(found, name) == pytest.approx(getattr(made, name), rel=1e-9), name


def test_fit_keeps_the_conductance_rise_over_the_band():
    # Re(y22) rising as f^2 from 0.72 uS, to 3.96 uS at 150 MHz, as the cell's output loss does
    frequency = np.logspace(6, 9, 301)
    made = Cell(g=3.9e-3, go=0.72e-6, c_in=190e-15, c_out=750e-15, c_forward=-1.2e-15, c_reverse=35e-15)
    y11, y12, y21, y22 = synthetic(made, frequency)
    y22 = y22 + 3.24e-6 * (frequency / 150e6) ** 2
    found = fit(frequency, y11, y12, y21, y22, None, None, 4e8)
    assert found.go == pytest.approx(0.72e-6 + 3.24e-6 / 150 ** 2, rel=1e-9)
    at = found.admittance([150e6, 1e6])
    assert at[0, 1, 1].real == pytest.approx(3.96e-6, rel=2e-3)
    assert at[1, 1, 1].real == pytest.approx(found.go, rel=1e-9)
    assert at[0, 1, 0].real == pytest.approx(3.9e-3, rel=1e-9)
    assert at[0, 1, 1].imag == pytest.approx(made.admittance([150e6])[0, 1, 1].imag, rel=1e-9)
    with pytest.raises(ModelError, match="conductance wanted"):
        found.admittance([2e9])


def test_a_conductance_rise_loads_the_section_as_a_higher_go_would():
    frequency = np.array([1e3, 1e12])
    rise = np.zeros((2, 2, 2))
    rise[:, 1, 1] = 1e-5
    risen = dataclasses.replace(ideal(), rise_frequency=frequency, conductance_rise=rise)
    f0, _ = model_filter.ideal_section(1e-3, 4e-12, 1e-12)
    found = section(risen, 4e-12, 1e-12, True).transfer([f0], 1e3, "in", "out")[0]
    lossy = section(ideal(go=1e-5), 4e-12, 1e-12, True).transfer([f0], 1e3, "in", "out")[0]
    assert found == pytest.approx(lossy, rel=1e-12)
    assert abs(found) < abs(section(ideal(), 4e-12, 1e-12, True).transfer([f0], 1e3, "in", "out")[0])


@pytest.mark.parametrize("frequency, rise", [
    (np.array([1e6, 1e9]), None),                          # values missing
    (np.array([1e6, 1e9]), np.zeros((3, 2, 2))),           # a frequency without its matrix
    (np.array([1e9, 1e6]), np.zeros((2, 2, 2))),           # falling frequencies
    (np.array([1e6, 1e9]), np.full((2, 2, 2), np.nan)),
])
def test_a_garbled_conductance_rise_fails(frequency, rise):
    with pytest.raises(ModelError):
        dataclasses.replace(ideal(), rise_frequency=frequency, conductance_rise=rise)


def test_fit_refuses_a_reversed_cell_and_garbled_data():
    frequency = np.logspace(6, 9, 31)
    made = dict(g=3.9e-3, go=1e-6, c_in=190e-15, c_out=750e-15, c_forward=0.0, c_reverse=35e-15,
                noise_frequency=frequency, noise_density=np.full(len(frequency), 1e-22))
    y11, y12, y21, y22 = synthetic(Cell(**made), frequency)
    noise = (frequency, made["noise_density"])
    with pytest.raises(ModelError, match="not positive"):
        fit(frequency, y11, y12, -y21, y22, *noise, 4e8)
    broken = y22.copy()
    broken[5] = np.nan
    with pytest.raises(ModelError):
        fit(frequency, y11, y12, y21, broken, *noise, 4e8)
    with pytest.raises(ModelError):
        fit(frequency[:-1], y11, y12, y21, y22, *noise, 4e8)
    with pytest.raises(ModelError):
        fit(frequency, y11, y12, y21, y22, frequency, -made["noise_density"], 4e8)
    with pytest.raises(ModelError):
        Cell(**{**made, "go": float("nan")})


def test_noise_is_interpolated_and_never_extrapolated():
    frequency = np.array([1e6, 1e8])
    cell = dataclasses.replace(ideal(), noise_frequency=frequency, noise_density=np.array([1e-20, 1e-22]))
    assert cell.noise([1e7])[0] == pytest.approx(1e-21, rel=1e-9)
    with pytest.raises(ModelError):
        cell.noise([1e9])


# edge error

def test_edge_error_is_the_size_of_the_error_either_way():
    assert edge_error_pct(145e6, 150e6) == pytest.approx(10 / 3)
    assert edge_error_pct(155e6, 150e6) == pytest.approx(10 / 3)
    assert edge_error_pct(150e6, 145e6) == pytest.approx(100 * 5 / 145)
    for bad in ((150e6, 0.0), (float("nan"), 150e6), (150e6, -1.0)):
        with pytest.raises(ValueError):
            edge_error_pct(*bad)


# capacitors from the netlist

def test_capacitors_are_read_with_their_nets():
    found = capacitors.read(NETLIST)
    names = {capacitor.name for capacitor in found}
    assert capacitors.drawn_sections(NETLIST) == {"biquad_hq"}
    # the schematic section's cells are instances, so none of their capacitors are read
    assert {"biquad_lq.xc1", "biquad_lq.xc2", "biquad_lq.xw1", "biquad_lq.xw2"} <= names
    by_name = {capacitor.name: capacitor for capacitor in found}
    assert by_name["biquad_lq.xc2"].a == ("mid", 1) and by_name["biquad_lq.xc2"].b == ("mid", -1)
    assert by_name["biquad_hq.x2"].a == ("hq1", 1)
    assert by_name["biquad_hq.cw1"].farads == pytest.approx(7e-15)
    assert by_name["biquad_hq.cw1"].a == ("mid", 1) and by_name["biquad_hq.cw1"].b == ("hq1", -1)
    assert by_name["probiq.xw3"].a == ("mid", 1) and by_name["probiq.xw3"].b is None
    # the flat section loses its four cells' eight feedthrough capacitors, the dummy and the rail loads
    feedthrough = [capacitor for capacitor in found if capacitor.part and ("w", "5.8u") in capacitor.part.settings]
    assert feedthrough == []
    assert "biquad_hq.x4" not in names and "probiq.xw1" not in names and "probiq.xw5" not in names
    assert len(capacitors.parts(found)) == 5


def test_kit_capacitors_need_their_simulated_values():
    found = capacitors.read(NETLIST)
    values = {part: 1e-13 for part in capacitors.parts(found)}
    assert len(capacitors.valued(found, values)) == len(found)
    values.popitem()
    with pytest.raises(NetlistError):
        capacitors.valued(found, values)


@pytest.mark.parametrize("old, new", [
    ("Cw2 n1p vdd1 5.9e-14", "Cw2 n1p vcm 5.9e-14"),                    # a net the model does not know
    ("Cw2 n1p vdd1 5.9e-14", "Cw2 n1p vdd1 lots"),                      # a garbled value
    ("X1 n1n n1n vssa vssa sg13_hv_nmos w=2.2e-05 l=0.45u ng=4 pre_layout=0",
     "X1 n1n n1n vssa vssa sg13_hv_nmos w=2.2e-05 l=0.45u ng=4"),       # no word on the layout estimate
    ("X12 n1n outn cap_cmim l=5.8u w=5.8u", ""),                        # a cell's feedthrough missing
    ("XW3 midp vssa cparasitic c=20f", "XW3 midp nbias cparasitic c=20f"),
    ("XC1 n1p n1n cap_cmim", "RC1 n1p n1n rppd"),                       # an element the model can't hold
    (".subckt biquad_hq", ".subckt biquad_other"),
])
def test_netlists_that_the_model_cannot_read_fail(old, new):
    assert old in NETLIST
    with pytest.raises(NetlistError):
        capacitors.read(NETLIST.replace(old, new))


def test_drawn_cell_turns_the_layout_estimate_off():
    text = drawn_cell(NETLIST)
    assert text.startswith(".subckt gm_cell_drawn inp inn outp outn vdd1 vdd2 vssa")
    assert text.count("pre_layout=0") == 2
    with pytest.raises(NetlistError):
        drawn_cell(NETLIST.replace("ng=4\n", "ng=4 pre_layout=1\n", 1))
    with pytest.raises(NetlistError):
        drawn_cell(NETLIST.replace(".subckt gm_cell", ".subckt other_cell"))


@pytest.mark.parametrize("text, value", [("10.14u", 10.14e-6), ("2.87811e-15", 2.87811e-15), ("1meg", 1e6),
                                         ("47f", 47e-15), ("5.8U", 5.8e-6), ("3", 3.0), ("1.5pF", 1.5e-12)])
def test_spice_numbers(text, value):
    assert number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u5", "1..2", "abc"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(NetlistError):
        number(text)


# structure

def imported(path):
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names |= {alias.name.split(".")[0] for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.level == 0:
            names.add(node.module.split(".")[0])
    return names


def test_the_bench_library_imports_neither_the_model_nor_the_benches():
    library = sorted((Path(__file__).parent.parent / "probiq").glob("*.py"))
    assert len(library) > 5
    for path in library:
        assert not imported(path) & {"model", "benches"}, path.name
    assert "model" in imported(Path(__file__).parent.parent / "benches" / "model_sweep.py")
