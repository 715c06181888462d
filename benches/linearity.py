import os
import sys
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
INPUTS_A_SESSION = 3
PARALLEL_SESSIONS = 4


def input_groups(inputs, size=INPUTS_A_SESSION):
    if size < 1:
        raise ValueError('a session needs at least one input')
    return [inputs[start:start + size] for start in range(0, len(inputs), size)]


def convert_inputs(corner, code, delay_ns):
    """Codes of every input at one trim code, from parallel sessions of a few inputs each."""
    groups = input_groups(INPUTS)

    def one(index):
        session = converterbench.ConverterSession(corner.directory, 'inputs%d' % index, corner.header,
                                                  corner.netlist, corner.vddd, delay_ns)
        try:
            return [session.convert(code, value) for value in groups[index]]
        finally:
            session.close()

    with ThreadPoolExecutor(max_workers=PARALLEL_SESSIONS) as pool:
        results = list(pool.map(one, range(len(groups))))
    return [value for codes in results for value in codes]


def main():
    try:
        corner = spicerun.Corner()
        delay_ns = converterbench.logic_delay_ns(corner.name)
        search = converterbench.ConverterSession(corner.directory, 'search', corner.search_header(), corner.netlist,
                                                 spicerun.SEARCH_VDDD, delay_ns)
        try:
            # Sign-only: a residual under one trim step (0.18 LSB) leaves the code centres read here
            # 0.3 LSB from a transition, and the neighbour's two bisections would cost 12 conversions.
            result = trim.search(converterbench.trim_measure(search), neighbour=False)
        finally:
            search.close()
        print(result.report())

        codes = convert_inputs(corner, result.code, delay_ns)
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
