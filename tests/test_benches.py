import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'benches'))
import corebench  # noqa: E402
import converterbench  # noqa: E402
import spicerun  # noqa: E402

HEADER = """* tt
.lib /kit/cornerMOShv.lib mos_tt
.option seed=3
.temp -40
.param vdd=1.7
.param vddd=1.08
"""


def environment(tmp_path, header=HEADER):
    (tmp_path / 'header.spice').write_text(header)
    (tmp_path / 'cells.spice').write_text('.subckt a x\n.ends a\n')
    return {'SIGNOFF_CORNER': 'slow', 'SIGNOFF_DIR': str(tmp_path), 'SIGNOFF_VDD': '1.7',
            'SIGNOFF_VDDD': '1.08', 'SIGNOFF_TEMP': '-40',
            'SIGNOFF_HEADER': str(tmp_path / 'header.spice'), 'SIGNOFF_NETLIST': str(tmp_path / 'cells.spice')}


# CORNER
def test_header_moves_to_search_conditions_on_the_same_die(tmp_path):
    corner = spicerun.Corner(environment(tmp_path))
    text = corner.header_at(27, 1.8, 1.2)
    assert '.temp 27\n' in text
    assert '.param vdd=1.8\n' in text
    assert '.param vddd=1.2\n' in text
    assert '.option seed=3' in text and 'mos_tt' in text
    assert '-40' not in text


def test_header_without_temperature_fails(tmp_path):
    corner = spicerun.Corner(environment(tmp_path, HEADER.replace('.temp -40\n', '')))
    with pytest.raises(spicerun.RunError):
        corner.header_at(27, 1.8, 1.2)


def test_missing_environment_fails(tmp_path):
    env = environment(tmp_path)
    del env['SIGNOFF_HEADER']
    with pytest.raises(spicerun.RunError):
        spicerun.Corner(env)


def test_failed_deck_raises(tmp_path):
    with pytest.raises(spicerun.RunError):
        spicerun.run(str(tmp_path), 'broken', 'broken\nr1 a 0 1k\nxnone a nosuchcell\n.op\n.end\n')


def test_deck_figures_are_read(tmp_path):
    figures = spicerun.run(str(tmp_path), 'divider', 'divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 3k\n.op\n'
                           '.control\nrun\nlet half = v(b)\necho "half = $&half"\n.endc\n.end\n')
    assert figures['half'] == pytest.approx(1.5)


# CONVERTER DECK
def test_converter_inputs_change_before_sampling():
    text = converterbench.input_pwl([0.1, -0.2], +1)
    values = text.split()
    assert values[:2] == ['0', '1.300000']
    assert values[-2:] == ['55.100n', '1.150000']


@pytest.mark.parametrize('line', [
    'Cannot open shared library /x/hipsar_sar_cosim.so: no such file',
    'Instance: a.xlogic.alogic   Message: d_cosim failed to load simulation binary /x.so.',
    'Error: Transient op failed, timestep too small',
    ' meas tran tr trig v(in) val=vexprint1 rise=2 failed!',
])
def test_problem_lines_are_caught(line):
    assert spicerun.PROBLEM.search(line)


def test_ordinary_lines_pass():
    for line in ['Note: Dynamic gmin stepping completed', 'Warning: redefinition of .subckt a, ignored',
                 'half = 1.5']:
        assert not spicerun.PROBLEM.search(line)



def test_failed_operating_point_is_retried_with_gmin(tmp_path, monkeypatch):
    decks = []

    def fake(directory, name, deck, timeout):
        decks.append(deck)
        if len(decks) == 1:
            raise spicerun.OperatingPointError('op failed')
        return {'x': 1.0}

    monkeypatch.setattr(spicerun, '_run', fake)
    assert spicerun.run(str(tmp_path), 'deck', 'title\nr1 a 0 1\n.end\n') == {'x': 1.0}
    assert '.options gmin=1e-10' in decks[1] and '.options gmin' not in decks[0]


def test_other_failures_are_not_retried(tmp_path, monkeypatch):
    calls = []

    def fake(directory, name, deck, timeout):
        calls.append(name)
        raise spicerun.RunError('syntax')

    monkeypatch.setattr(spicerun, '_run', fake)
    with pytest.raises(spicerun.RunError):
        spicerun.run(str(tmp_path), 'deck', 'title\n.end\n')
    assert calls == ['deck']


def test_search_header_is_nominal(tmp_path):
    corner = spicerun.Corner(environment(tmp_path))
    assert corner.search_header() == corner.header_at(27, 1.8, 1.2)
