import sys

import corebench
import measure
import spicerun
from corebench import trim

COMMON_MODES = (1.25, 1.5)  # first and last decision of a conversion
BEFORE_SPAN_V = 12e-3  # wider than the trim range, so that any offset it can correct is read
BEFORE_RESOLUTION_V = 0.8e-3  # reported only; the trim range is read to about a step
AFTER_SPAN_V = 1.2e-3
AFTER_RESOLUTION_V = 0.15e-3  # a tenth of the 1.95 mV limit
FIRST_SPAN_V = 0.6e-3  # the first decision's trip after trim lies this near its prediction, else the bracket widens
SEARCH_RESOLUTION_MV = 0.2  # picks the better of two codes whose residuals differ by a step


def readings(session, code):
    """Trip points before trim, and after trim at both common modes: (settled, first after park)."""
    before = session.trip(-BEFORE_SPAN_V, BEFORE_SPAN_V, BEFORE_RESOLUTION_V, code=trim.MID_CODE,
                          common_mode=COMMON_MODES[0])

    # The first decision's bracket follows its last distance from the settled trip on this die.
    after = []
    shift = before[1] - before[0]
    for common_mode in COMMON_MODES:
        after.append(session.trip(-AFTER_SPAN_V, AFTER_SPAN_V, AFTER_RESOLUTION_V, code=code,
                                  common_mode=common_mode, first_shift_v=shift, first_span_v=FIRST_SPAN_V))
        shift = after[-1][1] - after[-1][0]
    return before, after


def main():
    try:
        corner = spicerun.Corner()
        search = corebench.at_search(corner)
        with corebench.CoreSession(corner.directory, 'search', search, COMMON_MODES[0], trim.MID_CODE) as session:
            result = trim.search(session.trim_measure(), resolution_mv=SEARCH_RESOLUTION_MV)
            unresolved = session.unresolved
            frames = len(session.frames)
            if corner.at_search_conditions():
                before, after = readings(session, result.code)
                unresolved = session.unresolved
                frames = len(session.frames)
        if not corner.at_search_conditions():
            with corebench.CoreSession(corner.directory, 'corner', corebench.at_corner(corner), COMMON_MODES[0],
                                       result.code) as session:
                before, after = readings(session, result.code)
                unresolved += session.unresolved
                frames += len(session.frames)
    except (spicerun.RunError, measure.MeasureError, trim.TrimError) as problem:
        print('offset: %s' % problem, file=sys.stderr)
        return 1

    print(result.report())
    print('# offset before trim: %.3f mV settled, %.3f mV on the first decision after park'
          % (-before[0] * 1e3, -before[1] * 1e3))
    for common_mode, (settled, first) in zip(COMMON_MODES, after):
        print('# offset after trim at %.2f V common mode: %.3f mV settled, %.3f mV first after park'
              % (common_mode, -settled * 1e3, -first * 1e3))
    print('# %d search trials, %d frames in all' % (len(result.trials), frames))
    print('unresolved_decisions = %d' % unresolved)
    print('before_trim_mv = %.3f' % (max(abs(value) for value in before) * 1e3))
    print('after_trim_mv = %.3f' % (max(abs(value) for pair in after for value in pair) * 1e3))
    return 0


if __name__ == '__main__':
    sys.exit(main())
