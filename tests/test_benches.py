import pytest

from benches.stability import broken_netlist
from probiq import testbench
from probiq.ngspice import SimulationError, cpu_seconds, nodesets, printed

CASES = "tests/cases"


# printed values

def test_printed_reads_the_last_value():
    text = "rail1 = 1.900000e+00\nrail1 = 1.875000e+00\nrail2 = 1.840000e+00\n"
    assert printed(text, "rail1") == pytest.approx(1.875)
    assert printed(text, "rail2") == pytest.approx(1.84)


def test_printed_keeps_the_sign():
    assert printed("go3 = -4.25e-05\n", "go3") == pytest.approx(-4.25e-5)


def test_printed_does_not_take_a_longer_name():
    with pytest.raises(SimulationError):
        printed("rail12 = 1.0\n", "rail1")


@pytest.mark.parametrize("text", ["", "rail1 = \n", "rail1 = abc\n", "rail1 = nan\n"])
def test_printed_rejects_missing_or_garbled_values(text):
    with pytest.raises(SimulationError):
        printed(text, "rail1")


# loop break for the stability bench

def test_broken_netlist_moves_sense_onto_the_injection_sources():
    text = open(f"{CASES}/probiq_top.sp").read()
    broken = broken_netlist(text)
    lines = broken.split("\n")
    assert lines[0].startswith(".subckt probiq_loop ")
    assert lines[-1] == ".ends probiq_loop"
    assert "VLOOP1 sense1_loop vdd1 DC 0 AC {loop1}" in lines
    assert "VLOOP2 sense2_loop vdd2 DC 0 AC {loop2}" in lines
    rail = next(line for line in lines if line.endswith("rail_pair"))
    assert rail.split()[7:11] == ["vdd1", "vdd2", "sense1_loop", "sense2_loop"]
    assert sum(line.endswith("rail_pair") for line in lines) == 1


def test_broken_netlist_needs_rails_that_sense_themselves():
    with pytest.raises(SystemExit):
        broken_netlist(open(f"{CASES}/probiq_top_sensed_apart.sp").read())


def test_broken_netlist_needs_the_top_level():
    with pytest.raises(SystemExit):
        broken_netlist(".subckt gm_cell inp inn outp outn vdd1 vdd2 vssa\n.ends gm_cell\n")


# testbench

def test_tones_split_the_differential_amplitude_with_opposite_signs():
    lines = testbench.netlist(1.9, 1.86, signal=[(10e6, 0.1), (400e6, 0.1)])
    sources = [line.split() for line in lines.split("\n") if line.startswith(("VSP", "VSN"))]
    assert len(sources) == 4
    amplitudes = {words[0]: float(words[6]) for words in sources}
    assert amplitudes == {"VSP0": 0.05, "VSP1": 0.05, "VSN0": -0.05, "VSN1": -0.05}
    # each side is a series chain from cm to its source node
    assert [words[1:3] for words in sources if words[0].startswith("VSP")] == [["sp_tone1", "cm"], ["sp", "sp_tone1"]]


def test_ac_source_is_one_volt_differential():
    lines = testbench.netlist(1.9, 1.86).split("\n")
    assert "VSP sp cm DC 0 AC 0.5" in lines and "VSN sn cm DC 0 AC -0.5" in lines


def test_wake_edge_takes_one_nanosecond():
    line = next(line for line in testbench.netlist(1.9, 1.86, en=20e-9).split("\n") if line.startswith("VEN"))
    assert line == "VEN en_drive 0 PWL(0 0 2e-08 0 2.1e-08 {vdd})"


# saved operating point

def test_nodesets_keep_node_voltages_with_their_signs():
    lines = nodesets(f"{CASES}/op_all.txt").split("\n")
    assert lines == [".nodeset v(cm)=0.919572", ".nodeset v(xdut.vdd1)=1.90042", ".nodeset v(xdut.xrails.xreg1.gate)=-0.0025"]


@pytest.mark.parametrize("name", ["op_all_garbled.txt", "op_all_currents_only.txt", "op_all_missing.txt"])
def test_nodesets_reject_garbled_or_missing_files(name):
    with pytest.raises(SimulationError):
        nodesets(f"{CASES}/{name}")


# bench CPU time

def test_cpu_seconds_counts_work_done_here():
    before = cpu_seconds()
    total = 0
    while cpu_seconds() - before < 0.05:
        total += sum(range(1000))
    assert 0.05 <= cpu_seconds() - before < 1.0
