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

# Activity windows of the gate-level run: plusarg and the clocks each spans
CLOCK_PERIOD_S = 625e-9
CONVERSION_CLOCKS = 16
WINDOWS = {
    "back_to_back": ("vcd_back_to_back", 8 * CONVERSION_CLOCKS),
    "idle": ("vcd_idle", 128),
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


def power_table(text):
    """Internal, switching, leakage and total power of each group in the first report_power table, in W."""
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
        groups[fields[0]] = dict(zip(("internal", "switching", "leakage", "total"), values))
    for name in ("Sequential", "Combinational", "Clock", "Total"):
        if name not in groups:
            raise BenchError(f"report_power has no {name} row")
    return groups


def power_groups(text):
    """Total power of each group in the first report_power table, in W."""
    return {name: columns["total"] for name, columns in power_table(text).items()}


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


def share_pct(groups, column):
    total = groups["Total"][column]
    if total <= 0.0:
        raise BenchError(f"no {column} power in the report")
    return 100.0 * groups["Clock"][column] / total


def mode_figures(back_to_back, idle):
    """Energy per conversion and idle power from the report_power tables of the two windows.

    The back-to-back window's power over one conversion of 16 clocks is the energy of a
    conversion. With the clock stopped in idle only leakage is left, and it is read from the
    idle window, whose state probabilities set it.
    """
    conversion_s = CONVERSION_CLOCKS * CLOCK_PERIOD_S
    return {
        "logic_energy_pj": back_to_back["Total"]["total"] * conversion_s * 1e12,
        "logic_idle_uw": idle["Total"]["total"] * 1e6,
        "logic_idle_stopped_uw": idle["Total"]["leakage"] * 1e6,
        "clock_share_conversion_pct": share_pct(back_to_back, "total"),
        "clock_share_idle_pct": share_pct(idle, "total"),
        "clock_share_stopped_pct": share_pct(idle, "leakage"),
    }


def vcd_window(text):
    """The part of a VCD that OpenSTA should read, and its span in seconds.

    A $dumpoff section sets every variable to x, which OpenSTA counts as half a transition of
    each, so the text is cut where it begins and the window ends at its timestamp.
    """
    match = re.search(r"^\$dumpoff\b", text, re.MULTILINE)
    if match:
        if re.search(r"^\$dumpon\b", text[match.end():], re.MULTILINE):
            raise BenchError("the VCD is dumped again after $dumpoff")
        text = text[:match.start()]
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise BenchError("the VCD has no readable $timescale")
    unit = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale.group(2)]
    if "$enddefinitions" not in text:
        raise BenchError("the VCD has no $enddefinitions")
    times = [int(t) for t in re.findall(r"^#(\d+)\s*$", text.split("$enddefinitions", 1)[1], re.MULTILINE)]
    if len(times) < 2:
        raise BenchError("the VCD has fewer than two timestamps")
    return text, (max(times) - min(times)) * int(scale.group(1)) * unit


def vcd_rising_edges(text, scope, name):
    """Rising edges of the one-bit variable name in the scope (a list of module instance names)."""
    header, _, body = text.partition("$enddefinitions")
    path, code = [], None
    for token in re.finditer(r"\$scope\s+\S+\s+(\S+)\s+\$end|\$upscope\s+\$end|"
                             r"\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end", header):
        if token.group(0).startswith("$scope"):
            path.append(token.group(1))
        elif token.group(0).startswith("$upscope"):
            path.pop()
        elif path == scope and token.group(3) == name:
            code = token.group(2)
    if code is None:
        raise BenchError(f"the VCD has no variable {'.'.join(scope + [name])}")
    edges, level = 0, None
    for value in re.findall(rf"^([01xXzZ]){re.escape(code)}\s*$", body, re.MULTILINE):
        if value == "1" and level == "0":
            edges += 1
        level = value
    return edges


