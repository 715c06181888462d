#!/usr/bin/env python3
import argparse
import sys

CODE_BITS = 5
CODE_MAX = (1 << CODE_BITS) - 1
MID_CODE = 1 << (CODE_BITS - 1)  # offset binary: no correction
ADC_MAX = 255
ADC_MID = 128
STEP_MV = 0.7  # trim step, input-referred: mean 0.70 mV at tt (trim_steps bench, schematic)
POLARITY = +1  # +1: a higher trim code raises the effective input
RESOLUTION_MV = 0.05  # input resolution of the residual and step measurements
STEP_SPAN_MV = 24.0  # end-code trip points lie inside this, with margin
WIDENINGS = 3


class TrimError(Exception):
    pass


def parse_codes(text):
    """Integer output codes from one line of tester readback."""
    fields = text.replace(',', ' ').split()
    if not fields:
        raise TrimError('no output codes read back')

    codes = []
    for field in fields:
        try:
            value = int(field, 10)
        except ValueError:
            raise TrimError('garbled output code %r' % field) from None
        if not 0 <= value <= ADC_MAX:
            raise TrimError('output code %d outside 0..%d' % (value, ADC_MAX))
        codes.append(value)
    return codes


def decision(codes):
    """Majority sign of the converter's decision: 1 when the input reads above mid-scale."""
    if isinstance(codes, str):
        codes = parse_codes(codes)
    codes = list(codes)
    if not codes:
        raise TrimError('no output codes read back')
    for value in codes:
        if isinstance(value, bool) or not isinstance(value, int):
            raise TrimError('garbled output code %r' % (value,))
        if not 0 <= value <= ADC_MAX:
            raise TrimError('output code %d outside 0..%d' % (value, ADC_MAX))

    above = sum(1 for value in codes if value >= ADC_MID)
    below = len(codes) - above
    if above == below:
        raise TrimError('no majority in %d output codes' % len(codes))
    return 1 if above > below else 0


class TrimResult:
    def __init__(self, code, residual_mv, step_mv, trials, at_end):
        self.code = code
        self.residual_mv = residual_mv  # offset left at the chosen code, None where not measured
        self.step_mv = step_mv
        self.trials = trials  # (trim code, applied input in mV, decision)
        self.at_end = at_end

    def report(self):
        lines = ['trim_code = %d' % self.code]
        if self.residual_mv is not None:
            lines.append('# residual offset %.3f mV at code %d, step %.3f mV, %d trials'
                         % (self.residual_mv, self.code, self.step_mv, len(self.trials)))
        if self.at_end:
            lines.append('# search ended at end code %d: the offset may exceed the trim range' % self.code)
        return '\n'.join(lines)


class Search:
    """The tester's view of the part: one trim code and one input a trial, a majority decision back."""

    def __init__(self, measure, polarity):
        if polarity not in (+1, -1):
            raise TrimError('polarity must be +1 or -1')
        self.measure = measure
        self.polarity = polarity
        self.trials = []
        self.seen = {}

    def decide(self, code, input_mv):
        """Majority decision at this setting; a setting already tried is not converted again."""
        if not 0 <= code <= CODE_MAX:
            raise TrimError('trim code %d outside 0..%d' % (code, CODE_MAX))
        key = (code, round(input_mv, 6))
        if key not in self.seen:
            self.seen[key] = decision(self.measure(code, input_mv))
            self.trials.append((code, input_mv, self.seen[key]))
        return self.seen[key]

    def trip(self, code, low_mv, high_mv, resolution_mv=RESOLUTION_MV):
        """Input at which the decision turns from 0 to 1 at this code, by bisection.

        The bracket's ends are tried only where the bisection never moved away from them. An end
        that then gives the wrong decision is moved out by the bracket's width, at most WIDENINGS
        times, because a decision that remembers the previous one can shift the trip point past an
        end that the search itself predicted.
        """
        return bisect(lambda input_mv: self.decide(code, input_mv), low_mv, high_mv, resolution_mv,
                      'trim code %d' % code)


def bisect(decide, low, high, resolution, where):
    """Point where decide() turns from 0 to 1, to within the resolution, inside a bracket that widens if it must."""
    for _ in range(WIDENINGS + 1):
        seen_low = seen_high = False
        bottom, top = low, high
        while top - bottom > resolution:
            middle = 0.5 * (bottom + top)
            if decide(middle):
                top, seen_high = middle, True
            else:
                bottom, seen_low = middle, True
        width = high - low
        if not seen_low and decide(low) != 0:
            low, high = low - width, low + resolution
            continue
        if not seen_high and decide(high) != 1:
            low, high = high - resolution, high + width
            continue
        return 0.5 * (bottom + top)
    raise TrimError('no trip between %g and %g at %s' % (low, high, where))


