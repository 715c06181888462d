import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'benches'))
import corebench  # noqa: E402
import measure  # noqa: E402
import ripple  # noqa: E402
import spicerun  # noqa: E402

VDDD = 1.2


# DECISIONS
def test_trim_bits_msb_first():
    assert corebench.trim_bits(16) == [1, 0, 0, 0, 0]
    assert corebench.trim_bits(5) == [0, 0, 1, 0, 1]
    with pytest.raises(spicerun.RunError):
        corebench.trim_bits(32)


@pytest.mark.parametrize('level, value', [(1.2, 1), (0.81, 1), (0.79, None), (0.6, None), (0.41, None),
                                          (0.39, 0), (0.0, 0)])
def test_unresolved_levels_are_not_decisions(level, value):
    assert corebench.classify(level, VDDD) == value


def test_majority_counts_unresolved_against_both():
    assert corebench.majority([1, 1]) == 1
    assert corebench.majority([0, 0, 1]) == 0
    assert corebench.majority([1, None]) is None
    assert corebench.majority([1, 0]) is None
    assert corebench.majority([None, 0, 0]) == 0


def test_frame_splits_first_and_settled():
    frame = corebench.Frame(100.0, 1e-3, [0.0, 1.2, 1.1], VDDD)
    assert frame.first == 0
    assert frame.settled == 1
    assert frame.decision_times_ns() == [110.0, 115.0, 120.0]


# BISECTION
def drive(generator, decide):
    probe = corebench.Probe(generator)
    asked = []
    while not probe.done:
        asked.append(probe.input_v)
        probe.feed(decide(probe.input_v))
    return probe.result, asked


@pytest.mark.parametrize('trip', [-7.3, -2.05, -0.4, 0.0, 0.33, 1.9, 4.4, 9.1])
def test_bisection_follows_the_production_bisect(trip):
    def decide(value):
        return 1 if value > trip else 0
    result, asked = drive(corebench.bisection(-2.0, 2.0, 0.15), decide)
    called = []
    expected = corebench.trim.bisect(lambda value: called.append(value) or decide(value), -2.0, 2.0, 0.15, 'test')
    assert result == expected
    assert asked == called
    assert abs(result - trip) <= 0.15


def test_bisection_out_of_reach_fails():
    with pytest.raises(corebench.trim.TrimError):
        drive(corebench.bisection(-1.0, 1.0, 0.1), lambda value: 1 if value > 30.0 else 0)


def test_bisection_with_the_sign_swapped_fails():
    with pytest.raises(corebench.trim.TrimError):
        drive(corebench.bisection(-1.0, 1.0, 0.1), lambda value: 0 if value > 0.2 else 1)


# RIPPLE
def test_ripple_waveform_levels_and_edges():
    half = 0.5e9 / corebench.RIPPLE_HZ  # 13.51 ns
    assert corebench.ripple_level(0.5, delay_ns=1.0) == pytest.approx(-0.025)
    assert corebench.ripple_level(1.5, delay_ns=1.0) == pytest.approx(0.0)  # half-way up the first edge
    assert corebench.ripple_level(5.0, delay_ns=1.0) == pytest.approx(0.025)
    assert corebench.ripple_level(1.0 + half + 0.5, delay_ns=1.0) == pytest.approx(0.0)
    assert corebench.ripple_level(1.0 + half + 5.0, delay_ns=1.0) == pytest.approx(-0.025)
    assert corebench.ripple_level(1.0 + 2 * half + 5.0, delay_ns=1.0) == pytest.approx(0.025)


def test_ripple_pulse_matches_the_waveform():
    fields = corebench.ripple_pulse(delay_ns=3.0).split()
    assert [float(value) for value in fields[:2]] == [-0.025, 0.025]
    assert fields[2:5] == ['3n', '1n', '1n']
    assert float(fields[6].rstrip('n')) == pytest.approx(1e9 / 37e6, abs=1e-3)


def test_flat_window():
    assert corebench.flat_level(3.0, 7.0) == 1
    assert corebench.flat_level(15.0, 19.0) == -1
    assert corebench.flat_level(12.0, 16.0) == 0  # crosses the falling edge at 13.5 ns
    assert corebench.flat_level(0.2, 4.2) == 0  # on the first rising edge


