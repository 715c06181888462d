import sys

import corebench
import measure
import spicerun
from corebench import trim

COMMON_MODES = (1.25, 1.5)  # first and last decision of a conversion


def main():
    try:
        corner = spicerun.Corner()
        directory = corner.directory

        result = corebench.production_trim(corner, COMMON_MODES[0])
        print(result.report())

        # Offset at the corner
        here = corebench.at_corner(corner)
        before = corebench.find_trip(directory, 'before', here, COMMON_MODES[0], trim.MID_CODE,
                                     span=8e-3, points=17, fine=False)
        after = [corebench.find_trip(directory, 'after%d' % index, here, common_mode, result.code)
                 for index, common_mode in enumerate(COMMON_MODES)]
    except (spicerun.RunError, measure.MeasureError, trim.TrimError) as problem:
        print('offset: %s' % problem, file=sys.stderr)
        return 1

    print('before_trim_mv = %.3f' % (abs(before) * 1e3))
    for common_mode, trip in zip(COMMON_MODES, after):
        print('# offset after trim at %.2f V common mode: %.3f mV' % (common_mode, -trip * 1e3))
    print('after_trim_mv = %.3f' % (max(abs(trip) for trip in after) * 1e3))
    return 0


if __name__ == '__main__':
    sys.exit(main())
