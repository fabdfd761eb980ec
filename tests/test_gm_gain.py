import pytest

from benches.gm_gain import Place, expansion, independent, kcl_residuals
from probiq.measure import MeasureError

CASES = "tests/cases"


def netlist():
    return open(f"{CASES}/filter_cells.sp").read()


# expansion order

def test_cells_and_passives_keep_the_filter_order():
    places, lines = expansion(netlist())
    assert [line.split()[0] for line in lines] == ["XG1", "XG2", "XD3", "XD4", "XG3", "XD6"]
    assert lines[2] == "XD3 0 0 cap_cmim w=16.27u l=16.27u"
    assert lines[3] == "XD4 0 0 cparasitic c=47f"
    assert all(place.mirrored for place in places)


def test_places_name_the_filter_nodes():
    places, _ = expansion(netlist())
    assert places[0] == Place("xlq", ("inp", "inn"), ("xlq.n1n", "xlq.n1p"), True)
    assert places[1].inputs == ("xlq.n1p", "xlq.n1n") and places[1].outputs == ("xlq.n1p", "xlq.n1n")
    assert places[2] == Place("xhq", ("midp", "midn"), ("outn", "outp"), True)


def test_a_block_ahead_of_the_biquads_ends_the_mirror():
    text = netlist().replace("XLQ inp", "XVCM0 vdd1 vssa vcm vcm_ref\nXLQ inp")
    places, lines = expansion(text)
    assert places == [] and lines == []


def test_an_extracted_biquad_is_left_to_independent_draws():
    text = netlist().replace("XG1 inp inn outn outp vdd1 vdd2 vssa gm_cell\nXC2",
                             "XM1 outp inp vssa vssa sg13_hv_nmos w=22u l=0.45u\nXC2")
    places, lines = expansion(text)
    assert [place.section for place in places] == ["xlq", "xlq"]
    schematic = {"biquad_hq": ".subckt biquad_hq inp inn outp outn vdd1 vdd2 vssa\n"
                              "XG1 inp inn outn outp vdd1 vdd2 vssa gm_cell\n.ends biquad_hq\n"}
    places, lines = independent(text, places, lines, schematic)
    assert places[-1] == Place("xhq", ("midp", "midn"), ("outn", "outp"), False)
    assert lines[-1] == "XG3 ip3 in3 op3 on3 vdd1 vdd2 0 gm_cell"


def test_a_netlist_without_the_top_level_fails():
    with pytest.raises(SystemExit):
        expansion(".subckt gm_cell a b c d e f g\n.ends gm_cell\n")


# current sums

def places_of_two():
    return [Place("xlq", ("inp", "inn"), ("xlq.n1n", "xlq.n1p"), True),
            Place("xlq", ("xlq.n1p", "xlq.n1n"), ("xlq.n1p", "xlq.n1n"), True)]


def test_current_sums_add_every_port_on_a_node():
    currents = {(1, "ip"): 9.0, (1, "in"): 9.0, (1, "op"): 2e-6, (1, "on"): -3e-6,
                (2, "ip"): 1e-9, (2, "in"): 0.0, (2, "op"): 3e-6, (2, "on"): -2e-6}
    sums = kcl_residuals(places_of_two(), currents)
    assert sums["xlq.n1p"] == pytest.approx(-3e-6 + 1e-9 + 3e-6)
    assert sums["xlq.n1n"] == pytest.approx(2e-6 + 0.0 - 2e-6)
    assert "inp" not in sums


def test_current_sums_skip_nodes_with_independent_cells():
    places = places_of_two()
    places[0].mirrored = False
    currents = {(number, port): 1e-6 for number in (1, 2) for port in ("ip", "in", "op", "on")}
    assert kcl_residuals(places, currents) == {}


def test_a_missing_current_fails():
    with pytest.raises(MeasureError):
        kcl_residuals(places_of_two(), {(1, "op"): 0.0})
