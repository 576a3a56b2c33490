import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from badger_trim import logic_bench  # noqa: E402
from badger_trim.logic_bench import BenchError  # noqa: E402

BUILD = Path(__file__).resolve().parents[1] / "build" / "sequencer"

TIMING = "start_to_sample_on_clocks = 1\nstart_to_sampling_edge_clocks = 5\nstart_to_valid_clocks = 16\n"


def test_sequencer_bench_has_no_failures():
    log = logic_bench.run_bench("sar_sequencer_tb", BUILD)
    assert logic_bench.figure(log, "failures") == 0, log[-3000:]


def test_request_bench_has_no_failures():
    log = logic_bench.run_bench("sar_sequencer_request_tb", BUILD)
    assert logic_bench.figure(log, "failures") == 0, log[-3000:]
    assert logic_bench.figure(log, "start_to_valid_clocks") == 16


def test_reset_leaves_no_unknown_output():
    log = logic_bench.run_bench("sar_sequencer_reset_tb", BUILD)
    assert logic_bench.figure(log, "reset_unknowns") == 0, log[-2000:]


# Summary of the logs

def test_failures_of_both_benches_are_added():
    logs = {"sar_sequencer_tb": "failures = 2\n", "sar_sequencer_request_tb": "failures = 3\n" + TIMING,
            "sar_sequencer_reset_tb": "reset_unknowns = 0\n"}
    figures = logic_bench.summary(logs)
    assert figures["failures"] == 5
    assert figures["reset_unknowns"] == 0
    assert figures["start_to_sampling_edge_clocks"] == 5


def test_a_missing_log_fails():
    with pytest.raises(BenchError):
        logic_bench.summary({"sar_sequencer_tb": "failures = 0\n", "sar_sequencer_reset_tb": "reset_unknowns = 0\n"})


def test_a_log_without_its_figure_fails():
    logs = {"sar_sequencer_tb": "failures = 0\n", "sar_sequencer_request_tb": TIMING,
            "sar_sequencer_reset_tb": "reset_unknowns = 0\n"}
    with pytest.raises(BenchError):
        logic_bench.summary(logs)


def test_a_garbled_figure_fails():
    with pytest.raises(BenchError):
        logic_bench.figure("failures = none\n", "failures")
