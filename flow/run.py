#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
PLATFORM = "ihp-sg13g2"
DESIGN = "hipsar_sar"
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

TIMING_TCL = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
"""


class FlowError(RuntimeError):
    pass


def route_violations(report):
    """Violations listed in the detailed router's DRC report; an empty report means none."""
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    return len(re.findall(r"^\s*violation type:", report.read_text(), flags=re.M))


def read_slacks(text):
    slacks = {}
    for name in ("setup_slack", "hold_slack"):
        found = re.findall(rf"^{name} (\S+)$", text, flags=re.M)
        if len(found) != 1:
            raise FlowError(f"{name} is printed {len(found)} times")
        try:
            slacks[name] = float(found[0])
        except ValueError:
            raise FlowError(f"{name} reads {found[0]!r}") from None
    return slacks


def run(command, log, cwd, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-30:]
        raise FlowError(f"{' '.join(map(str, command[:3]))} failed, see {log}:\n" + "\n".join(tail))


def build(work, flow_home):
    env = dict(os.environ, HIPSAR_ROOT=str(ROOT))
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1"]
    run(command, work / "make.log", ROOT, env)


def time_corner(work, results, corner, platform_dir):
    script = work / f"timing_{corner}.tcl"
    script.write_text(TIMING_TCL.format(
        odb=results / "6_final.odb", liberty=platform_dir / "lib" / LIBRARIES[corner],
        sdc=SDC, spef=results / "6_final.spef"))
    log = work / f"timing_{corner}.log"
    run(["openroad", "-no_init", "-threads", "1", "-exit", str(script)], log, work)
    return read_slacks(log.read_text())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    parser.add_argument("--reuse", action="store_true", help="time the existing layout again")
    args = parser.parse_args()

    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        raise FlowError("FLOW_HOME holds no OpenROAD-flow-scripts")
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")

    work = args.work.resolve()
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    if not args.reuse:
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        build(work, flow_home)
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")

    # Each corner alone, so that no generated latency mixes the two
    slacks = [time_corner(work, results, corner, flow_home / "platforms" / PLATFORM) for corner in LIBRARIES]
    for corner, slack in zip(LIBRARIES, slacks):
        print(f"# {corner}: setup {slack['setup_slack']:.3f} ns, hold {slack['hold_slack']:.3f} ns")
    print(f"route_violations = {route_violations(reports / '5_route_drc.rpt')}")
    print(f"setup_slack_ns = {min(slack['setup_slack'] for slack in slacks):.4f}")
    print(f"hold_slack_ns = {min(slack['hold_slack'] for slack in slacks):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
