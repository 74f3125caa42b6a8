# =============================================================================
# test_flow.py: flow bench readings on known reports
# =============================================================================

import json

import pytest

from rxpll import flow

DRC_TWO = """violation type: Short
\tsrcs: net_a net_b
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer M2
violation type: Cut Spacing
\tsrcs: net_c
\tbbox = ( 3.0, 4.0 ) - ( 3.1, 4.1 ) on Layer V2
"""


def corner_text(slow, fast):
    return (f"corner slow setup_ps {slow[0]:.2f} hold_ps {slow[1]:.2f}\n"
            f"corner fast setup_ps {fast[0]:.2f} hold_ps {fast[1]:.2f}\n")


def final_metrics(setup=775.26, hold=15.66, **changes):
    metrics = {"finish__design__instance__count__stdcell": 3225,
               "finish__design__instance__count__class:tap_cell": 266,
               "finish__design__instance__area__stdcell": 365.083,
               "finish__design__core__area": 826.832,
               "finish__design__die__area": 957.655,
               "finish__timing__setup__ws": setup,
               "finish__timing__hold__ws": hold}
    metrics.update(changes)
    return {key: value for key, value in metrics.items() if value is not None}


def write_reports(work, corners, route, drc, final):
    logs, reports = flow.stage_folder(work, "logs"), flow.stage_folder(work, "reports")
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if corners is not None:
        (reports / "6_corner_slack.rpt").write_text(corners)
    if route is not None:
        (logs / "5_2_route.json").write_text(json.dumps(route))
    if drc is not None:
        (reports / "5_route_drc.rpt").write_text(drc)
    if final is not None:
        (logs / "6_report.json").write_text(json.dumps(final))


# -----------------------------------------------------------------------------
# Corner report
# -----------------------------------------------------------------------------

def test_corner_slacks_read_each_corner():
    slacks = flow.corner_slacks(corner_text((775.26, 63.88), (1218.10, 15.66)))
    assert slacks == {"slow": (775.26, 63.88), "fast": (1218.10, 15.66)}


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((100.0, 40.0), (300.0, 10.0), (100.0, "slow"), (10.0, "fast")),
    ((300.0, 10.0), (100.0, 40.0), (100.0, "fast"), (10.0, "slow")),
    ((-5.0, 40.0), (300.0, -2.0), (-5.0, "slow"), (-2.0, "fast")),
])
def test_worst_slacks_take_the_least_in_either_order(slow, fast, setup, hold):
    slacks = flow.corner_slacks(corner_text(slow, fast))
    assert flow.worst_slacks(slacks) == (setup, hold)


@pytest.mark.parametrize("text", [
    "corner slow setup_ps 1.00 hold_ps 2.00\n",
    "corner fast setup_ps 1.00 hold_ps 2.00\n",
    "",
    corner_text((1, 2), (3, 4)) + "corner slow setup_ps 1.00 hold_ps 2.00\n",
    corner_text((1, 2), (3, 4)) + "corner typical setup_ps 1.00 hold_ps 2.00\n",
    corner_text((1, 2), (3, 4)).replace("hold_ps 4.00", "hold_ps nanx"),
    corner_text((1, 2), (3, 4)).replace("hold_ps 4.00", "hold_ps"),
    corner_text((1, 2), (3, 4)) + "worst slack max 1.00\n",
])
def test_corner_report_missing_or_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

def test_route_violations_clean():
    assert flow.route_violations({"detailedroute__route__drc_errors": 0}, "") == 0


def test_route_violations_counted_and_listed():
    assert flow.route_violations({"detailedroute__route__drc_errors": 2}, DRC_TWO) == 2


@pytest.mark.parametrize("metrics, drc", [
    ({"detailedroute__route__drc_errors": 0}, DRC_TWO),
    ({"detailedroute__route__drc_errors": 2}, ""),
    ({}, ""),
    ({"detailedroute__route__drc_errors": "0"}, ""),
    ({"detailedroute__route__drc_errors": None}, ""),
    ({"detailedroute__route__drc_errors": 1.5}, ""),
    ({"detailedroute__route__drc_errors": -1}, ""),
])
def test_route_metrics_and_report_must_agree(metrics, drc):
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics, drc)


