import tomllib
from pathlib import Path

import pytest

from probiq import datasheet
from probiq.datasheet import DatasheetError

ROOT = Path(__file__).parent.parent
CONFIG = tomllib.loads((ROOT / "signoff/probiq.toml").read_text())
LIMITS = tomllib.loads((ROOT / "signoff/probiq.limits.toml").read_text())
CORNERS = [corner["name"] for corner in LIMITS["corner"]]
LIMITS_BY_NAME = {spec["name"]: spec for spec in LIMITS["spec"]}


def worst_sample(spec, reverse):
    return spec["samples"] - 1 if reverse else 2


def run_values(reverse=False):
    """A value for every row at every corner it asks for, and mismatch samples listed in rising order (or falling).

    The sample values rise with the sample number, so both ends hold the extremes, and the worst (least for a min
    row, greatest for a max row) is moved to a middle sample that changes with the order."""
    lines = ["row,where,value,unit,netlist"]
    for number, spec in enumerate(LIMITS["spec"]):
        if spec.get("samples"):
            samples = list(range(1, spec["samples"] + 1))
            for sample in (reversed(samples) if reverse else samples):
                value = 20 + sample / 10
                if sample == worst_sample(spec, reverse):
                    value = 30 if "min" not in spec else 10
                lines.append(f"{spec['name']},typical sample {sample},{value},x,schematic")
        else:
            for corner in spec.get("corners", CORNERS):
                lines.append(f"{spec['name']},{corner},{number + 0.5},x,schematic")
    return "\n".join(lines) + "\n"


def write_run(folder, values=None):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values if values is not None else run_values())
    for number, corner in enumerate(CORNERS):
        for bench, text in (("gm_gain", "".join(f"vset1_{edge}_v = {1.5 + number / 10 + int(edge) / 1000}\n"
                                                 f"trim_offset_{edge}_mv = {int(edge) / 5}\n" for edge in datasheet.TUNINGS)),
                            ("wake", "".join(f"wake_{edge}_ns = {int(edge) / 2 + number}\nvdd1_overshoot_{edge}_full_mv = 12\n"
                                             for edge in datasheet.TUNINGS) + "vdd2_overshoot_150_off10_mv = 23.3\n"
                                     f"rail_min_mv = {-5 - number}\ndiff_peak_mv = {40 + number}\n"),
                            ("edge", f"vset1_high_v = {2.9 - number / 20}\nf3db_high_mhz = {250 - number}\n"),
                            ("model", "".join(f"{name} = {index + number / 10}\n"
                                              for index, (name, _, _) in enumerate(datasheet.MODEL_FIGURES)))):
            path = folder / "spec" / bench / corner / "command.log"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(f"trim vset1 1.9 V: vset2 1.86 V\n{text}cpu_s = 1.0\n")
        for bench, text in (("supply_trip", f"trip_rise_v = {2.6 + number / 100}\ntrip_fall_v = {2.4 + number / 100}\n"
                                            f"monitor_ua = 0.25\n"),
                            ("powerup", f"powerup_ns = {100 + number}\nrail_peak_mv = 12.5\nrail_min_mv = -3\n"
                                        f"supply_peak_ma = 70\nready_180_20ns_ns = 40\nready_180_5us_ns = {-900 - number}\n")):
            path = folder / "spec" / bench / corner / "command.log"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(f"{text}cpu_s = 1.0\n")
    for number, corner in enumerate(("typical", "slow_hot")):
        path = folder / "spec" / "brownout" / corner / "command.log"
        path.parent.mkdir(parents=True)
        path.write_text(f"brownout_ns = {90 + number}\nrail_peak_mv = 20\nrail_min_mv = -2\nsupply_peak_ma = 80\n"
                        "enable_rises = 1\ndeep_enable_rises = 1\ncpu_s = 1.0\n")
    disabled = folder / "spec" / "disabled" / "fast_hot" / "command.log"
    disabled.parent.mkdir(parents=True)
    disabled.write_text("turn_off_ns = 217.12\ndisabled_ua = 0.0454\ncpu_s = 7.9\n")
    return folder