@pytest.mark.parametrize('delay_ns, high, low', [(14.0, 2, 0), (0.3, 0, 2), (5.0, 0, 1)])
def test_binning_keeps_flat_settled_decisions(delay_ns, high, low):
    # Settled decisions at the edges 15 and 20 ns, each window 4 ns long; the first one (10 ns) is never binned.
    frames = [corebench.Frame(0.0, 0.1e-3, [1.2, 1.2, 0.0], VDDD)]
    bins = ripple.binned(frames, delay_ns)
    assert len(bins[1][1]) == high
    assert len(bins[-1][1]) == low


def test_binning_drops_unresolved_decisions():
    frames = [corebench.Frame(0.0, 0.1e-3, [1.2, 0.6, 0.0], VDDD)]
    bins = ripple.binned(frames, 14.0)
    assert bins[1] == ([0.1e-3], [0])


# SESSION
DIVIDER = """divider in steps
v1 a 0 dc 1
r1 a b 1k
r2 b 0 1k
c1 b 0 1p
.tran 10p 1u 0 100p
.end
"""


def test_session_alters_and_resumes(tmp_path):
    with spicerun.Session(str(tmp_path), 'divider', DIVIDER) as session:
        session.ask(['stop when time = 10n', 'run'])
        first = session.figures(['meas tran low find v(b) at=9n'])
        session.ask(['alter v1 dc = 3', 'stop when time = 30n', 'resume'])
        second = session.figures(['meas tran high find v(b) at=29n', 'meas tran before find v(b) at=8n'])
    assert first['low'] == pytest.approx(0.5, rel=1e-3)
    assert second['high'] == pytest.approx(1.5, rel=1e-3)
    assert second['before'] == pytest.approx(0.5, rel=1e-3)


def test_park_edge_of_the_core_deck(tmp_path):
    park = [line for line in corebench.deck(conditions(), 1.25, 16).splitlines()
            if line.split()[:1] and line.split()[0] in ('vpark', 'rpark', 'cpark')]
    assert len(park) == 3
    deck = '\n'.join(['park edge'] + park + ['.tran 5p 10n 0 10p', '.end']) + '\n'
    with spicerun.Session(str(tmp_path), 'park', deck) as session:
        session.ask(['stop when time = 1n', 'run', 'alter vpark dc = 1.2', 'stop when time = 2n', 'resume'])
        levels = session.figures(['meas tran before find v(park_source) at=0.99n',
                                  'meas tran middle find v(park_source) at=1.0173n',
                                  'meas tran after find v(park_source) at=1.2n'])
    # 1k and 25f: half-way 17 ps after the step, settled long before the next edge
    assert levels['before'] == pytest.approx(0.0, abs=1e-3)
    assert levels['middle'] == pytest.approx(0.6, abs=0.1)
    assert levels['after'] == pytest.approx(1.2, abs=1e-3)


def test_session_failed_measure_raises(tmp_path):
    with spicerun.Session(str(tmp_path), 'divider', DIVIDER) as session:
        session.ask(['stop when time = 10n', 'run'])
        with pytest.raises(spicerun.RunError):
            session.figures(['meas tran late find v(b) at=50n'])


def test_session_broken_deck_raises(tmp_path):
    with pytest.raises(spicerun.RunError):
        with spicerun.Session(str(tmp_path), 'broken', 'broken\nr1 a 0 1k\nxnone a nosuchcell\n.tran 1n 10n\n.end\n') as session:
            session.ask(['run'])


def test_session_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv('PATH', str(tmp_path))
    with pytest.raises(spicerun.RunError):
        spicerun.Session(str(tmp_path), 'divider', DIVIDER)


