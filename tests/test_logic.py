import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import converterbench  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CELL_MODELS = KIT / "libs.ref" / "sg13g2_stdcell" / "verilog"
CASE = ROOT / "tests" / "cases" / "logic_conversion.sp"
BENCH = ROOT / "tests" / "cases" / "logic_bench.sv"
RUNS = ROOT / "build" / "tests" / "logic"

NETLISTS = {
    "cosim": (ROOT / "benches" / "hipsar_sar_cosim.spice", "hipsar_sar_cosim"),
    "gates": (ROOT / "build" / "rtl" / "hipsar_sar_gates.spice", "hipsar_sar_gates"),
}
VERILOG = {
    "rtl": [ROOT / "rtl" / "hipsar_sar.sv"],
    "gates": [ROOT / "build" / "rtl" / "hipsar_sar_gates.v", ROOT / "build" / "rtl" / "sg13g2_stdcell_functional.v",
              CELL_MODELS / "sg13g2_udp.v"],
}
CORNERS = {
    "tt": {"mos": "mos_tt", "temp": 27, "vddd": 1.2},
    "slow": {"mos": "mos_ss", "temp": -40, "vddd": 1.08},
    "fast": {"mos": "mos_ff", "temp": 85, "vddd": 1.32},
}

PERIOD_NS = 5.0
FIRST_EDGE_NS = 2.5
EDGE_NS = 0.05
RESET_EDGES = 2
PERIODS = 10
CODES = (0xA5, 0x5A, 0xFF, 0x00)
SEED = 7
# Every group raised on either side and every data bit at either level, then random codes
FUNCTIONAL_CODES = CODES + tuple(random.Random(SEED).randrange(256) for _ in range(12))
# One gate-level transistor run, at the slow library where the clock-to-output paths are longest
GATE_CORNER = "slow"
GATE_CODES = (0x5A,)

DAC = [f"up_p{i}" for i in range(6, -1, -1)] + [f"up_n{i}" for i in range(6, -1, -1)]
DATA = [f"data{i}" for i in range(7, -1, -1)]
OUTPUTS = ["sample"] + DAC + DATA + ["valid"]

POWER_BUDGET_UW = 250.0
DAC_DELAY_LIMIT_NS = {"tt": 0.3, "slow": 0.45}
# clk to up_p, up_n and sample at the pins, from the SAR logic timing of the architecture
COSIM_DELAY_NS = {"tt": 0.35, "slow": 0.6, "fast": 0.25}
COSIM_DELAY_TOLERANCE_NS = 0.03
LEVEL_OFFSETS_NS = (1.5, 4.8)  # after each clk edge


# REFERENCE SEQUENCE
def edge_time(index):
    return FIRST_EDGE_NS + PERIOD_NS * index


def last_edge(codes):
    return 1 + PERIODS * len(codes)


def decision_edge(conversion, bit):
    # Bit 7 is registered at the edge that ends period 2 of its conversion
    return 1 + PERIODS * conversion + 3 + (7 - bit)


def decision_levels(codes, seed=SEED):
    generator = random.Random(seed)
    levels = [generator.randint(0, 1) for _ in range(last_edge(codes) + 1)]
    for conversion, code in enumerate(codes):
        for bit in range(8):
            levels[decision_edge(conversion, bit)] = (code >> bit) & 1
    return levels


def expected_state(codes, index):
    state = dict.fromkeys(OUTPUTS, 0)
    if index < RESET_EDGES:
        state["sample"] = 1
        return state

    conversion, period = divmod(index - 1, PERIODS)
    state["sample"] = int(period in (0, 1))
    state["valid"] = int(period == 0 and conversion > 0)
    if conversion > 0:
        for bit in range(8):
            state[f"data{bit}"] = (codes[conversion - 1] >> bit) & 1
    for step in range(max(0, period - 2)):
        bit = 7 - step
        group = 6 - step
        decision = (codes[conversion] >> bit) & 1
        state[f"up_n{group}" if decision else f"up_p{group}"] = 1
    return state


