import math
import resource
import subprocess
import sys

import numpy as np
import pytest

from benches import brownout, powerup
from benches.wake import schedule, wake_figures
from probiq import testbench
from probiq.filter import REGULATION_LOOP_DB, broken_loops, regulating, seed_circuit
from probiq.measure import MeasureError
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


# seed of a cold op

def test_seed_circuit_puts_a_buffer_in_the_detector_place():
    text = seed_circuit(open(f"{CASES}/probiq_top_monitor.sp").read())
    lines = text.split("\n")
    assert ".subckt supply_monitor_seed vdda vssa en enable" in lines
    top = lines[lines.index(next(line for line in lines if line.startswith(".subckt probiq_seed"))):]
    assert top[-1] == ".ends probiq_seed"
    assert "XMON vdda vssa en enable supply_monitor_seed" in top
    assert not any(line.split(";")[0].split()[-1:] == ["supply_monitor"] for line in top)
    assert sum(line.startswith("XRAILS") for line in top) == 1


def test_seed_circuit_needs_exactly_one_detector():
    with pytest.raises(SimulationError, match="0 supply_monitor"):
        seed_circuit(open(f"{CASES}/probiq_top.sp").read())


# loop break for the stability bench

def test_broken_loops_moves_sense_onto_the_injection_sources():
    text = open(f"{CASES}/probiq_top.sp").read()
    broken = broken_loops(text)
    lines = broken.split("\n")
    assert lines[0].startswith(".subckt probiq_loop ")
    assert lines[-1] == ".ends probiq_loop"
    assert "VLOOP1 sense1_loop vdd1 DC 0 AC {loop1}" in lines
    assert "VLOOP2 sense2_loop vdd2 DC 0 AC {loop2}" in lines
    rail = next(line for line in lines if line.endswith("rail_pair"))
    assert rail.split()[7:11] == ["vdd1", "vdd2", "sense1_loop", "sense2_loop"]
    assert sum(line.endswith("rail_pair") for line in lines) == 1


def test_broken_loops_needs_rails_that_sense_themselves():
    with pytest.raises(SimulationError):
        broken_loops(open(f"{CASES}/probiq_top_sensed_apart.sp").read())


def test_broken_loops_needs_the_top_level():
    with pytest.raises(SimulationError):
        broken_loops(".subckt gm_cell inp inn outp outn vdd1 vdd2 vssa\n.ends gm_cell\n")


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


def test_default_supply_and_set_points_stay_dc():
    lines = testbench.netlist(1.9, 1.86).split("\n")
    assert lines[3:9] == ["VDDA vdda 0 {vdd}", "VSET1 vset1_dac 0 DC 1.9", "RSET1 vset1_dac vset1 10000",
                          "VSET2 vset2_dac 0 DC 1.86", "RSET2 vset2_dac vset2 10000", "VEN en_drive 0 DC {vdd}"]


def test_power_up_drives_the_supply_through_one_ohm_with_en_tied_to_it():
    lines = testbench.netlist(2.1349, 2.0829, en="supply", supply=[(0.0, 0.0), (20e-9, 3.3)]).split("\n")
    assert "VDDA vdda_source 0 PWL(0 0 2e-08 3.3)" in lines and "RDDA vdda_source vdda 1" in lines
    assert "REN vdda en 50" in lines
    assert not any(line.startswith(("VEN", "VDDA vdda ")) for line in lines)
    assert "VSET1 vset1_dac 0 DC 2.1349" in lines


def test_tracking_set_points_scale_with_the_supply():
    lines = testbench.netlist(2.1349, 2.0829, en="supply", supply=[(0.0, 0.0), (20e-9, 3.3)], tracking=True).split("\n")
    assert "ESET1 vset1_dac 0 vdda_source 0 {2.1349/vdd}" in lines and "RSET1 vset1_dac vset1 10000" in lines
    assert "ESET2 vset2_dac 0 vdda_source 0 {2.0829/vdd}" in lines and "RSET2 vset2_dac vset2 10000" in lines
    assert not any(line.startswith("VSET") for line in lines)
    lines = testbench.netlist(2.1349, 2.0829, tracking=True).split("\n")
    assert "ESET1 vset1_dac 0 vdda 0 {2.1349/vdd}" in lines


@pytest.mark.parametrize("points", [[], [(1e-9, 0.0), (20e-9, 3.3)], [(0.0, 0.0), (20e-9, 3.3), (20e-9, 3.0)]])
def test_supply_points_must_start_at_zero_and_rise_in_time(points):
    with pytest.raises(ValueError):
        testbench.netlist(1.9, 1.86, en="supply", supply=points)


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