# SESSION BOOKKEEPING, on a stand-in comparator
class FakeSession:
    """Answers the core session's commands as a comparator with a fixed offset and an 0.8 mV trim step."""

    def __init__(self, directory, name, deck, offset_v=0.7e-3, first_extra_v=0.0, drift_v=0.0, unresolved=False):
        self.deck = deck
        self.offset_v = offset_v
        self.first_extra_v = first_extra_v
        self.drift_v = drift_v  # the settled trip moves by this from the first settled period to the next
        self.unresolved = unresolved
        self.sources = {}
        for line in deck.splitlines():
            fields = line.split()
            if len(fields) >= 5 and fields[3] == 'dc' and fields[0].startswith(('vinp', 'vinn', 'vtrim', 'vpark')):
                self.sources[fields[0]] = float(fields[4])
        self.commands = []
        self.since_park = None  # decisions since park ended
        self.reads = []  # (period after park, input) of each decision
        self.ripple_shift_v = (0.0, 0.0)  # added to the input at the low and the high ripple level
        self.ripple_delay_ns = None
        self.read_ns = None
        self.memory_v = 0.0  # a settled decision leans this far towards the previous one
        self.last = False

    def ask(self, commands):
        self.figures(commands)
        return []

    def figures(self, commands):
        self.commands += commands
        figures = {}
        for command in commands:
            fields = command.split()
            if fields[0] == 'alter' and fields[2] == 'dc':
                self.sources[fields[1]] = float(fields[4])
                if fields[1] == 'vpark':
                    self.since_park = None if float(fields[4]) > 0.6 else 0
            if command.startswith('alter @vripple[pulse]'):
                self.ripple_delay_ns = float(command.split('[')[2].split()[2].rstrip('n'))
            if fields[0] == 'meas':
                self.read_ns = float(fields[-1].split('=')[1].rstrip('n'))
                figures[fields[2]] = self.level()
        return figures

    def level(self):
        if self.since_park is None:
            raise AssertionError('decision read while parked')
        index, self.since_park = self.since_park, self.since_park + 1
        code = sum(1 << bit for bit in range(5) if self.sources['vtrim%d' % bit] > 0.6)
        effective = self.sources['vinp'] - self.sources['vinn'] + self.offset_v + (code - 16) * 0.8e-3
        self.reads.append((index, self.sources['vinp'] - self.sources['vinn']))
        if self.unresolved:
            return 0.6
        if self.ripple_delay_ns is not None:
            edge = self.read_ns + corebench.READ_NS - corebench.PERIOD_NS
            high = corebench.ripple_level(edge + 2.5, delay_ns=self.ripple_delay_ns) > 0
            effective += self.ripple_shift_v[1 if high else 0]
        if index == 0:
            effective += self.first_extra_v
        else:
            effective -= self.drift_v * min(index - 1, 1)
            effective += self.memory_v if self.last else -self.memory_v
        self.last = effective > 0
        return 1.2 if self.last else 0.0

    def close(self):
        pass


@pytest.fixture
def fake(monkeypatch):
    made = []

    def factory(offset_v=0.7e-3, first_extra_v=0.0, drift_v=0.0, unresolved=False):
        def make(directory, name, deck):
            made.append(FakeSession(directory, name, deck, offset_v, first_extra_v, drift_v, unresolved))
            return made[-1]
        monkeypatch.setattr(spicerun, 'Session', make)
        return made
    return factory


def conditions():
    return corebench.Conditions('* header', '* cells', 1.8, 1.2)


def test_session_trip_reads_the_offset(fake):
    made = fake(offset_v=0.7e-3, first_extra_v=-0.5e-3)
    with corebench.CoreSession('.', 'core', conditions(), 1.25, 16) as session:
        settled, first = session.trip(-2e-3, 2e-3)
    assert settled == pytest.approx(-0.7e-3, abs=0.1e-3)
    assert first == pytest.approx(-0.2e-3, abs=0.1e-3)
    assert made[0].commands[:2] == ['stop when time > %gn' % (corebench.START_NS + corebench.STEP_NS), 'run']


@pytest.mark.parametrize('first_extra_v, memory_v', [(0.0, 0.15e-3), (-1.4e-3, 0.0), (1.0e-3, 0.0)])
def test_trip_holds_one_input_a_frame(fake, first_extra_v, memory_v):
    made = fake(offset_v=0.4e-3, first_extra_v=first_extra_v)
    with corebench.CoreSession('.', 'core', conditions(), 1.25, 16) as session:
        made[0].memory_v = memory_v
        settled, first = session.trip(-1.2e-3, 1.2e-3)
        frames = session.frames
    assert all(len(frame.decisions) in (1, 3) for frame in frames)
    assert settled == pytest.approx(-0.4e-3, abs=0.1e-3)
    assert first == pytest.approx(-0.4e-3 - first_extra_v, abs=0.1e-3)
    if first_extra_v == 0.0:
        assert len(frames) == 5  # the first decisions' bracket comes from the settled bisection


