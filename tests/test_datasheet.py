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
