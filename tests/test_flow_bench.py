import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from badger_trim import flow_bench  # noqa: E402
from badger_trim.flow_bench import BenchError  # noqa: E402

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# DRC reports

def test_violations_of_the_router_report_are_counted():
    assert flow_bench.count_violations(case("flow_drc_six.rpt")) == 6


def test_an_empty_drc_report_has_no_violation():
    assert flow_bench.count_violations("") == 0
    assert flow_bench.count_violations("\n\n") == 0


def test_a_garbled_drc_report_fails():
    with pytest.raises(BenchError):
        flow_bench.count_violations(case("flow_drc_garbled.rpt"))


def test_detail_lines_without_a_violation_fail():
    with pytest.raises(BenchError):
        flow_bench.count_violations("\tsrcs: net:_097_\n")


# Slack

def test_corner_slack_takes_a_worse_setup():
    assert flow_bench.corner_slack(case("flow_sta_setup_worse.log")) == pytest.approx(0.042)


def test_corner_slack_takes_a_worse_hold_with_its_sign():
    assert flow_bench.corner_slack(case("flow_sta_hold_worse.log")) == pytest.approx(-0.113)


def test_unconstrained_slack_fails():
    with pytest.raises(BenchError):
        flow_bench.corner_slack(case("flow_sta_unconstrained.log"))


def test_missing_hold_slack_fails():
    with pytest.raises(BenchError):
        flow_bench.corner_slack("worst slack max 1.0\n")


def test_repeated_slack_lines_fail():
    with pytest.raises(BenchError):
        flow_bench.worst_slack("worst slack max 1.0\nworst slack max 2.0\n", "max")


# Power

def test_power_figures_are_total_and_clock_in_microwatts():
    figures = flow_bench.power_figures(flow_bench.power_groups(case("flow_power.rpt")))
    assert figures["logic_power_uw"] == pytest.approx(5.61071, rel=1e-6)
    assert figures["clock_tree_power_uw"] == pytest.approx(1.11082, rel=1e-6)


def test_power_groups_add_up_to_the_total():
    groups = flow_bench.power_groups(case("flow_power.rpt"))
    parts = groups["Sequential"] + groups["Combinational"] + groups["Clock"]
    assert parts == pytest.approx(groups["Total"], rel=1e-4)


def test_a_truncated_power_report_fails():
    with pytest.raises(BenchError):
        flow_bench.power_groups(case("flow_power_truncated.rpt"))


def test_a_garbled_power_row_fails():
    with pytest.raises(BenchError):
        flow_bench.power_groups(case("flow_power_garbled.rpt"))


def test_no_power_table_fails():
    with pytest.raises(BenchError):
        flow_bench.power_groups("worst slack max 1.0\n")


# Netlist

def test_netlist_figures_count_flip_flops_gates_and_cells():
    figures = flow_bench.netlist_figures(case("flow_netlist.v"))
    assert figures == {"flip_flops": 3, "clock_gates": 1, "cells": 6}


def test_a_netlist_without_kit_cells_fails():
    with pytest.raises(BenchError):
        flow_bench.netlist_figures("module empty;\nendmodule\n")


# Testbench output and cell models

def test_figure_reads_the_last_value():
    assert flow_bench.figure("failures = 2\nfailures = 0\n", "failures") == 0


def test_a_missing_figure_fails():
    with pytest.raises(BenchError):
        flow_bench.figure("redrives = 24\n", "failures")


def test_icarus_models_lose_only_the_ifnone_paths():
    models = flow_bench.icarus_models(case("flow_cell_models.v"))
    assert "ifnone" not in models
    assert models.count("=> (X : A1)") == 1
    assert "(B1 => X)" in models
    assert "or (X, int_fwire_0, B1);" in models


# Constraint completeness

def test_the_strobe_port_alone_is_left_unconstrained():
    log = case("flow_sta_setup_worse.log")
    assert flow_bench.setup_warnings(log) == {
        "output port missing set_output_delay": {"latch"},
        "unconstrained endpoint": {"latch"},
    }
    assert flow_bench.unexpected_setup_warnings(log) == {}


def test_other_unconstrained_ports_and_unclocked_registers_are_reported():
    unexpected = flow_bench.unexpected_setup_warnings(case("flow_sta_setup_extra.log"))
    assert unexpected["output port missing set_output_delay"] == {"latch", "data[3]"}
    assert unexpected["unconstrained endpoint"] == {"latch", "data[3]"}
    assert "unclocked register/latch pin" in unexpected


def test_a_short_check_setup_list_fails():
    with pytest.raises(BenchError):
        flow_bench.setup_warnings("Warning: There are 2 unconstrained endpoints.\n  latch\n")
