import dataclasses
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches.model_sweep import grid
from model import mismatch, records
from model.cell import Cell, ModelError
from model.filter import Prediction
from probiq import measure, tuning

CASES = Path(__file__).resolve().parent / "cases" / "records"
G = 4e-3


def cell(**changes):
    values = {"g": G, "go": 1e-6, "c_in": 190e-15, "c_out": 750e-15, "c_forward": 1e-15, "c_reverse": 35e-15}
    return Cell(**{**values, **changes})


def values(**changes):
    return {**{name: getattr(cell(), name) for name in mismatch.PARAMETERS[:-1]}, "slope": 3e-3, **changes}


# the ideal lowpass

def test_ideal_chebyshev_has_its_edge_and_ripple():
    frequency = np.logspace(6, 9, 3001)
    gain = 20 * np.log10(np.abs(records.ideal(frequency, 150e6)))
    edge = measure.edge_hz(frequency, gain)
    assert edge == pytest.approx(150e6, rel=1e-3)
    assert gain[0] == pytest.approx(-0.1, abs=1e-3)
    assert measure.ripple_db(frequency, gain, 1e6, 0.8 * edge) == pytest.approx(0.1, abs=2e-3)


def test_ideal_chebyshev_follows_the_edge():
    frequency = np.logspace(6, 9, 3001)
    edges = [measure.edge_hz(frequency, 20 * np.log10(np.abs(records.ideal(frequency, edge)))) for edge in (120e6, 180e6)]
    assert edges == pytest.approx([120e6, 180e6], rel=1e-3)


@pytest.mark.parametrize("edge", [0, -150e6, math.nan])
def test_ideal_chebyshev_needs_an_edge(edge):
    with pytest.raises(measure.MeasureError):
        records.ideal(np.logspace(6, 9, 31), edge)


# group delay

def lowpass(pole, delay=0.0):
    frequency = np.logspace(6, 9, 3001)
    transfer = np.exp(-2j * np.pi * frequency * delay) / (1 + 1j * frequency / pole)
    return Prediction(frequency, transfer, None)


def test_peak_delay_of_a_first_order_lowpass():
    # the delay of one pole falls from 1 / (2 pi pole) at DC
    assert records.peak_delay(lowpass(100e6)) == pytest.approx(1 / (2 * np.pi * 100e6), rel=1e-3)


def test_peak_delay_adds_a_pure_delay():
    assert records.peak_delay(lowpass(100e6, 2e-9)) == pytest.approx(2e-9 + 1 / (2 * np.pi * 100e6), rel=1e-3)


def test_peak_delay_refuses_a_garbled_response():
    broken = lowpass(100e6)
    broken.transfer[5] = np.nan
    with pytest.raises(measure.MeasureError):
        records.peak_delay(broken)


# go's slope against vdd2

def test_slope_has_its_sign():
    assert mismatch.slope(cell(go=-2e-6), cell(go=4e-6), 0.002) == pytest.approx(1.5e-3)
    assert mismatch.slope(cell(go=4e-6), cell(go=-2e-6), 0.002) == pytest.approx(-1.5e-3)


def test_slope_needs_a_step():
    with pytest.raises(ModelError):
        mismatch.slope(cell(), cell(), 0)


# the spread of the instances

def test_deviations_are_taken_about_each_run():
    first = [values(go=1e-6), values(go=3e-6)]
    second = [values(go=11e-6), values(go=15e-6), values(go=13e-6)]
    rows, runs = mismatch.deviations([first, second])
    go = rows[:, mismatch.PARAMETERS.index("go")]
    assert runs == 2
    assert go == pytest.approx([-1e-6, 1e-6, -2e-6, 2e-6, 0.0], abs=1e-15)


@pytest.mark.parametrize("broken", [{"go": "x"}, {"go": math.nan}, {"slope": None}])
def test_deviations_refuse_garbled_instances(broken):
    instance = values(**broken)
    with pytest.raises(ModelError):
        mismatch.deviations([[values(), instance]])


