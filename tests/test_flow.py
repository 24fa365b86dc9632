"""Figures that flow/flow.py reads from the flow's reports, on report files written here."""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

RULE = "=" * 74 + "\n"


def hold_path(slack):
    return ("Startpoint: count_d1[5]\nPath Type: min\n\n"
            f"                                  {slack:.2f}   slack (MET)\n\n\n")


def finish_report(setup, holds):
    return (RULE + "finish report_worst_slack\n" + "-" * 74 + f"\nworst slack max {setup}\n\n"
            + RULE + "finish report_checks -path_delay min\n" + "-" * 74 + "\n"
            + "".join(hold_path(slack) for slack in holds)
            + RULE + "finish report_checks -path_delay max\n" + "-" * 74 + "\n"
            + "                                 77.06   slack (MET)\n")


@pytest.fixture
def run(tmp_path):
    folders = {name: tmp_path / name for name in ("reports", "logs", "results")}
    for folder in folders.values():
        folder.mkdir()
    return folders


def write_metrics(folder, name, **values):
    (folder / name).write_text(json.dumps(values))


# Routing

def test_violations_add_drc_markers_and_antenna_nets(run):
    (run["reports"] / "5_route_drc.rpt").write_text("violation type: Short\n  bbox\nviolation type: Metal Spacing\n")
    write_metrics(run["logs"], "5_2_route.json", detailedroute__route__drc_errors=2,
                  detailedroute__antenna__violating__nets=1)
    assert flow.route_violations(run["reports"], run["logs"]) == 3


def test_clean_route_reads_zero(run):
    (run["reports"] / "5_route_drc.rpt").write_text("")
    write_metrics(run["logs"], "5_2_route.json", detailedroute__route__drc_errors=0,
                  detailedroute__antenna__violating__nets=0)
    assert flow.route_violations(run["reports"], run["logs"]) == 0


def test_markers_against_metrics_disagreeing_fail(run):
    (run["reports"] / "5_route_drc.rpt").write_text("violation type: Short\n")
    write_metrics(run["logs"], "5_2_route.json", detailedroute__route__drc_errors=0,
                  detailedroute__antenna__violating__nets=0)
    with pytest.raises(flow.FlowError, match="holds 1 violations"):
        flow.route_violations(run["reports"], run["logs"])


def test_missing_drc_report_fails(run):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_violations(run["reports"], run["logs"])


# Slack

def test_setup_slack_read_and_checked(run):
    (run["reports"] / "6_finish.rpt").write_text(finish_report("1.38", [0.16, 0.10]))
    write_metrics(run["logs"], "6_report.json", finish__timing__setup__ws=1.38, finish__timing__hold__ws=0.10)
    assert flow.setup_slack(run["reports"], run["logs"]) == pytest.approx(1.38)


def test_garbled_setup_slack_fails(run):
    (run["reports"] / "6_finish.rpt").write_text(finish_report("1.3.8", [0.10]))
    write_metrics(run["logs"], "6_report.json", finish__timing__setup__ws=1.38, finish__timing__hold__ws=0.10)
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.setup_slack(run["reports"], run["logs"])


@pytest.mark.parametrize("holds", [[0.35, 0.10], [0.10, 0.35]])
def test_hold_slack_is_the_worst_path_in_either_order(run, holds):
    (run["reports"] / "6_finish.rpt").write_text(finish_report("1.38", holds))
    write_metrics(run["logs"], "6_report.json", finish__timing__setup__ws=1.38, finish__timing__hold__ws=0.10)
    assert flow.hold_slack(run["reports"], run["logs"]) == pytest.approx(0.10)


def test_hold_metric_off_the_worst_path_fails(run):
    (run["reports"] / "6_finish.rpt").write_text(finish_report("1.38", [0.35, 0.10]))
    write_metrics(run["logs"], "6_report.json", finish__timing__setup__ws=1.38, finish__timing__hold__ws=0.35)
    with pytest.raises(flow.FlowError, match="hold slack"):
        flow.hold_slack(run["reports"], run["logs"])


def test_missing_metric_fails(run):
    (run["reports"] / "6_finish.rpt").write_text(finish_report("1.38", [0.10]))
    write_metrics(run["logs"], "6_report.json", finish__timing__setup__ws=1.38)
    with pytest.raises(flow.FlowError, match="finish__timing__hold__ws"):
        flow.hold_slack(run["reports"], run["logs"])


