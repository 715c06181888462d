import os
import sys

import corebench
import measure
import spicerun
from corebench import trim

SOURCE_NODE_V = 0.5  # the input pair's source node in track, between 1.25 and 1.5 V common mode
TRACK_START_NS = 0.6  # trk timing of the waveform generator at tt
TRACK_NS = 2.4
SETTLE_PERIODS = 2  # a code is read in the second of its periods
COMMON_MODE = 1.25
SPAN_V = 14e-3


def deck(conditions):
    """The trim DAC alone, its outputs held at the source node, one code every SETTLE_PERIODS periods."""
    period = corebench.PERIOD_NS
    length = SETTLE_PERIODS * period
    lines = ['Hipsar trim DAC charge per code', conditions.header, conditions.netlist,
             '.options method=gear',
             'vdda vdda 0 dc %g' % conditions.vdd,
             'vddd vddd 0 dc %g' % conditions.vddd,
             'ibias vdda ibias 10u',
             'xbias ibias nbias pbias vdda 0 hipsar_bias',
             'vtrk trk_source 0 pulse(0 %g %gn 50p 50p %gn %gn)' % (conditions.vdd, TRACK_START_NS, TRACK_NS,
                                                                     period),
             'rtrk trk_source trk 50',
             'vtrimp trimp 0 dc %g' % SOURCE_NODE_V,
             'vtrimn trimn 0 dc %g' % SOURCE_NODE_V]
    for bit in range(trim.CODE_BITS):
        points = ['0 0']
        for code in range(1, trim.CODE_MAX + 1):
            change = code * length - 1.0
            before, after = (code - 1) >> bit & 1, code >> bit & 1
            points.append('%gn %g %gn %g' % (change, before * conditions.vddd, change + 0.05,
                                             after * conditions.vddd))
        lines.append('vtrim%d trim%d_source 0 pwl(%s)' % (bit, bit, ' '.join(points)))
        lines.append('rtrim%d trim%d_source trim[%d] 1k' % (bit, bit, bit))
    lines += ['xtrim trim[4] trim[3] trim[2] trim[1] trim[0] trk trimp trimn nbias vdda vddd 0 hipsar_trim_dac',
              '.save i(vtrimp) i(vtrimn)',
              '.tran 10p %gn 0 100p' % ((trim.CODE_MAX + 1) * length)]
    for code in range(trim.CODE_MAX + 1):
        start = code * length + (SETTLE_PERIODS - 1) * period
        lines.append('.meas tran qp%d integ i(vtrimp) from=%gn to=%gn' % (code, start, start + period))
        lines.append('.meas tran qn%d integ i(vtrimn) from=%gn to=%gn' % (code, start, start + period))
    lines.append('.end')
    return '\n'.join(lines) + '\n'


def charges(figures):
    """Differential charge that each code takes from the outputs in one period, in fC."""
    try:
        return [(figures['qp%d' % code] - figures['qn%d' % code]) * 1e15 for code in range(trim.CODE_MAX + 1)]
    except KeyError as missing:
        raise measure.MeasureError('charge %s was not measured' % missing) from None


def steps_mv(charge, trip_low_v, trip_high_v):
    """Input-referred steps: the charge steps scaled by the trip points measured at both end codes."""
    if len(charge) != trim.CODE_MAX + 1:
        raise measure.MeasureError('%d charges for %d codes' % (len(charge), trim.CODE_MAX + 1))
    span = charge[-1] - charge[0]
    if span == 0:
        raise measure.MeasureError('the trim DAC moves no charge')
    scale = (trip_low_v - trip_high_v) * 1e3 / span
    return [(charge[code + 1] - charge[code]) * scale for code in range(trim.CODE_MAX)]


def main():
    try:
        corner = spicerun.Corner()
        here = corebench.at_corner(corner)
        figures = spicerun.run(os.path.join(corner.directory, 'dac'), 'dac', deck(here))
        charge = charges(figures)
        with corebench.CoreSession(corner.directory, 'core', here, COMMON_MODE, 0) as session:
            trip_low, _ = session.trip(-SPAN_V, SPAN_V, code=0)
            trip_high, _ = session.trip(-SPAN_V, SPAN_V, code=trim.CODE_MAX)
        steps = steps_mv(charge, trip_low, trip_high)
    except (spicerun.RunError, measure.MeasureError, trim.TrimError) as problem:
        print('trim_steps: %s' % problem, file=sys.stderr)
        return 1

    print('# steps (mV) %s' % ' '.join('%.3f' % step for step in steps))
    print('# trip points %.3f mV at code 0 and %.3f mV at code 31' % (trip_low * 1e3, trip_high * 1e3))
    print('mean_step_mv = %.4f' % ((trip_low - trip_high) * 1e3 / trim.CODE_MAX))
    print('carry_step_mv = %.4f' % steps[trim.MID_CODE - 1])
    print('min_step_mv = %.4f' % min(steps))
    print('max_step_mv = %.4f' % max(steps))
    return 0


if __name__ == '__main__':
    sys.exit(main())