def test_deviations_refuse_a_missing_parameter():
    instance = values()
    del instance["c_out"]
    with pytest.raises(ModelError):
        mismatch.deviations([[values(), instance]])


def test_deviations_need_two_instances_a_run():
    with pytest.raises(ModelError):
        mismatch.deviations([[values(), values()], [values()]])
    with pytest.raises(ModelError):
        mismatch.deviations([])


def test_covariance_of_a_known_spread():
    rows, runs = mismatch.deviations([[values(g=G + step, go=step / 10, slope=3e-3 - step / 100)
                                       for step in (-2e-5, 2e-5)] * 2])
    cov = mismatch.covariance(rows, runs)
    names = mismatch.PARAMETERS
    # four deviations of +-2e-5 about one mean: 4 * 4e-10 / 3
    assert cov[names.index("g"), names.index("g")] == pytest.approx(16e-10 / 3)
    assert cov[names.index("go"), names.index("go")] == pytest.approx(16e-12 / 3)
    assert cov[names.index("g"), names.index("slope")] == pytest.approx(-16e-12 / 3)


def test_covariance_refuses_instances_without_mismatch():
    rows, runs = mismatch.deviations([[values(), values(), values()]])
    with pytest.raises(ModelError, match="no spread"):
        mismatch.covariance(rows, runs)


def test_draws_repeat_with_their_seed_and_sit_on_the_nominal():
    cov = np.diag([1e-10, 1e-12, 0, 0, 0, 0, 1e-8])
    first = mismatch.draw(values(), cov, np.random.default_rng(3))
    second = mismatch.draw(values(), cov, np.random.default_rng(3))
    assert first == second and len(first) == 4
    still = mismatch.draw(values(), np.zeros((7, 7)), np.random.default_rng(3))
    assert all(drawn == (cell(), 3e-3) for drawn in still)


# one shared trim and the worst cell

def flat_at_zero_go(placed):
    """A stand-in for the model whose passband is flattest where the eight cells' go add up to zero."""
    total = sum(item.go for cells in placed.values() for item in cells)
    return dataclasses.make_dataclass("Fake", ["ripple", "edge"])(0.1 + abs(total) * 1e3, 150e6)


def cells_with(go_values):
    pairs = [(cell(go=go), 2e-3) for go in go_values]
    return {"biquad_lq": pairs[:4], "biquad_hq": pairs[4:]}


def test_trim_shifts_vdd2_to_the_flattest_passband():
    go_values = [4e-6, 2e-6, 0, -2e-6, 6e-6, 2e-6, 2e-6, 2e-6]
    sample = mismatch.trimmed(cells_with(go_values), flat_at_zero_go)
    # sum 16 uS over 8 cells of 2 mS/V each
    # within one step of the last grid
    assert sample.shift == pytest.approx(-1e-3, abs=1.4e-4)
    assert sample.ripple == pytest.approx(0.1, abs=1e-3)
    assert sample.worst_gain_db == pytest.approx(20 * math.log10(G / 4e-6), abs=0.15)
    assert sample.worst_cell == "biquad_hq gm1"


def test_trim_finds_the_worst_cell_in_either_order():
    go_values = [-6e-6, 2e-6, 2e-6, 2e-6, 2e-6, 2e-6, 2e-6, 10e-6]
    assert mismatch.trimmed(cells_with(go_values), flat_at_zero_go).worst_cell == "biquad_hq gm4"
    assert mismatch.trimmed(cells_with(go_values[::-1]), flat_at_zero_go).worst_cell == "biquad_lq gm1"


def test_trim_refuses_the_end_of_its_span():
    with pytest.raises(tuning.TuningError, match="end of the span"):
        mismatch.trimmed(cells_with([200e-6] * 8), flat_at_zero_go)


