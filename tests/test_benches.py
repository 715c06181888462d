import os
import re
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'benches'))
import corebench  # noqa: E402
import converterbench  # noqa: E402
import linearity  # noqa: E402
import unresolved  # noqa: E402
import spicerun  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'model'))
import trim  # noqa: E402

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
def test_session_deck_holds_the_trim_code_input_and_delay():
    text = converterbench.session_deck('* header', '* cells', -0.4e-3, 16, 0.45)
    assert '.param logic_delay=0.45n' in text
    assert '.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0' in text
    assert 'vinp_source vinp_source 0 dc 1.249800' in text and 'vinn_source vinn_source 0 dc 1.250200' in text
    assert converterbench.OPTIONS in text and converterbench.SESSION_TRAN in text


def test_logic_delay_follows_the_corner():
    delays = [converterbench.logic_delay_ns(corner) for corner in ('fast', 'tt', 'slow')]
    assert delays == sorted(delays) and delays[0] < delays[-1]
    with pytest.raises(spicerun.RunError):
        converterbench.logic_delay_ns('nokit')


def test_sine_deck_takes_the_same_logic_delay_and_options():
    text = open(os.path.join(spicerun.ROOT, 'benches', 'converter_sine.sp')).read()
    found = re.search(r'^\.param logic_delay=\{vddd < 1\.14 \? ([0-9.e-]+) : vddd > 1\.26 \? ([0-9.e-]+) : ([0-9.e-]+)\}',
                      text, re.M)
    assert found, 'no corner logic delay in the sine deck'
    slow, fast, typical = (float(value) * 1e9 for value in found.groups())
    assert (slow, typical, fast) == pytest.approx(tuple(converterbench.logic_delay_ns(corner)
                                                        for corner in ('slow', 'tt', 'fast')))
    assert converterbench.OPTIONS + '\n' in text


@pytest.mark.parametrize('code', [-1, 32])
def test_trim_code_outside_range_fails(code):
    with pytest.raises(spicerun.RunError):
        converterbench.trim_bits(code)


def levels_of(code, vddd=1.2, valid=True):
    return [vddd * valid] + [vddd * ((code >> bit) & 1) for bit in range(7, -1, -1)]


def test_word_reads_msb_first():
    assert converterbench.word(levels_of(0xC1), 1.2) == 0xC1
    assert converterbench.word(levels_of(0x01, 1.08), 1.08) == 1


@pytest.mark.parametrize('levels', [levels_of(0xC1, valid=False), levels_of(0xC1)[:-1],
                                    levels_of(0xC1)[:4] + [0.6] + levels_of(0xC1)[5:]])
def test_word_without_valid_or_with_a_bad_level_fails(levels):
    with pytest.raises(spicerun.RunError):
        converterbench.word(levels, 1.2)


def test_inputs_split_between_the_sessions():
    inputs = list(range(12))
    assert linearity.split_inputs(inputs, shared=True) == ([list(range(9))], [9, 10, 11])
    assert linearity.split_inputs(inputs, shared=False, sessions_away=1) == ([inputs], [])
    assert linearity.split_inputs(inputs, shared=False, sessions_away=2) == ([list(range(6)), list(range(6, 12))], [])
    assert linearity.split_inputs(inputs, shared=False, sessions_away=5) == (
        [[0, 1, 2], [3, 4, 5], [6, 7, 8], [9, 10, 11]], [])
    assert linearity.split_inputs(inputs, shared=True, search_share=0) == ([inputs], [])
    for share in (-1, 12):
        with pytest.raises(ValueError):
            linearity.split_inputs(inputs, True, share)
    for sessions in (0, 13):
        with pytest.raises(ValueError):
            linearity.split_inputs(inputs, False, sessions_away=sessions)