def vcd_doubts(log):
    """read_vcd's warnings of a zero span, an unread bus, or a main clock off its period or still.

    The strobe's generated clock has no period of its own in the constraints and is still in
    idle, so its warnings are expected."""
    return re.findall(r"^\[WARNING STA-(?:145[01]\] .*|145[23]\] clock clk .*)$", log, re.MULTILINE)


def check_window(text, name, scope):
    """The window's VCD text, checked to span its clocks with the clock running."""
    text, span = vcd_window(text)
    clocks = WINDOWS[name][1]
    if abs(span - clocks * CLOCK_PERIOD_S) > CLOCK_PERIOD_S:
        raise BenchError(f"the {name} window spans {span * 1e6:.3f} us, not {clocks} clocks")
    edges = vcd_rising_edges(text, scope, "clk")
    if abs(edges - clocks) > 1:
        raise BenchError(f"the clock rises {edges} times in the {name} window of {clocks} clocks")
    return text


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


def gate_level_image(netlist):
    models = BENCH / "sg13g2_stdcell_icarus.v"
    models.write_text(icarus_models(require(CELL_MODELS / "sg13g2_stdcell.v").read_text()))
    dump = BENCH / "vcd_dump.sv"
    dump.write_text(
        "module vcd_dump;\n"
        "  string file;\n"
        "  initial\n"
        '    if ($value$plusargs("vcd_whole=%s", file)) begin\n'
        "      $dumpfile(file);\n"
        f"      $dumpvars(0, {TESTBENCH_TOP}.{DUT});\n"
        "    end\n"
        "endmodule\n")
    image = BENCH / "sar_sequencer_tb.vvp"
    run(["iverilog", "-g2012", "-gspecify", "-Wno-timescale", "-Irtl", "-o", str(image),
         "-s", TESTBENCH_TOP, "-s", "vcd_dump", str(netlist), str(models),
         str(require(CELL_MODELS / "sg13g2_udp.v")), *TESTBENCH, str(dump)],
        BENCH / "iverilog.log")
    return image


def gate_level_vcd(image, name, plusarg):
    """One run of the testbench on the routed netlist, dumping the VCD that the plusarg names."""
    vcd = BENCH / f"{name}.vcd"
    log = run(["vvp", "-n", str(image), f"+{plusarg}={vcd}"], BENCH / f"gate_level_{name}.log")
    failures = figure(log, "failures")
    if failures != 0:
        raise BenchError(f"the testbench failed {failures:g} checks on the routed netlist")
    return require(vcd)


def power(odb, vcd, name, window=False):
    liberty, rules = CORNERS["typical"]
    log_path = BENCH / f"power_{name}.log"
    log = openroad("power.tcl", log_path, odb=odb,
                   liberty=require(LIBERTY / liberty), rc_rules=require(RC_RULES / rules),
                   spef=BENCH / f"typical_{name}.spef", sdc=SDC, vcd=vcd,
                   vcd_scope=f"{TESTBENCH_TOP}/{DUT}")
    unannotated = re.findall(r"^unannotated\s+(\d+)", log, re.MULTILINE)
    if not unannotated or int(unannotated[0]) != 0:
        raise BenchError(f"pins without activity from the VCD, log {log_path}")
    if window and vcd_doubts(log):
        raise BenchError(f"OpenSTA doubts the VCD's clock or time span, log {log_path}")
    return power_table(log)


def window_power(odb, image, name):
    """report_power table of one activity window of the gate-level run."""
    vcd = gate_level_vcd(image, name, WINDOWS[name][0])
    checked = BENCH / f"{name}_window.vcd"
    checked.write_text(check_window(vcd.read_text(), name, [TESTBENCH_TOP, DUT]))
    return power(odb, checked, name, window=True)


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
        image = gate_level_image(netlist)
        whole = power(odb, gate_level_vcd(image, "whole", "vcd_whole"), "whole")
        figures.update(power_figures({name: columns["total"] for name, columns in whole.items()}))
        figures.update(mode_figures(window_power(odb, image, "back_to_back"),
                                    window_power(odb, image, "idle")))
        figures.update(netlist_figures(netlist.read_text()))
    except (BenchError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