def measure_step(measure, polarity=POLARITY, span_mv=STEP_SPAN_MV):
    """Mean trim step of the part, from the trip points at both end codes."""
    search = Search(measure, polarity)
    trip_low = search.trip(0, -span_mv, span_mv, 2 * RESOLUTION_MV)
    trip_high = search.trip(CODE_MAX, -span_mv, span_mv, 2 * RESOLUTION_MV)
    step_mv = polarity * (trip_low - trip_high) / CODE_MAX
    if not step_mv > 0:
        raise TrimError('trim does not move the trip point the expected way (step %.3f mV)' % step_mv)
    return step_mv, search.trials


def search(measure, step_mv=STEP_MV, polarity=POLARITY, neighbour=True, resolution_mv=RESOLUTION_MV):
    """Trim code for the least offset: a binary search on the decision, then a look at the neighbour.

    measure(code, input_mv) returns the converter's output codes with that trim code set and that
    differential input applied.  Half a step of input against the code's direction leaves the
    found code with a residual below half a step and its upper neighbour at or above it.  Where
    the steps are uneven the neighbour can be nearer zero, so the found code's residual is measured,
    and where it exceeds half a step the neighbour is tried at the opposite input; the residual is
    then at most half the largest step.
    """
    if not step_mv > 0:
        raise TrimError('trim step must be positive')
    procedure = Search(measure, polarity)
    half_mv = step_mv / 2
    input_mv = -polarity * half_mv

    def below(code):  # residual offset below half a step
        value = procedure.decide(code, input_mv)
        return value == 0 if polarity > 0 else value == 1

    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        if below(trial):
            code = trial

    # Code 0 is never tried by the loop; it may be beyond the range.
    at_end = code == CODE_MAX
    if code == 0 and not below(0):
        at_end = True
    if not neighbour or at_end:
        return TrimResult(code, None, step_mv, procedure.trials, at_end)

    # Written for polarity +1, mirrored below: the found code trips above -half_mv, its neighbour
    # at or below it, so the neighbour's residual is at least half a step. Only a found code that
    # trips above +half_mv can lose, and it does where the neighbour still decides 0 at the
    # opposite of that trip. A step and a half holds the largest step measured over the samples
    # (1.5 nominal steps); a larger carry widens the bracket.
    reach_mv = 1.5 * step_mv
    other = code + 1
    if polarity > 0:
        trip_code = procedure.trip(code, -half_mv, reach_mv, resolution_mv)
        if trip_code > half_mv and procedure.decide(other, -trip_code) == 0:
            code, trip_code = other, procedure.trip(other, -trip_code, -half_mv, resolution_mv)
    else:
        trip_code = procedure.trip(code, -reach_mv, half_mv, resolution_mv)
        if trip_code < -half_mv and procedure.decide(other, -trip_code) == 1:
            code, trip_code = other, procedure.trip(other, half_mv, -trip_code, resolution_mv)
    return TrimResult(code, -trip_code, step_mv, procedure.trials, False)


def tester_session(instream, outstream, step_mv=STEP_MV, polarity=POLARITY, measured_step=False):
    """Line protocol for a tester: asks for a setting, reads back a line of codes."""
    def measure(code, input_mv):
        outstream.write('apply trim=%d input_mv=%.4f\n' % (code, input_mv))
        outstream.flush()
        line = instream.readline()
        if not line:
            raise TrimError('tester closed the readback before the search ended')
        return parse_codes(line)

    if measured_step:
        step_mv, _ = measure_step(measure, polarity)
        outstream.write('# measured trim step %.3f mV\n' % step_mv)
    result = search(measure, step_mv, polarity)
    outstream.write(result.report() + '\n')
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description='Hipsar offset trim search (tester line protocol on stdin/stdout)')
    parser.add_argument('--step-mv', type=float, default=STEP_MV)
    parser.add_argument('--measure-step', action='store_true', help='measure the step on the part first')
    parser.add_argument('--polarity', type=int, choices=(-1, 1), default=POLARITY)
    args = parser.parse_args(argv)
    try:
        result = tester_session(sys.stdin, sys.stdout, args.step_mv, args.polarity, args.measure_step)
    except TrimError as error:
        sys.stderr.write('trim: %s\n' % error)
        return 2
    return 3 if result.at_end else 0


if __name__ == '__main__':
    sys.exit(main())
