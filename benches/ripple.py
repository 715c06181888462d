import sys

import corebench
import measure
import spicerun
from corebench import trim

COMMON_MODE = 1.25
PERIODS = 60
SPAN = 1.5e-3  # staircase half-width around the coarse clean offset


def main():
    try:
        corner = spicerun.Corner()
        directory = corner.directory

        code = corebench.production_trim(corner, COMMON_MODE).code
        print('trim_code = %d' % code)

        here = corebench.at_corner(corner)
        centre = corebench.find_trip(directory, 'coarse', here, COMMON_MODE, code, fine=False)
        levels = corebench.staircase(centre, SPAN, PERIODS)

        # Clean and rippled offsets
        clean, _ = corebench.run(directory, 'clean', here, levels, COMMON_MODE, code)
        clean_trip = measure.trip_point(levels, clean)
        rippled, supply = corebench.run(directory, 'ripple', here, levels, COMMON_MODE, code, ripple=True)
        low, high = measure.bin_by_level(supply, corner.vdd - corebench.RIPPLE_VPP / 2,
                                         corner.vdd + corebench.RIPPLE_VPP / 2)
        trips = []
        for name, members in (('low', low), ('high', high)):
            trip = measure.trip_point([levels[i] for i in members], [rippled[i] for i in members])
            print('# ripple %s: %d decisions, offset %.3f mV' % (name, len(members), -trip * 1e3))
            trips.append(trip)
    except (spicerun.RunError, measure.MeasureError, trim.TrimError) as problem:
        print('ripple: %s' % problem, file=sys.stderr)
        return 1

    print('clean_offset_mv = %.3f' % (-clean_trip * 1e3))
    print('shift_mv = %.3f' % (measure.largest_shift(clean_trip, trips) * 1e3))
    return 0


if __name__ == '__main__':
    sys.exit(main())
