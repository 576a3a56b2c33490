"""Flow bench of the sequencer"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "sar_sequencer" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "sar_sequencer" / "base"
BENCH = WORK / "bench"
SDC = ROOT / "flow" / "constraint.sdc"

# Testbench of the gate-level run, after the routed netlist and the cell models
TESTBENCH = ["model/sar_adc_model.sv", "tests/sequencer/sar_sequencer_tb.sv"]
TESTBENCH_TOP = "sar_sequencer_tb"
DUT = "dut"

PDK = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
LIBERTY = PDK / "libs.ref" / "sg13g2_stdcell" / "lib"
CELL_MODELS = PDK / "libs.ref" / "sg13g2_stdcell" / "verilog"
RC_RULES = PDK / "libs.tech" / "librelane" / "openrcx"

# Slow Liberty with maximum RC, fast with minimum RC, and typical for power
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", "ihp-sg13g2.max.magic.rules"),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", "ihp-sg13g2.min.magic.rules"),
    "typical": ("sg13g2_stdcell_typ_1p20V_25C.lib", "ihp-sg13g2.nom.magic.rules"),
}

# The strobe port carries the generated clock latch to the comparator, so it has no output delay.
EXPECTED_SETUP_WARNINGS = {
    "output port missing set_output_delay": {"latch"},
    "unconstrained endpoint": {"latch"},
}

FLIP_FLOP = re.compile(r"^sg13g2_s?df\w+$")
CLOCK_GATE = re.compile(r"^sg13g2_s?lgcp_\d+$")
PHYSICAL_ONLY = re.compile(r"^sg13g2_(fill|decap)_\d+$")


class BenchError(Exception):
    pass


# Report parsers

def count_violations(text):
    """Violations in a DRC report of the detailed router; an empty report has none."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif count and re.match(r"^\s+(srcs:|bbox = |congestion information:)", line):
            continue
        else:
            raise BenchError(f"unexpected line in DRC report: {line.strip()!r}")
    return count


def worst_slack(text, kind):
    """Worst slack of report_worst_slack -max or -min, in ns."""
    values = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one 'worst slack {kind}' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"worst slack {kind} is not a number: {values[0]!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"worst slack {kind} is {values[0]}, so nothing is constrained")
    return value


def power_groups(text):
    """Total power of each group in the first report_power table, in W."""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(r"^Group\s+Internal", line)), None)
    if start is None:
        raise BenchError("no report_power table")
    groups = {}
    for line in lines[start + 3:]:
        if line.startswith("---"):
            continue
        fields = line.split()
        if len(fields) != 6 or not fields[5].endswith("%"):
            break
        try:
            values = [float(field) for field in fields[1:5]]
        except ValueError:
            raise BenchError(f"unreadable report_power row: {line.strip()!r}") from None
        if not all(math.isfinite(value) and value >= 0.0 for value in values):
            raise BenchError(f"unreadable report_power row: {line.strip()!r}")
        groups[fields[0]] = values[3]
    for name in ("Sequential", "Combinational", "Clock", "Total"):
        if name not in groups:
            raise BenchError(f"report_power has no {name} row")
    return groups


def setup_warnings(text):
    """check_setup's warnings, each with the objects listed under it."""
    warnings = {}
    lines = text.splitlines()
    for i, line in enumerate(lines):
        match = re.match(r"^Warning: There (?:is|are) (\d+) (.+?)\.$", line)
        if not match:
            continue
        count = int(match.group(1))
        names = [name.strip() for name in lines[i + 1:i + 1 + count]]
        if len(names) != count or not all(name and lines[i + 1 + k].startswith(" ")
                                          for k, name in enumerate(names)):
            raise BenchError(f"check_setup lists fewer objects than it counts: {line!r}")
        message = re.sub(r"\b(port|endpoint|register|clock|pin)s\b", r"\1", match.group(2))
        warnings[message] = set(names)
    return warnings


def unexpected_setup_warnings(text):
    return {message: names for message, names in setup_warnings(text).items()
            if names - EXPECTED_SETUP_WARNINGS.get(message, set())}


def corner_slack(log):
    """The smaller of the worst setup and the worst hold slack of one corner's session."""
    return min(worst_slack(log, "max"), worst_slack(log, "min"))


def power_figures(groups):
    return {"logic_power_uw": groups["Total"] * 1e6, "clock_tree_power_uw": groups["Clock"] * 1e6}


def netlist_figures(netlist):
    """Flip-flops, clock gates and cells of a flat gate-level netlist."""
    masters = Counter(re.findall(r"^\s*(sg13g2_\w+)\s+(?:\\\S+|\w+)\s*\(", netlist, re.MULTILINE))
    if not masters:
        raise BenchError("no kit cells in the netlist")
    return {
        "flip_flops": sum(n for cell, n in masters.items() if FLIP_FLOP.match(cell)),
        "clock_gates": sum(n for cell, n in masters.items() if CLOCK_GATE.match(cell)),
        "cells": sum(n for cell, n in masters.items() if not PHYSICAL_ONLY.match(cell)),
    }


def figure(text, name):
    values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not values:
        raise BenchError(f"{name} not printed")
    try:
        return float(values[-1])
    except ValueError:
        raise BenchError(f"{name} is not a number: {values[-1]!r}") from None


