import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from net_caps import net_caps  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "net_caps.py"


def test_known_answer():
    totals = net_caps(["X0 a b c d sg13_hv_nmos w=1u", "C0 a vss 2f", "C1 a b 0.5f", "C2 b vss 1e-15"])
    assert totals["a"] == pytest.approx(2.5)
    assert totals["b"] == pytest.approx(1.5)
    assert totals["vss"] == pytest.approx(3.0)


def test_no_capacitor_fails():
    with pytest.raises(ValueError):
        net_caps(["X0 a b c d sg13_hv_nmos w=1u"])


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        net_caps(["C0 a vss twof"])


def test_missing_net_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("C0 a vss 2f\n")
    run = subprocess.run([sys.executable, str(SCRIPT), str(netlist), "a", "b"], capture_output=True, text=True)
    assert run.returncode == 1
    assert "b" in run.stderr


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), "a"], capture_output=True)
    assert run.returncode != 0