def transition_counts(codes):
    counts = dict.fromkeys(OUTPUTS, 0)
    previous = expected_state(codes, 0)
    for index in range(1, last_edge(codes) + 1):
        state = expected_state(codes, index)
        for name in OUTPUTS:
            counts[name] += state[name] != previous[name]
        previous = state
    return counts


# WAVEFORMS
def read_waves(path):
    path = Path(path)
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path} holds no waveform")
    names = lines[0].split()
    rows = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path} is garbled")
    waves = {name: rows[:, column] for column, name in enumerate(names)}
    missing = {"time", "clk", *OUTPUTS} - set(waves)
    if missing:
        raise ValueError(f"{path} lacks {sorted(missing)}")
    waves["time"] = waves["time"] * 1e9
    return waves


def crossings(time, voltage, level):
    above = voltage > level
    points = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for point in points:
        t0, t1 = time[point], time[point + 1]
        v0, v1 = voltage[point], voltage[point + 1]
        result.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), bool(above[point + 1])))
    return result


def level_checks(codes):
    """Moments at which every output is read, early and late in each period, with its expected level."""
    for index in range(last_edge(codes) + 1):
        expected = expected_state(codes, index)
        for offset in LEVEL_OFFSETS_NS:
            yield edge_time(index) + offset, expected


def check_waves(waves, codes, vddd):
    """Return the failed checks and the largest clock-to-output delays in ns."""
    failures = []
    time = waves["time"]

    # LEVELS
    for moment, expected in level_checks(codes):
        if moment > time[-1]:
            failures.append(f"run ends before {moment:.2f} ns")
            continue
        for name in OUTPUTS:
            voltage = np.interp(moment, time, waves[name])
            if voltage > 0.8 * vddd:
                level = 1
            elif voltage < 0.2 * vddd:
                level = 0
            else:
                level = None
            if level != expected[name]:
                failures.append(f"{name} at {moment:.2f} ns is {voltage:.3f} V, {expected[name]} expected")

    # GLITCHES AND DELAYS
    start = edge_time(0) + 1.0
    clock_rises = [t for t, rising in crossings(time, waves["clk"], vddd / 2) if rising]
    counts = transition_counts(codes)
    delays = {"sample": 0.0, "dac": 0.0, "data": 0.0}
    for name in OUTPUTS:
        events = [t for t, _ in crossings(time, waves[name], vddd / 2) if t > start]
        if len(events) != counts[name]:
            failures.append(f"{name} switches {len(events)} times, {counts[name]} expected")
        group = "sample" if name == "sample" else "dac" if name.startswith("up") else "data"
        for moment in events:
            before = [t for t in clock_rises if t < moment]
            if not before:
                failures.append(f"{name} switches at {moment:.2f} ns before any clock edge")
                continue
            delays[group] = max(delays[group], moment - before[-1])
    return failures, delays


# SIMULATION
def tools_present():
    for tool in ("ngspice", "verilator", "yosys", "make", "iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    assert (KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice").is_file(), "kit cells missing"


def pwl(points):
    return " ".join(f"{t:.4f}n {v:.4g}" for t, v in points)


def decision_pwl(levels, vddd, invert=False):
    points = [(0.0, (levels[0] ^ invert) * vddd)]
    for index in range(1, len(levels)):
        moment = edge_time(index) - PERIOD_NS / 2
        points.append((moment, (levels[index - 1] ^ invert) * vddd))
        points.append((moment + EDGE_NS, (levels[index] ^ invert) * vddd))
    return pwl(points)


