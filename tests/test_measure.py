import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'benches'))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), 'cases')


def quantized_sine(amplitude, cycles_per_sample, count=16, phase=0.3):
    n = np.arange(count)
    return np.floor(128 + amplitude * np.sin(2 * math.pi * cycles_per_sample * n + phase)).astype(int)


# SINE FIT
def test_sine_fit_ideal_codes():
    codes = quantized_sine(114.0, 7 / 16)
    _, amplitude, error = measure.sine_fit(codes, 7 / 16)
    assert error < 0.75
    assert amplitude == pytest.approx(114.0, rel=0.01)


def test_sine_fit_sees_one_bad_code():
    codes = quantized_sine(114.0, 7 / 16)
    codes[5] += 3
    _, _, error = measure.sine_fit(codes, 7 / 16)
    assert 2.0 < error < 3.2


def test_sine_fit_half_amplitude_is_reported():
    _, amplitude, _ = measure.sine_fit(quantized_sine(57.0, 7 / 16), 7 / 16)
    assert amplitude == pytest.approx(57.0, rel=0.02)


def test_sine_fit_wrong_frequency_shows():
    codes = quantized_sine(114.0, 7 / 16)
    _, _, error = measure.sine_fit(codes, 3 / 16)
    assert error > 50


@pytest.mark.parametrize('codes, frequency', [([1, 2, 3], 0.25), (list(range(16)), 0.5), (list(range(16)), 0)])
def test_sine_fit_bad_input_fails(codes, frequency):
    with pytest.raises(measure.MeasureError):
        measure.sine_fit(codes, frequency)


# ENDPOINT FIT
def test_endpoint_fit_straight_line():
    inputs = np.linspace(-0.45, 0.45, 12)
    codes = 128 + inputs / measure.LSB_V
    assert measure.endpoint_error(inputs, codes) == pytest.approx(0.0, abs=1e-9)


def test_endpoint_fit_finds_bent_code_in_either_order():
    inputs = [-0.4, -0.2, 0.0, 0.2, 0.4]
    codes = [25.6, 76.8, 129.5, 179.2, 230.4]
    forward = measure.endpoint_error(inputs, codes)
    backward = measure.endpoint_error(inputs[::-1], codes[::-1])
    assert forward == pytest.approx(1.5)
    assert backward == pytest.approx(1.5)


def test_endpoint_fit_removes_gain_and_offset():
    inputs = np.linspace(-0.45, 0.45, 12)
    codes = 131 + 0.9 * inputs / measure.LSB_V
    assert measure.endpoint_error(inputs, codes) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize('inputs, codes', [
    ([0.1, 0.2], [1, 2]),
    ([0.1, 0.2, 0.3], [1, 2]),
    ([0.1, 0.1, 0.1], [1, 2, 3]),
    ([0.1, 0.2, 0.3], [3, 2, 1]),
])
def test_endpoint_fit_bad_input_fails(inputs, codes):
    with pytest.raises(measure.MeasureError):
        measure.endpoint_error(inputs, codes)


# TRIP POINT
def test_trip_point_known():
    inputs = np.linspace(-2.0, 2.0, 41)
    decisions = (inputs > 0.55).astype(int)
    assert measure.trip_point(inputs, decisions) == pytest.approx(0.55, abs=0.05)


def test_trip_point_negative_and_shuffled():
    inputs = np.linspace(-2.0, 2.0, 41)
    decisions = (inputs > -1.25).astype(int)
    order = np.random.default_rng(7).permutation(len(inputs))
    assert measure.trip_point(inputs[order], decisions[order]) == pytest.approx(-1.25, abs=0.05)


def test_trip_point_swapped_sign_fails():
    inputs = np.linspace(-2.0, 2.0, 41)
    with pytest.raises(measure.MeasureError):
        measure.trip_point(inputs, (inputs < 0.5).astype(int))


@pytest.mark.parametrize('decisions', [[0, 0, 0], [1, 1, 1], [0, 2, 1], [0, 1]])
def test_trip_point_bad_decisions_fail(decisions):
    with pytest.raises(measure.MeasureError):
        measure.trip_point([0.0, 1.0, 2.0], decisions)


# RIPPLE BINNING
def test_bins_split_by_level_and_drop_edges():
    levels = [1.775, 1.825, 1.80, 1.776, 1.824, 1.79]
    low, high = measure.bin_by_level(levels, 1.775, 1.825)
    assert list(low) == [0, 3]
    assert list(high) == [1, 4]


def test_bins_need_ordered_levels():
    with pytest.raises(measure.MeasureError):
        measure.bin_by_level([1.8], 1.825, 1.775)


def test_largest_shift_either_order():
    assert measure.largest_shift(0.1, [0.3, -0.4]) == pytest.approx(0.5)
    assert measure.largest_shift(0.1, [-0.4, 0.3]) == pytest.approx(0.5)
    assert measure.largest_shift(-0.2, [0.0, -0.3]) == pytest.approx(0.2)


def test_largest_shift_empty_fails():
    with pytest.raises(measure.MeasureError):
        measure.largest_shift(0.0, [])


# READBACK
def test_wrdata_and_codes_from_case():
    time, values = measure.read_wrdata(os.path.join(CASES, 'codes_wrdata.txt'), 9)
    assert len(time) == values.shape[0]
    codes = measure.sample_codes(time, values[:, 0], values[:, 1:], 0.6)
    assert codes == [0xA5, 0x3C]


def test_codes_with_msb_first():
    time = np.arange(6) * 1e-9
    valid = np.array([0, 1.2, 1.2, 0, 0, 0])
    bits = np.zeros((6, 8))
    bits[:, 0] = 1.2
    assert measure.sample_codes(time, valid, bits, 0.6) == [128]


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / 'none.txt'), 2)


@pytest.mark.parametrize('text', ['', '0 1 0\n', '0 1 0 x\n', '1e-9 1 1e-9 1\n0 1 0 1\n', '0 nan 0 1\n'])
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / 'garbled.txt'
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), 2)


# UNRESOLVED DECISIONS
@pytest.mark.parametrize('decp, decn, expected', [
    (1.32, 0.0, False), (0.0, 1.32, False),
    (1.32, 1.30, True), (0.01, 0.0, True),
    (0.7, 0.0, False), (0.68, 0.7, True),
])
def test_unresolved_when_both_sides_agree(decp, decn, expected):
    assert measure.unresolved(decp, decn, 1.32) is expected


def test_unresolved_threshold_follows_the_supply():
    assert measure.unresolved(0.7, 0.0, 1.08) is False
    assert measure.unresolved(0.7, 0.0, 1.6) is True


@pytest.mark.parametrize('decp, decn, vddd', [
    (float('nan'), 0.0, 1.32), (1.32, float('inf'), 1.32), (1.32, 0.0, 0.0), (1.32, 0.0, -1.2), (1.32, 2.5, 1.32),
])
def test_unresolved_bad_input_fails(decp, decn, vddd):
    with pytest.raises(measure.MeasureError):
        measure.unresolved(decp, decn, vddd)


def test_endpoint_distances_keep_sign_and_input_order():
    distances = measure.endpoint_distances([2.0, 0.0, 1.0, 3.0], [22, 10, 14, 25])
    assert list(distances) == pytest.approx([2.0, 0.0, -1.0, 0.0])
    assert measure.endpoint_error([2.0, 0.0, 1.0, 3.0], [22, 10, 14, 25]) == pytest.approx(2.0)
