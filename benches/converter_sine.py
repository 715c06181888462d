import os
import sys

import measure

CYCLES_PER_SAMPLE = 8.75 / 20.0
CODES = 16


def main():
    directory = os.environ.get('SIGNOFF_DIR', '.')
    threshold = float(os.environ.get('SIGNOFF_VDDD', '1.2')) / 2
    try:
        time, values = measure.read_wrdata(os.path.join(directory, 'codes.txt'), 9)
        codes = measure.sample_codes(time, values[:, 0], values[:, 1:], threshold)
        print('codes = %d' % len(codes))
        if len(codes) < CODES:
            raise measure.MeasureError('only %d codes, %d needed' % (len(codes), CODES))
        codes = codes[:CODES]
        fit, amplitude, error = measure.sine_fit(codes, CYCLES_PER_SAMPLE)
    except measure.MeasureError as problem:
        print('converter_sine: %s' % problem, file=sys.stderr)
        return 1

    print('# codes %s' % ' '.join(str(code) for code in codes))
    print('amplitude_lsb = %.2f' % amplitude)
    print('max_error_lsb = %.3f' % error)
    return 0


if __name__ == '__main__':
    sys.exit(main())