def test_first_shift_moves_the_first_bracket(fake):
    probes = []
    for shift_v, span_v in ((2.8e-3, 0.6e-3), (0.0, None)):
        fake(offset_v=0.0, first_extra_v=-3e-3)
        with corebench.CoreSession('.', 'core', conditions(), 1.25, 16) as session:
            settled, first = session.trip(-1.2e-3, 1.2e-3, 0.15e-3, first_shift_v=shift_v, first_span_v=span_v)
            lengths = [len(frame.decisions) for frame in session.frames]
        assert settled == pytest.approx(0.0, abs=0.15e-3)
        assert first == pytest.approx(3e-3, abs=0.15e-3)
        assert lengths[:4] == [3] * 4 and set(lengths[4:]) == {1}
        probes.append(len(lengths) - 4)
    assert probes[0] == 3 < probes[1]


def test_split_settled_decisions_take_the_later_period(fake):
    fake(offset_v=0.0, drift_v=0.2e-3)
    with corebench.CoreSession('.', 'core', conditions(), 1.25, 16) as session:
        # decision 1 trips at 0 mV, decision 2 at 0.2 mV: at 0.1 mV each frame splits 1, 0
        assert session.settled(0.1e-3) == 0
        assert len(session.frames) == 2
        assert session.settled(0.3e-3) == 1
        assert session.settled(-0.1e-3) == 0
        assert len(session.frames) == 4


def test_settled_trip_between_drifting_periods(fake):
    fake(offset_v=0.0, drift_v=0.2e-3)
    with corebench.CoreSession('.', 'core', conditions(), 1.25, 16) as session:
        settled, first = session.trip(-2e-3, 2e-3)
    assert -0.1e-3 <= settled <= 0.2e-3 + 0.1e-3
    assert first == pytest.approx(0.0, abs=0.1e-3)


def test_unresolved_decisions_are_no_decision(fake):
    fake(unresolved=True)
    with corebench.CoreSession('.', 'core', conditions(), 1.25, 16) as session:
        with pytest.raises(spicerun.RunError):
            session.settled(0.3e-3)
        assert session.unresolved == 6


def test_unresolved_first_decision_fails_the_trip(fake):
    fake(unresolved=True)
    with corebench.CoreSession('.', 'core', conditions(), 1.25, 16) as session:
        with pytest.raises((measure.MeasureError, spicerun.RunError)):
            session.trip(-1e-3, 1e-3)


def test_metastable_first_decision_is_counted_and_taken_again_nearby(fake, monkeypatch):
    level = FakeSession.level

    def metastable(self):
        inputs = self.sources['vinp'] - self.sources['vinn']
        if self.since_park == 0 and inputs > 2e-3 and not any(value > 2e-3 for _, value in self.reads):
            self.reads.append((0, inputs))
            self.since_park += 1
            return 0.6
        return level(self)
    monkeypatch.setattr(FakeSession, 'level', metastable)
    made = fake(offset_v=0.0, first_extra_v=-3e-3)
    with corebench.CoreSession('.', 'core', conditions(), 1.25, 16) as session:
        settled, first = session.trip(-1.2e-3, 1.2e-3, 0.15e-3, first_shift_v=2.9e-3, first_span_v=0.3e-3)
        assert session.unresolved == 1
    probed = [value for index, value in made[0].reads if value > 2e-3]
    assert probed[1] == pytest.approx(probed[0] + 0.15e-3 / 4, abs=1e-6)
    assert first == pytest.approx(3e-3, abs=0.15e-3)
    assert settled == pytest.approx(0.0, abs=0.15e-3)


def test_session_trip_with_a_negative_offset_and_other_code(fake):
    fake(offset_v=-1.3e-3)
    with corebench.CoreSession('.', 'core', conditions(), 1.25, 16) as session:
        settled, _ = session.trip(-2e-3, 2e-3, code=18)
    assert settled == pytest.approx(1.3e-3 - 1.6e-3, abs=0.1e-3)


