import os
import select
import subprocess
import time

import measure
import spicerun

CONVERSION_NS = 50.0
FIRST_VALID_NS = 65.0
INPUT_CHANGE_NS = 5.0  # after a conversion's start, while the previous one still decides
READ_AFTER_VALID_NS = 7.0  # valid falls one period after it rises, plus the logic and buffer delay
VREFP = 0.59
COMMON_MODE = 1.25
TRAN = '.tran 20p %.2fn'
OPTIONS = '.options method=gear rshunt=1e10'
SESSION_TIMEOUT = 1800
LONGEST_SESSION_NS = 2000.0
INCLUDES = ['spice/hipsar_cdac.spice', 'spice/hipsar_core.spice', 'spice/hipsar.spice',
            'benches/hipsar_sar_cosim.spice', 'benches/converter_fixture.spice']
DATA = ['v(valid)'] + ['v(data%d)' % bit for bit in range(7, -1, -1)]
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


def input_pwl(inputs, sign):
    """One differential input a conversion, changed while the previous one is still converting."""
    points = ['0 %.6f' % (COMMON_MODE + sign * inputs[0] / 2)]
    for index in range(1, len(inputs)):
        change = CONVERSION_NS * index + INPUT_CHANGE_NS
        points.append('%.3fn %.6f' % (change, COMMON_MODE + sign * inputs[index - 1] / 2))
        points.append('%.3fn %.6f' % (change + 0.1, COMMON_MODE + sign * inputs[index] / 2))
    return ' '.join(points)


def trim_bits(code):
    if not 0 <= code < 32:
        raise spicerun.RunError('trim code %d outside 0..31' % code)
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def _body(header, netlist, code, delay_ns, vrefp):
    lines = [header, netlist, '.include %s' % STDCELLS]
    for path in INCLUDES:
        with open(os.path.join(spicerun.ROOT, path)) as handle:
            lines.append(handle.read().replace('$ROOT', spicerun.ROOT))
    lines += [
        '.param vrefp_value=%g' % vrefp,
        '.param trim4=%d trim3=%d trim2=%d trim1=%d trim0=%d' % tuple(trim_bits(code)),
        '.param logic_delay=%gn' % delay_ns,
        OPTIONS,
        'rinp vinp_source vinp 100',
        'rinn vinn_source vinn 100',
        'xlogic clk rst_n decp decn sample up_p[6] up_p[5] up_p[4] up_p[3] up_p[2] up_p[1] up_p[0]',
        '+ up_n[6] up_n[5] up_n[4] up_n[3] up_n[2] up_n[1] up_n[0]',
        '+ data7 data6 data5 data4 data3 data2 data1 data0 valid vddd 0 hipsar_sar_cosim',
        '.save %s' % ' '.join(DATA),
    ]
    return lines


def deck(header, netlist, inputs, code, delay_ns, vrefp=VREFP):
    stop = valid_ns(len(inputs) - 1) + READ_AFTER_VALID_NS
    lines = ['Hipsar converter, %d conversions' % len(inputs)] + _body(header, netlist, code, delay_ns, vrefp)
    lines += [
        'vinp_source vinp_source 0 pwl(%s)' % input_pwl(inputs, +1),
        'vinn_source vinn_source 0 pwl(%s)' % input_pwl(inputs, -1),
        TRAN % stop,
        '.control',
        'run',
        'wrdata codes.txt %s' % ' '.join(DATA),
        '.endc',
        '.end',
    ]
    return '\n'.join(lines) + '\n'


def session_deck(header, netlist, input_v, code, delay_ns, vrefp=VREFP):
    """Converter deck for ngspice -p: DC input and trim sources that a session alters between conversions."""
    lines = ['Hipsar converter session'] + _body(header, netlist, code, delay_ns, vrefp)
    lines += [
        'vinp_source vinp_source 0 dc %.6f' % (COMMON_MODE + input_v / 2),
        'vinn_source vinn_source 0 dc %.6f' % (COMMON_MODE - input_v / 2),
        TRAN % LONGEST_SESSION_NS,
        '.end',
    ]
    return '\n'.join(lines) + '\n'


def read_codes(path, vddd):
    time_s, values = measure.read_wrdata(path, len(DATA))
    return measure.sample_codes(time_s, values[:, 0], values[:, 1:], vddd / 2)


def convert(directory, name, header, netlist, vddd, inputs, code, delay_ns):
    """Output codes of the converter for one input a conversion, in order."""
    folder = os.path.join(directory, name)
    spicerun.run(folder, name, deck(header, netlist, inputs, code, delay_ns))
    codes = read_codes(os.path.join(folder, 'codes.txt'), vddd)
    if len(codes) < len(inputs):
        raise spicerun.RunError('%s gave %d codes for %d inputs' % (name, len(codes), len(inputs)))
    return codes[:len(inputs)]


