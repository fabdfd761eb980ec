from pathlib import Path

import numpy as np
import pytest

from probiq.measure import MeasureError, crossing_time, hysteresis_trips, read_table
from probiq.netlist import NetlistError, gate_load

CASES = Path(__file__).resolve().parent / "cases"

# the record in supply_trip.txt switches between samples 2.6 and 2.7 V up, and 2.5 and 2.4 V down
RISING = 2.6 + 0.1 * 1.3 / (1.3 + 1.35)
FALLING = 2.5 - 0.1 * 1.25 / (1.25 + 1.2)


def sweep(rising, falling, top=3.3, points=3301, start_high=False):
    """A detector with ideal hysteresis on a supply swept up then down, or down then up."""
    up = np.linspace(0, top, points)
    supply = np.concatenate((up[::-1], up[1:])) if start_high else np.concatenate((up, up[::-1][1:]))
    state = start_high
    output = np.empty_like(supply)
    for k, volts in enumerate(supply):
        if volts >= rising:
            state = True
        elif volts <= falling:
            state = False
        output[k] = volts if state else 0.0
    return supply, output


# thresholds

def test_known_record():
    table = read_table(CASES / "supply_trip.txt", ["time", "v(vdda)", "v(enable)"])
    assert hysteresis_trips(table["v(vdda)"], table["v(enable)"]) == pytest.approx((RISING, FALLING), abs=1e-6)


@pytest.mark.parametrize("start_high", [False, True])
def test_both_orders_give_rising_first(start_high):
    supply, output = sweep(2.7, 2.45, start_high=start_high)
    rising, falling = hysteresis_trips(supply, output)
    assert rising == pytest.approx(2.7, abs=2e-3)
    assert falling == pytest.approx(2.45, abs=2e-3)


def test_unequal_thresholds_are_not_swapped():
    supply, output = sweep(2.3, 1.15)
    rising, falling = hysteresis_trips(supply, output)
    assert rising == pytest.approx(2.3, abs=2e-3)
    assert falling == pytest.approx(1.15, abs=2e-3)


def test_crossings_under_the_floor_are_not_read():
    supply, output = sweep(2.7, 2.45)
    leaky = (supply < 0.3) & (np.arange(len(supply)) % 50 < 25)
    output[leaky] = supply[leaky]
    with pytest.raises(MeasureError, match="rising"):
        hysteresis_trips(supply, output)
    assert hysteresis_trips(supply, output, floor=1.0) == pytest.approx((2.7, 2.45), abs=2e-3)


def test_no_crossing_fails():
    table = read_table(CASES / "supply_trip_stuck.txt", ["time", "v(vdda)", "v(enable)"])
    with pytest.raises(MeasureError, match="0 rising and 0 falling"):
        hysteresis_trips(table["v(vdda)"], table["v(enable)"])


def test_chatter_fails():
    supply, output = sweep(2.7, 2.45)
    peak = int(np.argmax(supply))
    output[peak + 10:peak + 20] = 0.0
    with pytest.raises(MeasureError, match="2 rising and 2 falling"):
        hysteresis_trips(supply, output)


def test_output_rising_on_a_falling_supply_fails():
    supply, output = sweep(2.7, 2.45)
    inverted = np.where(output > 0, 0.0, supply)
    with pytest.raises(MeasureError, match="other way"):
        hysteresis_trips(supply, inverted, floor=1.0)


def test_garbled_record_fails():
    with pytest.raises(MeasureError, match="not a number"):
        read_table(CASES / "supply_trip_garbled.txt", ["time", "v(vdda)", "v(enable)"])


def test_nan_or_mismatched_record_fails():
    supply, output = sweep(2.7, 2.45)
    output[5] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        hysteresis_trips(supply, output)
    with pytest.raises(MeasureError, match="one length"):
        hysteresis_trips(supply, output[:-1])


# delays

def test_crossing_time_both_ways():
    time = np.linspace(0, 10e-9, 101)
    edge = np.clip((time - 2e-9) / 1e-9, 0, 1) * 3.0 - np.clip((time - 6e-9) / 2e-9, 0, 1) * 3.0
    assert crossing_time(time, edge, 1.5, 0.0, rising=True) == pytest.approx(2.5e-9)
    assert crossing_time(time, edge, 1.5, 0.0, rising=False) == pytest.approx(7e-9)
    assert crossing_time(time, edge, 0.75, 3e-9, rising=False) == pytest.approx(7.5e-9)


def test_crossing_time_without_a_crossing_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError, match="no upward crossing"):
        crossing_time(time, np.zeros_like(time), 1.5, 0.0, rising=True)


# gate load on enable

def test_gate_load_follows_every_level():
    load = gate_load((CASES / "gate_load.sp").read_text(), "top", "go")
    # leaf XA at its default width, and in XB a leaf of width 8u and a switch of 16u
    assert load == pytest.approx({("sg13_hv_pmos", 0.4e-6): 6e-6 + 24e-6,
                                  ("sg13_hv_nmos", 0.45e-6): 1e-6 + 1e-6 + 16e-6})


def test_gate_load_refuses_a_missing_block_or_an_empty_net():
    text = (CASES / "gate_load.sp").read_text()
    with pytest.raises(NetlistError, match="missing_block"):
        gate_load(text, "broken", "go")
    with pytest.raises(NetlistError, match="no MOS gate"):
        gate_load(text, "top", "vssa")