def test_session_changes_trim_only_when_the_code_changes(fake):
    made = fake()
    with corebench.CoreSession('.', 'core', conditions(), 1.25, 16) as session:
        session.frame(0.0, code=16)
        session.frame(0.0, code=17)
        session.frame(0.0, code=17)
    alters = [command for command in made[0].commands if command.startswith('alter vtrim')]
    assert alters == ['alter vtrim%d dc = %g' % (bit, value) for bit, value in zip((4, 3, 2, 1, 0), (1.2, 0, 0, 0, 1.2))]


def test_park_lasts_two_periods_and_the_first_input_comes_inside_it(fake):
    made = fake()
    with corebench.CoreSession('.', 'core', conditions(), 1.25, 16) as session:
        start = session.next_edge_ns()
        session.frame(1e-3)
    commands = made[0].commands
    high = commands.index('alter vpark dc = 1.2', commands.index('stop when time > %gn' % (start + corebench.STEP_NS)))
    low = commands.index('alter vpark dc = 0', high)
    stops = [command for command in commands[high:low] if command.startswith('stop')]
    assert stops == ['stop when time > %gn' % (start + corebench.CHANGE_NS),
                     'stop when time > %gn' % (start + 5 + corebench.STEP_NS),
                     'stop when time > %gn' % (start + 10 + corebench.STEP_NS)]
    assert commands.index('alter vinp dc = %.7f' % (1.25 + 0.5e-3)) == commands.index(stops[0]) + 2


def test_session_frames_follow_each_other(fake):
    made = fake()
    with corebench.CoreSession('.', 'core', conditions(), 1.25, 16) as session:
        first = session.frame(1e-3)
        second = session.frame(1e-3)
    assert second.start_ns - first.start_ns == corebench.FRAME_PERIODS * corebench.PERIOD_NS
    reads = [command for command in made[0].commands if command.startswith('meas')]
    assert reads[3].endswith('at=%gn' % (first.start_ns + 15 - corebench.READ_NS))
    assert first.settled == 1


def test_production_search_on_the_stand_in(fake):
    fake(offset_v=2.5e-3)
    with corebench.CoreSession('.', 'core', conditions(), 1.25, 16) as session:
        result = corebench.trim.search(session.trim_measure(), resolution_mv=0.1)
    assert result.code in (13, 12)
    assert abs(2.5 + (result.code - 16) * 0.8) <= 0.4 + 0.1


def test_missing_decision_fails(fake, monkeypatch):
    fake()
    with corebench.CoreSession('.', 'core', conditions(), 1.25, 16) as session:
        monkeypatch.setattr(session.session, 'figures', lambda commands: {'decision0': 1.2})
        with pytest.raises(spicerun.RunError):
            session.frame(0.0)


def test_first_decision_far_from_the_settled_ones(fake):
    fake(offset_v=0.7e-3, first_extra_v=-5e-3)
    with corebench.CoreSession('.', 'core', conditions(), 1.25, 16) as session:
        settled, first = session.trip(-1e-3, 1e-3)
    assert settled == pytest.approx(-0.7e-3, abs=0.1e-3)
    assert first == pytest.approx(4.3e-3, abs=0.1e-3)


def test_first_decision_out_of_reach_fails(fake):
    fake(offset_v=0.7e-3, first_extra_v=-80e-3)
    with corebench.CoreSession('.', 'core', conditions(), 1.25, 16) as session:
        with pytest.raises(measure.MeasureError):
            session.trip(-1e-3, 1e-3)


