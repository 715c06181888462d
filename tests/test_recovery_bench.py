import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), '..')
DECK = os.path.join(ROOT, 'benches', 'recovery.sp')

# A core of ideal parts with a known trip point at every trim code. It samples the top-plate
# difference at clk's fall, and decp or decn is high from 0.5 ns after that fall to 0.5 ns after
# the next rising edge. The top plates carry 0.136 pF, which gives the bench's 0.85 attenuation.
STUB = """
.subckt sg13g2_buf_1 X A VDD VSS
bx X VSS v = v(VDD, VSS) * (0.5 + 0.5 * tanh(40 * (v(A, VSS) - 0.5 * v(VDD, VSS))))
.ends
.subckt hipsar_sample_switch in out smp vdda vddd vss
sclose in out smp vss switch
.model switch sw vt=0.6 ron=100 roff=1e12
.ends
.subckt probe_emit
vemit emit 0 0.5
.ends
.subckt probe_vtr
bvtr vtr 0 v = 0.86 + 5m * exp(-time / 5n)
.ends
.subckt hipsar_core inp inn clk park t4 t3 t2 t1 t0 ibias decp decn vdda_cmp vddd_cmp vdda vddd vss
cparp inp vss 0.13588p
cparn inn vss 0.13588p
bcode code vss v = CODE
boffset offset vss v = (15.5 - v(code)) * 0.8m - 1.2m * (v(code) > 15.5)
bx x vss v = v(inp, inn) - v(offset)
bclkn clkn vss v = v(vddd) - v(clk)
btrack vss h1 i = 1m * (v(x) - v(h1)) * (v(clk) > 0.6)
ch1 h1 vss 10f
bshift vss h2 i = 1m * (v(h1) - v(h2)) * (v(clkn) > 0.6)
ch2 h2 vss 10f
rdelay clk clkd 1k
cdelay clkd vss 0.72p
bdp decp vss v = v(vddd) * (v(clkd) < 0.6) * (0.5 + 0.5 * tanh(SIGN * 1e5 * v(h2)))
bdn decn vss v = v(vddd) * (v(clkd) < 0.6) * (0.5 - 0.5 * tanh(SIGN * 1e5 * v(h2)))
vop outp vss 1.7
von outn vss 1.7
vnb nbias vss 0.7
xcomp probe_emit
xwave probe_vtr
ribias ibias vss 1k
rcmp vdda_cmp vss 18k
rcore vdda vss 36k
.ends
"""
CODE = {'msb_first': ('16 * (v(t4) > 0.6) + 8 * (v(t3) > 0.6) + 4 * (v(t2) > 0.6) + 2 * (v(t1) > 0.6)'
                      ' + (v(t0) > 0.6)'),
        'reversed': ('16 * (v(t0) > 0.6) + 8 * (v(t1) > 0.6) + 4 * (v(t2) > 0.6) + 2 * (v(t3) > 0.6)'
                     ' + (v(t4) > 0.6)')}


def run_bench(tmp_path, code='msb_first', sign='1'):
    text = open(DECK).read()
    stub = STUB.replace('CODE', CODE[code]).replace('SIGN', sign)
    assert '.include spice/hipsar_core.spice' in text
    text = text.replace('.include spice/hipsar_core.spice', '.param vdd=1.8 vddd=1.2\n' + stub)
    deck = tmp_path / 'recovery.sp'
    deck.write_text(text)
    run = subprocess.run(['ngspice', '-b', str(deck)], cwd=tmp_path, capture_output=True, text=True,
                         timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert 'failed' not in run.stdout
    figures = dict((name, float(value)) for name, value in
                   re.findall(r'^([a-z0-9_]+) = (\S+)$', run.stdout, re.M))
    assert 'errors' in figures, run.stdout[-2000:]
    return figures


# KNOWN ANSWERS
@pytest.fixture(scope='module')
def ideal(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp('ideal'))


def test_ideal_core_makes_no_errors(ideal):
    assert ideal['errors'] == 0


def test_trip_points_from_the_staircases(ideal):
    assert ideal['trip0_mv'] == pytest.approx(12.0, abs=0.01)
    assert ideal['trip31_mv'] == pytest.approx(-14.0, abs=0.01)
    assert ideal['trip16_mv'] == pytest.approx(-2.0, abs=0.01)
    assert ideal['mid_code_error_mv'] == pytest.approx(-1.0, abs=0.01)
    assert ideal['trips_found'] == 3


def test_margin_and_hold_follow_the_decision_window(ideal):
    assert ideal['setup_margin_ps'] == pytest.approx(2000, abs=100)
    assert ideal['decp_hold_ps'] == pytest.approx(500, abs=80)


def test_supply_figures(ideal):
    assert ideal['vce_max_v'] == pytest.approx(1.2, abs=1e-3)
    assert ideal['energy_pj'] == pytest.approx(0.99, rel=0.01)
    assert ideal['energy_core_pj'] == pytest.approx(1.44, rel=0.01)


def test_settling_of_an_exponential_replica(ideal):
    assert ideal['vtr_settle_ns'] == pytest.approx(15, abs=0.1)
    assert ideal['nbias_settle_ns'] == pytest.approx(0, abs=0.1)
    assert ideal['vtr_park_step_mv'] < 0.01


# FAULTS THE BENCH MUST SEE
def test_reversed_trim_bus_fails(tmp_path):
    figures = run_bench(tmp_path, code='reversed')
    assert figures['errors'] >= 4
    assert figures['trips_found'] == 2
    assert figures['trip0_mv'] == pytest.approx(12.0, abs=0.01)


def test_swapped_outputs_fail(tmp_path):
    figures = run_bench(tmp_path, sign='-1')
    assert figures['errors'] == 12


def test_unresolved_outputs_fail(tmp_path):
    figures = run_bench(tmp_path, sign='0')
    assert figures['errors'] == 12
    assert figures['setup_margin_ps'] == 0


# STIMULUS THE REVIEW ASKED FOR
def pwl_points(name):
    text = open(DECK).read().replace('\n+', ' ')
    match = re.search(r'^%s \S+ 0 pwl\(([^)]*)\)' % name, text, re.M)
    assert match, name
    fields = match.group(1).split()
    times = [float(field.rstrip('n')) for field in fields[0::2]]
    return list(zip(times, fields[1::2]))


def test_park_ends_after_the_edge_in_both_alternation_delays():
    points = pwl_points('vpark')
    releases = [start for (start, level), (_, after) in zip(points, points[1:])
                if level == '{vddd}' and after == '0' and start > 0]
    conversion_ns = 50.0
    delays = {}
    for release in releases:
        conversion = int((release - 5.0) // conversion_ns)
        delays[conversion] = round(release - 5.0 - conversion_ns * conversion - 10.0, 2)
    assert len(delays) == 7
    assert {delays[2], delays[4], delays[6]} == {0.3, 0.6}


def test_clock_stops_high_then_low_after_the_last_decision():
    high = pwl_points('vhigh')
    low = pwl_points('vrun')
    last_edge_ns = 5.0 + 5.0 * 70
    assert high[1][0] > last_edge_ns and high[2][1] == '{vddd}'
    assert high[3][0] - high[2][0] >= 5.0
    assert low[1][0] > high[3][0] and low[2][1] == '0'
