import sys

import corebench
import measure
import spicerun
from corebench import trim

COMMON_MODE = 1.25
PERIODS = 10  # a whole conversion a frame: two parked periods, eight decisions
REACH_V = 1.2e-3  # each ripple level's trip is looked for this far either side of the clean offset first
SPAN_V = 0.3e-3  # staircase half-width around that trip
STEP_V = 0.1e-3
ROUNDS = 2  # decisions a staircase level at each ripple level
FLAT_NS = 4.0  # the supply must be flat from the edge until the strobe has fired
LEAST_DECISIONS = 20  # a bin
MOST_FRAMES = 40


def binned(frames, delay_ns):
    """Settled decisions whose period saw one ripple level from its edge to the strobe: {+1: [...], -1: [...]}."""
    bins = {1: ([], []), -1: ([], [])}
    for frame in frames:
        for edge, input_v, value in list(zip(frame.decision_times_ns(), frame.inputs, frame.decisions))[1:]:
            level = corebench.flat_level(edge, edge + FLAT_NS, delay_ns=delay_ns)
            if level and value is not None:
                bins[level][0].append(input_v)
                bins[level][1].append(value)
    return bins


class Plan:
    """Inputs for the settled decisions at one ripple level: a bisection for the trip point, then a
    staircase around it, taken in rounds until the level has LEAST_DECISIONS decisions."""

    def __init__(self, clean_v):
        self.probe = corebench.Probe(corebench.bisection(clean_v - REACH_V, clean_v + REACH_V, STEP_V))
        self.staircase = []
        self.levels = []
        self.decisions = 0

    @property
    def done(self):
        return self.probe.done and not self.levels and self.decisions >= LEAST_DECISIONS

    def next_input(self):
        if not self.probe.done:
            return self.probe.input_v
        if not self.levels:
            self.levels = list(self.staircase)
        return self.levels[0]

    def feed(self, value):
        """Takes the decision at next_input(); an unresolved one is asked for again."""
        if value is None:
            return
        self.decisions += 1
        if self.probe.done:
            self.levels.pop(0)
            return
        try:
            self.probe.feed(value)
        except trim.TrimError as problem:
            raise measure.MeasureError('ripple level: %s' % problem) from None
        if self.probe.done:
            count = int(round(SPAN_V / STEP_V))
            self.staircase = corebench.scrambled([self.probe.result + STEP_V * index
                                                  for index in range(-count, count + 1)])
            self.levels = self.staircase * ROUNDS


def ripple_trips(session, clean):
    """Trip points of the settled decisions at either ripple level: ({level: trip}, bins)."""
    # Each settled period's ripple level is known before it runs, so its input serves the plan of
    # that level; periods that see an edge of the ripple keep the last input.
    delay_ns = session.next_edge_ns() + corebench.CHANGE_NS
    ripple = corebench.ripple_pulse(delay_ns=delay_ns)
    plans = {1: Plan(clean), -1: Plan(clean)}
    start = len(session.frames)
    input_v = clean
    while not all(plan.done for plan in plans.values()):
        if len(session.frames) - start >= MOST_FRAMES:
            raise measure.MeasureError('ripple levels not read in %d frames' % MOST_FRAMES)
        session.frame(input_v, ripple=ripple, periods=0)
        ripple = None
        for _ in range(session.settled_periods):
            edge = session.next_edge_ns()
            plan = plans.get(corebench.flat_level(edge, edge + FLAT_NS, delay_ns=delay_ns))
            if plan is not None and not plan.done:
                input_v = plan.next_input()
                plan.feed(session.extend(input_v, 1)[0])
            else:
                session.extend(input_v, 1)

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
            clean, clean_first = session.trip(-REACH_V, REACH_V)
            trips, bins = ripple_trips(session, clean)
            unresolved = session.unresolved
    except (spicerun.RunError, measure.MeasureError, trim.TrimError) as problem:
        print('ripple: %s' % problem, file=sys.stderr)
        return 1

    for level, name in ((-1, 'low'), (1, 'high')):
        print('# ripple %s: %d decisions, offset %.3f mV' % (name, len(bins[level][1]), -trips[level] * 1e3))
    print('# clean offset %.3f mV settled, %.3f mV first after park' % (-clean * 1e3, -clean_first * 1e3))
    print('unresolved_decisions = %d' % unresolved)
    print('clean_offset_mv = %.3f' % (-clean * 1e3))
    print('shift_mv = %.3f' % (measure.largest_shift(clean, trips.values()) * 1e3))
    return 0


if __name__ == '__main__':
    sys.exit(main())