# RIPPLE LEVELS, on the stand-in
@pytest.mark.parametrize('low_v, high_v', [(0.0, 0.0), (-0.5e-3, 0.3e-3), (0.9e-3, 0.2e-3)])
def test_ripple_trips_follow_each_level(fake, low_v, high_v):
    made = fake(offset_v=0.4e-3)
    with corebench.CoreSession('.', 'core', conditions(), 1.25, 16, periods=ripple.PERIODS) as session:
        clean, _ = session.trip(-ripple.REACH_V, ripple.REACH_V)
        made[0].ripple_shift_v = (low_v, high_v)
        trips, bins = ripple.ripple_trips(session, clean)
        lengths = {len(frame.decisions) for frame in session.frames[-7:]}
        clean_frames = len(session.frames) - 7
    assert clean == pytest.approx(-0.4e-3, abs=0.1e-3)
    assert trips[-1] == pytest.approx(-0.4e-3 - low_v, abs=0.1e-3)
    assert trips[1] == pytest.approx(-0.4e-3 - high_v, abs=0.1e-3)
    assert all(len(values) >= ripple.LEAST_DECISIONS for _, values in bins.values())
    assert lengths == {1 + ripple.LEVEL_PERIODS}


def test_ripple_staircase_holds_one_level_a_frame(fake):
    made = fake(offset_v=0.0)
    with corebench.CoreSession('.', 'core', conditions(), 1.25, 16, periods=ripple.PERIODS) as session:
        made[0].ripple_shift_v = (0.0, 0.2e-3)
        ripple.ripple_trips(session, 0.0)
        frames = session.frames
    assert sorted(round(frame.input_v * 1e4) for frame in frames) == list(range(-3, 4))
    assert {len(frame.decisions) for frame in frames} == {1 + ripple.LEVEL_PERIODS}


def test_ripple_level_out_of_reach_fails(fake):
    made = fake(offset_v=0.0)
    with corebench.CoreSession('.', 'core', conditions(), 1.25, 16, periods=ripple.PERIODS) as session:
        made[0].ripple_shift_v = (0.0, 20e-3)
        with pytest.raises(measure.MeasureError):
            ripple.ripple_trips(session, 0.0)


@pytest.mark.parametrize('line', ['/x/core.sp: No such file or directory',
                                  'No circuit loaded. Stopping is not possible.'])
def test_session_problem_lines(line):
    assert spicerun.PROBLEM.search(line)


def test_time_step_stop_replays_on_another_trajectory(fake, monkeypatch):
    made = fake(offset_v=0.3e-3)
    with corebench.CoreSession('.', 'core', conditions(), 1.25, 16) as session:
        session.frame(1e-3)
        first = made[0]
        answer = first.figures

        def stopped(commands):
            if any(command.startswith('meas') for command in commands):
                raise spicerun.TimeStepError('core failed: doAnalyses: TRAN:  Timestep too small; time = 1e-07')
            return answer(commands)
        monkeypatch.setattr(first, 'figures', stopped)
        frame = session.frame(-1e-3)
    assert len(made) == 2
    assert corebench.RETRY_TRANS[0] in made[1].deck and corebench.TRAN not in made[1].deck
    assert frame.decisions == [0, 0, 0]
    replayed = [command for command in made[1].commands if command.startswith('alter vinp')]
    assert replayed == ['alter vinp dc = %.7f' % (1.25 + 0.5e-3), 'alter vinp dc = %.7f' % (1.25 - 0.5e-3)]


def test_time_step_stop_on_every_trajectory_fails(fake, monkeypatch):
    made = fake()

    def stopped(commands):
        raise spicerun.TimeStepError('core failed: doAnalyses: TRAN:  Timestep too small; time = 1e-07')
    with corebench.CoreSession('.', 'core', conditions(), 1.25, 16) as session:
        monkeypatch.setattr(made[0], 'figures', stopped)
        monkeypatch.setattr(FakeSession, 'figures', lambda self, commands: stopped(commands))
        with pytest.raises(spicerun.RunError, match='Timestep too small'):
            session.frame(0.0)
    assert len(made) == 1 + len(corebench.RETRY_TRANS)
    assert all(corebench.RETRY_TRANS[index] in fake.deck for index, fake in enumerate(made[1:]))
    assert all(corebench.TRAN not in fake.deck for fake in made[1:])


def test_other_run_errors_are_not_replayed(fake, monkeypatch):
    made = fake()
    with corebench.CoreSession('.', 'core', conditions(), 1.25, 16) as session:
        monkeypatch.setattr(made[0], 'figures', lambda commands: (_ for _ in ()).throw(spicerun.RunError('core: ngspice has exited')))
        with pytest.raises(spicerun.RunError, match='exited'):
            session.frame(0.0)
    assert len(made) == 1


