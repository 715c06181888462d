import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "flow"))
import logic  # noqa: E402
import run as flow  # noqa: E402

RTL = ROOT / "rtl" / "hipsar_sar.sv"
PASSED = f"checks codes {logic.CODES} resets {logic.RESETS}\nresult failures 0 unknown_outputs 0\n"


def broken_copy(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "hipsar_sar.sv"
    path.write_text(text.replace(old, new))
    return path


# RESULT READER
def test_reader_takes_a_clean_run():
    assert logic.read_result(PASSED) == (0, 0)


def test_reader_keeps_failures_of_a_stalled_run():
    assert logic.read_result("fail 10 the bench timed out\nresult failures 3 unknown_outputs 2\n") == (3, 2)


@pytest.mark.parametrize("text", [
    "",
    PASSED.replace("result", "rezult"),
    PASSED + "result failures 0 unknown_outputs 0\n",
    PASSED.replace(f"codes {logic.CODES}", f"codes {logic.CODES // 2}"),
    PASSED.replace("resets 3", "resets 1"),
    "result failures 0 unknown_outputs 0\n",
])
def test_reader_rejects_missing_and_garbled(text):
    with pytest.raises(logic.BenchError):
        logic.read_result(text)


# BENCH ON THE RTL
def test_bench_passes_the_rtl(tmp_path):
    assert logic.run_bench("rtl", [RTL], tmp_path) == (0, 0)


def test_bench_catches_swapped_decisions(tmp_path):
    path = broken_copy(tmp_path, "assign decision_inverse = !decp;", "assign decision_inverse = decp;")
    failures, _ = logic.run_bench("rtl", [path], tmp_path)
    assert failures > 100


def test_bench_catches_sides_taken_from_both_decisions(tmp_path):
    # Complementary decisions convert every code right; the 32 unresolved ones raise both sides or
    # neither, and all but the 4 at the b0 trip put the code more than 1 LSB off.
    path = broken_copy(tmp_path, ".decision (decision_inverse)", ".decision (decn)")
    failures, unknown = logic.run_bench("rtl", [path], tmp_path)
    assert failures >= 28
    assert unknown == 0
    log = (tmp_path / "rtl.log").read_text()
    assert "expected within 1" in log


def test_bench_catches_a_missing_valid(tmp_path):
    path = broken_copy(tmp_path, "valid <= last;", "valid <= 1'b0;")
    failures, _ = logic.run_bench("rtl", [path], tmp_path)
    assert failures > 0


def test_reset_test_catches_a_register_without_reset(tmp_path):
    path = broken_copy(tmp_path, "  always_ff @(posedge clk or negedge rst_n)\n    if (!rst_n)\n      data",
                       "  always_ff @(posedge clk)\n    if (!rst_n)\n      data")
    failures, unknown = logic.run_bench("rtl", [path], tmp_path)
    assert unknown == 8
    assert failures > 0


def test_bench_fails_without_its_sources(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run_bench("rtl", [tmp_path / "absent.sv"], tmp_path)


def test_bench_fails_without_the_simulator(tmp_path):
    env = dict(os.environ, PATH="/nonexistent")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--out", str(tmp_path)],
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


# FLOW READERS
def test_slack_reader():
    assert flow.read_slacks("x\nsetup_slack 0.123\nhold_slack -0.050\n") == {"setup_slack": 0.123, "hold_slack": -0.05}


@pytest.mark.parametrize("text", ["", "setup_slack 0.1\n", "setup_slack 0.1\nhold_slack INF?\n",
                                  "setup_slack 0.1\nsetup_slack 0.2\nhold_slack 0.1\n"])
def test_slack_reader_rejects_missing_and_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.read_slacks(text)


def test_route_violations(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("violation type: Short\n\tsrcs: net1 net2\nviolation type: Metal2 spacing\n\tsrcs: net3\n")
    assert flow.route_violations(report) == 2
    report.write_text("")
    assert flow.route_violations(report) == 0
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path / "absent.rpt")


def test_flow_fails_without_its_flow(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), "--work", str(tmp_path / "work")],
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "slack" not in result.stdout


def test_flow_fails_on_a_layout_it_did_not_write(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), "--work", str(tmp_path), "--reuse"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no 6_final.odb" in result.stderr
