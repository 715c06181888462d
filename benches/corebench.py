import os
import sys

import measure
import spicerun
from spicerun import trim_bits

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'model'))
import trim  # noqa: E402

PERIOD_NS = 5.0
START_NS = 5.0  # first rising clk edge
PARK_PERIODS = 2  # parked as in the converter: sample is high for two periods
FRAME_PERIODS = 5  # two parked, then the first decision and two settled ones
WARM_FRAMES = 1  # V_tr and nbias settle within 30 ns of the clock's start
LOGIC_DELAY_NS = 0.3  # sample leaves the SAR logic this long after the edge
STEP_NS = LOGIC_DELAY_NS - 0.025  # park switches this long after an edge, as the logic's sample output does
CHANGE_NS = 1.0  # the first decision's input and the trim change this long after the edge that starts a frame
READ_NS = 0.1  # decp is read this long before the edge that ends its period
RESOLUTION_MV = 0.1  # bisection resolution of the offset readings
LEAN_V = 0.2e-3  # a decision leans up to about 0.15 mV towards the decisions before it
# A looser reltol cut a sample's CPU time by 10 to 24% with the same readings at tt and fast and
# within a resolution step at slow.
TRAN = '.tran 10p 1m 0 50p\n.options reltol=2e-3'
# other trajectories, in turn, for a session stopped by a time step too small
RETRY_TRANS = ('.tran 10p 1m 0 50p', '.tran 10p 1m 0 90p', '.tran 10p 1m 0 50p\n.options reltol=3e-4')
RIPPLE_HZ = 37e6
RIPPLE_VPP = 0.05
RIPPLE_EDGE_NS = 1.0
STDCELLS = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.ref', 'sg13g2_stdcell',
                        'spice', 'sg13g2_stdcell.spice')


class Conditions:
    def __init__(self, header, netlist, vdd, vddd):
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.vddd = vddd


def at_corner(corner):
    return Conditions(corner.header, corner.netlist, corner.vdd, corner.vddd)


def at_search(corner):
    """The same die at the production trim conditions: 27 C and nominal supplies."""
    return Conditions(corner.search_header(), corner.netlist, spicerun.SEARCH_VDD, spicerun.SEARCH_VDDD)


def classify(level, vddd):
    """1 or 0 for a resolved decp level, None for one that has not left the middle third."""
    if level > 2 * vddd / 3:
        return 1
    if level < vddd / 3:
        return 0
    return None


def majority(values):
    """1 or 0 where more than half of the decisions agree; an unresolved decision counts against both."""
    values = list(values)
    if sum(1 for value in values if value == 1) * 2 > len(values):
        return 1
    if sum(1 for value in values if value == 0) * 2 > len(values):
        return 0
    return None


class Frame:
    """Decisions of one frame at one input: the first after park, then the settled ones."""

    def __init__(self, start_ns, input_v, levels, vddd, code=None, common_mode=None):
        self.start_ns = start_ns
        self.input_v = input_v
        self.code = code
        self.common_mode = common_mode
        self.levels = levels
        self.decisions = [classify(level, vddd) for level in levels]

    @property
    def first(self):
        return self.decisions[0]

    @property
    def settled(self):
        return majority(self.decisions[1:])

    def decision_times_ns(self):
        """Edge that starts each decision's period."""
        return [self.start_ns + (PARK_PERIODS + index) * PERIOD_NS for index in range(len(self.levels))]


def bisection(low, high, resolution):
    """trim.bisect as a generator: yields each input to try, is sent its decision, returns the trip point.

    A bracket that is the resolution wide but for rounding counts as resolved, which saves a frame
    where the span is a power of two times the resolution.
    """
    for _ in range(trim.WIDENINGS + 1):
        seen_low = seen_high = False
        bottom, top = low, high
        while top - bottom > resolution * (1 + 1e-9):
            middle = 0.5 * (bottom + top)
            if (yield middle):
                top, seen_high = middle, True
            else:
                bottom, seen_low = middle, True
        width = high - low
        if not seen_low and (yield low) != 0:
            low, high = low - width, low + resolution
            continue
        if not seen_high and (yield high) != 1:
            low, high = high - resolution, high + width
            continue
        return 0.5 * (bottom + top)
    raise trim.TrimError('no trip between %.3f and %.3f mV' % (low * 1e3, high * 1e3))


class Probe:
    """A bisection driven from outside: the input it asks for next, and its result once done."""

    def __init__(self, generator):
        self.generator = generator
        self.result = None
        self.input_v = next(generator)

    @property
    def done(self):
        return self.input_v is None

    def feed(self, value):
        try:
            self.input_v = self.generator.send(value)
        except StopIteration as stop:
            self.input_v = None
            self.result = stop.value