# -----------------------------------------------------------------------------
# Final report
# -----------------------------------------------------------------------------

def test_final_figures_read_cells_and_areas():
    slacks = flow.corner_slacks(corner_text((775.26, 63.88), (1218.10, 15.66)))
    figures = flow.final_figures(final_metrics(), slacks)
    assert figures["cells"] == 3225
    assert figures["tap_cells"] == 266
    assert figures["cell_area_um2"] == pytest.approx(365.083)
    assert figures["core_area_um2"] == pytest.approx(826.832)
    assert figures["die_area_um2"] == pytest.approx(957.655)


@pytest.mark.parametrize("metrics", [
    final_metrics(setup=1218.10),
    final_metrics(hold=63.88),
    final_metrics(setup=None),
    final_metrics(**{"finish__design__instance__count__stdcell": None}),
    final_metrics(**{"finish__design__core__area": "826.8"}),
])
def test_final_report_disagreeing_or_missing_fails(metrics):
    slacks = flow.corner_slacks(corner_text((775.26, 63.88), (1218.10, 15.66)))
    with pytest.raises(flow.FlowError):
        flow.final_figures(metrics, slacks)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def test_report_prints_worst_in_ns(tmp_path):
    write_reports(tmp_path, corner_text((775.26, 63.88), (1218.10, 15.66)),
                  {"detailedroute__route__drc_errors": 0}, "", final_metrics())
    lines = []
    flow.report(*flow.read_results(tmp_path), print=lines.append)
    values = dict(line.split(" = ") for line in lines if " = " in line)
    assert values["setup_slack_ns"] == "0.7753"
    assert values["hold_slack_ns"] == "0.0157"
    assert values["setup_slack_fast_ns"] == "1.2181"
    assert values["hold_slack_slow_ns"] == "0.0639"
    assert values["route_violations"] == "0"
    assert values["cells"] == "3225"


@pytest.mark.parametrize("missing", ["corners", "route", "drc", "final"])
def test_missing_report_fails(tmp_path, missing):
    reports = {"corners": corner_text((775.26, 63.88), (1218.10, 15.66)),
               "route": {"detailedroute__route__drc_errors": 0}, "drc": "", "final": final_metrics()}
    reports[missing] = None
    write_reports(tmp_path, **reports)
    with pytest.raises(flow.FlowError):
        flow.read_results(tmp_path)


def test_garbled_json_fails(tmp_path):
    write_reports(tmp_path, corner_text((775.26, 63.88), (1218.10, 15.66)),
                  {"detailedroute__route__drc_errors": 0}, "", final_metrics())
    (flow.stage_folder(tmp_path, "logs") / "6_report.json").write_text('{"finish__timing__setup__ws": 7')
    with pytest.raises(flow.FlowError):
        flow.read_results(tmp_path)


def test_bench_fails_when_the_flow_stops(tmp_path, monkeypatch):
    class Stopped:
        returncode = 2

    monkeypatch.setattr(flow.subprocess, "run", lambda *args, **kwargs: Stopped())
    assert flow.main(["--folder", str(tmp_path)]) == 2


def test_bench_fails_without_reports(tmp_path, monkeypatch):
    class Finished:
        returncode = 0

    monkeypatch.setattr(flow.subprocess, "run", lambda *args, **kwargs: Finished())
    assert flow.main(["--folder", str(tmp_path)]) == 2


def test_bench_reads_no_reports_of_an_earlier_run(tmp_path, monkeypatch):
    class Finished:
        returncode = 0

    write_reports(tmp_path / "layout", corner_text((775.26, 63.88), (1218.10, 15.66)),
                  {"detailedroute__route__drc_errors": 0}, "", final_metrics())
    monkeypatch.setattr(flow.subprocess, "run", lambda *args, **kwargs: Finished())
    assert flow.main(["--folder", str(tmp_path)]) == 2
