# ----------------------------------------------------------------------------
# test_measure.py  Known answers for the measurement arithmetic
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from tiq.measure import LSB, MeasureError, code_transition, linearity, ramp_errors, rising_crossing, worst

IDEAL = 0.39 + LSB * np.arange(1, 32)


def ideal_codes(inputs, levels=IDEAL):
    return np.searchsorted(levels, inputs, side="right")


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def test_crossing_known_answer():
    sweep = np.linspace(0.0, 1.0, 101)
    assert rising_crossing(sweep, 1.8 * sweep, 0.9) == pytest.approx(0.5, abs=1e-12)
    assert rising_crossing(sweep, 3.6 * sweep, 0.9) == pytest.approx(0.25, abs=1e-12)


def test_crossing_ignores_falling_edge():
    sweep = np.linspace(0.0, 1.0, 101)
    assert math.isnan(rising_crossing(sweep, 1.8 * (1 - sweep), 0.9))


def test_crossing_rejects_garbled_input():
    sweep = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError):
        rising_crossing(sweep, np.r_[sweep[:-1], np.nan], 0.5)
    with pytest.raises(MeasureError):
        rising_crossing(sweep, sweep[:-1], 0.5)
    with pytest.raises(MeasureError):
        rising_crossing(sweep[::-1], sweep, 0.5)


def test_code_transition_midpoint_and_direction():
    inputs = 0.54 + 0.001 * np.arange(21)
    codes = np.where(inputs > 0.5503, 16, 15)
    assert code_transition(inputs, codes, 16) == pytest.approx(0.5505, abs=1e-9)
    with pytest.raises(MeasureError):
        code_transition(inputs[::-1], codes[::-1], 16)
    with pytest.raises(MeasureError):
        code_transition(inputs, np.full(21, 15), 16)


# ---------------------------------------------------------------------------
# Linearity
# ---------------------------------------------------------------------------

def test_ideal_transitions():
    result = linearity(IDEAL)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["missing_codes"] == 0 and result["no_missing"] == 1
    assert result["offset_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["gain_error_lsb"] == pytest.approx(0, abs=1e-9)


def test_offset_sign_and_gain_scale():
    shifted = linearity(IDEAL + LSB)
    assert shifted["offset_lsb"] == pytest.approx(1.0)
    doubled = linearity(0.55 + 2 * (IDEAL - 0.55))
    assert doubled["gain_error_lsb"] == pytest.approx(30.0)
    assert doubled["lsb_v"] == pytest.approx(2 * LSB)
    assert doubled["dnl_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_dnl_in_both_orders(order):
    widths = np.full(30, LSB)
    widths[4], widths[20] = 1.6 * LSB, 0.3 * LSB
    widths[[5, 21]] -= 0.6 * LSB, -0.7 * LSB
    widths = widths[::order]
    levels = 0.40 + np.r_[0, np.cumsum(widths)]
    endpoint = (levels[-1] - levels[0]) / 30
    expected = np.max(np.abs(np.diff(levels) / endpoint - 1))
    assert linearity(levels)["dnl_lsb"] == pytest.approx(expected)
    assert expected > 0.6


def test_missing_code_counted():
    levels = IDEAL.copy()
    levels[20] = levels[19]
    result = linearity(levels)
    assert result["missing_codes"] == 1 and result["no_missing"] == 0
    levels[21] = levels[19] - 0.001
    assert linearity(levels)["missing_codes"] == 2


def test_absent_transition_is_missing_not_zero():
    levels = IDEAL.copy()
    levels[10] = np.nan
    result = linearity(levels)
    assert result["missing_codes"] == 2
    assert math.isnan(result["dnl_lsb"])
    with pytest.raises(MeasureError):
        linearity(IDEAL[:30])


# ---------------------------------------------------------------------------
# Ramp error
# ---------------------------------------------------------------------------

RAMP = 0.35 + 0.4 / 63 * np.arange(64)


def test_ideal_converter_reads_within_005_lsb():
    codes = ideal_codes(RAMP)
    for first, last in [(IDEAL[0], IDEAL[-1]), (IDEAL[0] + 0.0005, IDEAL[-1] - 0.0005),
                        (IDEAL[0] - 0.0005, IDEAL[-1] + 0.0005)]:
        assert worst(ramp_errors(RAMP, codes, first, last)) <= 0.05


def test_converter_off_by_one_code():
    codes = np.minimum(ideal_codes(RAMP) + 1, 31)
    error = worst(ramp_errors(RAMP, codes, IDEAL[0], IDEAL[-1]))
    assert error > 0.9
    codes = np.minimum(ideal_codes(RAMP) + 2, 31)
    assert worst(ramp_errors(RAMP, codes, IDEAL[0], IDEAL[-1])) > 1.0


@pytest.mark.parametrize("order", [1, -1])
def test_ramp_worst_in_both_orders(order):
    codes = ideal_codes(RAMP)
    codes[10], codes[50] = codes[10] + 1, codes[50] - 2
    errors = ramp_errors(RAMP[::order], codes[::order], IDEAL[0], IDEAL[-1])
    assert worst(errors) == pytest.approx(max(errors))
    assert worst(errors) > 1.0


def test_ends_read_zero_and_31():
    inputs = np.array([0.30, 0.35, 0.75, 0.80])
    assert np.all(ramp_errors(inputs, np.array([0, 0, 31, 31]), IDEAL[0], IDEAL[-1]) == 0)
    assert ramp_errors(inputs, np.array([1, 0, 31, 31]), IDEAL[0], IDEAL[-1])[0] > 5


def test_ramp_rejects_garbled_input():
    codes = ideal_codes(RAMP)
    with pytest.raises(MeasureError):
        ramp_errors(RAMP, codes[:-1], IDEAL[0], IDEAL[-1])
    with pytest.raises(MeasureError):
        ramp_errors(RAMP, codes, IDEAL[-1], IDEAL[0])
    with pytest.raises(MeasureError):
        ramp_errors(RAMP, codes + 40, IDEAL[0], IDEAL[-1])
    with pytest.raises(MeasureError):
        worst([])
