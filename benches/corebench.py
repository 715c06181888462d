import os
import sys

import measure
import spicerun

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'model'))
import trim  # noqa: E402

PERIOD_NS = 5.0
START_NS = 5.0  # first rising clk edge
RIPPLE_HZ = 37e6
RIPPLE_VPP = 0.05


class Conditions:
    def __init__(self, header, netlist, vdd, vddd):
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.vddd = vddd


def at_corner(corner):
    return Conditions(corner.header, corner.netlist, corner.vdd, corner.vddd)


def production_trim(corner, common_mode):
    """The production search on the same die, at 27 C and nominal supplies."""
    search = Conditions(corner.search_header(), corner.netlist, spicerun.SEARCH_VDD, spicerun.SEARCH_VDDD)
    return trim.search(trim_measure(corner.directory, search, common_mode))


def trim_bits(code):
    if not 0 <= code <= 31:
        raise spicerun.RunError('trim code %d outside 0..31' % code)
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def input_pwl(levels, sign, common_mode):
    """Staircase of differential inputs, one level a period, changing early in reset."""
    points = ['0 %.6f' % (common_mode + sign * levels[0] / 2)]
    for index, level in enumerate(levels):
        change = START_NS + index * PERIOD_NS + 0.1
        previous = levels[index - 1] if index else levels[0]
        points.append('%.4fn %.6f' % (change, common_mode + sign * previous / 2))
        points.append('%.4fn %.6f' % (change + 0.05, common_mode + sign * level / 2))
    return ' '.join(points)


def deck(conditions, levels, common_mode, code, ripple=False):
    stop = START_NS + len(levels) * PERIOD_NS + 0.5
    if ripple:
        half = 0.5e9 / RIPPLE_HZ
        supply = 'pulse(%g %g 0.3n 1n 1n %.4fn %.4fn)' % (
            conditions.vdd - RIPPLE_VPP / 2, conditions.vdd + RIPPLE_VPP / 2, half - 1.0, 2 * half)
    else:
        supply = 'dc %g' % conditions.vdd

    lines = ['Hipsar comparator core, %d decisions' % len(levels), conditions.header, conditions.netlist]
    lines.append('.include %s' % os.path.join(spicerun.ROOT, 'spice', 'hipsar_core.spice'))
    lines.append('.options method=gear reltol=1e-4 rshunt=1e10')
    lines += [
        '* SUPPLIES AND BIAS',
        'vdda vdda 0 %s' % supply,
        'vddd vddd 0 dc %g' % conditions.vddd,
        'ibias vdda ibias 10u',
        '* CLOCK',
        'vclk clk_source 0 pulse(0 %g %gn 50p 50p 2.45n 5n)' % (conditions.vddd, START_NS - 0.025),
        'rclk clk_source clk 50',
        'rpark park 0 1k',
        '* TRIM PINS',
    ]
    for bit, value in zip((4, 3, 2, 1, 0), trim_bits(code)):
        lines.append('vtrim%d trim%d_source 0 dc %g' % (bit, bit, value * conditions.vddd))
        lines.append('rtrim%d trim%d_source trim[%d] 1k' % (bit, bit, bit))
    lines += [
        '* INPUTS: 100 Ohm source, top plate of the array',
        'vinp inp_source 0 pwl(%s)' % input_pwl(levels, +1, common_mode),
        'vinn inn_source 0 pwl(%s)' % input_pwl(levels, -1, common_mode),
        'rinp inp_source inp 100',
        'rinn inn_source inn 100',
        'cinp inp 0 0.77p',
        'cinn inn 0 0.77p',
        '* LOGIC LOAD',
        'cdecp decp 0 5f',
        'cdecn decn 0 5f',
        'xcore inp inn clk park trim[4] trim[3] trim[2] trim[1] trim[0] ibias decp decn vdda vddd 0 hipsar_core',
        '.save v(decp) v(vdda)',
        '.tran 10p %.3fn' % stop,
    ]
    for index in range(len(levels)):
        edge = START_NS + index * PERIOD_NS
        lines.append('.meas tran decp%d find v(decp) at=%.4fn' % (index, edge + PERIOD_NS - 0.1))
        lines.append('.meas tran level%d find v(vdda) at=%.4fn' % (index, edge + 2.5))
    lines.append('.end')
    return '\n'.join(lines) + '\n'


def decisions(figures, count, vddd, first=0):
    """Decision of each period as the SAR logic reads it: decp above vddd/2 just before the next edge.

    The logic registers decp alone, so a period that has not resolved by then reads as whatever
    decp shows, as it would in the converter.
    """
    result, levels = [], []
    for index in range(first, count):
        try:
            result.append(1 if figures['decp%d' % index] > vddd / 2 else 0)
            levels.append(figures['level%d' % index])
        except KeyError:
            raise spicerun.RunError('decision %d was not measured' % index) from None
    return result, levels


def run(directory, name, conditions, levels, common_mode, code, ripple=False):
    """Decisions on a staircase of inputs, after one dummy period.

    The core waits in regeneration while the clock is stopped, so the first period after the
    clock starts gives no valid decision and is not read.
    """
    levels = [levels[0]] + list(levels)
    figures = spicerun.run(directory, name, deck(conditions, levels, common_mode, code, ripple))
    return decisions(figures, len(levels), conditions.vddd, first=1)


def trim_measure(directory, conditions, common_mode=1.25, repeats=1):
    """Output codes for the trim search: the core's decision read as the MSB of a code."""
    count = [0]

    def measure_codes(code, input_mv):
        count[0] += 1
        result, _ = run(directory, 'search%d' % count[0], conditions, [input_mv * 1e-3] * repeats,
                        common_mode, code)
        return [128 if value else 127 for value in result]
    return measure_codes


def scrambled(levels):
    """Bit-reversed order, so that neighbouring periods rarely carry neighbouring inputs."""
    width = max(1, (len(levels) - 1).bit_length())
    order = sorted(range(len(levels)), key=lambda index: int(format(index, '0%db' % width)[::-1], 2))
    return [levels[index] for index in order]


def staircase(centre, half_width, points):
    return scrambled([centre + half_width * (2 * index / (points - 1.0) - 1) for index in range(points)])


def find_trip(directory, name, conditions, common_mode, code, span=4e-3, points=9, fine=True):
    """Trip point of the decisions: a coarse staircase, widened if it misses, then a fine one."""
    for attempt, width in enumerate((span, 4 * span)):
        coarse = staircase(0.0, width, points)
        result, _ = run(directory, '%s_coarse%d' % (name, attempt), conditions, coarse, common_mode, code)
        try:
            estimate = measure.trip_point(coarse, result)
            break
        except measure.MeasureError:
            if attempt:
                raise
    if not fine:
        return estimate

    # A late decision near the trip point can move the coarse estimate by one step, so a fine
    # staircase that misses is repeated three times as wide.
    step = 2 * width / (points - 1.0)
    for attempt, (half_width, count) in enumerate(((step, points), (3 * step, 3 * points - 2))):
        levels = staircase(estimate, half_width, count)
        result, _ = run(directory, '%s_fine%d' % (name, attempt), conditions, levels, common_mode, code)
        try:
            return measure.trip_point(levels, result)
        except measure.MeasureError:
            if attempt:
                raise
