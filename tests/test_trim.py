import io
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'model'))
import trim  # noqa: E402


def converter_stub(offset_mv, step_mv=0.8, polarity=+1, conversions=3):
    """Ideal 8-bit converter with an input offset and a trim that adds (code - 16) steps."""
    lsb_mv = 1000.0 / 256

    def measure(code, input_mv):
        effective = input_mv + offset_mv + polarity * (code - trim.MID_CODE) * step_mv
        value = int(min(255, max(0, 128 + (effective // lsb_mv))))
        return [value] * conversions
    return measure


def residual(offset_mv, code, step_mv=0.8, polarity=+1):
    return offset_mv + polarity * (code - trim.MID_CODE) * step_mv


# KNOWN OFFSETS
@pytest.mark.parametrize('offset_mv', [3.1, -3.1, 0.0, 0.35, -0.35, 7.7, -11.5])
@pytest.mark.parametrize('polarity', [+1, -1])
def test_search_leaves_half_step(offset_mv, polarity):
    result = trim.search(converter_stub(offset_mv, polarity=polarity), polarity=polarity)
    assert abs(residual(offset_mv, result.code, polarity=polarity)) <= 0.4 + 1e-9
    assert not result.at_end
    assert len(result.trials) == 5


def test_known_codes_both_signs():
    # +3.1 mV needs about four steps down, -3.1 mV four steps up
    assert trim.search(converter_stub(3.1)).code == 12
    assert trim.search(converter_stub(-3.1)).code == 20


def test_input_is_half_step_against_the_code():
    result = trim.search(converter_stub(1.0))
    assert {input_mv for _, input_mv, _ in result.trials} == {-0.4}
    result = trim.search(converter_stub(1.0, polarity=-1), polarity=-1)
    assert {input_mv for _, input_mv, _ in result.trials} == {0.4}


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
    assert out.getvalue().strip().endswith('trim_code = %d' % result.code)
    assert len(answers) == 5


def test_tester_session_closed_readback_fails():
    with pytest.raises(trim.TrimError):
        trim.tester_session(io.StringIO(''), io.StringIO())


def test_cli_garbled_exit_code(monkeypatch, capsys):
    monkeypatch.setattr(sys, 'stdin', io.StringIO('1 2 banana\n'))
    assert trim.main([]) == 2
    assert 'garbled' in capsys.readouterr().err
