import math
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from plots import draw, tables
from probiq import measure
from probiq.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "plots"


# Chebyshev reference

def test_reference_edge_is_the_prototype_half_power_point():
    assert draw.edge_ratio() == pytest.approx(1.2135, abs=1e-3)
    assert draw.chebyshev_db([150e6], 150e6)[0] == pytest.approx(-3.01, abs=0.005)


def test_reference_ripples_by_a_tenth_of_a_decibel_up_to_its_ripple_edge():
    edge = 120e6
    frequency = np.linspace(0.1e6, edge / draw.edge_ratio(), 2000)
    gain = draw.chebyshev_db(frequency, edge)
    assert gain.max() == pytest.approx(0.0, abs=1e-3)
    assert measure.ripple_db(frequency, gain, frequency[0], frequency[-1]) == pytest.approx(0.1, abs=2e-3)


@pytest.mark.parametrize("edge", [120e6, 180e6])
def test_reference_follows_its_edge(edge):
    gain = draw.chebyshev_db([edge / 2, edge, 2 * edge], edge)
    assert -0.1 - 1e-6 <= gain[0] <= 0
    assert gain[2] < -20


def test_reference_edge_sits_just_below_the_benches_own_edge():
    # the benches take 3 dB below the gain at their lowest frequency, which is the ripple's -0.1 dB trough
    frequency = np.logspace(6, 9, 3001)
    found = measure.edge_hz(frequency, draw.chebyshev_db(frequency, 150e6))
    assert 150e6 < found < 150e6 * 1.005


@pytest.mark.parametrize("edge", [0, -150e6, math.nan])
def test_reference_refuses_a_bad_edge(edge):
    with pytest.raises(MeasureError):
        draw.chebyshev_db([1e6], edge)


@pytest.mark.parametrize("frequency", [[], [1e6, math.nan], [-1e6], [[1e6]]])
def test_reference_refuses_bad_frequencies(frequency):
    with pytest.raises(MeasureError):
        draw.chebyshev_db(frequency, 150e6)


# tables

def test_table_reads_back_what_was_written(tmp_path):
    path = tmp_path / "table.txt"
    tables.write(path, {"frequency": [1e6, 2e6], "gain_db": [-0.25, 0.125]})
    table = tables.read(path, ["frequency", "gain_db"])
    assert list(table["gain_db"]) == [-0.25, 0.125]


def test_table_refuses_columns_of_unequal_length(tmp_path):
    with pytest.raises(MeasureError):
        tables.write(tmp_path / "table.txt", {"frequency": [1e6, 2e6], "gain_db": [0.1]})
    with pytest.raises(MeasureError):
        tables.write(tmp_path / "table.txt", {"frequency": []})


@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "missing.txt"])
def test_garbled_or_missing_tables_fail(name):
    with pytest.raises(MeasureError):
        tables.read(CASES / name, ["frequency", "gain_db"])


def test_a_missing_column_fails(tmp_path):
    tables.write(tmp_path / "table.txt", {"frequency": [1e6]})
    with pytest.raises(MeasureError, match="no vector gain_db"):
        tables.read(tmp_path / "table.txt", ["frequency", "gain_db"])


def test_a_summary_holds_exactly_one_row(tmp_path):
    tables.write(tmp_path / "one.txt", {"wake": [97.5e-9], "edge": [149.8e6]})
    assert tables.row(tmp_path / "one.txt", ["wake", "edge"]) == {"wake": 97.5e-9, "edge": 149.8e6}
    tables.write(tmp_path / "two.txt", {"wake": [97.5e-9, 80e-9]})
    with pytest.raises(MeasureError, match="2 rows"):
        tables.row(tmp_path / "two.txt", ["wake"])


# runs

