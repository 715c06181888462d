import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'model'))

import converterbench  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
import trim  # noqa: E402

LSB = measure.LSB_V

# Code centres inside the smallest full scale: the ends, mid-scale at +-0.5 and +-1.5 LSB, and
# 1.5 LSB either side of the 63/64 and 191/192 transitions, which follow the largest DAC step.
INPUTS = [k * LSB for k in (-115.5, -65.5, -62.5, -32.5, -1.5, -0.5, 0.5, 1.5, 32.5, 62.5, 65.5, 115.5)]


def main():
    try:
        corner = spicerun.Corner()
        result = trim.search(converterbench.trim_measure(corner.directory, corner.search_header(), corner.netlist,
                                                         spicerun.SEARCH_VDDD))
        print(result.report())

        codes = converterbench.convert(corner.directory, 'inputs', corner.header, corner.netlist, corner.vddd,
                                       INPUTS, result.code)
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
