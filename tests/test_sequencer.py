import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "sequencer"
SOURCES = ["rtl/sar_sequencer.sv", "rtl/clock_gate.sv", "tests/sequencer/adc_model.sv"]


def run_bench(bench):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-Irtl", "-o", str(image), *SOURCES,
                    f"tests/sequencer/{bench}.sv"], cwd=ROOT, check=True)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figure(log, name):
    values = re.findall(rf"^\s*{name}\s*=\s*(\d+)\s*$", log, re.MULTILINE)
    assert values, f"{name} not printed"
    return int(values[-1])


def test_sequencer_bench_has_no_failures():
    code, log = run_bench("sar_sequencer_tb")
    assert code == 0, log[-2000:]
    assert figure(log, "failures") == 0


def test_reset_leaves_no_unknown_output():
    code, log = run_bench("sar_sequencer_reset_tb")
    assert code == 0, log[-2000:]
    assert figure(log, "reset_unknowns") == 0
