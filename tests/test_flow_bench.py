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


# Power by mode

def test_mode_figures_are_energy_over_one_conversion_and_idle_power():
    back_to_back = flow_bench.power_table(case("flow_power.rpt"))
    idle = flow_bench.power_table(case("flow_power_idle.rpt"))
    figures = flow_bench.mode_figures(back_to_back, idle)
    # 5.61071 uW over 16 clocks of 625 ns
    assert figures["logic_energy_pj"] == pytest.approx(56.1071, rel=1e-6)
    assert figures["logic_idle_uw"] == pytest.approx(0.2)
    assert figures["logic_idle_stopped_uw"] == pytest.approx(0.08)
    assert figures["clock_share_conversion_pct"] == pytest.approx(100 * 1.11082 / 5.61071, rel=1e-6)
    assert figures["clock_share_idle_pct"] == pytest.approx(60.0)
    assert figures["clock_share_stopped_pct"] == pytest.approx(12.5)


def test_mode_figures_follow_their_windows():
    back_to_back = flow_bench.power_table(case("flow_power.rpt"))
    idle = flow_bench.power_table(case("flow_power_idle.rpt"))
    swapped = flow_bench.mode_figures(idle, back_to_back)
    assert swapped["logic_energy_pj"] == pytest.approx(2.0)
    assert swapped["logic_idle_uw"] == pytest.approx(5.61071, rel=1e-6)


def test_a_report_without_leakage_has_no_stopped_share():
    idle = flow_bench.power_table(case("flow_power_idle.rpt"))
    idle["Total"]["leakage"] = 0.0
    with pytest.raises(BenchError):
        flow_bench.share_pct(idle, "leakage")


def test_the_old_power_figures_are_unchanged_by_the_table():
    groups = flow_bench.power_groups(case("flow_power_idle.rpt"))
    assert groups["Total"] == pytest.approx(2.0e-7)
    assert groups["Clock"] == pytest.approx(1.2e-7)


# Activity windows

def window_vcd(clocks=128, period_ps=625000, start_ps=10**9, scope=("sar_sequencer_tb", "dut"),
               timescale="1ps", dumpoff=False):
    """A VCD with a clock of the given count and period in the scope, and one quiet bus."""
    lines = ["$date test $end", f"$timescale\n\t{timescale}\n$end"]
    for name in scope:
        lines.append(f"$scope module {name} $end")
    lines += ['$var wire 1 " clk $end', "$var wire 1 # start $end", "$var wire 4 $ count [3:0] $end"]
    lines += ["$upscope $end"] * len(scope)
    lines += ["$enddefinitions $end", f"#{start_ps}", "$dumpvars", '0"', "0#", "b1111 $", "$end"]
    for k in range(clocks):
        t = start_ps + k * period_ps
        lines += [f"#{t + period_ps // 2}", '1"', f"#{t + period_ps}", '0"']
    if dumpoff:
        end = start_ps + clocks * period_ps
        lines += [f"#{end + 5 * period_ps}", "$dumpoff", 'x"', "x#", "bx $", "$end"]
    return "\n".join(lines) + "\n"


SCOPE = ["sar_sequencer_tb", "dut"]


def test_a_window_spans_its_timestamps():
    _, span = flow_bench.vcd_window(window_vcd(clocks=128))
    assert span == pytest.approx(80e-6)
    _, span = flow_bench.vcd_window(window_vcd(clocks=64, period_ps=62500, timescale="10ps"))
    assert span == pytest.approx(40e-6)


def test_a_window_ends_where_dumping_stops():
    text, span = flow_bench.vcd_window(window_vcd(clocks=128, dumpoff=True))
    # dumping stops five clocks after the last edge
    assert span == pytest.approx(83.125e-6)
    assert "$dumpoff" not in text and "x#" not in text


def test_a_window_dumped_again_after_dumpoff_fails():
    with pytest.raises(BenchError):
        flow_bench.vcd_window(window_vcd(dumpoff=True) + "#2000000000\n$dumpon\n1#\n$end\n")


@pytest.mark.parametrize("text", [
    "",
    window_vcd().replace("$timescale\n\t1ps\n$end", ""),
    window_vcd().replace("$enddefinitions $end", ""),
    window_vcd(clocks=0).split("$dumpvars")[0],
])
def test_a_garbled_or_empty_window_fails(text):
    with pytest.raises(BenchError):
        flow_bench.vcd_window(text)


def test_clock_edges_are_counted_in_the_named_scope_only():
    assert flow_bench.vcd_rising_edges(window_vcd(clocks=128), SCOPE, "clk") == 128
    assert flow_bench.vcd_rising_edges(window_vcd(clocks=128), SCOPE, "start") == 0
    with pytest.raises(BenchError):
        flow_bench.vcd_rising_edges(window_vcd(), ["sar_sequencer_tb"], "clk")


def test_check_window_passes_the_idle_window():
    text = flow_bench.check_window(window_vcd(clocks=128), "idle", SCOPE)
    assert text.count('1"') == 128


def test_check_window_refuses_a_window_of_half_or_twice_the_length():
    with pytest.raises(BenchError, match="spans"):
        flow_bench.check_window(window_vcd(clocks=64), "idle", SCOPE)
    with pytest.raises(BenchError, match="spans"):
        flow_bench.check_window(window_vcd(clocks=256), "back_to_back", SCOPE)


def test_check_window_refuses_a_stopped_clock():
    stopped = window_vcd(clocks=64, period_ps=1250000)
    with pytest.raises(BenchError, match="rises 64 times"):
        flow_bench.check_window(stopped, "idle", SCOPE)


def test_vcd_warnings_of_the_main_clock_or_span_are_doubts():
    assert flow_bench.vcd_doubts("[WARNING STA-1452] clock clk vcd period 1250.000 differs from SDC clock period 625.000\n")
    assert flow_bench.vcd_doubts("[WARNING STA-1453] clock clk pin clk has no vcd transitions.\n")
    assert flow_bench.vcd_doubts("[WARNING STA-1450] VCD max time is zero.\n")


def test_vcd_warnings_of_the_strobe_clock_are_expected():
    log = ("[WARNING STA-1452] clock latch vcd period 1000.000 differs from SDC clock period 0.000\n"
           "[WARNING STA-1453] clock latch pin latch_gate/Y has no vcd transitions.\n"
           "Annotated 1751 pin activities.\n")
    assert not flow_bench.vcd_doubts(log)