def test_trim_needs_four_cells_a_section():
    broken = cells_with([0] * 8)
    broken["biquad_hq"] = broken["biquad_hq"][:3]
    with pytest.raises(ModelError):
        mismatch.trimmed(broken, flat_at_zero_go)


def test_failed_samples_are_kept():
    def no_lowpass(placed):
        raise measure.MeasureError("the gain never falls 3 dB")
    cov = np.diag([1e-10, 1e-12, 1e-34, 1e-34, 1e-34, 1e-34, 1e-8])
    nominal = {"biquad_lq": values(), "biquad_hq": values()}
    found = mismatch.samples(nominal, cov, no_lowpass, 3, 1)
    assert len(found) == 3 and all(isinstance(sample, str) for sample in found)


def test_worst_cell_in_both_orders():
    assert mismatch.worst_cell({"a": 45.0, "b": 39.5, "c": 52.0}) == "b"
    assert mismatch.worst_cell({"c": 52.0, "b": 39.5, "a": 45.0}) == "b"
    with pytest.raises(ModelError):
        mismatch.worst_cell({})
    with pytest.raises(measure.MeasureError):
        mismatch.worst_cell({"a": 45.0, "b": math.nan})


def test_summary_of_known_values():
    found = mismatch.summary([42.0, 38.0, 46.0, 39.0], "min", 40)
    assert found["mean"] == pytest.approx(41.25)
    assert found["sigma"] == pytest.approx(np.std([42, 38, 46, 39], ddof=1))
    assert found["worst"] == 38.0 and found["beyond"] == 2
    high = mismatch.summary([0.12, 0.31, 0.2], "max", 0.25)
    assert high["worst"] == 0.31 and high["beyond"] == 1
    assert mismatch.summary([0.31, 0.12, 0.2], "max")["worst"] == 0.31


@pytest.mark.parametrize("broken", [[], [41.0], [41.0, math.nan]])
def test_summary_refuses_too_few_or_garbled_values(broken):
    with pytest.raises((ModelError, measure.MeasureError)):
        mismatch.summary(broken, "min", 40)


# the mismatch record from the runs' files

def nominal_run():
    """The nominal run of model_mismatch at typical, with its 50 instances left out."""
    return json.loads((CASES / "model_mismatch_nominal.json").read_text())


def sample_run(seed, go_values):
    instances = [values(g=G * (1 + 0.004 * side), go=go, slope=3e-3 * (1 + 0.001 * side))
                 for side, go in zip((1, -1) * len(go_values), go_values)]
    return {"bench": "model_mismatch", "mismatch_header": True, "seed": str(seed), "instances": instances}


def test_mismatch_record_takes_the_spread_of_the_samples():
    found = records.mismatch_record(nominal_run(), [sample_run(1, [2e-6, -2e-6, 6e-6, -6e-6]),
                                                    sample_run(2, [12e-6, 8e-6])], count=4)
    # go deviations 2, 2, 6, 6, 2, 2 uS over 6 rows less 2 runs
    assert found["sigma"]["go"] == pytest.approx(math.sqrt(88e-12 / 4))
    assert found["rows"] == 6 and found["runs"] == 2
    assert len(found["samples"]) == 4
    # the nominal cells were trimmed on the model in the same run
    assert abs(found["centre"].shift) < 1e-3 and found["centre"].ripple < 0.2
    gains = found["summaries"]["worst_gain_db"]
    assert 30 < gains["worst"] <= gains["mean"] < 80


def test_mismatch_record_refuses_a_nominal_run_with_mismatch():
    nominal = {**nominal_run(), "mismatch_header": True}
    with pytest.raises(records.RecordError):
        records.mismatch_record(nominal, [sample_run(1, [1e-6, -1e-6])], count=2)


def test_mismatch_record_refuses_samples_without_spread():
    with pytest.raises(ModelError):
        records.mismatch_record(nominal_run(), [{**sample_run(1, [0, 0]), "instances": [values(), values(), values()]}], count=2)


# results files

