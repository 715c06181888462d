import math

import numpy as np

LSB_V = 1.0 / 256


class MeasureError(Exception):
    pass


# NGSPICE WRDATA
def read_wrdata(path, columns):
    """Table written by ngspice wrdata: a time column before each vector, one row a time point."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError('cannot read %s: %s' % (path, error)) from None
    if not lines:
        raise MeasureError('%s is empty' % path)

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 2 * columns:
            raise MeasureError('%s line %d: %d fields, expected %d' % (path, number, len(fields), 2 * columns))
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError('%s line %d: unreadable number' % (path, number)) from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError('%s line %d: not a finite number' % (path, number))
        rows.append(values)

    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError('%s: time runs backwards' % path)
    return time, table[:, 1::2]


# OUTPUT CODES
def sample_codes(time, valid, bits, threshold):
    """Codes read in the middle of every valid pulse; bits[:, 0] is the MSB."""
    high = valid > threshold
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    falls = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    codes = []
    for start in rises:
        later = falls[falls > start]
        if not len(later):
            break
        middle = 0.5 * (time[start] + time[later[0]])
        index = int(np.searchsorted(time, middle))
        word = 0
        for bit in bits[index]:
            word = 2 * word + (1 if bit > threshold else 0)
        codes.append(word)
    return codes


# SINE FIT
def sine_fit(codes, cycles_per_sample):
    """Three-parameter least-squares fit at a known frequency; returns the fit and the largest error."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) < 4:
        raise MeasureError('a sine fit needs at least 4 codes, got %d' % len(codes))
    if not 0 < cycles_per_sample < 0.5:
        raise MeasureError('frequency must lie between 0 and half the sample rate')

    phase = 2 * math.pi * cycles_per_sample * np.arange(len(codes))
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(len(codes))])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, codes, rcond=None)
    if rank < 3:
        raise MeasureError('sine fit is singular for %d codes' % len(codes))
    fit = basis @ coefficients
    amplitude = math.hypot(coefficients[0], coefficients[1])
    return fit, amplitude, float(np.max(np.abs(codes - fit)))


# ENDPOINT FIT
def endpoint_distances(inputs, codes):
    """Signed distance of each code from the straight line through the two end inputs, in input order."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(inputs) != len(codes):
        raise MeasureError('%d inputs but %d codes' % (len(inputs), len(codes)))
    if len(inputs) < 3:
        raise MeasureError('an endpoint fit needs at least 3 points')

    low, high = np.argmin(inputs), np.argmax(inputs)
    if inputs[high] == inputs[low]:
        raise MeasureError('end inputs are equal')
    slope = (codes[high] - codes[low]) / (inputs[high] - inputs[low])
    if slope <= 0:
        raise MeasureError('codes do not rise with the input')
    return codes - (codes[low] + slope * (inputs - inputs[low]))


def endpoint_error(inputs, codes):
    """Largest distance of the codes from the straight line through the two end inputs."""
    return float(np.max(np.abs(endpoint_distances(inputs, codes))))


# UNRESOLVED DECISION
def unresolved(decp, decn, vddd):
    """Whether decp and decn stand on the same side of the logic threshold, as when a decision is not resolved."""
    if not vddd > 0:
        raise MeasureError('supply must be positive')
    levels = (decp, decn)
    if not all(math.isfinite(level) for level in levels):
        raise MeasureError('decision levels must be finite numbers')
    if any(level < -0.1 * vddd or level > 1.1 * vddd for level in levels):
        raise MeasureError('decision levels %.3f and %.3f V lie outside the supply' % levels)
    return (decp > vddd / 2) == (decn > vddd / 2)


# TRIP POINT
def trip_point(inputs, decisions):
    """Input at which decisions turn from 0 to 1, by counting: n zeros put the trip between the n-th and n+1-th input."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if len(inputs) != len(decisions) or len(inputs) < 2:
        raise MeasureError('need matching inputs and decisions, at least two')
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasureError('decisions must be 0 or 1')

    zeros = int(np.count_nonzero(decisions == 0))
    if zeros == 0 or zeros == len(inputs):
        raise MeasureError('decisions do not change sign over the inputs')
    if inputs[decisions == 1].mean() <= inputs[decisions == 0].mean():
        raise MeasureError('decisions fall as the input rises')

    ordered = np.sort(inputs)
    return 0.5 * (ordered[zeros - 1] + ordered[zeros])


# RIPPLE BINNING
def bin_by_level(levels, low, high):
    """Indices of decisions taken at the low and at the high ripple level; those on an edge are dropped."""
    levels = np.asarray(levels, dtype=float)
    if not high > low:
        raise MeasureError('high level must be above the low level')
    span = high - low
    low_bin = np.flatnonzero(levels < low + 0.25 * span)
    high_bin = np.flatnonzero(levels > high - 0.25 * span)
    return low_bin, high_bin


def largest_shift(clean, shifted):
    """Largest distance of any binned trip point from the clean one."""
    shifted = list(shifted)
    if not shifted:
        raise MeasureError('no binned trip points')
    return max(abs(value - clean) for value in shifted)
