import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "rule_check.py"

# GDS numbers of the kit layers, as the kit's layer properties give them
ACTIV, PSD, CONT, NWELL = (1, 0), (14, 0), (6, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)

BUILD_GDS = """
import json, sys
import klayout.db as db
spec = json.load(open(sys.argv[1]))
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("TOP")
for layer, datatype, x1, y1, x2, y2 in spec:
    index = layout.layer(layer, datatype)
    top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
layout.write(sys.argv[2])
"""


@pytest.fixture(scope="module")
def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set; it must name KLayout's Python")
    probe = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode != 0:
        pytest.fail(f"{python} has no klayout module: {probe.stderr.strip()}")
    return python


@pytest.fixture
def build(klayout_python, tmp_path):
    def make(name, boxes):
        spec = tmp_path / f"{name}.json"
        spec.write_text(json.dumps([[*layer, *box] for layer, box in boxes]))
        gds = tmp_path / f"{name}.gds"
        subprocess.run([klayout_python, "-c", BUILD_GDS, str(spec), str(gds)], check=True)
        return gds
    return make


@pytest.fixture
def check(klayout_python):
    def run(*paths):
        result = subprocess.run([klayout_python, str(SCRIPT), *map(str, paths)],
                                capture_output=True, text=True, cwd=ROOT)
        return result.returncode, result.stdout + result.stderr
    return run


def tie(x, y):
    """A 2 um square pSD Activ substrate tie with one contact, lower left corner at (x, y)."""
    return [(ACTIV, (x, y, x + 2, y + 2)), (PSD, (x - 0.5, y - 0.5, x + 2.5, y + 2.5)),
            (CONT, (x + 0.92, y + 0.92, x + 1.08, y + 1.08))]


def nplus(x, y):
    """A 1 um by 2 um N+ Activ area, lower left corner at (x, y)."""
    return [(ACTIV, (x, y, x + 1, y + 2))]


def pair(layer, width, space, run, y=0.0):
    """A line of the given width and a 0.2 um line beside it, facing over the run."""
    return [(layer, (0, y, run, y + width)), (layer, (0, y + width + space, run, y + width + space + 0.2))]


def wide_pair(layer, width, space, run, y=0.0):
    return [(layer, (0, y, run, y + width)), (layer, (0, y + width + space, run, y + 2 * width + space))]


CLEAN = (
    tie(0, 0) + nplus(17, 0)
    + pair(METAL1, 1.0, 0.25, 5.0)
    + pair(METAL1, 0.2, 0.2, 5.0, y=10)
    + [(METAL1, (0, 20, 5, 21)), (METAL1, (2, 21.2, 2.8, 21.4))]
    + pair(METAL3, 1.0, 0.3, 5.0)
    + wide_pair(METAL2, 11.0, 0.7, 11.0)
    + wide_pair(TOPMETAL2, 6.0, 5.5, 60.0)
)


def violations(output):
    return [line for line in output.splitlines() if "violation at" in line or "violation:" in line]


def test_clean_layout_passes_and_reports_what_it_measured(build, check):
    code, output = check(build("clean", CLEAN))
    assert code == 0, output
    assert violations(output) == []
    assert "farthest part 16.00 um from a tie" in output
    assert re.search(r"M1\.e: .* least space 0\.250 um, 0 violations", output)
    assert re.search(r"M3\.e: .* least space 0\.300 um, 0 violations", output)
    assert re.search(r"M2\.f: .* least space 0\.700 um, 0 violations", output)
    assert re.search(r"TM2\.bR: .* least space 5\.500 um, 0 violations", output)
    assert "rule_check: 0 violations in 1 file, 0 files not checked" in output


@pytest.mark.parametrize("gap, farthest, code", [(25, "26.00", 1), (15, "16.00", 0)])
def test_nplus_area_distance_from_its_only_tie(build, check, gap, farthest, code):
    returned, output = check(build(f"latchup_{gap}", tie(0, 0) + nplus(2 + gap, 0)))
    assert returned == code, output
    assert f"farthest part {farthest} um from a tie" in output
    assert len(violations(output)) == (1 if code else 0)


def test_tie_without_contact_does_not_count(build, check):
    boxes = [box for box in tie(0, 0) if box[0] != CONT] + nplus(5, 0)
    code, output = check(build("no_contact", boxes))
    assert code == 1
    assert "no substrate tie" in output


def test_layout_without_nplus_outside_a_well_says_so(build, check):
    boxes = tie(0, 0) + nplus(40, 0) + [(NWELL, (38, -2, 44, 4))] + pair(METAL1, 1.0, 0.25, 5.0)
    code, output = check(build("no_nplus", boxes))
    assert code == 0, output
    assert "no N+ area outside a well" in output


@pytest.mark.parametrize("name, boxes, rule, space", [
    ("metal1", pair(METAL1, 1.0, 0.2, 5.0), "M1.e", "0.200"),
    ("metal3", pair(METAL3, 1.0, 0.23, 5.0), "M3.e", "0.230"),
    ("wide", wide_pair(METAL1, 11.0, 0.5, 11.0), "M1.f", "0.500"),
    ("topmetal2", wide_pair(TOPMETAL2, 6.0, 4.0, 60.0), "TM2.bR", "4.000"),
])
def test_one_spacing_violation_is_caught(build, check, name, boxes, rule, space):
    code, output = check(build(name, tie(-40, -40) + boxes))
    assert code == 1, output
    found = violations(output)
    assert found, output
    assert all(f"space {space} um" in line for line in found)
    line = next(line for line in output.splitlines() if line.strip().startswith(rule + ":"))
    assert f"least space {space} um" in line and "0 violations" not in line
    others = [line for line in output.splitlines()
              if re.match(r"\s+(M\d|TM2)\.", line) and not line.strip().startswith(rule + ":")]
    assert all(line.endswith(" 0 violations") or "no wide line" in line for line in others), output


def test_missing_file_fails(build, check, tmp_path):
    code, output = check(build("clean", CLEAN), tmp_path / "absent.gds")
    assert code != 0
    assert "absent.gds: no such file" in output
    assert "1 file not checked" in output


def test_unreadable_file_fails(check, tmp_path):
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"\x00\x06\x00\x02\x00\x03 not a stream file")
    code, output = check(garbage)
    assert code != 0
    assert "garbage.gds" in output and "not checked" in output


def test_layout_without_top_cell_fails(klayout_python, check, tmp_path):
    empty = tmp_path / "empty.gds"
    subprocess.run([klayout_python, "-c", f"import klayout.db as db; db.Layout().write({str(empty)!r})"],
                   check=True)
    code, output = check(empty)
    assert code != 0
    assert "no top cell" in output


def test_no_file_given_fails(check):
    code, _ = check()
    assert code != 0
