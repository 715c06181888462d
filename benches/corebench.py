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
WARM_FRAMES = 2  # replica and bias settle from the clock's start
LOGIC_DELAY_NS = 0.3  # sample leaves the SAR logic this long after the edge
CHANGE_NS = 1.0  # inputs and trim change this long after the edge that starts a frame
READ_NS = 0.1  # decp is read this long before the edge that ends its period
RESOLUTION_MV = 0.1  # bisection resolution of the offset readings
FIRST_WIDENINGS = 4  # the first decision's trip is looked for up to 16 times the bracket away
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
    """Decisions of one frame: the first after park, then the settled ones."""

    def __init__(self, start_ns, input_v, levels, vddd):
        self.start_ns = start_ns
        self.input_v = input_v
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


def deck(conditions, common_mode, code, periods=FRAME_PERIODS):
    lines = ['Hipsar comparator core, parked frames of %d periods' % periods, conditions.header,
             conditions.netlist, '.include %s' % STDCELLS,
             '.include %s' % os.path.join(spicerun.ROOT, 'spice', 'hipsar_core.spice'),
             '.options method=gear rshunt=1e10']
    park_width = PARK_PERIODS * PERIOD_NS - 0.05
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
        'vpark park_source 0 pulse(0 %g %gn 50p 50p %gn %gn)' % (
            conditions.vddd, START_NS + LOGIC_DELAY_NS - 0.025, park_width, periods * PERIOD_NS),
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
        '.tran 10p 1m 0 100p',
        '.end',
    ]
    return '\n'.join(lines) + '\n'


class CoreSession:
    """The core in one transient, driven frame by frame: trim and input change while it is parked."""

    def __init__(self, directory, name, conditions, common_mode, code, periods=FRAME_PERIODS):
        self.conditions = conditions
        self.common_mode = common_mode
        self.code = code
        self.periods = periods
        self.frames = []
        self.pending = []
        self.unresolved = 0
        text = deck(conditions, common_mode, code, periods)
        try:
            self.session = self._start(directory, name, text)
        except spicerun.OperatingPointError:
            # A few mismatch samples leave the latch's npn13G2 without an initial solution.
            self.session = self._start(directory, name + '_gmin', text.replace('\n.end\n', '\n.options gmin=1e-10\n.end\n'))
        self.index = WARM_FRAMES

    def frame_start(self, index):
        return START_NS + index * self.periods * PERIOD_NS

    def _start(self, directory, name, text):
        session = spicerun.Session(directory, name, text)
        try:
            session.ask(['stop when time = %gn' % (self.frame_start(WARM_FRAMES) + CHANGE_NS), 'run'])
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

    def frame(self, input_v, code=None, common_mode=None, ripple=None):
        """Runs one frame at this input; returns its decisions."""
        self.set(code, common_mode)
        commands, self.pending = self.pending, []
        commands.append('alter vinp dc = %.7f' % (self.common_mode + input_v / 2))
        commands.append('alter vinn dc = %.7f' % (self.common_mode - input_v / 2))
        if ripple is not None:
            commands.append('alter @vripple[pulse] = [ %s ]' % ripple)

        start = self.frame_start(self.index)
        commands.append('stop when time = %gn' % (self.frame_start(self.index + 1) + CHANGE_NS))
        commands.append('resume')
        reads = [start + (period + 1) * PERIOD_NS - READ_NS for period in range(PARK_PERIODS, self.periods)]
        for number, time in enumerate(reads):
            commands.append('meas tran decision%d find v(decp) at=%gn' % (number, time))
        figures = self.session.figures(commands)
        try:
            levels = [figures['decision%d' % number] for number in range(len(reads))]
        except KeyError as missing:
            raise spicerun.RunError('decision %s of frame %d was not measured' % (missing, self.index)) from None

        frame = Frame(start, input_v, levels, self.conditions.vddd)
        self.unresolved += frame.decisions.count(None)
        self.frames.append(frame)
        self.index += 1
        return frame

    def settled(self, input_v, code=None, common_mode=None):
        """Majority of the settled decisions at this input; one more frame where there is none."""
        resolved = []
        for _ in range(2):
            frame = self.frame(input_v, code, common_mode)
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

    def trip(self, low_v, high_v, resolution_v=RESOLUTION_MV * 1e-3, code=None, common_mode=None):
        """Trip point of the settled decisions by bisection, and of the first decision after park
        from the same frames, refined where they leave it wider than the resolution."""
        self.set(code, common_mode)
        start = len(self.frames)
        settled_trip = trim.bisect(self.settled, low_v, high_v, resolution_v, 'trim code %d' % self.code)

        # The first decision after park may trip far from the settled ones: look outwards first.
        reach = max(high_v - low_v, 1e-3)
        for _ in range(FIRST_WIDENINGS):
            try:
                low_v, high_v = first_bracket(self.frames[start:])
                break
            except measure.MeasureError:
                ones = [frame.first for frame in self.frames[start:] if frame.first is not None]
                if not ones or not all(value == ones[0] for value in ones):
                    raise
                reach *= 2
                self.frame(settled_trip + (reach if ones[0] == 0 else -reach))
        else:
            low_v, high_v = first_bracket(self.frames[start:])
        for _ in range(16):
            if high_v - low_v <= resolution_v:
                break
            middle = 0.5 * (low_v + high_v)
            value = self.frame(middle).first
            if value is None:
                raise measure.MeasureError('first decision after park unresolved at %.3f mV' % (middle * 1e3))
            if value:
                high_v = middle
            else:
                low_v = middle
        return settled_trip, 0.5 * (low_v + high_v)


def first_bracket(frames):
    """Highest input with a first decision of 0 and lowest with 1; they must not cross."""
    zeros = [frame.input_v for frame in frames if frame.first == 0]
    ones = [frame.input_v for frame in frames if frame.first == 1]
    if not zeros or not ones:
        raise measure.MeasureError('first decisions after park do not change sign over the inputs')
    low, high = max(zeros), min(ones)
    if low >= high:
        raise measure.MeasureError('first decisions after park are not monotonic: 0 at %.3f mV, 1 at %.3f mV'
                                   % (low * 1e3, high * 1e3))
    return low, high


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