def own_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def test_cpu_seconds_counts_a_finished_child_process():
    # the child spins for 0.3 s of its own CPU time, as an ngspice run would burn it
    spin = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.3:\n    pass\n"
    before, own = cpu_seconds(), own_seconds()
    subprocess.run([sys.executable, "-c", spin], check=True)
    children = (cpu_seconds() - before) - (own_seconds() - own)
    assert 0.3 <= children < 1.5


# en patterns

def test_en_pattern_alternates_with_one_nanosecond_edges():
    line = next(line for line in testbench.netlist(1.9, 1.86, en=[(0, True), (20e-9, False), (30e-9, True)]).split("\n")
                if line.startswith("VEN"))
    assert line == "VEN en_drive 0 PWL(0 {vdd} 2e-08 {vdd} 2.1e-08 0 3e-08 0 3.1e-08 {vdd})"


@pytest.mark.parametrize("edges", [
    [],
    [(5e-9, True)],
    [(0, False), (20e-9, False)],
    [(0, False), (20e-9, True), (20.5e-9, False)],
])
def test_en_pattern_refuses_edges_that_do_not_alternate(edges):
    with pytest.raises(ValueError):
        testbench.netlist(1.9, 1.86, en=edges)


# wake schedule and figures

def test_wake_schedule_puts_each_gap_between_wakes():
    edges, wakes = schedule((10e-9, 50e-9), first=20e-9, full_on=150e-9, gap_on=100e-9)
    assert [level for _, level in edges] == [False, True, False, True, False, True]
    assert [time for time, _ in edges] == pytest.approx([0.0, 20e-9, 170e-9, 180e-9, 280e-9, 330e-9])
    assert [label for label, _, _ in wakes] == ["full", "off10", "off50"]
    assert [time for _, rise, fall in wakes for time in (rise, fall)] == pytest.approx([20e-9, 170e-9, 180e-9, 280e-9, 330e-9, 430e-9])


class Tuned:
    vdd1, vdd2, output_cm, output_diff, edge = 1.9, 1.86, 0.95, 0.002, 150e6


def wake_record(rise, overshoot1, delay):
    """Two wakes: vdd1 a first-order rise with a bump, vdd2, the common mode and the differential settled."""
    time = np.linspace(0, 400e-9, 8001)
    vdd1 = np.full_like(time, Tuned.vdd1)
    for start in rise:
        after = time >= start + delay
        vdd1[after] = Tuned.vdd1 * (1 - np.exp(-(time[after] - start - delay) / 10e-9))
        vdd1[after] += overshoot1 * np.exp(-((time[after] - start - delay - 100e-9) / 5e-9) ** 2)
    outp = np.full_like(time, Tuned.output_cm + Tuned.output_diff / 2)
    outn = np.full_like(time, Tuned.output_cm - Tuned.output_diff / 2)
    return {"time": time, "v(xdut.vdd1)": vdd1, "v(xdut.vdd2)": np.full_like(time, Tuned.vdd2),
            "v(outp)": outp, "v(outn)": outn}


def test_wake_figures_time_each_wake_in_its_own_window():
    table = wake_record([20e-9, 220e-9], 0.03, 0.0)
    wakes = [("full", 20e-9, 200e-9), ("off20", 220e-9, 400e-9)]
    # error in edge is 450 MHz/V times the vdd1 error over 150 MHz, so the band is 6.67 mV on vdd1
    band = 0.02 * Tuned.edge / 450e6
    figures = wake_figures(table, wakes, Tuned, 450e6, -250e6)
    for label, rise, _ in wakes:
        assert figures[label]["vdd1_overshoot"] == pytest.approx(0.03, abs=2e-4)
        assert figures[label]["vdd2_overshoot"] == pytest.approx(0.0)
        assert figures[label]["cm"] == 0.0
        assert figures[label]["diff"] == 0.0
        assert figures[label]["diff_peak"] == pytest.approx(0.0)
        # the bump holds vdd1 outside the band until it has decayed to 6.67 mV
        bump_end = 100e-9 + 5e-9 * math.sqrt(math.log(0.03 / band))
        assert figures[label]["edge"] == pytest.approx(bump_end, abs=0.5e-9)
        assert figures[label]["wake"] == figures[label]["edge"]


def ringing(time, start, peak, until):
    """A 150 MHz ring of this peak from start that decays to a thousandth of it at until."""
    after = time >= start
    decay = (until - start) / math.log(1000)
    wave = np.zeros_like(time)
    wave[after] = peak * np.exp(-(time[after] - start) / decay) * np.sin(2 * np.pi * 150e6 * (time[after] - start))
    return wave


