import os
import sys
from concurrent.futures import ThreadPoolExecutor

import converterbench
import linearity
import measure
import spicerun

LSB = measure.LSB_V

# The nominal die's trim code at tt, slow and fast (whole CI run with the comparator extracted)
TRIM_CODE = 18

# Code centres of the linearity bench's end inputs, which set the endpoint-fit line
ENDS = [-115.5 * LSB, 115.5 * LSB]

# Inputs about the b3 trip between codes 71 and 72, placed with the 1/256 LSB staircase of
# `make unresolved-window` (design notes, Unresolved decisions). At fast the core leaves decp and
# decn at the same level at the b3 capture edge from -53.525 to -53.475 LSB, a window of 0.2 mV.
WINDOW = [
    -53.75 * LSB,      # just below the window, so that the window inputs follow a near input
    -53.515625 * LSB,  # lower half of the window
    -53.5 * LSB,       # middle of the window
    -53.484375 * LSB,  # upper half of the window
]
BIT = 3

# make unresolved-window: first input and step in LSB, and the number of inputs
STAIRCASE = 'HIPSAR_STAIRCASE'
STAIRCASE_SESSIONS = 3


def staircase(setting):
    """Inputs of a staircase given as 'first_lsb step_lsb count'."""
    try:
        first, step, count = setting.split()
        first, step, count = float(first), float(step), int(count)
    except ValueError:
        raise spicerun.RunError('%s=%r: first_lsb step_lsb count expected' % (STAIRCASE, setting)) from None
    if count < 1 or step <= 0:
        raise spicerun.RunError('%s=%r: a rising staircase of at least one input expected' % (STAIRCASE, setting))
    return [(first + step * index) * LSB for index in range(count)]


def convert(corner, inputs, sessions, delay_ns):
    """Code of each input at the trim code, with decp and decn at the b3 capture edge, from sessions side by side."""
    groups, _ = linearity.split_inputs(inputs, shared=False, search_share=0, sessions_away=sessions)

    def run(index):
        session = converterbench.ConverterSession(corner.directory, 'inputs%d' % index, corner.header,
                                                  corner.netlist, corner.vddd, delay_ns,
                                                  converterbench.START_RELTOL,
                                                  converterbench.DATA + converterbench.DECISIONS)
        results = []
        try:
            for value in groups[index]:
                code = session.convert(TRIM_CODE, value)
                results.append((code, session.decisions_at(BIT)))
            return results
        finally:
            session.close()

    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        futures = [pool.submit(run, index) for index in range(len(groups))]
        return [result for future in futures for result in future.result()]


def main():
    try:
        corner = spicerun.Corner()
        setting = os.environ.get(STAIRCASE)
        middle = staircase(setting) if setting else WINDOW
        if not middle:
            raise spicerun.RunError('no inputs in the window')
        inputs = [ENDS[0]] + middle + [ENDS[1]]
        sessions = STAIRCASE_SESSIONS if setting else 1
        results = convert(corner, inputs, sessions, converterbench.logic_delay_ns(corner.name))
        codes = [code for code, _ in results]
        distances = measure.endpoint_distances(inputs, codes)
        left = [measure.unresolved(decp, decn, corner.vddd) for _, (decp, decn) in results[1:-1]]
    except (spicerun.RunError, measure.MeasureError) as problem:
        print('unresolved: %s' % problem, file=sys.stderr)
        return 1

    print('# trim code %d; decp and decn at the b%d capture edge' % (TRIM_CODE, BIT))
    for value, (code, levels), distance in zip(inputs, results, distances):
        print('# input %+.4f LSB (%+.6f V): code %d, %+.2f LSB from the line, decp %.2f V, decn %.2f V'
              % (value / LSB, value, code, distance, levels[0], levels[1]))
    print('# b%d left unresolved at its capture edge for %d of %d inputs between the ends' % (BIT, sum(left), len(left)))
    print('max_error_lsb = %.3f' % max(abs(distance) for distance in distances))
    return 0


if __name__ == '__main__':
    sys.exit(main())
