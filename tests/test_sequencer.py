import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from badger_trim import logic_bench  # noqa: E402

BUILD = Path(__file__).resolve().parents[1] / "build" / "sequencer"


def test_sequencer_bench_has_no_failures():
    log = logic_bench.run_bench("sar_sequencer_tb", BUILD)
    assert logic_bench.figure(log, "failures") == 0, log[-3000:]


def test_reset_leaves_no_unknown_output():
    log = logic_bench.run_bench("sar_sequencer_reset_tb", BUILD)
    assert logic_bench.figure(log, "reset_unknowns") == 0, log[-2000:]
