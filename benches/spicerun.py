import os
import queue
import re
import subprocess
import threading
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = ['mosvar.osdi', 'psp103.osdi', 'psp103_nqs.osdi', 'r3_cmc.osdi']
FIGURE = re.compile(r'^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)')
SEARCH_TEMP = 27.0  # production trim conditions
SEARCH_VDD = 1.8
SEARCH_VDDD = 1.2
PROBLEM = re.compile(r'\berror\b|failed!|timestep too small|cannot open|failed to load|no such file|no circuit', re.I)


class RunError(Exception):
    pass


def trim_bits(code):
    """Levels of trim[4:0], MSB first, for a trim code."""
    if not 0 <= code < 32:
        raise RunError('trim code %d outside 0..31' % code)
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


class Corner:
    """Conditions of one signoff run, read from its environment."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ['SIGNOFF_CORNER']
            self.directory = environ['SIGNOFF_DIR']
            self.vdd = float(environ['SIGNOFF_VDD'])
            self.vddd = float(environ['SIGNOFF_VDDD'])
            self.temp = float(environ['SIGNOFF_TEMP'])
            with open(environ['SIGNOFF_HEADER']) as handle:
                self.header = handle.read()
            with open(environ['SIGNOFF_NETLIST']) as handle:
                self.netlist = handle.read()
        except (KeyError, ValueError, OSError) as error:
            raise RunError('signoff environment incomplete: %s' % error) from None

    def at_search_conditions(self):
        return (self.temp, self.vdd, self.vddd) == (SEARCH_TEMP, SEARCH_VDD, SEARCH_VDDD)

    def search_header(self):
        return self.header_at(SEARCH_TEMP, SEARCH_VDD, SEARCH_VDDD)

    def header_at(self, temp, vdd, vddd):
        """The same die (models, seed) at other conditions, as for a trim search at 27 C and nominal supplies."""
        text, count = re.subn(r'(?m)^\.temp\s+\S+', '.temp %g' % temp, self.header)
        if count != 1:
            raise RunError('header has %d .temp lines, expected 1' % count)
        text, count = re.subn(r'(?m)^\.param\s+vdd\s*=\s*\S+', '.param vdd=%g' % vdd, text)
        if count != 1:
            raise RunError('header has %d vdd parameters, expected 1' % count)
        text, count = re.subn(r'(?m)^\.param\s+vddd\s*=\s*\S+', '.param vddd=%g' % vddd, text)
        if count != 1:
            raise RunError('header has %d vddd parameters, expected 1' % count)
        return text


def spiceinit(directory):
    kit = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.tech', 'ngspice', 'osdi')
    lines = ['set num_threads=1', 'set ng_nomodcheck', 'set numdgt=10']
    lines += ['osdi %s' % os.path.join(kit, name) for name in OSDI]
    with open(os.path.join(directory, '.spiceinit'), 'w') as handle:
        handle.write('\n'.join(lines) + '\n')


def run(directory, name, deck, timeout=2400):
    """Runs one deck in its own folder; returns the figures it printed as name = value.

    A deck whose operating point fails is run once more with gmin raised to 1e-10 S. A few
    mismatch samples leave the latch's npn13G2 without an initial solution otherwise; 0.1 nA at
    1 V across each junction moves no figure.
    """
    try:
        return _run(directory, name, deck, timeout)
    except OperatingPointError:
        aided = deck.replace('\n.end\n', '\n.options gmin=1e-10\n.end\n')
        if aided == deck:
            raise
        return _run(directory, name + '_gmin', aided, timeout)


class OperatingPointError(RunError):
    pass


class TimeStepError(RunError):
    """A transient that stopped with a time step too small."""


def _problem(errors):
    """The error class for these ngspice problem lines, judged on the ones a message quotes."""
    if any('operating point could not be simulated' in line for line in errors):
        return OperatingPointError
    if any('timestep too small' in line.lower() for line in errors[:3]):
        return TimeStepError
    return RunError


def _run(directory, name, deck, timeout):
    os.makedirs(directory, exist_ok=True)
    spiceinit(directory)
    path = os.path.abspath(os.path.join(directory, name + '.sp'))
    with open(path, 'w') as handle:
        handle.write(deck)
    try:
        result = subprocess.run(['ngspice', '-b', path], cwd=directory, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise RunError('ngspice is not installed') from None
    except subprocess.TimeoutExpired:
        raise RunError('%s timed out after %d s' % (name, timeout)) from None

    log = result.stdout + result.stderr
    with open(os.path.join(directory, name + '.log'), 'w') as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if PROBLEM.search(line)]
    if result.returncode != 0 or errors:
        raise _problem(errors)('%s failed: %s' % (name, '; '.join(errors[:3]) or 'exit %d' % result.returncode))

    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


class Session:
    """One ngspice process in pipe mode, driven a command at a time.

    A search changes sources between `stop`/`resume` pairs of one transient, so it pays for one
    operating point instead of one a trial.
    """

    def __init__(self, directory, name, deck, timeout=600):
        os.makedirs(directory, exist_ok=True)
        spiceinit(directory)
        self.name = name
        self.timeout = timeout
        path = os.path.abspath(os.path.join(directory, name + '.sp'))
        with open(path, 'w') as handle:
            handle.write(deck)
        self.log = open(os.path.join(directory, name + '.log'), 'w')
        try:
            self.process = subprocess.Popen(['ngspice', '-p', path], cwd=directory, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError:
            self.log.close()
            raise RunError('ngspice is not installed') from None
        self.lines = queue.Queue()
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()
        self.marks = 0
        self.now_ns = 0.0
        self.ask([])

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def ask(self, commands):
        """Sends commands and returns the lines that ngspice printed for them."""
        self.marks += 1
        mark = 'session_mark_%d' % self.marks
        try:
            for command in list(commands) + ['echo %s' % mark]:
                self.log.write('> %s\n' % command)
                self.process.stdin.write(command + '\n')
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise RunError('%s: ngspice has exited' % self.name) from None

        # The time limit holds for the whole answer, because a running transient keeps printing progress.
        lines = []
        deadline = time.monotonic() + self.timeout
        while True:
            try:
                line = self.lines.get(timeout=max(0.0, deadline - time.monotonic()))
            except queue.Empty:
                self.process.kill()
                self.close()
                raise RunError('%s: no answer from ngspice in %d s' % (self.name, self.timeout)) from None
            if line is None:
                raise RunError('%s: ngspice exited during: %s' % (self.name, '; '.join(commands)))
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        self.log.flush()

        errors = [line.strip() for line in lines if PROBLEM.search(line)]
        if errors:
            raise _problem(errors)('%s failed: %s' % (self.name, '; '.join(errors[:3])))
        return lines

    def figures(self, commands):
        """Sends commands and returns the figures they printed as name = value."""
        figures = {}
        for line in self.ask(commands):
            match = FIGURE.match(line.split('->')[-1])
            if match:
                figures[match.group(1).lower()] = float(match.group(2))
        return figures

    def run_to(self, stop_ns, first=False):
        """Runs the transient on to stop_ns; the first call starts it."""
        if stop_ns <= self.now_ns:
            raise RunError('%s: stop at %.3f ns is not after %.3f ns' % (self.name, stop_ns, self.now_ns))
        lines = self.ask(['delete all', 'stop when time > %.4fn' % stop_ns, 'run' if first else 'resume'])
        if not any('condition met' in line for line in lines):
            raise RunError('%s did not stop at %.3f ns' % (self.name, stop_ns))
        self.now_ns = stop_ns

    def alter(self, source, value):
        self.ask(['alter %s dc = %.7f' % (source, value)])

    def last_values(self, vectors):
        """Values of the vectors at the last time point, in order."""
        commands = ['let last%d = %s[length(%s)-1]' % (index, vector, vector) for index, vector in enumerate(vectors)]
        commands.append('print %s' % ' '.join('last%d' % index for index in range(len(vectors))))
        figures = self.figures(commands)
        try:
            return [figures['last%d' % index] for index in range(len(vectors))]
        except KeyError:
            raise RunError('%s printed no value for %s' % (self.name, ', '.join(vectors))) from None

    def values_at(self, vectors, time_ns):
        """Values of the vectors at an earlier time of the running transient, in order."""
        if not 0 < time_ns <= self.now_ns:
            raise RunError('%s: %.3f ns is not inside the run to %.3f ns' % (self.name, time_ns, self.now_ns))
        commands = ['meas tran at%d find %s at=%.4fn' % (index, vector, time_ns) for index, vector in enumerate(vectors)]
        figures = self.figures(commands)
        try:
            return [figures['at%d' % index] for index in range(len(vectors))]
        except KeyError:
            raise RunError('%s measured no value for %s at %.3f ns' % (self.name, ', '.join(vectors), time_ns)) from None

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write('quit\n')
                self.process.stdin.close()
            except (BrokenPipeError, ValueError):
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