def test_wake_waits_for_the_common_mode_and_the_differential_output():
    wakes = [("full", 20e-9, 200e-9)]
    band = 0.02 * Tuned.edge / 450e6
    bump_end = 100e-9 + 5e-9 * math.sqrt(math.log(0.03 / band))

    # the common mode settles last: 60 mV that decays with 20 ns reaches the 20 mV band after 22 ns
    table = wake_record([20e-9], 0.03, 0.0)
    lag = 60e-3 * np.exp(-(table["time"] - 120e-9) / 20e-9) * (table["time"] >= 120e-9)
    table["v(outp)"] = table["v(outp)"] + lag
    table["v(outn)"] = table["v(outn)"] + lag
    figures = wake_figures(table, wakes, Tuned, 450e6, -250e6)["full"]
    assert figures["cm"] == pytest.approx(100e-9 + 20e-9 * math.log(3), abs=0.2e-9)
    assert figures["cm"] > figures["edge"] == pytest.approx(bump_end, abs=0.5e-9)
    assert figures["diff"] == 0.0
    assert figures["wake"] == figures["cm"]

    # the differential output rings last, about a constant offset that the band is centred on
    table = wake_record([20e-9], 0.03, 0.0)
    ring = ringing(table["time"], 60e-9, 0.5, 200e-9)
    table["v(outp)"] = table["v(outp)"] + ring / 2
    table["v(outn)"] = table["v(outn)"] - ring / 2
    figures = wake_figures(table, wakes, Tuned, 450e6, -250e6)["full"]
    assert figures["diff_peak"] == pytest.approx(np.abs(ring).max(), rel=1e-3)
    assert 0.4 < figures["diff_peak"] < 0.5
    assert figures["diff"] > figures["edge"] and figures["cm"] == 0.0
    assert figures["wake"] == figures["diff"]
    # the ring's envelope falls under 10 mV, 1/50 of its peak, (200 - 60) ns ln 50 / ln 1000 after it starts
    assert figures["diff"] == pytest.approx(40e-9 + 140e-9 * math.log(50) / math.log(1000), abs=4e-9)


def test_wake_takes_each_rails_lowest_value_through_the_gap_after_it():
    table = wake_record([20e-9, 220e-9], 0.0, 0.0)
    dip = np.exp(-((table["time"] - 205e-9) / 2e-9) ** 2)
    table["v(xdut.vdd2)"] = table["v(xdut.vdd2)"] - (Tuned.vdd2 + 0.03) * dip
    table["v(xdut.vdd1)"] = table["v(xdut.vdd1)"] - 0.05 * np.exp(-((table["time"] - 225e-9) / 1e-9) ** 2)
    wakes = [("full", 20e-9, 200e-9), ("off20", 220e-9, 400e-9)]
    figures = wake_figures(table, wakes, Tuned, 450e6, -250e6)
    # the vdd2 dip falls in the gap, so it belongs to the first wake; the vdd1 notch to the second
    assert figures["full"]["vdd2_min"] == pytest.approx(-0.03, abs=1e-3)
    assert figures["off20"]["vdd2_min"] == pytest.approx(Tuned.vdd2, abs=1e-3)
    assert figures["off20"]["vdd1_min"] < figures["full"]["vdd1_min"]


def test_wake_figures_fail_on_a_wake_that_does_not_settle():
    table = wake_record([20e-9], 0.0, 0.0)
    table["v(xdut.vdd1)"][table["time"] > 190e-9] = 1.5
    with pytest.raises(MeasureError, match="still outside"):
        wake_figures(table, [("full", 20e-9, 200e-9)], Tuned, 450e6, -250e6)
    table = wake_record([20e-9], 0.0, 0.0)
    table["v(outp)"] = table["v(outp)"] + ringing(table["time"], 147e-9, 0.5, 400e-9)
    with pytest.raises(MeasureError, match="still outside"):
        wake_figures(table, [("full", 20e-9, 200e-9)], Tuned, 450e6, -250e6)


def test_a_block_takes_the_place_of_probiq():
    block = ["XRAILS vdda 0 en start vset1 vset2 vdd1 vdd2 vdd1 vdd2 nbias rail_pair",
             "XDUT inp inn outp outn vdd1 vdd2 0 biquad_hq"]
    lines = testbench.netlist(1.9, 1.86, dut=block).split("\n")
    assert not any(line.endswith(" probiq") for line in lines)
    assert lines.index(block[0]) + 1 == lines.index(block[1])
    assert ".option rshunt=1e12" in lines and "CLP outp 0 2e-13" in lines


# regulation by the loop

def test_regulation_needs_gain_at_low_frequency_and_at_five_megahertz_on_both_rails():
    assert regulating((65.0, 60.0, 12.0, 8.0))
    # one rail short of low-frequency gain, either rail
    assert not regulating((REGULATION_LOOP_DB - 0.5, 60.0, 12.0, 8.0))
    assert not regulating((60.0, REGULATION_LOOP_DB - 0.5, 12.0, 8.0))
    # plenty of gain at 1 kHz but unity below 5 MHz, either rail, as a pass device near triode gives
    assert not regulating((58.6, 60.0, -2.0, 8.0))
    assert not regulating((60.0, 58.6, 8.0, -2.0))
    assert regulating((REGULATION_LOOP_DB, REGULATION_LOOP_DB, 0.0, 0.0))


