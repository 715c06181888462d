#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic_bench.sv"
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
GATES = ROOT / "build" / "rtl"
SOURCES = {
    "rtl": [ROOT / "rtl" / "hipsar_sar.sv"],
    "gates": [GATES / "hipsar_sar_gates.v", GATES / "sg13g2_stdcell_functional.v", KIT_MODELS / "sg13g2_udp.v"],
}

# The bench's sweep, random, unresolved and after-reset conversions, less the one that the reset breaks
CODES = 256 + 96 + 32 + 24 - 1
RESETS = 3


class BenchError(RuntimeError):
    pass


def read_result(text):
    """Failures and unknown outputs from a run's output, after checking that every conversion was read."""
    checks = re.findall(r"^checks codes (\d+) resets (\d+)$", text, flags=re.M)
    results = re.findall(r"^result failures (\d+) unknown_outputs (\d+)$", text, flags=re.M)
    if len(results) != 1:
        raise BenchError(f"the run printed {len(results)} result lines")
    failures, unknown = map(int, results[0])
    if not checks:
        if failures == 0:
            raise BenchError("the run ended before its checks without a failure")
        return failures, unknown
    codes, resets = map(int, checks[-1])
    if codes != CODES or resets != RESETS:
        raise BenchError(f"the run read {codes} codes and {resets} resets, {CODES} and {RESETS} expected")
    return failures, unknown


def run_bench(design, sources, folder):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")
    for path in sources:
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)

    defines = ["-DGATES"] if design == "gates" else []
    compiled = subprocess.run(["iverilog", "-g2012", *defines, "-o", f"{design}.vvp", str(BENCH), *map(str, sources)],
                              cwd=folder, capture_output=True, text=True, timeout=300)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {design}:\n{compiled.stderr[-2000:]}")

    result = subprocess.run(["vvp", "-n", f"{design}.vvp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / f"{design}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {design}:\n{result.stderr[-2000:]}")
    return read_result(result.stdout)


def build_gates():
    result = subprocess.run(["make", "-f", "rtl/rtl.mk", "gates"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"the gate netlist failed to build:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    args = parser.parse_args()

    build_gates()
    total_failures = 0
    total_unknown = 0
    for design, sources in SOURCES.items():
        failures, unknown = run_bench(design, sources, args.out)
        print(f"# {design}: {failures} failed checks, {unknown} unknown outputs after reset")
        total_failures += failures
        total_unknown += unknown
    print(f"failures = {total_failures}")
    print(f"unknown_outputs = {total_unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