def test_results_round_trip(tmp_path):
    records.save("model_sweep", {"points": [{"vset1": np.float64(1.45)}], "drawn": {"biquad_hq"}}, tmp_path)
    data = records.load(tmp_path / "model_sweep.json", "model_sweep")
    assert data["points"] == [{"vset1": 1.45}] and data["drawn"] == ["biquad_hq"]


def test_results_refuse_missing_garbled_or_foreign_files(tmp_path):
    with pytest.raises(records.RecordError, match="no results"):
        records.load(tmp_path / "model_sweep.json", "model_sweep")
    (tmp_path / "garbled.json").write_text('{"bench": "model_sweep", "points": [')
    with pytest.raises(records.RecordError, match="garbled"):
        records.load(tmp_path / "garbled.json", "model_sweep")
    (tmp_path / "other.json").write_text('{"bench": "model_tuning"}')
    with pytest.raises(records.RecordError, match="no results of"):
        records.load(tmp_path / "other.json", "model_sweep")


def test_sweep_points_give_the_offset_and_keep_failures():
    data = records.load(CASES / "typical/model_sweep/spec/model_sweep/typical/model_sweep.json", "model_sweep")
    found = dict(records.sweep_points(data, "typical"))
    assert found[1.5]["offset"] == pytest.approx(0.0139)
    assert found[1.5]["edge_hz"] == 54.62e6
    assert "no vset2" in found[1.55]


@pytest.mark.parametrize("broken", [{"edge_hz": "54 MHz"}, {"edge_hz": None}, {"ripple_db": math.inf}, {"vdd2": 1.6},
                                    {"vset1": True}])
def test_sweep_points_refuse_garbled_or_impossible_points(broken):
    point = {"vset1": 1.5, "vdd2": 1.4861, "level": 0.72, "edge_hz": 54.62e6, "ripple_db": 0.211, "g": 1e-3, "go": 0.0}
    with pytest.raises(records.RecordError):
        records.sweep_points({"points": [{**point, **broken}]}, "typical")


def test_tunings_refuse_a_response_without_gain():
    data = records.load(CASES / "typical/model_tuning/spec/model_tuning/typical/model_tuning.json", "model_tuning")
    del data["tunings"][0]["gain_db"]
    with pytest.raises(records.RecordError, match="gain_db"):
        records.tunings(data, "typical")


def test_collect_lists_every_failure(tmp_path):
    shutil.copytree(CASES, tmp_path / "runs")
    found, failures = records.collect(tmp_path / "runs")
    assert dict(found["sweeps"]["typical"])[1.45]["edge_hz"] == 45.7e6
    assert dict(found["tunings"]["typical"])[120e6]["ripple_db"] == 0.1455
    text = "\n".join(failures)
    assert "model_sweep at typical, vset1 1.55 V: no vset2" in text
    assert "model_tuning at typical, 180 MHz: target" in text
    assert "model_sweep at slow_cold: 1 of 1 runs failed" in text
    assert "model_sweep at fast_cold:" in text and "garbled" in text
    assert "model_tuning at fast_hot: no log" in text
    assert "model_mismatch at typical (nominal): no log" in text
    assert "model_mismatch sample 1: no log" in text and "model_mismatch sample 2: no log" in text
    assert found["spread"] is None


def test_record_names_every_failure_and_says_model(tmp_path, monkeypatch):
    shutil.copytree(CASES, tmp_path / "runs")
    output = tmp_path / "doc" / "model_records.md"
    output.parent.mkdir()
    code = records.main(["record", str(tmp_path / "runs"), "--commit", "abc1234", "--date", "2026-12-23 08:00 UTC",
                         "--output", str(output)])
    text = output.read_text()
    assert code == 1
    assert "Generated by `make records` (model/records.py) from the runs of commit abc1234" in text
    assert "comes from the model" in text and "regulators'" in text
    assert "| 1.55 | failed |" in text and "| 1.45 | 45.7 | not run |" in text
    assert text.count("\n- model_") >= 8
    assert (output.parent / "model_records_edge.png").stat().st_size > 1000
    assert (output.parent / "model_records_response.png").stat().st_size > 1000