@pytest.mark.parametrize("reverse", [False, True])
def test_performance_names_every_row_and_the_worst_sample_either_way(tmp_path, reverse):
    (tmp_path / "values.csv").write_text(run_values(reverse))
    table = datasheet.performance(datasheet.read_values(tmp_path / "values.csv"), CONFIG, LIMITS)
    for spec in LIMITS["spec"]:
        assert f"| {spec['name']} |" in table
    rows = {line.split(" | ")[0][2:]: line for line in table.splitlines()}
    assert "min" in LIMITS_BY_NAME["dc_gain_mismatch"] and "max" in LIMITS_BY_NAME["ripple_mismatch"]
    worst = {name: worst_sample(LIMITS_BY_NAME[name], reverse) for name in ("dc_gain_mismatch", "ripple_mismatch")}
    assert f"| 10 (sample {worst['dc_gain_mismatch']} of 10) |" in rows["dc_gain_mismatch"]
    assert f"| 30 (sample {worst['ripple_mismatch']} of 5) |" in rows["ripple_mismatch"]
    assert "model against transistors, extracted biquad_hq" in rows["model_edge"]
    assert rows["bias_startup"].endswith("| schematic |")
    assert rows["edge_low"].endswith("| extracted biquad_hq |")


def test_a_row_missing_at_a_corner_or_a_sample_fails(tmp_path):
    text = run_values()
    missing = "\n".join(line for line in text.splitlines() if not line.startswith("noise,slow_hot,")) + "\n"
    assert missing != text
    (tmp_path / "values.csv").write_text(missing)
    with pytest.raises(DatasheetError, match="noise"):
        datasheet.performance(datasheet.read_values(tmp_path / "values.csv"), CONFIG, LIMITS)
    short = "\n".join(line for line in text.splitlines() if "typical sample 10" not in line) + "\n"
    (tmp_path / "values.csv").write_text(short)
    with pytest.raises(DatasheetError, match="samples"):
        datasheet.performance(datasheet.read_values(tmp_path / "values.csv"), CONFIG, LIMITS)


@pytest.mark.parametrize("text", ["", "row,where\nnoise,typical\n", "row,where,value,unit\nnoise,typical,lots,uV\n",
                                  "row,where,value,unit\nnoise,typical,nan,uV\n"])
def test_garbled_values_fail(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path / "absent.csv")


def test_tuning_wake_and_model_tables_read_each_corner(tmp_path):
    run = write_run(tmp_path / "run")
    tuning = datasheet.tuning(run, CORNERS)
    assert "| typical | 1.620 | 24.0 | 1.650 | 30.0 | 1.680 | 36.0 | 2.90 | 250.0 |" in tuning
    assert "| fast_hot | 2.020 | 24.0 |" in tuning
    wake = datasheet.wake(run, CORNERS, LIMITS)
    assert "| slow_cold | 61.0 | 76.0 | 91.0 | 23.3 | -6.0 | 41.0 |" in wake
    assert "falls under 5 uA within 217 ns of en falling and settles at 0.0454 uA." in wake
    tighter = {"spec": [dict(LIMITS_BY_NAME["disabled_current"], max=2)]}
    assert "falls under 2 uA within 217 ns" in datasheet.wake(run, CORNERS, tighter)
    with pytest.raises(DatasheetError, match="disabled_current"):
        datasheet.wake(run, CORNERS, {"spec": [LIMITS_BY_NAME["power"]]})
    model = datasheet.model(run, CORNERS)
    assert "| slow_hot | 0.20 | 1.20 | 2.20 |" in model


def test_power_up_table_reads_each_corner_and_the_brown_out_corners(tmp_path):
    run = write_run(tmp_path / "run")
    table = datasheet.powerup(run, CORNERS, ["typical", "slow_hot"])
    assert "| slow_cold | 2.610 | 2.410 | 0.250 | 101.0 | 12.5 | -3.0 | 70.0 | 40.0 |" in table
    assert "| slow_hot | 91.0 | 20.0 | -2.0 | 80.0 | 1 | 1 |" in table
    assert "| fast_cold |" in table and table.count("| typical |") == 2
    (run / "spec" / "brownout" / "slow_hot" / "command.log").write_text("brownout_ns = 90\n")
    with pytest.raises(DatasheetError, match="rail_peak_mv"):
        datasheet.powerup(run, CORNERS, ["typical", "slow_hot"])
    fresh = write_run(tmp_path / "fresh")
    log = fresh / "spec" / "powerup" / "fast_hot" / "command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("ready_")) + "\n")
    with pytest.raises(DatasheetError, match="ready"):
        datasheet.powerup(fresh, CORNERS, ["typical"])


