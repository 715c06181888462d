import sys

import corebench
import measure
import spicerun
from corebench import trim

COMMON_MODES = (1.25, 1.5)  # first and last decision of a conversion
BEFORE_REACH_V = 1.6e-3  # the mid code's trip lies this near where the found code and the step put it
BEFORE_RESOLUTION_V = 0.8e-3  # reported only; the trim range is read to about a step
AFTER_SPAN_V = 1.2e-3
AFTER_RESOLUTION_V = 0.15e-3  # a tenth of the 1.95 mV limit
FIRST_SPAN_V = 0.6e-3  # the first decision's trip after trim lies this near its prediction, else the bracket widens
SEARCH_RESOLUTION_MV = 0.2  # picks the better of two codes whose residuals differ by a step


def searched_bracket(result):
    """Settled bracket of the found code from the search's own trials, in V, or None."""
    zeros = [input_mv for code, input_mv, value in result.trials if code == result.code and value == 0]
    ones = [input_mv for code, input_mv, value in result.trials if code == result.code and value == 1]
    if not zeros or not ones or max(zeros) >= min(ones):
        return None
    return max(zeros) * 1e-3, min(ones) * 1e-3


def readings(session, result, bracket=None):
    """Trip points before trim, (settled, first after park), and after trim, ((settled, first after
    park) at the first common mode, (settled,) at the last).

    The bisections widen where a trip lies outside their bracket. After trim at the first common
    mode the bracket is the search's where the search ran at the corner's conditions. Before trim
    it lies where the found code's trip and the trim step put the mid code's trip.
    """
    low, high = bracket if bracket else (-AFTER_SPAN_V, AFTER_SPAN_V)
    first_mode = session.trip(low, high, AFTER_RESOLUTION_V, code=result.code, common_mode=COMMON_MODES[0],
                              first_span_v=FIRST_SPAN_V)

    # The first decision of a conversion, the MSB, is taken on the held input at the first common
    # mode, so the last common mode is read on settled decisions alone.
    last_mode = session.settled_trip(first_mode[0] - AFTER_SPAN_V, first_mode[0] + AFTER_SPAN_V, AFTER_RESOLUTION_V,
                                     common_mode=COMMON_MODES[1])

    settled = first_mode[0] + trim.POLARITY * (result.code - trim.MID_CODE) * result.step_mv * 1e-3
    before = session.trip(settled - BEFORE_REACH_V, settled + BEFORE_REACH_V, BEFORE_RESOLUTION_V,
                          code=trim.MID_CODE, common_mode=COMMON_MODES[0], first_shift_v=first_mode[1] - first_mode[0])
    return before, (first_mode, (last_mode,))


def main():
    try:
        corner = spicerun.Corner()
        search = corebench.at_search(corner)
        with corebench.CoreSession(corner.directory, 'search', search, COMMON_MODES[0], trim.MID_CODE) as session:
            result = trim.search(session.trim_measure(), resolution_mv=SEARCH_RESOLUTION_MV)
            unresolved = session.unresolved
            frames = len(session.frames)
            if corner.at_search_conditions():
                before, after = readings(session, result, searched_bracket(result))
                unresolved = session.unresolved
                frames = len(session.frames)
        if not corner.at_search_conditions():
            with corebench.CoreSession(corner.directory, 'corner', corebench.at_corner(corner), COMMON_MODES[0],
                                       result.code) as session:
                before, after = readings(session, result)
                unresolved += session.unresolved
                frames += len(session.frames)
    except (spicerun.RunError, measure.MeasureError, trim.TrimError) as problem:
        print('offset: %s' % problem, file=sys.stderr)
        return 1

    print(result.report())
    print('# offset before trim: %.3f mV settled, %.3f mV on the first decision after park'
          % (-before[0] * 1e3, -before[1] * 1e3))
    print('# offset after trim at %.2f V common mode: %.3f mV settled, %.3f mV first after park'
          % (COMMON_MODES[0], -after[0][0] * 1e3, -after[0][1] * 1e3))
    print('# offset after trim at %.2f V common mode: %.3f mV settled' % (COMMON_MODES[1], -after[1][0] * 1e3))
    print('# %d search trials, %d frames in all' % (len(result.trials), frames))
    print('unresolved_decisions = %d' % unresolved)
    print('before_trim_mv = %.3f' % (max(abs(value) for value in before) * 1e3))
    print('after_trim_mv = %.3f' % (max(abs(value) for pair in after for value in pair) * 1e3))
    return 0


if __name__ == '__main__':
    sys.exit(main())
