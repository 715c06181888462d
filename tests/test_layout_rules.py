import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

RULES = Path(__file__).resolve().parent.parent / "layout" / "rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

# contacted substrate tie at the origin, 1 um square
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2)), (CONT, (0.42, 0.42, 0.58, 0.58))]


def write_gds(path, boxes, top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for (layer, datatype), (x1, y1, x2, y2) in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run_rules(path, top="top"):
    result = subprocess.run([sys.executable, str(RULES), str(path), top],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def line_of(output, rule):
    return next(line for line in output.splitlines() if line.split()[0] == rule)


# LU.B
def test_latchup_at_limit_passes(tmp_path):
    status, output = run_rules(write_gds(tmp_path / "a.gds", TIE + [(ACTIV, (5, 0, 21, 1))]))
    assert status == 0, output
    assert "tie 20.00 um" in line_of(output, "LU.b")


def test_latchup_past_limit_fails(tmp_path):
    status, output = run_rules(write_gds(tmp_path / "a.gds", TIE + [(ACTIV, (5, 0, 21.02, 1))]))
    assert status == 1
    assert "FAIL" in line_of(output, "LU.b")


def test_latchup_diagonal_distance(tmp_path):
    # far corner (15, 15) lies 19.80 um from the tie corner (1, 1)
    status, output = run_rules(write_gds(tmp_path / "a.gds", TIE + [(ACTIV, (5, 0, 15, 15))]))
    assert status == 0, output
    assert "tie 19.80 um" in line_of(output, "LU.b")


def test_latchup_ignores_nwell_and_pplus(tmp_path):
    boxes = TIE + [(ACTIV, (5, 0, 40, 1)), (NWELL, (20, -2, 42, 3)), (PSD, (30, -1, 41, 2))]
    status, output = run_rules(write_gds(tmp_path / "a.gds", boxes))
    assert status == 0, output
    assert "tie 19.00 um" in line_of(output, "LU.b")


def test_latchup_tie_needs_contact(tmp_path):
    boxes = [box for box in TIE if box[0] != CONT] + [(ACTIV, (5, 0, 6, 1))]
    status, output = run_rules(write_gds(tmp_path / "a.gds", boxes))
    assert status == 1
    assert "no substrate tie" in line_of(output, "LU.b")


# WIDE-METAL SPACING
@pytest.mark.parametrize("rule, layer, wide, space, length", [
    ("M1.e", METAL1, 0.31, 0.22, 5),
    ("M3.e", METAL3, 0.40, 0.24, 5),
    ("M1.f", METAL1, 10.01, 0.60, 20),
    ("TM2.bR", TOPMETAL2, 5.01, 5.00, 60),
])
def test_wide_space_at_limit_and_past(tmp_path, rule, layer, wide, space, length):
    for gap, expected in ((space, 0), (space - 0.005, 1)):
        boxes = [(layer, (0, 0, wide, length)), (layer, (wide + gap, 0, wide + gap + 6, length))]
        status, output = run_rules(write_gds(tmp_path / "a.gds", boxes))
        assert status == expected, output
        assert f"least space {gap:.3f} um" in line_of(output, rule)


def test_wide_space_needs_wide_line(tmp_path):
    boxes = [(METAL1, (0, 0, 0.30, 5)), (METAL1, (0.48, 0, 0.78, 5))]
    status, output = run_rules(write_gds(tmp_path / "a.gds", boxes))
    assert status == 0, output
    assert "no Metal1 wider than 0.3 um" in line_of(output, "M1.e")


def test_wide_space_needs_long_run(tmp_path):
    for top, expected in ((1.0, 0), (1.01, 1)):
        boxes = [(METAL1, (0, 0, 0.31, 5)), (METAL1, (0.50, 0, 0.80, top))]
        status, output = run_rules(write_gds(tmp_path / "a.gds", boxes))
        assert status == expected, output


def test_wide_space_either_side(tmp_path):
    boxes = [(METAL1, (0.51, 0, 0.82, 5)), (METAL1, (0, 0, 0.30, 5))]
    status, output = run_rules(write_gds(tmp_path / "a.gds", boxes))
    assert status == 1
    assert "least space 0.210 um" in line_of(output, "M1.e")


def test_wide_space_notch(tmp_path):
    boxes = [(METAL1, (0, 0, 2, 5)), (METAL1, (0, 5, 0.2, 7)), (METAL1, (0.4, 5, 2, 7))]
    status, output = run_rules(write_gds(tmp_path / "a.gds", boxes))
    assert status == 1
    assert "least space 0.200 um" in line_of(output, "M1.e")


# INPUTS THAT CAN'T BE MEASURED
def test_missing_file(tmp_path):
    status, output = run_rules(tmp_path / "none.gds")
    assert status == 2
    assert "no such file" in output


def test_garbled_file(tmp_path):
    path = tmp_path / "a.gds"
    write_gds(path, TIE)
    path.write_bytes(path.read_bytes()[:40] + b"\x00\x07garbage" * 20)
    status, output = run_rules(path)
    assert status == 2
    assert "LU.b" not in output


def test_missing_top_cell(tmp_path):
    status, output = run_rules(write_gds(tmp_path / "a.gds", TIE), top="hipsar_comparator")
    assert status == 2
    assert "no cell hipsar_comparator" in output


def test_unknown_layer(tmp_path):
    status, output = run_rules(write_gds(tmp_path / "a.gds", TIE + [((999, 7), (0, 0, 1, 1))]))
    assert status == 2
    assert "999/7" in output


def test_empty_cell(tmp_path):
    status, output = run_rules(write_gds(tmp_path / "a.gds", []))
    assert status == 2
