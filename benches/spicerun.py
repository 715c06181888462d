import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = ['mosvar.osdi', 'psp103.osdi', 'psp103_nqs.osdi', 'r3_cmc.osdi']
FIGURE = re.compile(r'^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)')
SEARCH_TEMP = 27.0  # production trim conditions
SEARCH_VDD = 1.8
SEARCH_VDDD = 1.2
PROBLEM = re.compile(r'\berror\b|failed!|timestep too small|cannot open|failed to load', re.I)


class RunError(Exception):
    pass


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


def _run(directory, name, deck, timeout):
    os.makedirs(directory, exist_ok=True)
    spiceinit(directory)
    path = os.path.join(directory, name + '.sp')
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
        problem = RunError
        if any('operating point could not be simulated' in line for line in errors):
            problem = OperatingPointError
        raise problem('%s failed: %s' % (name, '; '.join(errors[:3]) or 'exit %d' % result.returncode))

    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures
