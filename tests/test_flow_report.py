"""Flow report parser"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import report  # noqa: E402

CASES = ROOT / "tests/cases/flow"


def work_folder(folder, slow="slow.rpt", fast="fast.rpt", typical="typical.rpt", route="route.log"):
    """Lay the typed reports out as run.sh leaves them."""
    logs = folder / "logs/asap7/ocafracmult_ctrl/base"
    logs.mkdir(parents=True)
    (folder / "timing").mkdir()
    for name, source in (("slow", slow), ("fast", fast), ("typical", typical)):
        if source:
            shutil.copy(CASES / source, folder / f"timing/{name}.rpt")
    if route:
        shutil.copy(CASES / route, logs / "5_2_route.log")
    return folder


def test_known_figures(tmp_path):
    print("flow report: typed reports of both corners")
    values = report.figures(work_folder(tmp_path))
    assert values["setup_slack_slow_ns"] == pytest.approx(0.03801)
    assert values["hold_slack_slow_ns"] == pytest.approx(-0.04528)
    assert values["setup_slack_fast_ns"] == pytest.approx(-0.3075)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.0205)
    assert values["route_violations"] == 3
    assert values["unconstrained_endpoints"] == 3
    assert values["logic_power_mw"] == pytest.approx(1.07)
    assert values["cells"] == 2476


def test_worst_count_either_order(tmp_path):
    print("flow report: unconstrained count with the corners swapped")
    values = report.figures(work_folder(tmp_path, slow="fast.rpt", fast="slow.rpt"))
    assert values["unconstrained_endpoints"] == 3
    assert values["setup_slack_slow_ns"] == pytest.approx(-0.3075)
    assert values["hold_slack_fast_ns"] == pytest.approx(-0.04528)


def edited(tmp_path, name, old, new):
    """A copy of a typed report with one piece replaced."""
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / f"edited_{name}"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("name, old, new", [
    ("slow.rpt", "== end\n", ""),
    ("slow.rpt", "worst slack max 38.01", "worst slack max INF"),
    ("slow.rpt", "worst slack min -45.28", "worst slack min -45.28\nworst slack min 2.0"),
    ("slow.rpt", " time 1ps", " time 1 ps"),
    ("slow.rpt", "== hold\n", "== hold time\n"),
    ("slow.rpt", "Warning: There is 1 unconstrained endpoint.", "Warning: unconstrained endpoints"),
    ("typical.rpt", "1.07e-03 100.0%", "2.07e-03 100.0%"),
    ("typical.rpt", "Power (Watts)", "Power"),
    ("route.log", "[INFO DRT-0198] Complete detail routing.\n", ""),
    ("route.log", "Number of violations = ", "Number of violations: "),
])
def test_garbled_reports_fail(tmp_path, name, old, new):
    print(f"flow report: {name} with {old.strip()!r} garbled")
    source = edited(tmp_path, name, old, new)
    folder = tmp_path / "work"
    kind = {"slow.rpt": "slow", "typical.rpt": "typical", "route.log": "route"}[name]
    work_folder(folder, **{kind: None})
    target = folder / ("logs/asap7/ocafracmult_ctrl/base/5_2_route.log" if kind == "route"
                       else f"timing/{kind}.rpt")
    shutil.copy(source, target)
    with pytest.raises(report.ReportError):
        report.figures(folder)


@pytest.mark.parametrize("missing", ["slow", "fast", "typical", "route"])
def test_missing_report_fails(tmp_path, missing):
    print(f"flow report: no {missing} report")
    with pytest.raises(report.ReportError):
        report.figures(work_folder(tmp_path, **{missing: None}))


def test_main_prints_figures(tmp_path, capsys):
    print("flow report: printed lines")
    assert report.main(["report.py", str(work_folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_slow_ns = 0.0380" in lines
    assert "hold_slack_slow_ns = -0.0453" in lines
    assert "unconstrained_endpoints = 3" in lines
    assert report.main(["report.py", str(tmp_path / "nothing")]) == 1


def test_constraint_check_takes_the_larger_count(tmp_path):
    print("constraint check: check_setup counts of 3 and 0 in both orders")
    assert report.constraint_figures(work_folder(tmp_path / "a", typical=None, route=None)) \
        == {"unconstrained_endpoints": 3}
    assert report.constraint_figures(work_folder(tmp_path / "b", slow="fast.rpt",
                                                 fast="slow.rpt", typical=None, route=None)) \
        == {"unconstrained_endpoints": 3}


def test_constraint_check_fails_on_a_missing_or_garbled_report(tmp_path):
    print("constraint check: no fast report, then an unread check_setup line")
    with pytest.raises(report.ReportError):
        report.constraint_figures(work_folder(tmp_path / "a", fast=None, typical=None,
                                              route=None))
    folder = work_folder(tmp_path / "b", typical=None, route=None)
    shutil.copy(edited(tmp_path, "slow.rpt", "Warning: There is 1 unconstrained endpoint.",
                       "Warning: unconstrained endpoints"), folder / "timing/slow.rpt")
    with pytest.raises(report.ReportError):
        report.constraint_figures(folder)
    assert report.main(["report.py", "--constraints", str(tmp_path / "nothing")]) == 1