def test_a_run_must_simulate_biquad_hq_extracted(tmp_path):
    shutil.copy(CASES / "cells_extracted.spice", tmp_path / "cells.spice")
    draw.check_extracted(tmp_path)
    shutil.copy(CASES / "cells_schematic.spice", tmp_path / "cells.spice")
    with pytest.raises(draw.DrawError, match="extraction"):
        draw.check_extracted(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(draw.DrawError, match="missing"):
        draw.check_extracted(tmp_path)


def runs(folder):
    """Run folders with tables of known shape: an ideal response, a first-order wake and flat noise."""
    for run in draw.RUNS:
        draw.run_folder(folder, run).mkdir(parents=True)
        shutil.copy(CASES / "cells_extracted.spice", draw.run_folder(folder, run) / "cells.spice")
    response = draw.run_folder(folder, "response")
    frequency = np.logspace(6, 9, 301)
    targets = (120e6, 150e6, 180e6)
    for target in targets:
        tables.write(response / f"response_{target / 1e6:.0f}.txt",
                     {"frequency": frequency, "gain_db": draw.chebyshev_db(frequency, target)})
    tables.write(response / "tunings.txt", {"target": targets, "edge": [119.8e6, 150.1e6, 179.8e6],
                                            "ripple_db": [0.145, 0.129, 0.127]})
    wake = draw.run_folder(folder, "wake")
    time = np.linspace(0, 221e-9, 500)
    rising = 1 - np.exp(-np.clip(time - 20e-9, 0, None) / 15e-9)
    tables.write(wake / "wake.txt", {"time": time, "en": 3.3 * (time > 20e-9), "vdd1": 1.977 * rising,
                                     "vdd2": 1.937 * rising, "output_cm": 0.953 * rising})
    tables.write(wake / "wake_summary.txt", {"rise": [20e-9], "wake": [97.7e-9], "edge_settled": [97.7e-9],
                                             "cm_settled": [63.7e-9], "vdd1": [1.977], "vdd2": [1.937],
                                             "output_cm": [0.953], "edge": [149.8e6]})
    noise = draw.run_folder(folder, "noise")
    frequency = np.logspace(6, math.log10(300e6), 200)
    tables.write(noise / "noise.txt", {"frequency": frequency, "density": np.full(200, 15e-9),
                                       "model_density": np.full(200, 14e-9)})
    tables.write(noise / "noise_summary.txt", {"edge": [149.8e6], "noise": [245.9e-6], "model_noise": [242.4e-6]})


def png_size(path):
    width, height = struct.unpack(">II", path.read_bytes()[16:24])
    return width, height


def test_plots_and_their_record_are_drawn_from_the_runs(tmp_path):
    runs(tmp_path / "runs")
    output = tmp_path / "doc"
    output.mkdir()
    assert draw.main([str(tmp_path / "runs"), "--commit", "abc1234", "--date", "2026-12-23 08:00 UTC", "--output", str(output)]) == 0

    for name, _ in draw.PLOTS.values():
        assert png_size(output / name) == (800, 500)
        assert (output / name).stat().st_size < 80_000
    record = (output / "plots.md").read_text()
    assert "commit abc1234 on 2026-12-23 08:00 UTC" in record
    assert record.count("transistors, biquad_hq extracted") == len(draw.RUNS)
    assert "| 180 MHz | 179.80 MHz | 0.127 dB |" in record
    assert "| wake time | 97.7 ns |" in record
    assert "| model | 242.4 uVrms |" in record


@pytest.mark.parametrize("lost", ["response/spec/plot_response/typical/response_150.txt",
                                  "wake/spec/plot_wake/typical/wake_summary.txt",
                                  "noise/spec/plot_noise/typical/cells.spice"])
def test_a_lost_table_or_netlist_draws_nothing(tmp_path, lost):
    runs(tmp_path / "runs")
    (tmp_path / "runs" / lost).unlink()
    output = tmp_path / "doc"
    output.mkdir()
    assert draw.main([str(tmp_path / "runs"), "--commit", "abc1234", "--date", "now", "--output", str(output)]) == 2
    assert not any(output.iterdir())
