import os

import measure
import spicerun

CONVERSION_NS = 50.0
FIRST_VALID_NS = 65.0
VREFP = 0.59
COMMON_MODE = 1.25
INCLUDES = ['spice/hipsar_cdac.spice', 'spice/hipsar_core.spice', 'spice/hipsar.spice',
            'benches/hipsar_sar_cosim.spice', 'benches/converter_fixture.spice']
DATA = ['v(valid)'] + ['v(data%d)' % bit for bit in range(7, -1, -1)]


def input_pwl(inputs, sign):
    """One differential input a conversion, changed while the previous one is still converting."""
    points = ['0 %.6f' % (COMMON_MODE + sign * inputs[0] / 2)]
    for index in range(1, len(inputs)):
        change = CONVERSION_NS * index + 5.0
        points.append('%.3fn %.6f' % (change, COMMON_MODE + sign * inputs[index - 1] / 2))
        points.append('%.3fn %.6f' % (change + 0.1, COMMON_MODE + sign * inputs[index] / 2))
    return ' '.join(points)


STDCELLS = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.ref', 'sg13g2_stdcell',
                        'spice', 'sg13g2_stdcell.spice')


def deck(header, netlist, inputs, code, vrefp=VREFP):
    stop = FIRST_VALID_NS + CONVERSION_NS * (len(inputs) - 1) + 5.5
    bits = [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
    lines = ['Hipsar converter, %d conversions' % len(inputs), header, netlist, '.include %s' % STDCELLS]
    for path in INCLUDES:
        with open(os.path.join(spicerun.ROOT, path)) as handle:
            lines.append(handle.read().replace('$ROOT', spicerun.ROOT))
    lines += [
        '.param vrefp_value=%g' % vrefp,
        '.param trim4=%d trim3=%d trim2=%d trim1=%d trim0=%d' % tuple(bits),
        '.options method=gear reltol=1e-4 rshunt=1e10',
        'vinp_source vinp_source 0 pwl(%s)' % input_pwl(inputs, +1),
        'vinn_source vinn_source 0 pwl(%s)' % input_pwl(inputs, -1),
        'rinp vinp_source vinp 100',
        'rinn vinn_source vinn 100',
        'xlogic clk rst_n decp decn sample up_p[6] up_p[5] up_p[4] up_p[3] up_p[2] up_p[1] up_p[0]',
        '+ up_n[6] up_n[5] up_n[4] up_n[3] up_n[2] up_n[1] up_n[0]',
        '+ data7 data6 data5 data4 data3 data2 data1 data0 valid vddd 0 hipsar_sar_cosim',
        '.save %s' % ' '.join(DATA),
        '.tran 20p %.2fn' % stop,
        '.control',
        'run',
        'linearize',
        'wrdata codes.txt %s' % ' '.join(DATA),
        '.endc',
        '.end',
    ]
    return '\n'.join(lines) + '\n'


def convert(directory, name, header, netlist, vddd, inputs, code):
    """Output codes of the converter for one input a conversion, in order."""
    folder = os.path.join(directory, name)
    spicerun.run(folder, name, deck(header, netlist, inputs, code))
    time, values = measure.read_wrdata(os.path.join(folder, 'codes.txt'), len(DATA))
    codes = measure.sample_codes(time, values[:, 0], values[:, 1:], vddd / 2)
    if len(codes) < len(inputs):
        raise spicerun.RunError('%s gave %d codes for %d inputs' % (name, len(codes), len(inputs)))
    return codes[:len(inputs)]


def trim_measure(directory, header, netlist, vddd, conversions=2):
    """Output codes for the trim search; the first conversion after reset is not read, as on a tester."""
    count = [0]

    def measure_codes(code, input_mv):
        count[0] += 1
        codes = convert(directory, 'search%d' % count[0], header, netlist, vddd, [input_mv * 1e-3] * conversions, code)
        return codes[1:]
    return measure_codes
