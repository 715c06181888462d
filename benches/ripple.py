import sys

import corebench
import measure
import spicerun
from corebench import trim

COMMON_MODE = 1.25
PERIODS = 10  # a whole conversion a frame: two parked periods, eight decisions
REACH_V = 1.2e-3  # the clean trip is looked for this far either side of zero
SPAN_V = 0.3e-3  # staircase half-width around the clean offset, widened where a bin needs it
STEP_V = 0.1e-3
LEVEL_PERIODS = 12  # settled decisions of a staircase frame, about 22 a ripple level over seven levels
WIDENINGS = 3
FLAT_NS = 4.0  # the supply must be flat from the edge until the strobe has fired
LEAST_DECISIONS = 20  # a bin


def binned(frames, delay_ns):
    """Settled decisions whose period saw one ripple level from its edge to the strobe: {+1: [...], -1: [...]}."""
    bins = {1: ([], []), -1: ([], [])}
    for frame in frames:
        for edge, value in list(zip(frame.decision_times_ns(), frame.decisions))[1:]:
            level = corebench.flat_level(edge, edge + FLAT_NS, delay_ns=delay_ns)
            if level and value is not None:
                bins[level][0].append(frame.input_v)
                bins[level][1].append(value)
    return bins


def ripple_trips(session, clean):
    """Trip points of the settled decisions at either ripple level, on a staircase around the clean
    trip point: ({+1: trip, -1: trip}, bins)."""
    # Every level holds for a whole frame, because a settled decision leans towards the decisions
    # before it by up to about 0.15 mV; frames longer than a conversion carry more of them a level.
    delay_ns = session.next_edge_ns() + corebench.CHANGE_NS
    ripple = corebench.ripple_pulse(delay_ns=delay_ns)
    count = int(round(SPAN_V / STEP_V))
    levels = corebench.scrambled([clean + STEP_V * index for index in range(-count, count + 1)])
    start = len(session.frames)
    for level in levels:
        session.frame(level, ripple=ripple, periods=LEVEL_PERIODS)
        ripple = None

    # A bin whose decisions do not change sign gets three more levels on its far side.
    low, high = min(levels), max(levels)
    for _ in range(WIDENINGS):
        bins = binned(session.frames[start:], delay_ns)
        added = []
        for inputs, values in bins.values():
            if values and all(values):
                added += [low - STEP_V * index for index in (1, 2, 3)]
            elif values and not any(values):
                added += [high + STEP_V * index for index in (1, 2, 3)]
        if not added:
            break
        for level in added:
            session.frame(level, periods=LEVEL_PERIODS)
        low, high = min([low] + added), max([high] + added)

    bins = binned(session.frames[start:], delay_ns)
    trips = {}
    for level, (inputs, values) in sorted(bins.items()):
        if len(values) < LEAST_DECISIONS:
            raise measure.MeasureError('%d decisions at ripple level %+d, %d needed'
                                       % (len(values), level, LEAST_DECISIONS))
        trips[level] = measure.trip_point(inputs, values)
    return trips, bins


def main():
    try:
        corner = spicerun.Corner()

        # The shift is read against the clean offset at the same code, so the sign search's code
        # serves and the neighbour check is left out.
        with corebench.CoreSession(corner.directory, 'search', corebench.at_search(corner), COMMON_MODE,
                                   trim.MID_CODE) as session:
            code = trim.search(session.trim_measure(), neighbour=False).code
        print('trim_code = %d' % code)

        with corebench.CoreSession(corner.directory, 'corner', corebench.at_corner(corner), COMMON_MODE, code,
                                   periods=PERIODS) as session:
            clean = session.settled_trip(-REACH_V, REACH_V)
            trips, bins = ripple_trips(session, clean)
            unresolved = session.unresolved
    except (spicerun.RunError, measure.MeasureError, trim.TrimError) as problem:
        print('ripple: %s' % problem, file=sys.stderr)
        return 1

    for level, name in ((-1, 'low'), (1, 'high')):
        print('# ripple %s: %d decisions, offset %.3f mV' % (name, len(bins[level][1]), -trips[level] * 1e3))
    print('# clean offset %.3f mV settled' % (-clean * 1e3))
    print('unresolved_decisions = %d' % unresolved)
    print('clean_offset_mv = %.3f' % (-clean * 1e3))
    print('shift_mv = %.3f' % (measure.largest_shift(clean, trips.values()) * 1e3))
    return 0


if __name__ == '__main__':
    sys.exit(main())