# LINEARITY SESSIONS
class Quantizer:
    """Converter stand-in: an ideal 8-bit quantizer with an offset that the trim cancels at 0.7 mV a step."""

    def __init__(self, name, offset_mv, log, fail_at=None):
        self.name = name
        self.offset_mv = offset_mv
        self.log = log
        self.fail_at = fail_at
        self.closed = False

    def convert(self, code, input_v):
        if len(self.log) == self.fail_at:
            raise spicerun.RunError('%s failed' % self.name)
        self.log.append((self.name, code, round(input_v / linearity.LSB, 1)))
        effective = input_v + (self.offset_mv + (code - 16) * 0.7) * 1e-3
        return min(255, max(0, 128 + int(effective // linearity.LSB)))

    def close(self):
        self.closed = True


class LinearityCorner:
    def __init__(self, name, shared):
        self.name = name
        self.shared = shared
        self.directory = '/tmp'
        self.header = '* %s' % name
        self.netlist = '* cells'
        self.vddd = 1.2

    def at_search_conditions(self):
        return self.shared

    def search_header(self):
        return '* search'


def run_linearity(monkeypatch, shared, offset_mv=0.0, fail=None):
    monkeypatch.setattr(linearity, 'SESSIONS_AWAY', 2)
    monkeypatch.setattr(linearity, 'GUESSED_CODE', 16)  # the stand-in's nominal die trims to the mid code
    log = []
    sessions = {}

    def session(directory, name, header, netlist, vddd, delay_ns, *start):
        sessions[name] = Quantizer(name, offset_mv, log, fail if name == 'inputs0' else None)
        sessions[name].header = header
        return sessions[name]

    monkeypatch.setattr(converterbench, 'ConverterSession', session)
    reports = []
    result, codes = linearity.run(LinearityCorner('tt' if shared else 'slow', shared), 0.23, reports.append)
    return result, codes, log, sessions, reports


IDEAL_CODES = [12, 62, 65, 95, 126, 127, 128, 129, 160, 190, 193, 243]


def test_mid_code_die_converts_every_input_once(monkeypatch):
    result, codes, log, sessions, reports = run_linearity(monkeypatch, shared=True)
    assert result.code == 16 and codes == IDEAL_CODES
    inputs = [round(value / linearity.LSB, 1) for value in linearity.INPUTS]
    assert [entry[1:] for entry in log if entry[0] == 'inputs0'] == [(16, value) for value in inputs[:9]]
    assert [entry[1:] for entry in log if entry[0] == 'search'][-3:] == [(16, value) for value in inputs[9:]]
    assert sorted(sessions) == ['inputs0', 'search']
    assert sessions['inputs0'].header == '* tt' and sessions['search'].header == '* search'
    assert sessions['inputs0'].closed and sessions['search'].closed
    assert not [line for line in reports if 'again' in line]


def test_input_sessions_alone_away_from_search_conditions(monkeypatch):
    _, codes, log, sessions, _ = run_linearity(monkeypatch, shared=False)
    assert codes == IDEAL_CODES
    inputs = [round(value / linearity.LSB, 1) for value in linearity.INPUTS]
    assert [entry[2] for entry in log if entry[0] == 'inputs0'] == inputs[:6]
    assert [entry[2] for entry in log if entry[0] == 'inputs1'] == inputs[6:]
    assert sessions['inputs1'].header == '* slow' and sessions['inputs1'].closed


def test_one_input_session_takes_every_input(monkeypatch):
    log = []
    monkeypatch.setattr(converterbench, 'ConverterSession', lambda directory, name, *rest: Quantizer(name, 0.0, log))
    monkeypatch.setattr(linearity, 'SESSIONS_AWAY', 1)
    monkeypatch.setattr(linearity, 'GUESSED_CODE', 16)
    _, codes = linearity.run(LinearityCorner('fast', False), 0.15, lambda line: None)
    assert codes == IDEAL_CODES
    assert sorted(set(entry[0] for entry in log)) == ['inputs0', 'search']
    assert [entry[2] for entry in log if entry[0] == 'inputs0'] == [round(value / linearity.LSB, 1)
                                                                    for value in linearity.INPUTS]


def test_other_trim_code_converts_the_inputs_again(monkeypatch):
    result, codes, log, _, reports = run_linearity(monkeypatch, shared=False, offset_mv=1.0)
    assert result.code == 15
    # a 1 mV offset with 0.7 mV trimmed off shifts no code centre
    assert codes == IDEAL_CODES
    for name in ('inputs0', 'inputs1'):
        final = [entry for entry in log if entry[0] == name][-6:]
        assert [entry[1] for entry in final] == [15] * 6
    assert reports[-1] == '# inputs converted again at trim code 15 after 16'


def test_failed_input_session_fails_the_run(monkeypatch):
    with pytest.raises(spicerun.RunError):
        run_linearity(monkeypatch, shared=True, fail=4)


def test_search_without_a_code_stops_the_input_session():
    search_end = linearity.SearchEnd()
    search_end.close()
    log = []
    with pytest.raises(spicerun.RunError):
        linearity.convert_ahead(Quantizer('inputs', 0.0, log), [0.0, 0.1], 16, search_end)
    assert log == []


# CONVERTER SESSION
class FakeSession:
    """ngspice stand-in: the code of a conversion is its own index, read in the middle of valid."""

    def __init__(self, directory, name, deck_text, timeout):
        self.deck = deck_text
        self.log = []
        self.now_ns = 0.0
        self.codes = None

    def run_to(self, stop_ns, first=False):
        assert stop_ns > self.now_ns
        self.now_ns = stop_ns
        self.log.append(('run' if first else 'resume', round(stop_ns, 3)))

    def alter(self, source, value):
        self.log.append((source, round(value, 4), round(self.now_ns, 3)))

    def last_values(self, vectors):
        assert vectors == converterbench.DATA
        after = self.now_ns - converterbench.FIRST_VALID_NS
        conversion, phase = divmod(after, converterbench.CONVERSION_NS)
        code = self.codes if self.codes is not None else int(conversion)
        return levels_of(code % 256, valid=0.5 < phase < 4.5)

    def ask(self, commands):
        self.log.append(('ask', tuple(commands), round(self.now_ns, 3)))
        return []

    def close(self):
        self.log.append(('close',))


@pytest.fixture
def converter_session(monkeypatch):
    sessions = []

    def fake_session(directory, name, deck_text, timeout):
        sessions.append(FakeSession(directory, name, deck_text, timeout))
        return sessions[-1]

    monkeypatch.setattr(spicerun, 'Session', fake_session)
    converter = converterbench.ConverterSession('/tmp', 'search', '* header', '* cells', 1.2, 0.35)
    return converter, sessions


def test_session_reads_one_conversion_a_trial_after_the_first(converter_session):
    converter, sessions = converter_session
    assert converter.convert(16, -0.4e-3) == 1
    assert converter.convert(24, -0.4e-3) == 2
    log = sessions[0].log
    assert log[:5] == [('ask', ('set xtrtol=7',), 0.0), ('ask', ('option reltol=0.0001',), 0.0), ('run', 30.0),
                       ('ask', ('option reltol=0.001',), 30.0), ('resume', 62.0)]
    assert log[5] == ('resume', 112.0)
    # the new trim code is set right after the previous code is read, while the switches track
    trims = [entry for entry in log if entry[0].startswith('vtrim')]
    assert trims == [('vtrim4', 1.2, 112.0), ('vtrim3', 1.2, 112.0), ('vtrim2', 0.0, 112.0),
                     ('vtrim1', 0.0, 112.0), ('vtrim0', 0.0, 112.0)]
    assert log[-1] == ('resume', 162.0)
    assert '.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0' in sessions[0].deck
    assert 'vinp_source vinp_source 0 dc 1.249800' in sessions[0].deck


def test_session_at_the_default_start_reltol_sets_none(monkeypatch):
    sessions = []
    monkeypatch.setattr(spicerun, 'Session', lambda *args: sessions.append(FakeSession(*args)) or sessions[-1])
    converter = converterbench.ConverterSession('/tmp', 'inputs0', '* header', '* cells', 1.2, 0.35,
                                                converterbench.RELTOL)
    assert converter.convert(16, 0.0) == 1
    assert sessions[0].log == [('ask', ('set xtrtol=7',), 0.0), ('run', 62.0), ('resume', 112.0)]


def test_capture_edges_of_a_conversion():
    assert converterbench.capture_ns(0, 0) == converterbench.valid_ns(0) == 60.0
    assert converterbench.capture_ns(1, 3) == 95.0
    assert converterbench.capture_ns(1, 7) == 75.0
    with pytest.raises(spicerun.RunError):
        converterbench.capture_ns(1, 8)


def test_session_reads_decisions_at_the_capture_edge_of_the_last_code(converter_session):
    converter, sessions = converter_session
    asked = []
    sessions_values = lambda vectors, moment: asked.append((vectors, moment)) or [1.2, 0.0]
    converter.convert(16, 0.0)
    sessions[0].values_at = sessions_values
    converter.convert(16, 0.1)
    assert converter.decisions_at(3) == [1.2, 0.0]
    assert asked == [(converterbench.DECISIONS, 145.0)]


def test_session_saves_what_it_is_given():
    text = converterbench.session_deck('* header', '* cells', 0.0, 16, 0.15,
                                       saves=converterbench.DATA + converterbench.DECISIONS)
    assert '.save v(valid) v(data7)' in text and text.split('.save')[1].split('\n')[0].endswith('v(decp) v(decn)')
    assert '.save v(valid)' in converterbench.session_deck('* header', '* cells', 0.0, 16, 0.15)
    assert 'v(decp)' not in converterbench.session_deck('* header', '* cells', 0.0, 16, 0.15)


def test_session_same_setting_alters_nothing(converter_session):
    converter, sessions = converter_session
    converter.convert(16, 0.0)
    converter.convert(16, 0.0)
    assert not [entry for entry in sessions[0].log if entry[0].startswith('v')]


def test_session_new_input_costs_no_extra_conversion(converter_session):
    converter, sessions = converter_session
    converter.convert(16, 0.0)
    assert converter.convert(16, 0.1) == 2
    log = sessions[0].log
    assert ('vinp_source', 1.3, 112.0) in log and ('vinn_source', 1.2, 112.0) in log
    assert log[-1] == ('resume', 162.0)


def test_session_read_outside_valid_fails(converter_session, monkeypatch):
    converter, _ = converter_session
    monkeypatch.setattr(converterbench, 'READ_AFTER_VALID_NS', 6.0)
    with pytest.raises(spicerun.RunError):
        converter.convert(16, 0.0)


def test_trim_measure_gives_one_code_a_trial(converter_session):
    converter, sessions = converter_session
    measure_codes = converterbench.trim_measure(converter)
    assert measure_codes(8, -0.4) == [1]
    assert measure_codes(12, -0.4) == [2]
    assert 'vinp_source vinp_source 0 dc 1.249800' in sessions[0].deck


def test_production_search_on_the_session(converter_session):
    converter, sessions = converter_session
    offset_mv = 2.3

    def last_values(vectors):
        # a converter whose offset the trim cancels at 0.8 mV a step from mid-code
        code = converter.code
        effective = converter.input_v * 1e3 + offset_mv + (code - 16) * 0.8
        return levels_of(128 if effective >= 0 else 127)

    converter.convert(16, 0.0)
    sessions[0].last_values = last_values
    result = trim.search(converterbench.trim_measure(converter))
    assert result.code in (13, 14)
    assert abs(offset_mv + (result.code - 16) * 0.8) <= 0.4 + 1e-9
    reads = [entry for entry in sessions[0].log if entry[0] == 'resume' and entry[1] > 62.0]
    assert len(reads) == len(result.trials) + 1


RC_DECK = """rc
vin in 0 dc 0
r1 in out 10k
c1 out 0 1p
.save v(out) v(in)
.tran 50p 100n
.end
"""


def test_ngspice_session_alters_and_reads_the_last_values(tmp_path):
    with spicerun.Session(str(tmp_path), 'rc', RC_DECK) as session:
        session.ask(['option reltol=1e-4'])
        session.run_to(10, first=True)
        session.ask(['option reltol=1e-3'])
        session.alter('vin', 1.0)
        session.run_to(20)
        out, source, now = session.last_values(['v(out)', 'v(in)', 'time'])
    assert 20e-9 <= now <= 20.1e-9  # the first time point past the stop
    assert source == pytest.approx(1.0)
    assert out == pytest.approx(1 - 2.718281828 ** -1, abs=0.01)


def test_ngspice_session_reads_values_at_an_earlier_time(tmp_path):
    with spicerun.Session(str(tmp_path), 'rc', RC_DECK) as session:
        session.run_to(10, first=True)
        session.alter('vin', 1.0)
        session.run_to(40)
        early, late = session.values_at(['v(out)'], 20)[0], session.values_at(['v(out)'], 40)[0]
        source, out = session.values_at(['v(in)', 'v(out)'], 30)
    assert early == pytest.approx(1 - 2.718281828 ** -1, abs=0.01)
    assert late == pytest.approx(1 - 2.718281828 ** -3, abs=0.01)
    assert (source, out) == pytest.approx((1.0, 1 - 2.718281828 ** -2), abs=0.01)


@pytest.mark.parametrize('vectors, moment', [(['v(nothing)'], 5), (['v(out)'], 20), (['v(out)'], 0)])
def test_ngspice_session_values_outside_the_run_fail(tmp_path, vectors, moment):
    with spicerun.Session(str(tmp_path), 'rc', RC_DECK) as session:
        session.run_to(10, first=True)
        with pytest.raises(spicerun.RunError):
            session.values_at(vectors, moment)


def test_ngspice_session_missing_vector_fails(tmp_path):
    with spicerun.Session(str(tmp_path), 'rc', RC_DECK) as session:
        session.run_to(10, first=True)
        with pytest.raises(spicerun.RunError):
            session.last_values(['v(nothing)'])


def test_ngspice_session_error_fails(tmp_path):
    with spicerun.Session(str(tmp_path), 'rc', RC_DECK) as session:
        with pytest.raises(spicerun.RunError):
            session.alter('nothing', 1.0)


def test_ngspice_session_stop_must_advance(tmp_path):
    with spicerun.Session(str(tmp_path), 'rc', RC_DECK) as session:
        session.run_to(10, first=True)
        with pytest.raises(spicerun.RunError):
            session.run_to(5)


def test_ngspice_session_stop_past_the_end_fails(tmp_path):
    with spicerun.Session(str(tmp_path), 'rc', RC_DECK) as session:
        with pytest.raises(spicerun.RunError):
            session.run_to(200, first=True)


def test_ngspice_session_times_out(tmp_path):
    session = spicerun.Session(str(tmp_path), 'rc', RC_DECK.replace('.tran 50p 100n', '.tran 1f 1m 0 1f'), timeout=2)
    with pytest.raises(spicerun.RunError):
        session.run_to(1e6, first=True)
    assert session.process.poll() is not None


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


@pytest.mark.parametrize('lines, kind', [
    (['doAnalyses: TRAN:  Timestep too small; time = 2.98765e-07'], spicerun.TimeStepError),
    (['Error: the operating point could not be simulated', 'Transient op failed, timestep too small'],
     spicerun.OperatingPointError),
    (['Error: measure  decision  find(AT) : out of interval'], spicerun.RunError),
    (['Error: a', 'Error: b', 'Error: c', 'doAnalyses: TRAN:  Timestep too small'], spicerun.RunError),
])
def test_problem_lines_give_their_error_class(lines, kind):
    assert spicerun._problem(lines) is kind


# UNRESOLVED DECISIONS BENCH
def test_staircase_inputs():
    inputs = unresolved.staircase('-53.5 0.0625 3')
    assert [value * 256 for value in inputs] == pytest.approx([-53.5, -53.4375, -53.375])


@pytest.mark.parametrize('setting', ['', '-53.5 0.0625', '-53.5 x 3', '-53.5 0.0625 0', '-53.5 -0.0625 3',
                                     '-53.5 0.0625 3 1'])
def test_staircase_garbled_fails(setting):
    with pytest.raises(spicerun.RunError):
        unresolved.staircase(setting)


def test_window_inputs_rise_between_the_ends_about_the_b3_trip():
    inputs = [value * 256 for value in unresolved.WINDOW]
    assert inputs == sorted(inputs) and len(set(inputs)) == len(inputs)
    assert all(-54 < value < -53 for value in inputs)
    assert unresolved.ENDS[0] < unresolved.WINDOW[0] and unresolved.WINDOW[-1] < unresolved.ENDS[1]


def test_unresolved_bench_without_signoff_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith('SIGNOFF_')}
    result = subprocess.run([sys.executable, os.path.join(spicerun.ROOT, 'benches', 'unresolved.py')],
                            cwd=str(tmp_path), env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert 'max_error_lsb' not in result.stdout