def run_conversions(netlist, corner, codes=CODES):
    path, subckt = NETLISTS[netlist]
    assert path.is_file(), f"{path} missing, run make -f rtl/rtl.mk cosim gates"
    settings = CORNERS[corner]
    vddd = settings["vddd"]
    folder = RUNS / f"{netlist}_{corner}_{os.getpid()}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    levels = decision_levels(codes)
    release = edge_time(RESET_EDGES - 1) + 3.5
    # The cosim wrapper names its library under $ROOT, as signoff expands it
    (folder / "netlist.spice").write_text(path.read_text().replace("$ROOT", str(ROOT)))
    fields = {
        "NETLIST": "netlist.spice",
        "SUBCKT": subckt,
        "FIRST_EDGE": f"{FIRST_EDGE_NS}n",
        "RESET": pwl([(0.0, 0.0), (release, 0.0), (release + EDGE_NS, vddd)]),
        "DECP": decision_pwl(levels, vddd),
        "DECN": decision_pwl(levels, vddd, invert=True),
        "STOP": f"{edge_time(last_edge(codes)) + PERIOD_NS:.1f}n",
        "POWER_FROM": f"{edge_time(1 + PERIODS * min(1, len(codes) - 1)):.3f}n",
        "POWER_TO": f"{edge_time(last_edge(codes)):.3f}n",
        "VDDD": f"{vddd}",
    }
    title, body = CASE.read_text().split("\n", 1)
    for key, value in fields.items():
        body = body.replace(f"@{key}@", value)
    body = body.replace("$ROOT", str(ROOT))
    assert "@" not in re.sub(r"^\*.*$", "", body, flags=re.M), "unfilled field in the deck"
    header = "\n".join([
        f"* {netlist} at {corner}",
        f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib {settings['mos']}",
        f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".temp {settings['temp']}",
        f".param vddd={vddd}",
        f".param logic_delay={converterbench.logic_delay_ns(corner)}n",
        "",
    ])
    (folder / "deck.sp").write_text(f"{title}\n{header}{body}")
    (folder / ".spiceinit").write_text("".join(
        f"osdi {KIT}/libs.tech/ngspice/osdi/{model}.osdi\n" for model in ("psp103", "psp103_nqs")
    ) + "set num_threads=1\nset ng_nomodcheck\n")

    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    assert result.returncode == 0, log[-3000:]
    for pattern in (r"^Error", r"d_cosim failed", r"Cannot open", r"timestep too small"):
        assert not re.search(pattern, log, flags=re.M | re.I), f"{pattern} in {folder / 'run.log'}"

    power = {}
    for name in ("power_uw", "clock_power_uw"):
        found = re.search(rf"^{name} = ([-+0-9.eE]+)", log, flags=re.M)
        assert found, f"no {name} in the log"
        power[name] = float(found.group(1))
    return read_waves(folder / "waves.txt"), power, vddd


