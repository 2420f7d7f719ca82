"""Wire-load and crossing report tests"""

import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import runs  # noqa: E402
import wireload  # noqa: E402

HIGH = runs.Row("tap_swing", "tap_buf", "tap_swing_pct", min=90, unit="%")
LOW = runs.Row("pulse_gated", "pulse", "gated_peak_pct", max=10, unit="%")
BOTH = runs.Row("pulse_width", "pulse", "pulse_width_10_ps", min=25, max=45, unit="ps")


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


def test_margin_of_a_min_row():
    assert runs.margin(HIGH, 103.5) == pytest.approx(13.5)
    assert runs.margin(HIGH, 81.0) == pytest.approx(-9.0)


def test_margin_of_a_max_row():
    assert runs.margin(LOW, 4.0) == pytest.approx(6.0)
    assert runs.margin(LOW, 12.5) == pytest.approx(-2.5)


def test_margin_of_a_window_takes_the_nearer_limit():
    assert runs.margin(BOTH, 33.5) == pytest.approx(8.5)
    assert runs.margin(BOTH, 41.0) == pytest.approx(4.0)
    assert runs.margin(BOTH, 22.0) == pytest.approx(-3.0)
    assert runs.margin(BOTH, 47.0) == pytest.approx(-2.0)


def test_no_figure_gives_no_margin():
    assert runs.margin(HIGH, None) is None
    assert runs.margin(HIGH, float("nan")) is None


def test_number_refuses_garbage():
    assert runs.number("50.94") == pytest.approx(50.94)
    assert runs.number("-1.5e-3") == pytest.approx(-1.5e-3)
    for text in ("", "none", "nan", "inf", "12 ps", None):
        assert runs.number(text) is None


def test_values_and_missing_figures(tmp_path):
    write_values(tmp_path, ["tap_swing,tt_0p70v_25c,103.461,%,schematic",
                            "tap_duty,tt_0p70v_25c,garbled,%,schematic",
                            "pulse_width,tt_0p70v_25c,30,ps,schematic",
                            "pulse_width,tt_0p70v_25c,31,ps,schematic"])
    values = runs.read_values(tmp_path)
    assert runs.row_figure(values, HIGH) == (pytest.approx(103.461), "")
    duty = runs.Row("tap_duty", "tap_buf", "tap_duty_pct", min=45, max=55)
    assert runs.row_figure(values, duty) == (None, "no number")
    assert runs.row_figure(values, LOW) == (None, "not printed")
    assert runs.row_figure(values, BOTH)[0] is None
    assert runs.read_values(tmp_path / "absent") == {}


def test_summary_fault():
    good = "tap_buf tt_0p70v_25c: tap_swing_pct=103.46, tap_duty_pct=50.944\n"
    assert runs.summary_fault(good, "tap_buf") == ""
    bad = "pulse tt_0p70v_25c cwire=3e-16: ngspice stopped: timestep too small; see run.log\n"
    assert "timestep" in runs.summary_fault(bad, "pulse")
    refused = "SIGNOFF ERROR: the deck of bench pulse never uses {rscale}\n"
    assert "rscale" in runs.summary_fault(refused, "pulse")


def test_point_names():
    assert wireload.point_load("tt_0p70v_25c", "tt_0p70v_25c") == "1x"
    assert wireload.point_load("tt_0p70v_25c_cwire_3e-16", "tt_0p70v_25c") == "2x"
    assert wireload.point_load("tt_0p70v_25c_cwire_4e-16", "tt_0p70v_25c") is None
    assert wireload.point_load("tt_0p70v_25c_temp_-40", "tt_0p70v_25c") is None
    assert wireload.point_load("ss_0p665v_125c", "tt_0p70v_25c") is None


def records_in(tmp_path, monkeypatch, value_2x):
    monkeypatch.setattr(wireload, "ROOT", tmp_path)
    found = {}
    for load, value in (("1x", "95"), ("2x", value_2x)):
        folder = tmp_path / load
        write_values(folder, [f"tap_swing,tt_0p70v_25c,{value},%,schematic"])
        found["tap_buf", "tt_0p70v_25c", load] = {"folder": str(folder), "fault": "",
                                                  "values": runs.read_values(folder),
                                                  "command": "signoff sim", "started": "",
                                                  "commit": "0" * 40, "seconds": 1}
    return found


def test_garbled_figure_is_missing_never_a_pass(tmp_path, monkeypatch):
    records = records_in(tmp_path, monkeypatch, "x1.2")
    assert wireload.figure_of(records, HIGH, "tt_0p70v_25c", "1x")[1] == pytest.approx(5.0)
    value, distance, note = wireload.figure_of(records, HIGH, "tt_0p70v_25c", "2x")
    assert value is None and distance is None and note.startswith("missing")
    assert wireload.figure_of(records, HIGH, "ss_0p665v_125c", "1x")[2] == "not run"


def report_text(tmp_path, monkeypatch, swing):
    """The report written for one tap_buf row whose 2x run printed swing."""
    records = records_in(tmp_path, monkeypatch, swing)
    monkeypatch.setattr(wireload, "REPORT", tmp_path / "wire_load.md")
    wireload.report(["tap_buf"], [HIGH], ["tt_0p70v_25c"], records)
    return (tmp_path / "wire_load.md").read_text()


def test_report_names_a_lost_margin(tmp_path, monkeypatch):
    text = report_text(tmp_path, monkeypatch, "88")
    assert "tap_swing at tt_0p70v_25c: margin -2 % at 2x against 5 % at 1x" in text
    assert "| 95 | 5 | 88 | -2 | -7 |" in text


