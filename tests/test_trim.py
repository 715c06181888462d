import io
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'model'))
import trim  # noqa: E402


LSB_MV = 1000.0 / 256


def output_code(effective_mv):
    return int(min(255, max(0, 128 + (effective_mv // LSB_MV))))


def converter_stub(offset_mv, step_mv=0.8, polarity=+1, conversions=3):
    """Ideal 8-bit converter with an input offset and a trim that adds (code - 16) steps."""
    def measure(code, input_mv):
        effective = input_mv + offset_mv + polarity * (code - trim.MID_CODE) * step_mv
        return [output_code(effective)] * conversions
    return measure


def residual(offset_mv, code, step_mv=0.8, polarity=+1):
    return offset_mv + polarity * (code - trim.MID_CODE) * step_mv


def correction_uneven(code, step_mv=0.7, carry_mv=1.5):
    """Trim correction whose mid-code carry (15 to 16) is carry_mv and every other step step_mv."""
    levels = [0.0]
    for index in range(1, trim.CODE_MAX + 1):
        levels.append(levels[-1] + (carry_mv if index == trim.MID_CODE else step_mv))
    return levels[code] - levels[trim.MID_CODE]


def uneven_stub(offset_mv, conversions=3):
    def measure(code, input_mv):
        return [output_code(input_mv + offset_mv + correction_uneven(code))] * conversions
    return measure


def memory_stub(offset_mv, memory_mv, conversions=3):
    """Each decision is pulled towards the previous one by memory_mv, as a comparator with hysteresis."""
    state = {'last': 1}

    def measure(code, input_mv):
        codes = []
        for _ in range(conversions):
            pull = memory_mv if state['last'] else -memory_mv
            value = output_code(input_mv + offset_mv + (code - trim.MID_CODE) * 0.8 + pull)
            state['last'] = value >= 128
            codes.append(value)
        return codes
    return measure


# KNOWN OFFSETS
@pytest.mark.parametrize('offset_mv', [3.1, -3.1, 0.0, 0.35, -0.35, 7.7, -11.5])
@pytest.mark.parametrize('polarity', [+1, -1])
def test_search_leaves_half_step(offset_mv, polarity):
    result = trim.search(converter_stub(offset_mv, polarity=polarity), polarity=polarity)
    assert abs(residual(offset_mv, result.code, polarity=polarity)) <= 0.4 + 1e-9
    assert abs(result.residual_mv - residual(offset_mv, result.code, polarity=polarity)) <= trim.RESOLUTION_MV
    assert not result.at_end
    assert len(result.trials) < 30


def test_known_codes_both_signs():
    # +3.1 mV needs about four steps down, -3.1 mV four steps up
    assert trim.search(converter_stub(3.1)).code == 12
    assert trim.search(converter_stub(-3.1)).code == 20


def test_input_is_half_step_against_the_code():
    result = trim.search(converter_stub(1.0), step_mv=0.8)
    assert {input_mv for _, input_mv, _ in result.trials[:5]} == {-0.4}
    result = trim.search(converter_stub(1.0, polarity=-1), step_mv=0.8, polarity=-1)
    assert {input_mv for _, input_mv, _ in result.trials[:5]} == {0.4}
    result = trim.search(converter_stub(1.0))
    assert {input_mv for _, input_mv, _ in result.trials[:5]} == {-trim.STEP_MV / 2}


def test_binary_search_alone_takes_five_trials():
    result = trim.search(converter_stub(3.1), neighbour=False)
    assert len(result.trials) == 5
    assert result.residual_mv is None


# UNEVEN STEPS
# With a 1.5 mV carry the sign search alone stops up to 1.15 mV away; the neighbour check
# keeps the residual within half the largest step.
@pytest.mark.parametrize('offset_mv', [0.2, 0.5, 0.8, 1.1, 1.4, -0.3, 3.0, -4.0])
def test_neighbour_check_with_uneven_carry(offset_mv):
    result = trim.search(uneven_stub(offset_mv), step_mv=0.7)
    left = offset_mv + correction_uneven(result.code)
    assert abs(left) <= 0.75 + 1e-9
    assert abs(result.residual_mv - left) <= trim.RESOLUTION_MV
    best = min(abs(offset_mv + correction_uneven(code)) for code in range(trim.CODE_MAX + 1))
    assert abs(left) <= best + trim.RESOLUTION_MV


def test_neighbour_check_moves_the_code():
    # Residuals -1.0 mV at code 15 and +0.5 mV at code 16: the sign search alone keeps 15.
    offset_mv = 1.0 - correction_uneven(15) - 1.0 - 1.0
    plain = trim.search(uneven_stub(offset_mv), step_mv=0.7, neighbour=False)
    checked = trim.search(uneven_stub(offset_mv), step_mv=0.7)
    assert plain.code == 15
    assert checked.code == 16


def test_neighbour_check_moves_the_code_at_negative_polarity():
    # The mirror image: residuals +1.0 mV at code 15 and -0.5 mV at code 16.
    def measure(code, input_mv):
        return [output_code(input_mv + offset_mv - correction_uneven(code))] * 3
    offset_mv = -(1.0 - correction_uneven(15) - 1.0 - 1.0)
    plain = trim.search(measure, step_mv=0.7, polarity=-1, neighbour=False)
    checked = trim.search(measure, step_mv=0.7, polarity=-1)
    assert plain.code == 15
    assert checked.code == 16
    assert abs(checked.residual_mv - (offset_mv - correction_uneven(16))) <= trim.RESOLUTION_MV


def test_neighbour_left_alone_on_even_steps():
    # A found code within half a step of zero is the better one, so its neighbour is not converted.
    for offset_mv in (3.1, -3.1, 0.35):
        result = trim.search(converter_stub(offset_mv, step_mv=0.8), step_mv=0.8)
        assert {code for code, _, _ in result.trials[5:]} == {result.code}


def test_decisions_with_memory():
    for offset_mv in (2.3, -2.3, 0.25):
        result = trim.search(memory_stub(offset_mv, 0.3, conversions=5))
        assert abs(residual(offset_mv, result.code)) <= 0.4 + 0.3 + 1e-9


# MEASURED STEP
@pytest.mark.parametrize('step_mv', [0.55, 0.7, 0.9])
@pytest.mark.parametrize('polarity', [+1, -1])
def test_measured_step(step_mv, polarity):
    found, trials = trim.measure_step(converter_stub(1.7, step_mv=step_mv, polarity=polarity), polarity)
    assert abs(found - step_mv) <= 0.01
    assert len(trials) <= 2 * 12


def test_measured_step_wrong_polarity_fails():
    with pytest.raises(trim.TrimError):
        trim.measure_step(converter_stub(1.7, polarity=-1), +1)


def test_measured_step_of_uneven_trim_is_the_mean():
    found, _ = trim.measure_step(uneven_stub(0.0))
    assert abs(found - (30 * 0.7 + 1.5) / 31) <= 0.01


def test_wrong_polarity_misses():
    result = trim.search(converter_stub(3.1, polarity=-1), polarity=+1)
    assert abs(residual(3.1, result.code, polarity=-1)) > 0.4


# RANGE ENDS
def test_offset_beyond_range_high():
    result = trim.search(converter_stub(20.0))
    assert result.code == 0
    assert result.at_end
    assert 'end code 0' in result.report()


def test_offset_beyond_range_low():
    result = trim.search(converter_stub(-20.0))
    assert result.code == trim.CODE_MAX
    assert result.at_end
    assert 'end code 31' in result.report()


# GARBLED READBACK
@pytest.mark.parametrize('line', ['', '12 x7 130', '128 256', '-1', '127.5', '\n'])
def test_garbled_codes_fail(line):
    with pytest.raises(trim.TrimError):
        trim.parse_codes(line)


@pytest.mark.parametrize('codes', [[], [128, None], [128, 127.0], ['128'], [300], [True]])
def test_garbled_decision_input_fails(codes):
    with pytest.raises(trim.TrimError):
        trim.decision(codes)


def test_tied_codes_fail():
    with pytest.raises(trim.TrimError):
        trim.decision([127, 128])


def test_decision_majority():
    assert trim.decision([128, 128, 127]) == 1
    assert trim.decision([127, 128, 127]) == 0
    assert trim.decision('129, 140 131') == 1


# TESTER PROTOCOL
def test_tester_session_round_trip():
    stub = converter_stub(-2.0)
    answers = []
    out = io.StringIO()

    class Tester(io.StringIO):
        def readline(self):
            request = out.getvalue().strip().splitlines()[-1]
            fields = dict(item.split('=') for item in request.split()[1:])
            codes = stub(int(fields['trim']), float(fields['input_mv']))
            answers.append(codes)
            return ' '.join(str(value) for value in codes) + '\n'

    result = trim.tester_session(Tester(), out)
    assert result.code == trim.search(stub).code
    assert 'trim_code = %d' % result.code in out.getvalue()
    assert len(answers) == len(result.trials)


def test_tester_session_closed_readback_fails():
    with pytest.raises(trim.TrimError):
        trim.tester_session(io.StringIO(''), io.StringIO())


def test_cli_garbled_exit_code(monkeypatch, capsys):
    monkeypatch.setattr(sys, 'stdin', io.StringIO('1 2 banana\n'))
    assert trim.main([]) == 2
    assert 'garbled' in capsys.readouterr().err


def test_cli_offset_beyond_range_exit_code(monkeypatch, capsys):
    stub = converter_stub(20.0)

    class Tester(io.StringIO):
        def readline(self):
            request = capsys.readouterr().out.strip().splitlines()[-1]
            fields = dict(item.split('=') for item in request.split()[1:])
            return ' '.join(str(value) for value in stub(int(fields['trim']), float(fields['input_mv']))) + '\n'

    monkeypatch.setattr(sys, 'stdin', Tester())
    assert trim.main([]) == 3


def test_out_of_range_code_fails():
    with pytest.raises(trim.TrimError):
        trim.Search(converter_stub(0.0), +1).decide(32, 0.0)