def test_cpu_table_reads_every_corner_and_the_slowest_sample(tmp_path):
    run = tmp_path / "run"
    for where, seconds in (("typical", 40.0), ("fast_hot", 12.5), ("typical_sample_1", 55.0), ("typical_sample_2", 61.5),
                           ("typical_sample_3", 50.0)):
        path = run / "spec" / "power" / where / "command.log"
        path.parent.mkdir(parents=True)
        path.write_text(f"power_mw = 46\ncpu_s = {seconds}\n")
    table = datasheet.cpu(run, ["power"], CORNERS)
    assert "| power | 40.0 |  |  |  | 12.5 | 61.5 |" in table
    with pytest.raises(DatasheetError, match="wake"):
        datasheet.cpu(run, ["power", "wake"], CORNERS)
    (run / "spec" / "power" / "fast_hot" / "command.log").write_text("Traceback (most recent call last):\n")
    assert "| power | 40.0 |  |  |  | failed | 61.5 |" in datasheet.cpu(run, ["power"], CORNERS)
    (run / "spec" / "power" / "fast_hot" / "command.log").write_text("power_mw = 46\n")
    with pytest.raises(DatasheetError, match="cpu_s"):
        datasheet.cpu(run, ["power"], CORNERS)


def test_a_pending_row_may_lack_a_figure_and_no_other_may(tmp_path):
    text = "\n".join(line for line in run_values().splitlines() if not line.startswith("bias_startup,fast_hot,")) + "\n"
    (tmp_path / "values.csv").write_text(text)
    values = datasheet.read_values(tmp_path / "values.csv")
    table = datasheet.performance(values, CONFIG, LIMITS, pending={"bias_startup"})
    assert "no value" in next(line for line in table.splitlines() if line.startswith("| bias_startup |"))
    with pytest.raises(DatasheetError, match="bias_startup"):
        datasheet.performance(values, CONFIG, LIMITS, pending={"noise"})


def test_pending_rows_are_read_for_one_design():
    text = "probiq:spec:powerup  open: why\nother:spec:noise  open\nprobiq:faults:x  tool: y\nloose_item  not built\n"
    assert datasheet.pending_rows(text, "probiq") == {"powerup"}


def test_project_rows_come_from_the_configuration(tmp_path):
    lines = [f"{spec['name']},{where},{number + 0.5},x,schematic" for number, spec in enumerate(CONFIG["spec"])
             for where in ([f"typical sample {sample}" for sample in range(1, spec["samples"] + 1)] if spec.get("samples")
                           else spec.get("corners", CORNERS))]
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    table = datasheet.performance(datasheet.read_values(tmp_path / "values.csv"), CONFIG, LIMITS, CONFIG["spec"])
    for spec in CONFIG["spec"]:
        assert f"| {spec['name']} |" in table
    assert not any(f"| {spec['name']} |" in table for spec in LIMITS["spec"])


def test_a_figure_that_a_bench_did_not_print_fails(tmp_path):
    run = write_run(tmp_path / "run")
    log = run / "spec" / "gm_gain" / "slow_hot" / "command.log"
    log.write_text(log.read_text().replace("vset1_150_v", "vset1_150_volts"))
    with pytest.raises(DatasheetError, match="vset1_150_v"):
        datasheet.tuning(run, CORNERS)
    log.write_text("vset1_150_v = many\n")
    with pytest.raises(DatasheetError):
        datasheet.tuning(run, CORNERS)
    log = run / "spec" / "wake" / "fast_cold" / "command.log"
    log.write_text(log.read_text().replace("diff_peak_mv", "diff_peak"))
    with pytest.raises(DatasheetError, match="diff_peak_mv"):
        datasheet.wake(run, CORNERS, LIMITS)
    log.write_text(log.read_text().replace("diff_peak", "diff_peak_mv"))
    fresh = write_run(tmp_path / "fresh")
    (fresh / "spec" / "edge" / "slow_cold" / "command.log").unlink()
    with pytest.raises(DatasheetError, match="slow_cold"):
        datasheet.tuning(fresh, CORNERS)
    (run / "spec" / "disabled" / "fast_hot" / "command.log").write_text("disabled_ua = 0.05\n")
    with pytest.raises(DatasheetError, match="turn_off_ns"):
        datasheet.wake(run, CORNERS, LIMITS)
    (run / "spec" / "model" / "typical" / "command.log").unlink()
    with pytest.raises(DatasheetError):
        datasheet.model(run, CORNERS)


def test_blocks_are_replaced_between_their_markers_only():
    text = "intro\n<!-- begin generated wake -->\nold\n<!-- end generated wake -->\nafter\n"
    done = datasheet.replace_block(text, "wake", "| new |", "stamp")
    assert done == "intro\n<!-- begin generated wake -->\nstamp\n\n| new |\n<!-- end generated wake -->\nafter\n"
    for broken in ("no markers", text + text, text.replace("begin", "start")):
        with pytest.raises(DatasheetError):
            datasheet.replace_block(broken, "wake", "x", "stamp")