def deck(conditions, common_mode, code):
    lines = ['Hipsar comparator core, parked frames', conditions.header,
             conditions.netlist, '.include %s' % STDCELLS,
             '.include %s' % os.path.join(spicerun.ROOT, 'spice', 'hipsar_core.spice'),
             '.options method=gear rshunt=1e10']
    lines += [
        '* SUPPLIES AND BIAS',
        'vdda_source vdda_source 0 dc %g' % conditions.vdd,
        'vripple vdda vdda_source pulse(0 0 0 1n 1n 10n 20n)',
        'vddd vddd 0 dc %g' % conditions.vddd,
        'vlogic vlogic 0 dc %g' % conditions.vddd,
        'ibias vdda ibias 10u',
        '* CLOCK AND PARK',
        'vclk clk_source 0 pulse(0 %g %gn 50p 50p 2.45n 5n)' % (conditions.vddd, START_NS - 0.025),
        'rclk clk_source clk 50',
        # park is switched between periods so that a frame can have any length;
        # 1k and 25f give about the 50 ps edge of a pulse source
        'vpark park_drive 0 dc 0',
        'rpark park_drive park_source 1k',
        'cpark park_source 0 25f',
        'xpark park park_source vlogic 0 sg13g2_buf_1',
        '* TRIM PINS',
    ]
    for bit, value in zip((4, 3, 2, 1, 0), trim_bits(code)):
        lines.append('vtrim%d trim%d_source 0 dc %g' % (bit, bit, value * conditions.vddd))
        lines.append('rtrim%d trim%d_source trim[%d] 1k' % (bit, bit, bit))
    lines += [
        '* INPUTS: 100 Ohm source, top plate of the array',
        'vinp inp_source 0 dc %.7f' % common_mode,
        'vinn inn_source 0 dc %.7f' % common_mode,
        'rinp inp_source inp 100',
        'rinn inn_source inn 100',
        'cinp inp 0 0.77p',
        'cinn inn 0 0.77p',
        '* LOGIC LOAD',
        'xloadp loadp decp vlogic 0 sg13g2_buf_1',
        'xloadn loadn decn vlogic 0 sg13g2_buf_1',
        'xcore inp inn clk park trim[4] trim[3] trim[2] trim[1] trim[0] ibias decp decn vdda vddd vdda vddd 0 hipsar_core',
        '.save v(decp)',
        TRAN,
        '.end',
    ]
    return '\n'.join(lines) + '\n'