# NGSPICE SESSION
class Session:
    """ngspice -p on one deck, driven line by line; every answer is checked for problems."""

    def __init__(self, directory, name, deck_text, timeout=SESSION_TIMEOUT, program=('ngspice',)):
        os.makedirs(directory, exist_ok=True)
        spicerun.spiceinit(directory)
        self.directory = directory
        self.name = name
        self.timeout = timeout
        self.count = 0
        self.now_ns = 0.0
        self.log = open(os.path.join(directory, name + '.log'), 'w')
        path = os.path.join(directory, name + '.sp')
        with open(path, 'w') as handle:
            handle.write(deck_text)
        # ngspice buffers a piped standard output, which would hold back the answers
        command = ['stdbuf', '-oL'] + list(program) + ['-p', path]
        try:
            self.process = subprocess.Popen(command, cwd=directory, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT)
        except FileNotFoundError:
            self.log.close()
            raise spicerun.RunError('%s is not installed' % command[2]) from None
        self.pending = b''
        self.command(['set noaskquit'])

    def command(self, lines):
        """Sends commands and returns ngspice's answer lines, up to an echoed marker."""
        self.count += 1
        marker = '@@answer%d' % self.count
        text = '\n'.join(list(lines) + ['echo %s' % marker]) + '\n'
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise spicerun.RunError('%s: ngspice has stopped' % self.name) from None

        answer = []
        deadline = time.monotonic() + self.timeout
        while True:
            while b'\n' not in self.pending:
                left = deadline - time.monotonic()
                if left <= 0:
                    self.close()
                    raise spicerun.RunError('%s timed out after %d s' % (self.name, self.timeout))
                ready, _, _ = select.select([self.process.stdout], [], [], left)
                if not ready:
                    continue
                chunk = os.read(self.process.stdout.fileno(), 65536)
                if not chunk:
                    self.close()
                    raise spicerun.RunError('%s: ngspice ended before %r' % (self.name, lines[-1]))
                self.pending += chunk
            line, self.pending = self.pending.split(b'\n', 1)
            line = line.decode(errors='replace').rstrip()
            self.log.write(line + '\n')
            if line == marker:
                break
            answer.append(line)
        self.log.flush()

        problems = [line for line in answer if spicerun.PROBLEM.search(line)]
        if problems:
            self.close()
            raise spicerun.RunError('%s failed: %s' % (self.name, '; '.join(problems[:3])))
        return answer

    def run_to(self, stop_ns, first=False):
        if stop_ns <= self.now_ns:
            raise spicerun.RunError('%s: stop at %.3f ns is not after %.3f ns' % (self.name, stop_ns, self.now_ns))
        self.now_ns = stop_ns
        answer = self.command(['stop when time = %.3fn' % stop_ns, 'run' if first else 'resume'])
        if not any('condition met' in line for line in answer):
            raise spicerun.RunError('%s did not stop at %.3f ns' % (self.name, stop_ns))

    def alter(self, source, value):
        self.command(['alter %s dc = %.6f' % (source, value)])

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b'quit\n')
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            try:
                self.process.wait(timeout=10)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        if not self.log.closed:
            self.log.close()


class ConverterSession:
    """One converter in one ngspice session: one conversion a trial after the first, which is not read.

    A new trim code is set right after the previous code is read, while the comparator is parked
    for sampling. The input changes a whole conversion ahead of the one that reads it, as in the
    PWL decks, so a trial with a new input costs one extra conversion.
    """

    def __init__(self, directory, name, header, netlist, vddd, delay_ns):
        self.directory = os.path.join(directory, name)
        self.name = name
        self.header = header
        self.netlist = netlist
        self.vddd = vddd
        self.delay_ns = delay_ns
        self.session = None
        self.conversion = 0  # next conversion to be read
        self.input_v = None
        self.code = None

    def _read(self, conversion):
        self.session.run_to(valid_ns(conversion) + READ_AFTER_VALID_NS)
        path = os.path.join(self.directory, 'codes.txt')
        self.session.command(['wrdata %s %s' % (path, ' '.join(DATA))])
        codes = read_codes(path, self.vddd)
        if len(codes) != conversion + 1:
            raise spicerun.RunError('%s: %d codes after conversion %d' % (self.name, len(codes), conversion))
        return codes[conversion]

    def convert(self, code, input_v):
        """Output code of one conversion with this trim code and differential input."""
        if self.session is None:
            deck_text = session_deck(self.header, self.netlist, input_v, code, self.delay_ns)
            self.session = Session(self.directory, self.name, deck_text)
            self.session.run_to(valid_ns(0) + READ_AFTER_VALID_NS, first=True)
            self.conversion = 1
        else:
            if code != self.code:
                for source, bit in zip(TRIMS, trim_bits(code)):
                    self.session.alter(source, bit * self.vddd)
            if input_v != self.input_v:
                self.session.run_to(CONVERSION_NS * (self.conversion + 1) + INPUT_CHANGE_NS)
                self.session.alter('vinp_source', COMMON_MODE + input_v / 2)
                self.session.alter('vinn_source', COMMON_MODE - input_v / 2)
                self.conversion += 1
        self.code = code
        self.input_v = input_v
        result = self._read(self.conversion)
        self.conversion += 1
        return result

    def close(self):
        if self.session is not None:
            self.session.close()


def trim_measure(session):
    """measure(code, input_mv) for model/trim.py: one output code a trial from one session."""
    def measure_codes(code, input_mv):
        return [session.convert(code, input_mv * 1e-3)]
    return measure_codes
