#!/usr/bin/env python3
import argparse
import sys

CODE_BITS = 5
CODE_MAX = (1 << CODE_BITS) - 1
MID_CODE = 1 << (CODE_BITS - 1)  # offset binary: no correction
ADC_MAX = 255
ADC_MID = 128
STEP_MV = 0.8  # trim step, input-referred
POLARITY = +1  # +1: a higher trim code raises the effective input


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
    def __init__(self, code, trials, at_end):
        self.code = code
        self.trials = trials  # (trim code, applied input in mV, decision)
        self.at_end = at_end

    def report(self):
        text = 'trim_code = %d' % self.code
        if self.at_end:
            text += '\n# search ended at end code %d: the offset may exceed the trim range' % self.code
        return text


def search(measure, step_mv=STEP_MV, polarity=POLARITY):
    """Successive approximation of the trim code on the sign of the decision.

    measure(code, input_mv) returns the converter's output codes with that trim
    code set and that differential input applied.  Half a step of input against
    the code's direction leaves a residual of at most half a step either way,
    where a plain sign search would leave up to one whole step.
    """
    if polarity not in (+1, -1):
        raise TrimError('polarity must be +1 or -1')
    if not step_mv > 0:
        raise TrimError('trim step must be positive')

    input_mv = -polarity * step_mv / 2
    trials = []

    def decide(code):
        value = decision(measure(code, input_mv))
        trials.append((code, input_mv, value))
        return value if polarity > 0 else 1 - value

    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        if decide(trial) == 0:
            code = trial

    # Code 0 is never tried by the loop; it may be beyond the range.
    at_end = code == CODE_MAX
    if code == 0 and decide(0) == 1:
        at_end = True
    return TrimResult(code, trials, at_end)


def tester_session(instream, outstream, step_mv=STEP_MV, polarity=POLARITY):
    """Line protocol for a tester: asks for a setting, reads back a line of codes."""
    def measure(code, input_mv):
        outstream.write('apply trim=%d input_mv=%.4f\n' % (code, input_mv))
        outstream.flush()
        line = instream.readline()
        if not line:
            raise TrimError('tester closed the readback before the search ended')
        return parse_codes(line)

    result = search(measure, step_mv, polarity)
    outstream.write(result.report() + '\n')
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description='Hipsar offset trim search (tester line protocol on stdin/stdout)')
    parser.add_argument('--step-mv', type=float, default=STEP_MV)
    parser.add_argument('--polarity', type=int, choices=(-1, 1), default=POLARITY)
    args = parser.parse_args(argv)
    try:
        tester_session(sys.stdin, sys.stdout, args.step_mv, args.polarity)
    except TrimError as error:
        sys.stderr.write('trim: %s\n' % error)
        return 2
    return 0


if __name__ == '__main__':
    sys.exit(main())