class CoreSession:
    """The core in one transient, driven a period at a time: trim and input change while it is parked."""

    def __init__(self, directory, name, conditions, common_mode, code, periods=FRAME_PERIODS):
        self.conditions = conditions
        self.common_mode = common_mode
        self.code = code
        self.settled_periods = periods - PARK_PERIODS - 1
        self.frames = []
        self.decided = {}  # settled decisions by trim code, common mode and input
        self.pending = []
        self.unresolved = 0
        self.applied = (0.0, common_mode)  # differential input and common mode at the pins
        self.next = 0  # period that starts at the next edge
        self.directory = directory
        self.name = name
        self.history = []  # commands of every period run so far
        self.retries = 0
        self.text = deck(conditions, common_mode, code)
        try:
            self.session = self._start(directory, name, self.text)
        except spicerun.OperatingPointError:
            # A few mismatch samples leave the latch's npn13G2 without an initial solution.
            self.text = self.text.replace('\n.end\n', '\n.options gmin=1e-10\n.end\n')
            self.session = self._start(directory, name + '_gmin', self.text)
        for _ in range(WARM_FRAMES):
            self.frame(0.0, record=False)

    def edge_ns(self, period):
        return START_NS + period * PERIOD_NS

    def next_edge_ns(self):
        """Edge that starts the next period, and the next frame where one is started."""
        return self.edge_ns(self.next)

    def _start(self, directory, name, text):
        session = spicerun.Session(directory, name, text)
        try:
            session.ask(['stop when time > %gn' % (self.edge_ns(0) + STEP_NS), 'run'])
        except spicerun.RunError:
            session.close()
            raise
        return session

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def set(self, code=None, common_mode=None):
        """Trim code and common mode for the frames that follow."""
        if code is not None and code != self.code:
            for bit, value in zip((4, 3, 2, 1, 0), trim_bits(code)):
                self.pending.append('alter vtrim%d dc = %g' % (bit, value * self.conditions.vddd))
            self.code = code
        if common_mode is not None:
            self.common_mode = common_mode

    def _inputs(self, input_v):
        """Alters for this input at the present common mode, none where the pins already hold it."""
        if self.applied == (input_v, self.common_mode):
            return []
        self.applied = (input_v, self.common_mode)
        return ['alter vinp dc = %.7f' % (self.common_mode + input_v / 2),
                'alter vinn dc = %.7f' % (self.common_mode - input_v / 2)]

    # A stop on time = t was passed over now and then at reltol 2e-3, and the transient ran on to the
    # session's time-out. A stop on time > t holds at the first time point after t, and the stops
    # before it are deleted, since they would hold again at once.
    def _period(self, commands, changes=(), read=False):
        """Runs the period from the next edge with the commands at its start and the changes CHANGE_NS
        into it; returns decp at its end where read. The transient stops STEP_NS after every edge."""
        start = self.edge_ns(self.next)
        asked = list(commands)
        if changes:
            asked += ['delete all', 'stop when time > %gn' % (start + CHANGE_NS), 'resume'] + list(changes)
        asked += ['delete all', 'stop when time > %gn' % (start + PERIOD_NS + STEP_NS), 'resume']
        if read:
            asked.append('meas tran decision find v(decp) at=%gn' % (start + PERIOD_NS - READ_NS))
        figures = self._ask(asked)
        self.next += 1
        if not read:
            return None
        if 'decision' not in figures:
            raise spicerun.RunError('decision of the period at %.1f ns was not measured' % start)
        return figures['decision']

    def _ask(self, commands):
        while True:
            try:
                figures = self.session.figures(commands)
                break
            except spicerun.TimeStepError as problem:
                self._replay(problem)
        self.history.append(commands)
        return figures

    def _replay(self, problem):
        """Starts again on the next trajectory and runs the periods so far once more.

        The latch's npn13G2 now and then stops a transient with a time step too small at one point
        of one trajectory; the same periods pass on another. A stop on the last one fails the session.
        """
        while self.retries < len(RETRY_TRANS):
            tran = RETRY_TRANS[self.retries]
            self.retries += 1
            self.session.close()
            try:
                self.session = self._start(self.directory, '%s_retry%d' % (self.name, self.retries),
                                           self.text.replace(TRAN, tran))
                for commands in self.history:
                    self.session.figures(commands)
                return
            except spicerun.TimeStepError as again:
                problem = again
        raise problem

    def frame(self, input_v, code=None, common_mode=None, ripple=None, periods=None, record=True):
        """Parks the core and runs one frame at this input: the first decision, then the session's
        number of settled ones, or periods of them."""
        self.set(code, common_mode)
        changes, self.pending = self.pending, []
        changes += self._inputs(input_v)
        if ripple is not None:
            changes.append('alter @vripple[pulse] = [ %s ]' % ripple)

        start = self.edge_ns(self.next)
        self._period(['alter vpark dc = %g' % self.conditions.vddd], changes)
        for _ in range(PARK_PERIODS - 1):
            self._period([])
        levels = [self._period(['alter vpark dc = 0'], read=True)]
        for _ in range(self.settled_periods if periods is None else periods):
            levels.append(self._period([], read=True))

        frame = Frame(start, input_v, levels, self.conditions.vddd, self.code, self.common_mode)
        if record:
            self.unresolved += frame.decisions.count(None)
            self.frames.append(frame)
        return frame

    def settled(self, input_v, code=None, common_mode=None):
        """Majority of the settled decisions of a frame at this input; one more frame where there is none.
        A decision already taken at this code, common mode and input is not taken again."""
        self.set(code, common_mode)
        key = (self.code, round(self.common_mode, 6), round(input_v, 9))
        if key not in self.decided:
            self.decided[key] = self._settled(input_v)
        return self.decided[key]

    def _settled(self, input_v):
        resolved = []
        for _ in range(2):
            frame = self.frame(input_v)
            if frame.settled is not None:
                return frame.settled
            resolved += [value for value in frame.decisions[1:] if value is not None]
        # Where the trip point still moves from one settled period to the next by more than the
        # input step, the two frames split; the input then lies at the trip within that movement.
        value = majority(resolved)
        if value is None and resolved:
            value = resolved[-1]
        if value is None:
            raise spicerun.RunError('no resolved settled decision at %.3f mV, trim code %d'
                                    % (input_v * 1e3, self.code))
        return value

    def trim_measure(self):
        """Output codes for the production search: the settled decisions read as the MSB of a code."""
        def measure_codes(code, input_mv):
            return [128 if self.settled(input_mv * 1e-3, code) else 127]
        return measure_codes

    def settled_trip(self, low_v, high_v, resolution_v=RESOLUTION_MV * 1e-3, code=None, common_mode=None):
        """Trip point of the settled decisions alone, by bisection, with no frame for the first decision."""
        self.set(code, common_mode)
        return trim.bisect(self.settled, low_v, high_v, resolution_v, 'trim code %d' % self.code)

    def trip(self, low_v, high_v, resolution_v=RESOLUTION_MV * 1e-3, code=None, common_mode=None,
             first_shift_v=0.0, first_span_v=None):
        """Trip points of the settled decisions by bisection, and of the first decision after park.

        The first decision's bracket comes from the frames at this code and common mode where their
        first decisions change sign, else it lies first_span_v (half the settled bracket) either side
        of the settled trip moved by first_shift_v, and widens as the settled one does. Frames that
        read the first decision alone end with it, and decisions already read are not read again.
        """
        self.set(code, common_mode)
        start = len(self.frames)
        settled = self.settled_trip(low_v, high_v, resolution_v)

        earlier = [frame for frame in self.frames[:start]
                   if frame.code == self.code and frame.common_mode == self.common_mode]
        known = {frame.input_v: frame.first for frame in earlier + self.frames[start:] if frame.first is not None}
        zeros = [value for value, first in known.items() if first == 0]
        ones = [value for value, first in known.items() if first == 1]
        if zeros and ones and max(zeros) >= min(ones):
            # A decision leans towards the ones before it, so first decisions taken after frames of
            # other inputs may cross by twice that lean; the trip is then their middle.
            if max(zeros) - min(ones) > max(resolution_v, 2 * LEAN_V):
                raise measure.MeasureError('first decisions after park are not monotonic: 0 at %.3f mV, 1 at %.3f mV'
                                           % (max(zeros) * 1e3, min(ones) * 1e3))
            return settled, 0.5 * (max(zeros) + min(ones))
        if zeros and ones:
            first = Probe(bisection(max(zeros), min(ones), resolution_v))
        else:
            span = 0.5 * (high_v - low_v) if first_span_v is None else first_span_v
            first = Probe(bisection(settled + first_shift_v - span, settled + first_shift_v + span, resolution_v))
        while not first.done:
            if first.input_v in known:
                value = known[first.input_v]
            else:
                value = self._first(first.input_v, resolution_v)
            try:
                first.feed(value)
            except trim.TrimError as problem:
                raise measure.MeasureError('first decision after park: %s' % problem) from None
        return settled, first.result

    def _first(self, input_v, resolution_v):
        """The first decision after park at this input, from a frame that ends with it."""
        value = self.frame(input_v, periods=0).first
        if value is not None:
            return value

        # An unresolved level counts as an error and is no decision. The input then lies within the
        # latch's metastable window of the trip, so a frame a quarter of the resolution away answers.
        value = self.frame(input_v + resolution_v / 4, periods=0).first
        if value is None:
            raise measure.MeasureError('first decision after park unresolved at %.3f mV' % (input_v * 1e3))
        return value