def test_report_keeps_a_missing_figure_out_of_the_passes(tmp_path, monkeypatch):
    text = report_text(tmp_path, monkeypatch, "")
    assert "missing (no number)" in text
    assert "| 95 | 5 | missing (no number) |  |  |" in text


def test_config_rows_come_from_both_files():
    benches, rows, corners = runs.read_config()
    names = {row.name for row in rows}
    assert {"tap_swing", "band_low", "lock_quarter"} <= names
    assert corners == ["tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c"]
    chosen = wireload.corner_benches(benches, rows, corners)
    assert "logic" not in chosen
    assert {"model", "loop", "pulse", "ring"} <= set(chosen)
    band_low = next(row for row in rows if row.name == "band_low")
    assert (band_low.bench, band_low.quantity, band_low.max, band_low.min) == ("bands", "f_low_ghz", 2.4, None)


def test_record_from_the_shell_form(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "ROOT", tmp_path)
    path = tmp_path / "2x.json"
    path.write_text(json.dumps({"bench": "pulse", "corner": "tt_0p70v_25c",
                                "started": "2026-01-02T08:45:31Z"}))
    (tmp_path / "2x.stdout").write_text("pulse tt_0p70v_25c cwire=3e-16: deck failed; see log\n")
    entry = runs.read_record(path)
    assert entry["started"] == "2026-01-02 08:45"
    assert entry["fault"].startswith("deck failed")
    path.write_text(json.dumps({"corner": "tt_0p70v_25c"}))
    with pytest.raises(runs.RunError):
        runs.read_record(path)


def test_short_fault_drops_the_paths():
    text = ("the command of bench bands exited with 1: bench failed: search_div8: doAnalyses: "
            "TRAN:  Timestep too small; time = 1.29384e-08: trouble with node \"clk\" (see "
            "/work/x/search_div8.log); see build/x/command.log")
    assert runs.short_fault(text) == ("search_div8: doAnalyses: TRAN: Timestep too small; "
                                      "time = 1.29384e-08: trouble with node \"clk\"")


def test_import_checks_the_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(wireload, "RECORDS", tmp_path / "runs")
    folder = tmp_path / "made"
    point = folder / "spec" / "pulse" / "tt_0p70v_25c_cwire_3e-16"
    point.mkdir(parents=True)
    (point / "run.log").write_text("pulse_width_10_ps = 33.5\n")
    wireload.import_run("pulse", "tt_0p70v_25c", "2x", folder, None)
    entry = json.loads((tmp_path / "runs/pulse/tt_0p70v_25c/2x.json").read_text())
    assert entry["imported"] and entry["commit"] == "not recorded"
    assert entry["values"] == {}
    assert entry["command"].startswith("imported from")
    with pytest.raises(runs.RunError):
        wireload.import_run("pulse", "tt_0p70v_25c", "1x", folder, None)
    with pytest.raises(runs.RunError):
        wireload.import_run("sampler", "tt_0p70v_25c", "2x", folder, None)


def test_commit_names_only_circuit_changes():
    entry = {"commit": "a" * 40, "dirty": " M benches/tap_buf.sp; M tools/runs.py;"}
    assert runs.commit_text(entry) == "aaaaaaa with uncommitted benches/tap_buf.sp"
    assert runs.commit_text({"commit": "b" * 40, "dirty": ["tools/wireload.py"]}) == "bbbbbbb"
    assert runs.commit_text({}) == "not recorded"


def test_report_names_a_shrunk_margin(tmp_path, monkeypatch):
    text = report_text(tmp_path, monkeypatch, "91")
    assert "tap_swing at tt_0p70v_25c: margin 5 % at 1x and 1 % at 2x" in text
    assert "No margin that ran at both loads turns negative" in text


def test_bench_errors_read_as_a_failure():
    assert runs.missing_text("ngspice: error: sampler 2 strobe 1 decided wrong; see x.log",
                             "") == "fails (error: sampler 2 strobe 1 decided wrong)"
    assert runs.missing_text("", "not printed") == "missing (not printed)"


def test_kept_figures_stand_without_the_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "ROOT", tmp_path)
    entry = {"bench": "tap_buf", "corner": "tt_0p70v_25c", "folder": "gone",
             "values": {"tap_swing": [103.5], "tap_duty": [None]}}
    assert runs.row_figure(runs.run_values(entry), HIGH) == (pytest.approx(103.5), "")
    duty = runs.Row("tap_duty", "tap_buf", "tap_duty_pct", min=45, max=55)
    assert runs.row_figure(runs.run_values(entry), duty) == (None, "no number")
    write_values(tmp_path / "gone", ["tap_swing,tt_0p70v_25c,80,%,schematic"])
    assert runs.row_figure(runs.run_values(entry), HIGH)[0] == pytest.approx(103.5)
    del entry["values"]
    with pytest.raises(runs.RunError):
        runs.run_values(entry)


def test_garbled_kept_figures_fail():
    entry = {"bench": "tap_buf", "corner": "tt_0p70v_25c", "folder": "gone",
             "values": {"tap_swing": ["x"]}}
    assert runs.row_figure(runs.run_values(entry), HIGH) == (None, "no number")
    entry["values"] = [103.5]
    with pytest.raises(runs.RunError):
        runs.run_values(entry)
    entry["values"] = {"tap_swing": 103.5}
    with pytest.raises(runs.RunError):
        runs.run_values(entry)


def test_record_keeps_its_figures(tmp_path):
    path = tmp_path / "doc" / "pulse" / "1x.json"
    runs.write_record(path, {"bench": "pulse", "corner": "tt_0p70v_25c", "values": {"a": [1.0]}})
    assert json.loads(path.read_text())["values"] == {"a": [1.0]}
