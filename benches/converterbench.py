import os

import spicerun
from spicerun import trim_bits

CONVERSION_NS = 50.0
FIRST_VALID_NS = 60.0
# A code is read while valid is high, in the sampling periods of the next conversion, so that a
# new input and trim code still have 8 ns of sampling. The switch settles a full-scale step to
# 0.25 LSB in 9 ns, and a trial moves the input by a few mV at most.
READ_AFTER_VALID_NS = 2.0
# The start-up runs at a tighter reltol, as in the sine deck: at the default, codes taken while the
# bias and V_tr settle moved by one LSB. A switch back at 30 ns kept them.
START_RELTOL = 1e-4
START_TIGHT_NS = 30.0
RELTOL = 1e-3
VREFP = 0.59
COMMON_MODE = 1.25
OPTIONS = '.options method=gear rshunt=1e10'
# The logic's d_cosim instance makes ngspice cut trtol to 1; 7 gave the sine deck's 16 codes in 20%
# less time.
XTRTOL = 7
SESSION_TRAN = '.tran 20p 5u'
SESSION_TIMEOUT = 1800
INCLUDES = ['spice/hipsar_cdac.spice', 'spice/hipsar_core.spice', 'spice/hipsar.spice',
            'benches/hipsar_sar_cosim.spice', 'benches/converter_fixture.spice']
DATA = ['v(valid)'] + ['v(data%d)' % bit for bit in range(7, -1, -1)]
DECISIONS = ['v(decp)', 'v(decn)']
PERIOD_NS = 5.0
TRIMS = ['vtrim%d' % bit for bit in (4, 3, 2, 1, 0)]

# d_cosim delay a corner, so that clk to up_p, up_n and sample at the macro's pins takes the SAR
# logic timing budget (tt 0.35 ns, slow 0.6 ns, fast 0.25 ns) with the bridges and output buffers.
LOGIC_DELAY_NS = {'tt': 0.23, 'slow': 0.445, 'fast': 0.15}

STDCELLS = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.ref', 'sg13g2_stdcell',
                        'spice', 'sg13g2_stdcell.spice')


def logic_delay_ns(corner):
    try:
        return LOGIC_DELAY_NS[corner]
    except KeyError:
        raise spicerun.RunError('no logic delay for corner %r' % corner) from None


def valid_ns(conversion):
    """Time at which the code of a conversion (0 is the first after reset) is registered."""
    return FIRST_VALID_NS + CONVERSION_NS * conversion


def read_ns(conversion):
    return valid_ns(conversion) + READ_AFTER_VALID_NS


def capture_ns(conversion, bit):
    """Clock edge at which the logic registers a bit's decision (bit 0 at the edge that registers the code)."""
    if not 0 <= bit < 8:
        raise spicerun.RunError('bit %d outside 0..7' % bit)
    return valid_ns(conversion) - PERIOD_NS * bit


def word(levels, vddd):
    """Output code from the levels of valid and data[7:0], MSB first; valid must be high."""
    if len(levels) != len(DATA):
        raise spicerun.RunError('%d levels read, %d expected' % (len(levels), len(DATA)))
    bits = []
    for name, level in zip(DATA, levels):
        if level > 0.8 * vddd:
            bits.append(1)
        elif level < 0.2 * vddd:
            bits.append(0)
        else:
            raise spicerun.RunError('%s at %.3f V is between the logic levels' % (name, level))
    if not bits[0]:
        raise spicerun.RunError('valid is low where a code is read')
    code = 0
    for bit in bits[1:]:
        code = 2 * code + bit
    return code


def session_deck(header, netlist, input_v, code, delay_ns, vrefp=VREFP, saves=DATA):
    """Converter deck for ngspice -p: DC input and trim sources that a session alters between conversions."""
    lines = ['Hipsar converter session', header, netlist, '.include %s' % STDCELLS]
    for path in INCLUDES:
        with open(os.path.join(spicerun.ROOT, path)) as handle:
            lines.append(handle.read().replace('$ROOT', spicerun.ROOT))
    lines += [
        '.param vrefp_value=%g' % vrefp,
        '.param trim4=%d trim3=%d trim2=%d trim1=%d trim0=%d' % tuple(trim_bits(code)),
        '.param logic_delay=%gn' % delay_ns,
        OPTIONS,
        'vinp_source vinp_source 0 dc %.6f' % (COMMON_MODE + input_v / 2),
        'vinn_source vinn_source 0 dc %.6f' % (COMMON_MODE - input_v / 2),
        'rinp vinp_source vinp 100',
        'rinn vinn_source vinn 100',
        'xlogic clk rst_n decp decn sample up_p[6] up_p[5] up_p[4] up_p[3] up_p[2] up_p[1] up_p[0]',
        '+ up_n[6] up_n[5] up_n[4] up_n[3] up_n[2] up_n[1] up_n[0]',
        '+ data7 data6 data5 data4 data3 data2 data1 data0 valid vddd 0 hipsar_sar_cosim',
        '.save %s' % ' '.join(saves),
        SESSION_TRAN,
        '.end',
    ]
    return '\n'.join(lines) + '\n'


class ConverterSession:
    """One converter in one ngspice session: one conversion a trial after the first, which is not read.

    A code is read early in the next conversion's sampling, and the trim code and input of the
    next trial are set right then, while the comparator is parked and the switches track.
    """

    def __init__(self, directory, name, header, netlist, vddd, delay_ns, start_reltol=START_RELTOL, saves=DATA):
        self.directory = os.path.join(directory, name)
        self.saves = saves
        self.name = name
        self.header = header
        self.netlist = netlist
        self.vddd = vddd
        self.delay_ns = delay_ns
        self.start_reltol = start_reltol
        self.session = None
        self.conversion = 0  # next conversion to be read
        self.input_v = None
        self.code = None

    def _read(self):
        first = self.conversion == 0
        if first:
            self.session.ask(['set xtrtol=%d' % XTRTOL])
        if first and self.start_reltol != RELTOL:
            self.session.ask(['option reltol=%g' % self.start_reltol])
            self.session.run_to(START_TIGHT_NS, first=True)
            self.session.ask(['option reltol=%g' % RELTOL])
            first = False
        self.session.run_to(read_ns(self.conversion), first=first)
        code = word(self.session.last_values(DATA), self.vddd)
        self.conversion += 1
        return code

    def convert(self, code, input_v):
        """Output code of one conversion with this trim code and differential input."""
        if self.session is None:
            deck_text = session_deck(self.header, self.netlist, input_v, code, self.delay_ns, saves=self.saves)
            self.session = spicerun.Session(self.directory, self.name, deck_text, SESSION_TIMEOUT)
            self._read()
        else:
            if code != self.code:
                for source, bit in zip(TRIMS, trim_bits(code)):
                    self.session.alter(source, bit * self.vddd)
            if input_v != self.input_v:
                self.session.alter('vinp_source', COMMON_MODE + input_v / 2)
                self.session.alter('vinn_source', COMMON_MODE - input_v / 2)
        self.code = code
        self.input_v = input_v
        return self._read()

    def decisions_at(self, bit):
        """decp and decn at the edge that registered this bit of the last code read."""
        return self.session.values_at(DECISIONS, capture_ns(self.conversion - 1, bit))

    def close(self):
        if self.session is not None:
            self.session.close()


def trim_measure(session):
    """measure(code, input_mv) for model/trim.py: one output code a trial from one session."""
    def measure_codes(code, input_mv):
        return [session.convert(code, input_mv * 1e-3)]
    return measure_codes