def ripple_pulse(vpp=RIPPLE_VPP, hz=RIPPLE_HZ, delay_ns=0.0):
    half_ns = 0.5e9 / hz
    return '%g %g %gn %gn %gn %.4fn %.4fn' % (-vpp / 2, vpp / 2, delay_ns, RIPPLE_EDGE_NS, RIPPLE_EDGE_NS,
                                           half_ns - RIPPLE_EDGE_NS, 2 * half_ns)


def ripple_level(time_ns, vpp=RIPPLE_VPP, hz=RIPPLE_HZ, delay_ns=0.0):
    """Ripple added to vdda at this time: the pulse source's own waveform."""
    if time_ns < delay_ns:
        return -vpp / 2
    half_ns = 0.5e9 / hz
    phase = (time_ns - delay_ns) % (2 * half_ns)
    if phase < RIPPLE_EDGE_NS:
        return -vpp / 2 + vpp * phase / RIPPLE_EDGE_NS
    if phase < half_ns:
        return vpp / 2
    if phase < half_ns + RIPPLE_EDGE_NS:
        return vpp / 2 - vpp * (phase - half_ns) / RIPPLE_EDGE_NS
    return -vpp / 2


def flat_level(start_ns, stop_ns, vpp=RIPPLE_VPP, hz=RIPPLE_HZ, delay_ns=0.0, points=41):
    """+1 or -1 where the ripple stays at its high or low level over the window, else 0."""
    values = [ripple_level(start_ns + (stop_ns - start_ns) * index / (points - 1), vpp, hz, delay_ns)
              for index in range(points)]
    if all(value == vpp / 2 for value in values):
        return 1
    if all(value == -vpp / 2 for value in values):
        return -1
    return 0


def scrambled(levels):
    """Bit-reversed order, so that neighbouring frames rarely carry neighbouring inputs."""
    width = max(1, (len(levels) - 1).bit_length())
    order = sorted(range(len(levels)), key=lambda index: int(format(index, '0%db' % width)[::-1], 2))
    return [levels[index] for index in order]