# Derate

def write_sdc(run, *lines):
    sdc = run["results"] / "6_1_fill.sdc"
    sdc.write_text("create_clock -name clk -period 100.0000 [get_ports {clk}]\n" + "\n".join(lines) + "\n")
    (run["logs"] / "6_report.log").write_text(f"OpenROAD\nread_sdc {sdc}\nreport_tns\n")


def test_derate_of_five_percent(run):
    write_sdc(run, "set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")
    assert flow.derate_percent(run["results"], run["logs"]) == pytest.approx(5.0)


@pytest.mark.parametrize("early, late", [(0.97, 1.05), (0.95, 1.03)])
def test_derate_is_the_smaller_side_in_either_order(run, early, late):
    write_sdc(run, f"set_timing_derate -early {early}", f"set_timing_derate -late {late}")
    assert flow.derate_percent(run["results"], run["logs"]) == pytest.approx(3.0)


def test_cell_only_derate_leaves_nets_missing(run):
    write_sdc(run, "set_timing_derate -early -cell_delay 0.95", "set_timing_derate -late -cell_delay 1.05")
    with pytest.raises(flow.FlowError, match="net_delay"):
        flow.derate_percent(run["results"], run["logs"])


def test_garbled_derate_fails(run):
    write_sdc(run, "set_timing_derate -early 0,95", "set_timing_derate -late 1.05")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.derate_percent(run["results"], run["logs"])


def test_sdc_outside_the_results_fails(run, tmp_path):
    write_sdc(run, "set_timing_derate -early 0.95", "set_timing_derate -late 1.05")
    (run["logs"] / "6_report.log").write_text(f"read_sdc {tmp_path / 'elsewhere.sdc'}\n")
    with pytest.raises(flow.FlowError, match="outside"):
        flow.derate_percent(run["results"], run["logs"])


# Size, options and the column's record

def test_size_reads_area_and_cells(run):
    write_metrics(run["logs"], "6_report.json", finish__design__instance__area__stdcell=3163.2,
                  finish__design__instance__count__stdcell=321)
    assert flow.size(run["logs"]) == (pytest.approx(3163.2), 321)


@pytest.mark.parametrize("area, cells", [(0, 321), (3163.2, 0), (3163.2, 320.5)])
def test_empty_or_garbled_size_fails(run, area, cells):
    write_metrics(run["logs"], "6_report.json", finish__design__instance__area__stdcell=area,
                  finish__design__instance__count__stdcell=cells)
    with pytest.raises(flow.FlowError, match="area"):
        flow.size(run["logs"])


def test_options_default_to_the_single_channel_in_the_signoff_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    options = flow.arguments([])
    assert (options.channels, options.record) == (1, None)
    assert flow.run_folder(options.folder) == tmp_path.resolve()


def test_column_options(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    options = flow.arguments(["--channels", "4", "--record", "records/flow_column.md", str(tmp_path)])
    assert (options.channels, options.record) == (4, "records/flow_column.md")
    assert flow.run_folder(options.folder) == tmp_path.resolve()
    with pytest.raises(SystemExit):
        flow.arguments(["--channels", "0"])


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(flow.FlowError, match="SIGNOFF_DIR"):
        flow.run_folder(None)


def test_the_config_passes_channels_to_kr_ctrl():
    config = (ROOT / "flow" / "config.mk").read_text()
    assert "KILNREAD_CHANNELS ?= 1" in config
    assert "export VERILOG_TOP_PARAMS = CHANNELS $(KILNREAD_CHANNELS)" in config


def test_record_says_it_is_generated_and_holds_every_figure(tmp_path):
    figures = {name: str(index) for index, name in enumerate(flow.RECORD_FIGURES)}
    path = tmp_path / "record.md"
    flow.write_record(path, 4, figures, "abc1234", "2026-12-24 22:00 UTC", "python3 flow/flow.py --channels 4")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("Generated by flow/flow.py from `make flow-column` on commit abc1234")
    for name, label in flow.RECORD_FIGURES.items():
        assert f"| {label} | {figures[name]} |" in lines
