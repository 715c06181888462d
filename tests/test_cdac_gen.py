import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "spice" / "gen_cdac.py"
NETLIST = ROOT / "spice" / "hipsar_cdac.spice"
GROUPS = {6: 64, 5: 32, 4: 16, 3: 8, 2: 4, 1: 2, 0: 1}


def unit_lines(text):
    return [line for line in text.splitlines() if re.search(r"\bcap_cmim\b", line)]


def test_committed_netlist_matches_generator(tmp_path):
    output = tmp_path / "hipsar_cdac.spice"
    subprocess.run([sys.executable, str(GENERATOR), str(output)], check=True)
    assert output.read_text() == NETLIST.read_text()


def test_first_line_marks_generated_file():
    first = NETLIST.read_text().splitlines()[0]
    assert first.startswith("*")
    assert "gen_cdac.py" in first


def test_subcircuit_ports():
    header = next(line for line in NETLIST.read_text().splitlines() if line.startswith(".subckt"))
    assert header.split() == [".subckt", "hipsar_cdac", "top", "up[6]", "up[5]", "up[4]", "up[3]",
                              "up[2]", "up[1]", "up[0]", "vrefp", "vrefn", "vdda", "vddd", "vss"]


def test_unit_count_and_options():
    units = unit_lines(NETLIST.read_text())
    assert len(units) == 127 + 1
    for line in units:
        fields = line.split()
        assert fields[1] == "top"
        assert "mm_ok=1" in fields
        assert "w=1.8e-6" in fields and "l=1.8e-6" in fields
        assert not any(field.startswith("m=") for field in fields)


def test_group_counts():
    units = unit_lines(NETLIST.read_text())
    bottoms = Counter(line.split()[2] for line in units)
    assert bottoms == Counter({**{f"bot{bit}": count for bit, count in GROUPS.items()}, "vrefn": 1})


def test_one_switch_per_group():
    lines = [line.split() for line in NETLIST.read_text().splitlines() if "hipsar_dac_switch" in line]
    assert len(lines) == len(GROUPS)
    for fields in lines:
        bit = int(re.fullmatch(r"up\[(\d)\]", fields[1]).group(1))
        assert fields[2] == f"bot{bit}"
        assert fields[-1] == f"scale={GROUPS[bit]}"
        assert not any(field.startswith("m=") for field in fields)

