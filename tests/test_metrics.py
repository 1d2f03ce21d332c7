import numpy as np
import pytest

from fletsub import metrics
from fletsub.metrics import LSB


def centres(codes):
    return (np.asarray(codes) + 0.5) * LSB - 0.5


def ramp():
    codes = np.arange(128)
    return centres(codes), codes.copy()


def test_ideal_ramp_has_no_error():
    x, codes = ramp()
    assert metrics.max_code_error(x, codes) == pytest.approx(0, abs=1e-12)
    assert metrics.fitted_gain(x, codes) == pytest.approx(1.0)
    assert metrics.clipped_samples(x, codes) == 0


def test_ideal_codes_of_centres_and_edges():
    assert list(metrics.ideal_codes(centres([0, 1, 64, 127]))) == [0, 1, 64, 127]
    assert list(metrics.ideal_codes([-0.6, 0.0, 0.6])) == [0, 64, 127]


def test_one_code_off_by_one_is_an_error_of_one():
    x, codes = ramp()
    codes[40] += 1
    assert metrics.max_code_error(x, codes) == pytest.approx(1.0)


def test_worst_error_is_picked_in_either_order():
    x, codes = ramp()
    first = codes.copy()
    first[30] += 1
    first[90] -= 2
    second = codes.copy()
    second[30] -= 2
    second[90] += 1
    assert metrics.max_code_error(x, first) == pytest.approx(2.0)
    assert metrics.max_code_error(x, second) == pytest.approx(2.0)


def test_gain_and_offset_are_removed_by_the_fit():
    steps = np.arange(10, 110)
    x = centres(steps) / 0.9
    codes = steps + 3
    assert metrics.fitted_gain(x, codes) == pytest.approx(0.9)
    assert metrics.max_code_error(x, codes) == pytest.approx(0, abs=1e-9)


def test_falling_gain_has_its_sign():
    x, codes = ramp()
    assert metrics.fitted_gain(x, codes[::-1]) == pytest.approx(-1.0)


def test_fit_uses_end_samples_inside_one_to_126():
    x, codes = ramp()
    codes[0] = 0
    codes[127] = 127
    slope, intercept, first, last = metrics.endpoint_fit(x, codes)
    assert (codes[first], codes[last]) == (1, 126)
    outer = codes.copy()
    outer[0] = 5
    assert metrics.endpoint_fit(x, outer)[2] == 0


def test_sample_order_does_not_matter():
    x, codes = ramp()
    codes[50] += 1
    order = np.random.default_rng(3).permutation(len(x))
    assert metrics.max_code_error(x[order], codes[order]) == pytest.approx(1.0)


def test_clipped_samples_count_rails_inside_full_scale():
    x, codes = ramp()
    codes[3] = 0
    codes[125] = 127
    codes[126] = 127
    assert metrics.clipped_samples(x, codes) == 3
    assert metrics.clipped_samples(x[:1].repeat(2), np.array([0, 0])) == 0


@pytest.mark.parametrize("x, codes", [
    ([0.0, np.nan, 0.1], [10, 20, 30]),
    ([0.0, 0.1], [10, 20, 30]),
    ([0.0, 0.1], [10, 128]),
    ([0.0, 0.1], [10.5, 20]),
    ([0.0, 0.1], [-1, 20]),
    ([0.0, 0.1, 0.2], [0, 0, 127]),
    ([0.1, 0.1], [10, 20]),
    ([0.1], [10]),
])
def test_garbled_records_fail(x, codes):
    with pytest.raises(ValueError):
        metrics.max_code_error(x, codes)


def test_power_of_a_constant_source():
    time = np.linspace(0, 10e-9, 11)
    volts = np.full(11, 1.8)
    amps = np.full(11, -1e-3)
    assert metrics.mean_power(time, volts, amps, 0, 10e-9) == pytest.approx(1.8e-3)
    assert metrics.mean_power(time, volts, -amps, 0, 10e-9) == pytest.approx(-1.8e-3)


def test_power_sums_sources_and_keeps_to_the_window():
    time = np.array([0, 1, 2, 2.000001, 4]) * 1e-9
    volts = np.column_stack([np.full(5, 1.8), np.full(5, 0.5)])
    amps = np.column_stack([[-1e-3, -1e-3, -1e-3, -3e-3, -3e-3], np.full(5, -2e-3)])
    whole = metrics.mean_power(time, volts, amps, 0, 4e-9)
    assert whole == pytest.approx((1.8e-3 * 2 + 5.4e-3 * 2) / 4 + 1e-3, rel=1e-4)
    late = metrics.mean_power(time, volts, amps, 3e-9, 4e-9)
    assert late == pytest.approx(5.4e-3 + 1e-3)


def test_power_on_an_uneven_grid_follows_the_waveform():
    time = np.array([0, 0.1, 0.3, 1.0]) * 1e-6
    volts = np.ones(4)
    amps = -time / 1e-6
    assert metrics.mean_power(time, volts, amps, 0, 1e-6) == pytest.approx(0.5)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (0, 20e-9), (5e-9, 5e-9)])
def test_power_window_outside_the_record_fails(start, stop):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        metrics.mean_power(time, np.ones(11), -np.ones(11), start, stop)


def test_power_with_a_missing_value_fails():
    time = np.linspace(0, 10e-9, 11)
    amps = -np.ones(11)
    amps[4] = np.nan
    with pytest.raises(ValueError):
        metrics.mean_power(time, np.ones(11), amps, 0, 10e-9)