@pytest.mark.parametrize('lean_v, fails', [(0.1e-3, False), (0.4e-3, False), (0.45e-3, True)])
def test_first_decisions_crossing_within_the_resolution(fake, monkeypatch, lean_v, fails):
    fake(offset_v=0.0)
    with corebench.CoreSession('.', 'core', conditions(), 1.25, 16) as session:
        def bisect(decide, low, high, resolution, what):
            # a first decision of 1 below one of 0, lean_v apart
            session.frames.append(corebench.Frame(0.0, -lean_v / 2, [1.2, 1.2, 1.2], 1.2))
            session.frames.append(corebench.Frame(0.0, lean_v / 2, [0.0, 0.0, 0.0], 1.2))
            return 0.0
        monkeypatch.setattr(corebench.trim, 'bisect', bisect)
        if fails:
            with pytest.raises(measure.MeasureError, match='not monotonic'):
                session.trip(-1e-3, 1e-3, 0.15e-3)
        else:
            assert session.trip(-1e-3, 1e-3, 0.15e-3) == (0.0, pytest.approx(0.0, abs=1e-12))


# OFFSET BENCH READINGS
import offset  # noqa: E402


def test_settled_decisions_are_not_taken_twice(fake):
    fake(offset_v=0.0)
    with corebench.CoreSession('.', 'core', conditions(), 1.25, 16) as session:
        assert session.settled(0.3e-3) == 1
        frames = len(session.frames)
        assert session.settled(0.3e-3) == 1
        assert len(session.frames) == frames
        session.set(code=17)
        session.settled(0.3e-3)
        assert len(session.frames) == frames + 1


def test_searched_bracket_from_the_found_code():
    result = corebench.trim.TrimResult(18, 0.1, 0.7, [(16, -0.35, 1), (18, -0.35, 0), (18, 0.875, 1),
                                                      (18, 0.26, 1), (18, -0.04, 0), (19, -0.35, 1)], False)
    assert offset.searched_bracket(result) == (pytest.approx(-0.04e-3), pytest.approx(0.26e-3))
    result.trials = [(18, -0.35, 0), (19, -0.35, 1)]
    assert offset.searched_bracket(result) is None
    result.trials = [(18, 0.3, 0), (18, 0.1, 1)]
    assert offset.searched_bracket(result) is None


@pytest.mark.parametrize('offset_v', [3.1e-3, -5.3e-3, 0.2e-3])
def test_readings_after_the_search(fake, offset_v):
    # A 0.8 mV step against the 0.7 mV that the bench assumes: the before bracket still holds it.
    fake(offset_v=offset_v, first_extra_v=0.3e-3)
    with corebench.CoreSession('.', 'core', conditions(), 1.25, 16) as session:
        result = corebench.trim.search(session.trim_measure(), resolution_mv=offset.SEARCH_RESOLUTION_MV)
        searched = len(session.frames)
        before, after = offset.readings(session, result, offset.searched_bracket(result))
    residual_v = offset_v + (result.code - 16) * 0.8e-3
    assert before[0] == pytest.approx(-offset_v, abs=offset.BEFORE_RESOLUTION_V)
    assert before[1] == pytest.approx(-offset_v - 0.3e-3, abs=offset.BEFORE_RESOLUTION_V)
    (settled, first), (last,) = after
    assert settled == pytest.approx(-residual_v, abs=offset.AFTER_RESOLUTION_V)
    assert first == pytest.approx(-residual_v - 0.3e-3, abs=offset.AFTER_RESOLUTION_V)
    assert last == pytest.approx(-residual_v, abs=offset.AFTER_RESOLUTION_V)
    assert len(session.frames) - searched <= 20


def test_settled_trip_reads_no_first_decision_alone(fake):
    fake(offset_v=0.4e-3, first_extra_v=-1.0e-3)
    with corebench.CoreSession('.', 'core', conditions(), 1.25, 16) as session:
        assert session.settled_trip(-1.2e-3, 1.2e-3) == pytest.approx(-0.4e-3, abs=0.1e-3)
        assert {len(frame.decisions) for frame in session.frames} == {3}