@pytest.fixture(scope="session")
def built():
    tools_present()
    result = subprocess.run(["make", "-f", "rtl/rtl.mk", "cosim", "gates"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]


# SIMULATED CONVERSIONS
def report(label, delays, power):
    timing = ", ".join(f"{name} {value:.3f} ns" for name, value in delays.items())
    print(f"\n{label}: clk to {timing}; vddd {power['power_uw']:.1f} uW, clock source {power['clock_power_uw']:.1f} uW")


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_cosim_delay_follows_corner(built, corner):
    codes = (0xA5,)
    waves, power, vddd = run_conversions("cosim", corner, codes)
    failures, delays = check_waves(waves, codes, vddd)
    report(f"cosim {corner}", delays, power)
    assert not failures, "\n".join(failures[:20])
    for group in ("dac", "sample"):
        assert delays[group] == pytest.approx(COSIM_DELAY_NS[corner], abs=COSIM_DELAY_TOLERANCE_NS), group


def test_gate_conversions(built):
    waves, power, vddd = run_conversions("gates", GATE_CORNER, GATE_CODES)
    failures, delays = check_waves(waves, GATE_CODES, vddd)
    report(f"gates {GATE_CORNER}", delays, power)
    assert not failures, "\n".join(failures[:20])
    assert delays["dac"] < DAC_DELAY_LIMIT_NS[GATE_CORNER]
    assert delays["sample"] < DAC_DELAY_LIMIT_NS[GATE_CORNER]
    assert 0 < power["power_uw"] < POWER_BUDGET_UW


# FUNCTIONAL CONVERSIONS IN ICARUS
def read_trace(text):
    """Output changes printed by logic_bench.sv: time in ns and the level of every output and clk."""
    events = []
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or "$finish" in line:
            continue
        if fields[0] == "end":
            finished = True
            continue
        if len(fields) != 7 or not fields[0].isdigit():
            raise ValueError(f"trace line {number} is garbled: {line!r}")
        clk, sample, up_p, up_n, data, valid = fields[1:]
        bits = clk + sample + up_p + up_n + data + valid
        if [len(clk), len(sample), len(up_p), len(up_n), len(data), len(valid)] != [1, 1, 7, 7, 8, 1] \
                or set(bits) - set("01xz"):
            raise ValueError(f"trace line {number} is garbled: {line!r}")
        state = {"clk": clk, "sample": sample, "valid": valid}
        state.update({f"up_p{6 - i}": level for i, level in enumerate(up_p)})
        state.update({f"up_n{6 - i}": level for i, level in enumerate(up_n)})
        state.update({f"data{7 - i}": level for i, level in enumerate(data)})
        events.append((int(fields[0]) * 1e-3, state))
    if not events:
        raise ValueError("the trace holds no output")
    if not finished:
        raise ValueError("the trace ends before the bench finished")
    if any(later[0] < earlier[0] for earlier, later in zip(events, events[1:])):
        raise ValueError("trace time runs backwards")
    return events


def check_trace(events, codes):
    """Failed checks of a zero-delay trace: levels in every period, one change an expected transition, on clk."""
    failures = []
    times = np.array([moment for moment, _ in events])

    # LEVELS
    for moment, expected in level_checks(codes):
        if moment > times[-1]:
            failures.append(f"trace ends before {moment:.2f} ns")
            continue
        position = int(np.searchsorted(times, moment, side="right")) - 1
        if position < 0:
            failures.append(f"no trace before {moment:.2f} ns")
            continue
        state = events[position][1]
        for name in OUTPUTS:
            if state[name] != str(expected[name]):
                failures.append(f"{name} at {moment:.2f} ns is {state[name]}, {expected[name]} expected")

    # TRANSITIONS
    start = edge_time(0) + 1.0
    end = edge_time(last_edge(codes) + 1) - 1.0
    counts = transition_counts(codes)
    seen = dict.fromkeys(OUTPUTS, 0)
    edges = {round(edge_time(index), 6) for index in range(last_edge(codes) + 2)}
    previous = events[0][1]
    for moment, state in events[1:]:
        for name in OUTPUTS:
            if state[name] != previous[name] and start < moment < end:
                seen[name] += 1
                if round(moment, 6) not in edges:
                    failures.append(f"{name} changes at {moment:.3f} ns, off the clock edge")
        previous = state
    for name in OUTPUTS:
        if seen[name] != counts[name]:
            failures.append(f"{name} switches {seen[name]} times, {counts[name]} expected")
    return failures


def run_icarus(design, codes):
    folder = RUNS / f"icarus_{design}_{os.getpid()}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    sources = VERILOG[design]
    for path in sources:
        assert path.is_file(), f"{path} missing, run make -f rtl/rtl.mk gates"
    (folder / "levels.txt").write_text("\n".join(str(level) for level in decision_levels(codes)) + "\n")

    defines = ["-DGATES"] if design == "gates" else []
    compiled = subprocess.run(["iverilog", "-g2012", *defines, "-o", "bench.vvp", str(BENCH), *map(str, sources)],
                              cwd=folder, capture_output=True, text=True, timeout=300)
    assert compiled.returncode == 0, compiled.stdout[-2000:] + compiled.stderr[-2000:]
    release_ps = round((edge_time(RESET_EDGES - 1) + 3.5) * 1000)
    result = subprocess.run(["vvp", "-n", "bench.vvp", "+levels=levels.txt", f"+edges={last_edge(codes)}",
                             f"+release={release_ps}"], cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "trace.txt").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr[-2000:]
    assert "error" not in result.stdout.lower(), result.stdout[-2000:]
    return read_trace(result.stdout)


@pytest.mark.parametrize("design", ["rtl", "gates"])
def test_functional_conversions(built, design):
    failures = check_trace(run_icarus(design, FUNCTIONAL_CODES), FUNCTIONAL_CODES)
    assert not failures, "\n".join(failures[:20])


def ideal_trace(codes, swap=False, late_ps=0, glitch=None):
    lines = []
    for index in range(last_edge(codes) + 2):
        state = expected_state(codes, min(index, last_edge(codes)))
        if swap:
            state = {name: state[name.replace("up_p", "up_x").replace("up_n", "up_p").replace("up_x", "up_n")]
                     if name.startswith("up") else state[name] for name in OUTPUTS}
        edge = round(edge_time(index) * 1000)
        for clk, moment in ((1, edge + late_ps), (0, edge + 2500)):
            up_p = "".join(str(state[f"up_p{i}"]) for i in range(6, -1, -1))
            up_n = "".join(str(state[f"up_n{i}"]) for i in range(6, -1, -1))
            data = "".join(str(state[f"data{i}"]) for i in range(7, -1, -1))
            lines.append(f"{moment} {clk} {state['sample']} {up_p} {up_n} {data} {state['valid']}")
            if glitch is not None and index == glitch and clk == 0:
                lines.append(f"{moment + 100} 0 {state['sample']} {up_p} {up_n} {data} {1 - state['valid']}")
                lines.append(f"{moment + 200} 0 {state['sample']} {up_p} {up_n} {data} {state['valid']}")
    lines.append("end")
    return "\n".join(lines) + "\n"


def test_trace_checker_passes_ideal_sequence():
    assert check_trace(read_trace(ideal_trace(CODES)), CODES) == []


def test_trace_checker_catches_swapped_sides():
    failures = check_trace(read_trace(ideal_trace(CODES, swap=True)), CODES)
    assert any(failure.startswith("up_") for failure in failures)


def test_trace_checker_catches_changes_off_the_edge():
    failures = check_trace(read_trace(ideal_trace(CODES, late_ps=300)), CODES)
    assert any("off the clock edge" in failure for failure in failures)


def test_trace_checker_catches_glitch():
    failures = check_trace(read_trace(ideal_trace(CODES, glitch=6)), CODES)
    assert any("valid switches" in failure for failure in failures)


def test_trace_checker_catches_unknown_output():
    text = ideal_trace(CODES).replace(" 0 1 0000000", " 0 x 0000000", 1)
    failures = check_trace(read_trace(text), CODES)
    assert any("sample" in failure and " x," in failure for failure in failures)


@pytest.mark.parametrize("text", ["", "end\n", "2500 1 1 0000000 0000000 00000000 0\n",
                                  "2500 1 1 000000 0000000 00000000 0\nend\n",
                                  "2500 1 1 0000000 0000000 0000000q 0\nend\n",
                                  "5000 1 1 0000000 0000000 00000000 0\n2500 1 1 0000000 0000000 00000000 0\nend\n"])
def test_trace_reader_rejects_missing_and_garbled(text):
    with pytest.raises(ValueError):
        read_trace(text)


# CHECKER
def ideal_waves(codes, vddd, swap=False, late_ns=0.2):
    time = np.arange(0.0, edge_time(last_edge(codes)) + PERIOD_NS, 0.01)
    waves = {"time": time * 1e-9, "clk": vddd * (((time - FIRST_EDGE_NS) % PERIOD_NS) < PERIOD_NS / 2)}
    for name in OUTPUTS:
        source = name
        if swap and name.startswith("up"):
            source = name.replace("up_p", "up_x").replace("up_n", "up_p").replace("up_x", "up_n")
        wave = np.zeros_like(time)
        for index in range(last_edge(codes) + 1):
            wave[time >= edge_time(index) + late_ns] = expected_state(codes, index)[source] * vddd
        waves[name] = wave
    return waves


def write_waves(path, waves):
    names = ["time", "clk", *OUTPUTS]
    rows = np.column_stack([waves[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


def test_checker_passes_ideal_sequence(tmp_path):
    write_waves(tmp_path / "waves.txt", ideal_waves(CODES, 1.2))
    failures, delays = check_waves(read_waves(tmp_path / "waves.txt"), CODES, 1.2)
    assert not failures
    assert delays["dac"] == pytest.approx(0.2, abs=0.02)


def test_checker_catches_swapped_sides(tmp_path):
    write_waves(tmp_path / "waves.txt", ideal_waves(CODES, 1.2, swap=True))
    failures, _ = check_waves(read_waves(tmp_path / "waves.txt"), CODES, 1.2)
    assert any(failure.startswith("up_") for failure in failures)


def test_checker_catches_late_outputs(tmp_path):
    write_waves(tmp_path / "waves.txt", ideal_waves(CODES, 1.2, late_ns=2.0))
    failures, delays = check_waves(read_waves(tmp_path / "waves.txt"), CODES, 1.2)
    assert failures
    assert delays["dac"] == pytest.approx(2.0, abs=0.02)


def test_checker_catches_glitch(tmp_path):
    waves = ideal_waves(CODES, 1.2)
    time = waves["time"] * 1e9
    moment = edge_time(5) + 3.0
    waves["up_p0"][(time > moment) & (time < moment + 0.3)] = 1.2
    write_waves(tmp_path / "waves.txt", waves)
    failures, _ = check_waves(read_waves(tmp_path / "waves.txt"), CODES, 1.2)
    assert any("up_p0 switches" in failure for failure in failures)


def test_reference_sequence():
    # Second conversion (0x5A): b7 = 0 raises up_p6, b6 = 1 raises up_n5
    assert decision_levels(CODES)[decision_edge(1, 7)] == 0
    assert decision_levels(CODES)[decision_edge(1, 6)] == 1
    state = expected_state(CODES, 1 + PERIODS + 4)
    assert state["up_p6"] == 1 and state["up_n6"] == 0
    assert state["up_n5"] == 1 and state["up_p5"] == 0
    assert sum(state[name] for name in DAC) == 2
    assert state["sample"] == 0 and state["valid"] == 0
    assert [state[name] for name in DATA] == [1, 0, 1, 0, 0, 1, 0, 1]


def test_reader_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_waves(tmp_path / "absent.txt")
    (tmp_path / "short.txt").write_text("time clk\n0 0\n1e-9 nan\n2e-9 1.2\n")
    with pytest.raises(ValueError):
        read_waves(tmp_path / "short.txt")


# GATE NETLIST CONVERTER
def load_converter():
    import importlib.util

    spec = importlib.util.spec_from_file_location("gates_to_spice", ROOT / "rtl" / "gates_to_spice.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def toy_netlist(converter, driver):
    ports = {}
    for number, name in enumerate(converter.PORTS, start=2):
        direction = "input" if name in ("clk", "rst_n", "decp", "decn") else "output"
        ports[name] = {"direction": direction, "bits": [number]}
    cells = {"buffer": {"type": "sg13g2_buf_1", "connections": {"A": [driver], "X": [ports["valid"]["bits"][0]]}}}
    return {"modules": {"hipsar_sar": {"ports": ports, "cells": cells, "netnames": {}}}}


def test_converter_orders_pins_and_ports():
    converter = load_converter()
    orders = {"sg13g2_buf_1": ["X", "A", "VDD", "VSS"], "sg13g2_buf_2": ["X", "A", "VDD", "VSS"]}
    text = converter.convert(toy_netlist(converter, 4), orders)
    assert "xcell1 valid_logic decp_buffered vddd vss sg13g2_buf_1" in text
    ports = " ".join(line.lstrip("+") for line in text.splitlines() if line.startswith((".subckt", "+"))).split()
    assert ports[2:] == converter.PORTS + ["vddd", "vss"]


def test_converter_rejects_constants_and_unknown_cells():
    converter = load_converter()
    orders = {"sg13g2_buf_1": ["X", "A", "VDD", "VSS"], "sg13g2_buf_2": ["X", "A", "VDD", "VSS"]}
    with pytest.raises(SystemExit):
        converter.convert(toy_netlist(converter, "1"), orders)
    with pytest.raises(SystemExit):
        converter.convert(toy_netlist(converter, 4), {"sg13g2_buf_2": ["X", "A", "VDD", "VSS"]})
