import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'model'))

import converterbench  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
import trim  # noqa: E402

LSB = measure.LSB_V

# Code centres inside the smallest full scale: the ends, mid-scale at +-0.5 and +-1.5 LSB, and
# 1.5 LSB either side of the 63/64 and 191/192 transitions, which follow the largest DAC step.
INPUTS = [k * LSB for k in (-115.5, -65.5, -62.5, -32.5, -1.5, -0.5, 0.5, 1.5, 32.5, 62.5, 65.5, 115.5)]

# Input sessions convert at a guessed code while the search runs, so that their start-up and most
# of their conversions overlap the search. The nominal die trims to code 18 at tt, slow and fast
# (whole CI run with the comparator extracted); any other code makes them convert their inputs again.
GUESSED_CODE = 18
SEARCH_SHARE = 3  # last inputs, converted by the search session where the corner is at its conditions
# One input session where the corner's conditions are not the search's. A second one cut the wall
# time at fast from 12.3 to 8.4 minutes, but three sessions at once took 6 CPU minutes more.
SESSIONS_AWAY = 1

# Input sessions start at the tight reltol as the search does: their first read conversion, at the
# guessed code, came out one LSB high at slow after a start at the default.
INPUTS_START_RELTOL = converterbench.START_RELTOL


def split_inputs(inputs, shared, search_share=SEARCH_SHARE, sessions_away=SESSIONS_AWAY):
    """Inputs of each input session, and those of the search session."""
    if search_share < 0 or search_share >= len(inputs):
        raise ValueError('an input session needs at least one input')
    if not 1 <= sessions_away <= len(inputs):
        raise ValueError('%d input sessions for %d inputs' % (sessions_away, len(inputs)))
    inputs = list(inputs)
    if shared:
        split = len(inputs) - search_share
        return [inputs[:split]], inputs[split:]
    size = -(-len(inputs) // sessions_away)
    return [inputs[start:start + size] for start in range(0, len(inputs), size)], []


class SearchEnd:
    """Trim code found by the search, for the sessions that wait on it."""

    def __init__(self):
        self.event = threading.Event()
        self.code = None

    def found(self, code):
        self.code = code
        self.event.set()

    def close(self):
        self.event.set()

    def differs_from(self, code):
        return self.event.is_set() and self.code != code

    def wait(self):
        self.event.wait()
        if self.code is None:
            raise spicerun.RunError('the trim search ended without a code')
        return self.code


def convert_ahead(session, inputs, guess, search_end):
    """Codes of the inputs at the searched trim code, converted at the guessed code meanwhile."""
    codes = []
    for value in inputs:
        if search_end.differs_from(guess):
            break
        codes.append(session.convert(guess, value))
    code = search_end.wait()
    if code != guess:
        codes = [session.convert(code, value) for value in inputs]
    return codes


def run(corner, delay_ns, report=print):
    """Trim code and the codes of every input, the search and the input sessions running side by side."""
    groups, search_inputs = split_inputs(INPUTS, corner.at_search_conditions(), SEARCH_SHARE, SESSIONS_AWAY)
    search_end = SearchEnd()
    sessions = [converterbench.ConverterSession(corner.directory, 'inputs%d' % index, corner.header, corner.netlist,
                                                corner.vddd, delay_ns, INPUTS_START_RELTOL)
                for index in range(len(groups))]
    search = converterbench.ConverterSession(corner.directory, 'search', corner.search_header(), corner.netlist,
                                             spicerun.SEARCH_VDDD, delay_ns)

    def ahead(index):
        try:
            return convert_ahead(sessions[index], groups[index], GUESSED_CODE, search_end)
        finally:
            sessions[index].close()

    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        ahead_codes = [pool.submit(ahead, index) for index in range(len(groups))]
        try:
            # Sign-only: a residual under one trim step (0.18 LSB) leaves the code centres read here
            # 0.3 LSB from a transition, and the neighbour's two bisections would cost 12 conversions.
            result = trim.search(converterbench.trim_measure(search), neighbour=False)
            search_end.found(result.code)
            report(result.report())
            search_codes = [search.convert(result.code, value) for value in search_inputs]
        finally:
            search_end.close()
            search.close()
        codes = [code for future in ahead_codes for code in future.result()] + search_codes

    if result.code != GUESSED_CODE:
        report('# inputs converted again at trim code %d after %d' % (result.code, GUESSED_CODE))
    return result, codes


def main():
    try:
        corner = spicerun.Corner()
        result, codes = run(corner, converterbench.logic_delay_ns(corner.name))
        print('# inputs_lsb %s' % ' '.join('%.1f' % (value / LSB) for value in INPUTS))
        print('# codes %s' % ' '.join(str(code) for code in codes))
        error = measure.endpoint_error(INPUTS, codes)
    except (spicerun.RunError, measure.MeasureError, trim.TrimError) as problem:
        print('linearity: %s' % problem, file=sys.stderr)
        return 1

    print('max_error_lsb = %.3f' % error)
    return 0


if __name__ == '__main__':
    sys.exit(main())