def icarus_models(text):
    """The kit's cell models without the ifnone edge paths that Icarus rejects.

    They are timing-only duplicates of the conditional paths, and the run is zero-delay.
    """
    kept = []
    lines = iter(text.splitlines())
    for line in lines:
        if line.strip().startswith("ifnone"):
            if line.strip() == "ifnone":
                next(lines, None)
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


# Tool runs

def run(command, log, env=None, cwd=ROOT):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    text = Path(log).read_text()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise BenchError(f"{command[0]} failed ({result.returncode}), log {log}:\n{tail}")
    return text


def openroad(script, log, **settings):
    env = dict(os.environ)
    env.update({f"SEQUENCER_{key.upper()}": str(value) for key, value in settings.items()})
    text = run(["openroad", "-no_init", "-threads", "2", "-exit", str(ROOT / "flow" / script)],
               log, env=env)
    if re.search(r"^\[ERROR|^Error:", text, re.MULTILINE):
        raise BenchError(f"openroad reported an error, log {log}")
    return text


def require(path, empty=False):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    if not empty and path.stat().st_size == 0:
        raise BenchError(f"{path} is empty")
    return path


def violations(odb):
    route = count_violations(require(REPORTS / "5_route_drc.rpt", empty=True).read_text())
    report = BENCH / "final_drc.rpt"
    log = openroad("final_drc.tcl", BENCH / "final_drc.log", odb=odb, drc_report=report)
    final = count_violations(require(report, empty=True).read_text())
    if int(figure(log, "final_drc_markers")) != final:
        raise BenchError("the final DRC report and the database's markers disagree")
    return max(route, final)


def slack(odb, corner):
    liberty, rules = CORNERS[corner]
    log = openroad("sta.tcl", BENCH / f"sta_{corner}.log", odb=odb,
                   liberty=require(LIBERTY / liberty), rc_rules=require(RC_RULES / rules),
                   spef=BENCH / f"{corner}.spef", sdc=SDC)
    unannotated = re.findall(r"^Found (\d+) unannotated drivers", log, re.MULTILINE)
    if not unannotated or int(unannotated[0]) != 0:
        raise BenchError(f"nets without parasitics at {corner}, log {BENCH / f'sta_{corner}.log'}")
    unexpected = unexpected_setup_warnings(log)
    if unexpected:
        raise BenchError(f"check_setup at {corner}: {unexpected}")
    return corner_slack(log)


def gate_level_vcd(netlist):
    models = BENCH / "sg13g2_stdcell_icarus.v"
    models.write_text(icarus_models(require(CELL_MODELS / "sg13g2_stdcell.v").read_text()))
    vcd = BENCH / "sar_sequencer_tb.vcd"
    dump = BENCH / "vcd_dump.sv"
    dump.write_text(
        "module vcd_dump;\n"
        "  initial begin\n"
        f'    $dumpfile("{vcd}");\n'
        f"    $dumpvars(0, {TESTBENCH_TOP}.{DUT});\n"
        "  end\n"
        "endmodule\n")
    image = BENCH / "sar_sequencer_tb.vvp"
    run(["iverilog", "-g2012", "-gspecify", "-Wno-timescale", "-Irtl", "-o", str(image),
         "-s", TESTBENCH_TOP, "-s", "vcd_dump", str(netlist), str(models),
         str(require(CELL_MODELS / "sg13g2_udp.v")), *TESTBENCH, str(dump)],
        BENCH / "iverilog.log")
    log = run(["vvp", "-n", str(image)], BENCH / "gate_level.log")
    failures = figure(log, "failures")
    if failures != 0:
        raise BenchError(f"the testbench failed {failures:g} checks on the routed netlist")
    return require(vcd)


def power(odb, vcd):
    liberty, rules = CORNERS["typical"]
    log = openroad("power.tcl", BENCH / "power.log", odb=odb,
                   liberty=require(LIBERTY / liberty), rc_rules=require(RC_RULES / rules),
                   spef=BENCH / "typical.spef", sdc=SDC, vcd=vcd,
                   vcd_scope=f"{TESTBENCH_TOP}/{DUT}")
    unannotated = re.findall(r"^unannotated\s+(\d+)", log, re.MULTILINE)
    if not unannotated or int(unannotated[0]) != 0:
        raise BenchError(f"pins without activity from the VCD, log {BENCH / 'power.log'}")
    return power_groups(log)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-flow", action="store_true",
                        help="judge the last flow results instead of running the flow again")
    args = parser.parse_args()

    try:
        shutil.rmtree(BENCH, ignore_errors=True)
        BENCH.mkdir(parents=True)
        if not args.no_flow:
            run(["bash", "scripts/flow.sh"], BENCH / "flow_script.log")
        odb = require(RESULTS / "6_final.odb")
        netlist = require(RESULTS / "6_final.v")

        figures = {
            "violations": violations(odb),
            "slack_slow_ns": slack(odb, "slow"),
            "slack_fast_ns": slack(odb, "fast"),
        }
        figures.update(power_figures(power(odb, gate_level_vcd(netlist))))
        figures.update(netlist_figures(netlist.read_text()))
    except (BenchError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
