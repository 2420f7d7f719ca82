"""Datasheet table tests"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import datasheet  # noqa: E402
import runs  # noqa: E402

CORNERS = ["tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c"]
HIGH = runs.Row("tap_swing", "tap_buf", "tap_swing_pct", min=90, unit="%")
LOW = runs.Row("pulse_gated", "pulse", "gated_peak_pct", max=10, unit="%")
TYPICAL = runs.Row("power_analog", "power", "analog_mw", max=14, unit="mW",
                   corners=("tt_0p70v_25c",))


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


def line_of(lines, name):
    found = [line for line in lines if line.startswith(f"| {name} |")]
    assert len(found) == 1
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_worst_margin_is_the_smallest_in_either_order(tmp_path):
    for order in ([95.0, 91.0, 99.0], [91.0, 99.0, 95.0]):
        write_values(tmp_path, [f"tap_swing,{corner},{value},%,schematic"
                                for corner, value in zip(CORNERS, order)])
        lines = datasheet.table([HIGH], CORNERS, datasheet.read_run(tmp_path), set())
        cells = line_of(lines, "tap_swing")
        assert cells[5] == "1 %"
        assert cells[-1] == "met"


def test_a_missed_row_is_open_only_when_pending(tmp_path):
    write_values(tmp_path, [f"pulse_gated,{corner},{value},%,schematic"
                            for corner, value in zip(CORNERS, [4.0, 12.5, 3.0])])
    values = datasheet.read_run(tmp_path)
    assert line_of(datasheet.table([LOW], CORNERS, values, set()), "pulse_gated")[-1] == "missed"
    cells = line_of(datasheet.table([LOW], CORNERS, values, {"pulse_gated"}), "pulse_gated")
    assert cells[5] == "-2.5 %"
    assert cells[-1] == "open, on the pending list"


def test_a_row_judged_at_one_corner_leaves_the_others_empty(tmp_path):
    write_values(tmp_path, ["power_analog,tt_0p70v_25c,6.2,mW,schematic"])
    cells = line_of(datasheet.table([TYPICAL], CORNERS, datasheet.read_run(tmp_path), set()),
                    "power_analog")
    assert cells[2:5] == ["6.2", "", ""]
    assert cells[5] == "7.8 mW"


def test_a_missing_figure_has_no_margin(tmp_path):
    write_values(tmp_path, ["tap_swing,tt_0p70v_25c,95,%,schematic"])
    cells = line_of(datasheet.table([HIGH], CORNERS, datasheet.read_run(tmp_path), set()),
                    "tap_swing")
    assert cells[3] == "missing"
    assert cells[-1] == "missed"


def test_a_missing_or_doubled_table_fails(tmp_path):
    with pytest.raises(runs.RunError):
        datasheet.read_run(tmp_path)
    write_values(tmp_path, ["tap_swing,tt_0p70v_25c,95,%,schematic",
                            "tap_swing,tt_0p70v_25c,96,%,schematic"])
    with pytest.raises(runs.RunError):
        datasheet.read_run(tmp_path)


def test_pending_keys_take_spec_and_goal_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open\nocafracmult:spec:holdover   2.18 % at ff\n"
                    "ocafracmult:goals:total_power_mw   needs power\nflow   not built\n")
    assert datasheet.pending_keys(path) == {"holdover", "total_power_mw"}


def test_write_replaces_only_the_marked_table():
    text = f"# Datasheet\n\nBefore.\n\n{datasheet.BEGIN}\nold\n{datasheet.END}\n\nAfter.\n"
    new = datasheet.write(text, ["| a |"], "the run")
    assert "old" not in new and "| a |" in new and new.endswith("\n\nAfter.\n")
    with pytest.raises(runs.RunError):
        datasheet.write("no markers", [], "the run")


def test_goals_come_from_the_report_and_a_report_without_them_fails(tmp_path):
    (tmp_path / "report.json").write_text(
        '{"checks": {"goals": {"items": [{"name": "total_power_mw", "status": "pass", '
        '"text": "6.4 against at most 14"}]}}}')
    assert datasheet.goal_lines(tmp_path) == ["- total_power_mw: pass, 6.4 against at most 14"]
    (tmp_path / "report.json").write_text('{"checks": {}}')
    with pytest.raises(runs.RunError):
        datasheet.goal_lines(tmp_path)


def test_the_flow_and_the_constraint_check_name_the_logic_they_read():
    routed = runs.Row("flow_route", "flow", "route_violations", max=0, corners=("tt_0p70v_25c",))
    synthesised = runs.Row("synth_unconstrained", "constraints", "unconstrained_endpoints", max=0,
                           corners=("tt_0p70v_25c",))
    assert datasheet.source(routed) == "routed logic"
    assert datasheet.source(synthesised) == "synthesised logic"


def test_the_readme_table_gives_each_corner_with_its_unit_in_either_order(tmp_path):
    for order in ([95.0, 91.5, 99.0], [99.0, 95.0, 91.5]):
        write_values(tmp_path, [f"tap_swing,{corner},{value},%,schematic"
                                for corner, value in zip(CORNERS, order)])
        lines = datasheet.binding_table([HIGH], CORNERS, datasheet.read_run(tmp_path))
        assert lines[0] == "| Row | " + " | ".join(CORNERS) + " | Limit | Source |"
        cells = line_of(lines, "tap_swing")
        assert cells[1:4] == [f"{value:g} %" for value in order]
        assert cells[4:] == ["at least 90 %", "schematic"]


def test_a_readme_row_judged_at_one_corner_leaves_the_others_empty(tmp_path):
    write_values(tmp_path, ["power_analog,tt_0p70v_25c,6.2,mW,schematic"])
    cells = line_of(datasheet.binding_table([TYPICAL], CORNERS, datasheet.read_run(tmp_path)),
                    "power_analog")
    assert cells[1:4] == ["6.2 mW", "", ""]
    assert cells[4] == "at most 14 mW"


def test_a_readme_row_without_its_figure_says_missing(tmp_path):
    write_values(tmp_path, ["tap_swing,tt_0p70v_25c,95,%,schematic"])
    cells = line_of(datasheet.binding_table([HIGH], CORNERS, datasheet.read_run(tmp_path)),
                    "tap_swing")
    assert cells[1:4] == ["95 %", "missing", "missing"]


def test_the_readme_needs_exactly_one_pair_of_markers():
    begin, end = datasheet.README_BEGIN, datasheet.README_END
    text = f"## Results\n\nBefore.\n\n{begin}\nold\n{end}\n\nAfter.\n"
    new = datasheet.write_readme(text, ["| a |"], "the run")
    assert "old" not in new and "| a |" in new and "from the run." in new
    assert new.startswith("## Results\n\nBefore.\n\n") and new.endswith("\n\nAfter.\n")
    for broken in ["no markers", f"{begin}\nold\n", f"old\n{end}\n", text + text,
                   f"{end}\nold\n{begin}\n",
                   f"{datasheet.BEGIN}\nold\n{datasheet.END}\n"]:
        with pytest.raises(runs.RunError):
            datasheet.write_readme(broken, [], "the run")


def run_main(tmp_path, monkeypatch, readme_text):
    sheet = tmp_path / "datasheet.md"
    readme = tmp_path / "README.md"
    sheet.write_text(f"# Datasheet\n\n{datasheet.BEGIN}\nold\n{datasheet.END}\n")
    readme.write_text(readme_text)
    monkeypatch.setattr(datasheet, "DATASHEET", sheet)
    monkeypatch.setattr(datasheet, "README", readme)
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    status = datasheet.main([str(tmp_path / "run"), "--name", "the synthetic run"])
    return status, sheet.read_text(), readme.read_text()


def test_one_call_writes_both_tables_from_the_run(tmp_path, monkeypatch):
    _, locked, corners = runs.read_config(datasheet.LIMITS)
    write_values(tmp_path / "run", [f"{row.name},{corner},1,{row.unit},schematic"
                                    for row in locked for corner in corners
                                    if not row.corners or corner in row.corners])
    (tmp_path / "run" / "report.json").write_text('{"checks": {"goals": {"items": []}}}')
    readme_text = f"# ocafracmult\n\n{datasheet.README_BEGIN}\nold\n{datasheet.README_END}\n"
    status, sheet, readme = run_main(tmp_path, monkeypatch, readme_text)
    assert status == 0
    assert "Figures from the synthetic run." in sheet
    assert "from the synthetic run." in readme and "\nold\n" not in readme
    table = [line for line in readme.splitlines() if line.startswith("| ")]
    assert [line.split("|")[1].strip() for line in table[1:]] == [row.name for row in locked]


def test_a_missing_values_table_fails_and_writes_nothing(tmp_path, monkeypatch):
    readme_text = f"# ocafracmult\n\n{datasheet.README_BEGIN}\nold\n{datasheet.README_END}\n"
    status, sheet, readme = run_main(tmp_path, monkeypatch, readme_text)
    assert status == 1
    assert "\nold\n" in sheet and readme == readme_text


def test_a_readme_without_markers_leaves_the_datasheet_alone(tmp_path, monkeypatch):
    write_values(tmp_path / "run", ["band_low,tt_0p70v_25c,1,GHz,schematic"])
    (tmp_path / "run" / "report.json").write_text('{"checks": {"goals": {"items": []}}}')
    status, sheet, readme = run_main(tmp_path, monkeypatch, "# ocafracmult\n")
    assert status == 1
    assert "\nold\n" in sheet and readme == "# ocafracmult\n"