def test_runs_cover_every_corner_and_the_nominal_mismatch(capsys):
    assert records.main(["runs", "build/records"]) == 0
    logs = capsys.readouterr().out.split()
    assert len(logs) == 11
    assert "build/records/fast_hot/model_tuning.log" in logs and "build/records/typical/model_mismatch.log" in logs


def test_sweep_grid_spans_the_vset1_range():
    points = grid()
    assert points[0] == 1.45 and points[-1] == 2.9 and len(points) == 30
    assert np.diff(points) == pytest.approx(0.05)


def test_project_configuration_adds_the_record_benches():
    text = (Path(__file__).resolve().parent.parent / records.CONFIG).read_text()
    assert 'include = "signoff/probiq.toml"' in text
    assert all(f'name = "{bench}"' in text for bench in (*records.BENCHES, records.MISMATCH))
    assert json.dumps(records.CORNERS)


def test_summary_takes_the_largest_magnitude_in_both_orders():
    assert mismatch.summary([2.0, -7.0, 5.0], "abs")["worst"] == -7.0
    assert mismatch.summary([5.0, -7.0, 2.0][::-1], "abs")["worst"] == -7.0
    assert mismatch.summary([1.0, 3.0], None)["worst"] is None
    with pytest.raises(ModelError):
        mismatch.summary([1.0, 3.0], "median")


def test_interval_of_known_counts():
    # Clopper-Pearson: 1 of 10 lies between 0.25 % and 44.5 %
    assert mismatch.interval(1, 10) == pytest.approx((0.00253, 0.445), abs=5e-4)
    assert mismatch.interval(0, 100)[0] == 0.0 and mismatch.interval(0, 100)[1] == pytest.approx(0.0362, abs=5e-4)
    assert mismatch.interval(10, 10)[1] == 1.0


@pytest.mark.parametrize("count, samples", [(11, 10), (-1, 10), (1, 0), (1.5, 10)])
def test_interval_refuses_impossible_counts(count, samples):
    with pytest.raises(ModelError):
        mismatch.interval(count, samples)


def write_samples(folder, headers):
    log = folder / "samples" / "model_mismatch.log"
    log.parent.mkdir(parents=True)
    log.write_text("model_mismatch typical mismatch: instances=2, mismatch_header=1, cpu_s=20.5..20.9(sigma 0.2)\n"
                   "Not a sign-off. Schematic of biquad_lq, vcm_ref, rail_pair, bias_gen; runs in x/spec\n")
    for seed, (header, written_seed) in enumerate(headers, 1):
        where = folder / "samples" / "model_mismatch" / "spec" / "model_mismatch" / f"typical_sample_{seed}"
        where.mkdir(parents=True)
        records.save("model_mismatch", {**sample_run(written_seed, [1e-6, -1e-6]), "mismatch_header": header}, where)


def test_samples_must_run_under_their_mismatch_header(tmp_path):
    write_samples(tmp_path, [(True, 1), (True, 2)])
    found, netlist = records.sample_results(tmp_path)
    assert [fault for _, fault in found] == [None, None] and netlist == "schematic"

    write_samples(tmp_path / "other", [(False, 1), (True, 1)])
    found, _ = records.sample_results(tmp_path / "other")
    assert [data for data, _ in found] == [None, None]
    assert all("mismatch header" in fault for _, fault in found)


def test_a_failed_sample_run_fails_both_samples(tmp_path):
    write_samples(tmp_path, [(True, 1), (True, 2)])
    (tmp_path / "samples" / "model_mismatch.log").write_text("model_mismatch typical mismatch: 1 of 2 runs failed: exit 1\n")
    found, _ = records.sample_results(tmp_path)
    assert [fault for _, fault in found] == ["1 of 2 runs failed: exit 1"] * 2
