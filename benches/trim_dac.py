import os
import sys

import corebench
import measure
import spicerun
import trim_steps
from corebench import trim


def step_ratios(charge):
    """Charge step of each code against the mean step from code 0 to 31."""
    if len(charge) != trim.CODE_MAX + 1:
        raise measure.MeasureError('%d charges for %d codes' % (len(charge), trim.CODE_MAX + 1))
    mean = (charge[-1] - charge[0]) / trim.CODE_MAX
    if mean == 0:
        raise measure.MeasureError('the trim DAC moves no charge')
    return [(charge[code + 1] - charge[code]) / mean for code in range(trim.CODE_MAX)]


def main():
    try:
        corner = spicerun.Corner()
        figures = spicerun.run(os.path.join(corner.directory, 'dac'), 'dac', trim_steps.deck(corebench.at_corner(corner)))
        ratios = step_ratios(trim_steps.charges(figures))
    except (spicerun.RunError, measure.MeasureError) as problem:
        print('trim_dac: %s' % problem, file=sys.stderr)
        return 1

    print('# steps against the mean %s' % ' '.join('%.3f' % ratio for ratio in ratios))
    print('carry_step_ratio = %.3f' % ratios[trim.MID_CODE - 1])
    print('min_step_ratio = %.3f' % min(ratios))
    print('max_step_ratio = %.3f' % max(ratios))
    return 0


if __name__ == '__main__':
    sys.exit(main())