# power-up and brown-out records

def power_up_record():
    """A 20 ns supply ramp, vdd1 rising after it with a 40 mV bump, vdd2 dipping 15 mV below ground, the enable
    rising at 12 ns, ready rising at 55 ns, and a 60 mA current spike."""
    time = np.linspace(0, 300e-9, 6001)
    supply = np.minimum(time / 20e-9, 1) * 3.3
    after = np.maximum(time - 20e-9, 0)
    vdd1 = Tuned.vdd1 * (1 - np.exp(-after / 10e-9)) + 0.04 * np.exp(-((time - 150e-9) / 5e-9) ** 2)
    vdd2 = Tuned.vdd2 * (1 - np.exp(-after / 10e-9)) - 0.015 * np.exp(-((time - 10e-9) / 2e-9) ** 2)
    current = 5e-3 + 60e-3 * np.exp(-((time - 25e-9) / 3e-9) ** 2)
    return {"time": time, "v(xdut.vdd1)": vdd1, "v(xdut.vdd2)": vdd2,
            "v(outp)": np.full_like(time, Tuned.output_cm + Tuned.output_diff / 2),
            "v(outn)": np.full_like(time, Tuned.output_cm - Tuned.output_diff / 2),
            "v(vdda)": supply, "i(vdda)": -current, "v(xdut.enable)": np.where(time > 12e-9, supply, 0.0),
            "v(ready)": supply / (1 + np.exp(-(time - 55e-9) / 1e-9))}


def test_power_up_figures_take_the_whole_record():
    figures = powerup.record_figures(power_up_record(), Tuned, 450e6, -250e6, 19e-9)
    assert figures["vdd1_peak"] == pytest.approx(0.04, abs=2e-4)
    assert figures["vdd2_peak"] == pytest.approx(0.0, abs=1e-6)
    assert figures["vdd2_min"] == pytest.approx(-0.015, abs=2e-4)
    assert figures["vdd1_min"] == pytest.approx(0.0)
    assert figures["supply_peak"] == pytest.approx(0.065, abs=1e-4)
    assert figures["enable_rises"] == 1
    assert figures["ready_rises"] == 1
    assert figures["ready"] == pytest.approx(55e-9 - 19e-9, abs=0.1e-9)
    # the bump holds vdd1 outside its 6.67 mV band until it decays, about 137 ns after 95 % of the supply
    band = 0.02 * Tuned.edge / 450e6
    assert figures["wake"] == figures["edge"] == pytest.approx(150e-9 + 5e-9 * math.sqrt(math.log(0.04 / band)) - 19e-9, abs=0.5e-9)


def test_power_up_time_is_infinite_for_a_rail_that_does_not_settle():
    table = power_up_record()
    table["v(xdut.vdd2)"] = table["v(xdut.vdd2)"] + 0.05
    figures = powerup.record_figures(table, Tuned, 450e6, -250e6, 19e-9)
    assert figures["wake"] == figures["edge"] == math.inf
    assert figures["cm"] == figures["diff"] == 0.0
    assert figures["vdd2_peak"] == pytest.approx(0.05, abs=1e-4)
    # the wake bench still fails on it
    with pytest.raises(MeasureError, match="still outside"):
        wake_figures(table, [("full", 19e-9, 300e-9)], Tuned, 450e6, -250e6)


def test_ready_that_never_rises_takes_an_infinite_time_and_no_rise():
    table = power_up_record()
    table["v(ready)"] = np.zeros_like(table["time"])
    figures = powerup.record_figures(table, Tuned, 450e6, -250e6, 19e-9)
    assert figures["ready"] == math.inf
    assert figures["ready_rises"] == 0


def test_power_up_figures_need_every_vector():
    table = power_up_record()
    del table["v(xdut.enable)"]
    with pytest.raises(KeyError):
        powerup.record_figures(table, Tuned, 450e6, -250e6, 19e-9)


def test_brown_out_dips_sit_either_side_of_the_falling_trip():
    assert brownout.dips(2.2) == [("above", pytest.approx(2.25)), ("below", pytest.approx(2.15)), ("deep", 0.5)]
    points = brownout.supply_points(3.0, 0.5, 100e-9)
    assert [time for time, _ in points] == pytest.approx([0, 20e-9, 40e-9, 140e-9, 160e-9])
    assert [volts for _, volts in points] == [3.0, 3.0, 0.5, 0.5, 3.0]
