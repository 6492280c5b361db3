import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("seq_flow", ROOT / "flow" / "seq_flow.py")
seq_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_flow)

LAYOUT_FIGURES = ("antenna_nets", "unrouted_nets", "cells", "cell_area_um2", "die_area_um2")


def case(name):
    return seq_flow.read_report(CASES / name)


# slack

def test_worst_setup_slack_of_two_groups():
    assert seq_flow.worst_slack(case("seq_flow_setup.rpt")) == pytest.approx(14.2974, abs=1e-6)


def test_worst_slack_in_either_order():
    assert seq_flow.worst_slack(case("seq_flow_setup_reversed.rpt")) == pytest.approx(14.2974, abs=1e-6)


def test_violated_slack_keeps_its_sign():
    assert seq_flow.worst_slack(case("seq_flow_hold_violated.rpt")) == pytest.approx(-0.042, abs=1e-6)


def test_report_without_paths_fails():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.worst_slack(case("seq_flow_no_paths.rpt"))


def test_truncated_report_fails():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.worst_slack(case("seq_flow_truncated.rpt"))


def test_slack_whose_sign_contradicts_its_verdict_fails():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.worst_slack("   -0.5000   slack (MET)\n")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.worst_slack("    0.5000   slack (VIOLATED)\n")


def test_missing_report_fails():
    with pytest.raises(seq_flow.FlowError):
        case("seq_flow_absent.rpt")


# router

def test_router_violations_listed_and_counted():
    assert seq_flow.router_violations(case("seq_flow_drc.rpt"), case("seq_flow_route.log")) == 2


def test_clean_route_reads_zero():
    assert seq_flow.router_violations(case("seq_flow_drc_clean.rpt"), case("seq_flow_route_clean.log")) == 0


def test_router_report_that_disagrees_with_its_log_fails():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.router_violations(case("seq_flow_drc_clean.rpt"), case("seq_flow_route.log"))
    with pytest.raises(seq_flow.FlowError):
        seq_flow.router_violations(case("seq_flow_drc.rpt"), case("seq_flow_route_clean.log"))


def test_route_log_without_a_count_fails():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.router_violations(case("seq_flow_drc_clean.rpt"), "[INFO DRT-0198] Complete detail routing.\n")


# layout figures

def test_layout_figures():
    found = seq_flow.figures(case("seq_flow_layout.log"), LAYOUT_FIGURES)
    assert found == {"antenna_nets": 1, "unrouted_nets": 0, "cells": 75, "cell_area_um2": 1457.0,
                     "die_area_um2": 10060.1}


@pytest.mark.parametrize("change", [
    ("unrouted_nets = 0\n", ""),
    ("cells = 75\n", "cells = 75\ncells = 76\n"),
    ("cell_area_um2 = 1457.0", "cell_area_um2 = 1457.0um"),
    ("die_area_um2 = 10060.1", "die_area_um2 = nan"),
])
def test_missing_repeated_or_garbled_figure_fails(change):
    log = case("seq_flow_layout.log")
    assert change[0] in log
    with pytest.raises(seq_flow.FlowError):
        seq_flow.figures(log.replace(*change), LAYOUT_FIGURES)


def test_fractional_count_fails():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.count(1.5, "antenna_nets")
    assert seq_flow.count(3.0, "antenna_nets") == 3


# whole script

def test_missing_routed_design_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(seq_flow, "WORK", tmp_path)
    monkeypatch.setattr(seq_flow, "environment", lambda cores: {"PDK_ROOT": "/opt/pdk", "FLOW_HOME": str(tmp_path)})
    monkeypatch.setattr("sys.argv", ["seq_flow.py", "--checks-only"])
    assert seq_flow.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "6_final.odb" in captured.err
