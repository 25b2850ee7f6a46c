# ----------------------------------------------------------------------------
# test_measure.py  Known answers for the measurement arithmetic
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from tiq.measure import (LSB, MeasureError, code_linearity, code_transition, code_widths, decoded_linearity,
                         output_codes, output_steps, ramp_errors, rising_crossing, sweep_events, step_events,
                         units_out_of_order, worst)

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
# Linearity at the decoder's output
# ---------------------------------------------------------------------------
# The decoder here is the majority of three, XOR row and encoder in their
# logical form, so these cases hold without the kit. The netlists' own
# decoder is checked against the same form in test_decoder.py.

RESOLUTION = 0.0002


def majority_codes(states):
    states = np.asarray(states, dtype=bool)
    padded = np.c_[np.ones(len(states), dtype=bool), states, np.zeros(len(states), dtype=bool)]
    majority = (padded[:, :-2].astype(int) + padded[:, 1:-1] + padded[:, 2:]) >= 2
    hot = majority ^ np.c_[majority[:, 1:], np.zeros(len(states), dtype=bool)]
    codes = np.zeros(len(states), dtype=int)
    for k in range(1, 32):
        codes |= np.where(hot[:, k - 1], k, 0)
    return codes


def decoded(levels, resolution=RESOLUTION):
    return decoded_linearity(levels, majority_codes, resolution)


def test_ideal_transitions():
    result = decoded(IDEAL)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["missing_codes"] == 0 and result["no_missing"] == 1
    assert result["narrowest_code_lsb"] == pytest.approx(1.0)
    assert result["offset_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["gain_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert units_out_of_order(IDEAL) == 0


def test_offset_sign_and_gain_scale():
    shifted = decoded(IDEAL + LSB)
    assert shifted["offset_lsb"] == pytest.approx(1.0)
    doubled = decoded(0.55 + 2 * (IDEAL - 0.55))
    assert doubled["gain_error_lsb"] == pytest.approx(30.0)
    assert doubled["lsb_v"] == pytest.approx(2 * LSB)
    assert doubled["dnl_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("pair, out_of_order", [((0.553, 0.552), 1), ((0.552, 0.553), 0)])
def test_close_pair_in_both_orders_keeps_every_code(pair, out_of_order):
    levels = IDEAL.copy()
    levels[15], levels[16] = pair
    result = decoded(levels)
    assert result["missing_codes"] == 0 and result["no_missing"] == 1
    assert result["narrowest_code_lsb"] == pytest.approx(0.1, rel=0.01)
    assert result["dnl_lsb"] == pytest.approx(0.9, rel=0.01)
    assert units_out_of_order(levels) == out_of_order


def test_equal_pair_loses_one_code():
    levels = IDEAL.copy()
    levels[16] = levels[15]
    result = decoded(levels)
    assert result["missing_codes"] == 1 and result["no_missing"] == 0
    assert result["dnl_lsb"] >= 1.0 - 1e-9
    assert units_out_of_order(levels) == 1


@pytest.mark.parametrize("below", [0.0, 0.001])
def test_unit_two_up_at_or_below_loses_one_code(below):
    levels = IDEAL.copy()
    levels[17] = levels[15] - below
    result = decoded(levels)
    assert result["missing_codes"] == 1 and result["no_missing"] == 0


@pytest.mark.parametrize("remainder", [17e-9, -17e-9])
def test_copied_line_reads_full_dnl_whatever_the_sign(remainder):
    levels = IDEAL.copy()
    levels[21] = levels[20] + remainder
    result = decoded(levels)
    assert result["missing_codes"] == 1
    assert result["dnl_lsb"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("width, missing", [(0.00015, 1), (0.00025, 0)])
def test_code_narrower_than_resolution_is_missing(width, missing):
    levels = IDEAL.copy()
    levels[16] = levels[15] + width
    levels[17:] += width - LSB
    assert decoded(levels)["missing_codes"] == missing


@pytest.mark.parametrize("order", [1, -1])
def test_worst_dnl_and_narrowest_in_both_orders(order):
    widths = np.full(30, LSB)
    widths[4], widths[20] = 1.6 * LSB, 0.3 * LSB
    widths[[5, 21]] -= 0.6 * LSB, -0.7 * LSB
    widths = widths[::order]
    levels = 0.40 + np.r_[0, np.cumsum(widths)]
    endpoint = (levels[-1] - levels[0]) / 30
    result = decoded(levels)
    assert result["dnl_lsb"] == pytest.approx(np.max(np.abs(np.diff(levels) / endpoint - 1)))
    assert result["narrowest_code_lsb"] == pytest.approx(np.min(np.diff(levels)) / endpoint)
    assert result["dnl_lsb"] > 0.6


def test_bubble_in_a_sweep_reaches_the_decoder():
    sweep = np.linspace(0.35, 0.75, 2001)
    waves = np.array([np.where(sweep > level, 1.8, 0.0) for level in IDEAL])
    waves[14, (sweep > 0.60) & (sweep < 0.61)] = 0.0
    initial, events = sweep_events(sweep, waves, 0.9)
    assert len(events) == 33
    widths = code_widths(sweep[0], sweep[-1], initial, events, majority_codes)
    assert code_linearity(widths, sweep[0], RESOLUTION)["missing_codes"] == 0


def test_output_steps_of_a_clean_ramp():
    initial, events = step_events(IDEAL)
    assert output_steps(output_codes(initial, events, majority_codes)) == {"largest_jump_codes": 1, "falling_steps": 0}


def test_output_steps_of_two_units_passed_over():
    # Units 21 and 22 switch just above unit 24. The three-input majority model
    # reads 20, 20, 30 and 24 as units 23, 24, 21 and 22 switch.
    levels = IDEAL.copy()
    levels[20] = levels[23] + 0.001
    levels[21] = levels[23] + 0.002
    initial, events = step_events(levels)
    assert output_steps(output_codes(initial, events, majority_codes)) == {"largest_jump_codes": 10, "falling_steps": 1}


def test_output_steps_count_a_step_down():
    # Units 15 to 17 drop back over 0.60 to 0.61 V: the majority model climbs
    # to 31 and falls to 21 when the bubble opens.
    sweep = np.linspace(0.35, 0.75, 2001)
    waves = np.array([np.where(sweep > level, 1.8, 0.0) for level in IDEAL])
    waves[14:17, (sweep > 0.60) & (sweep < 0.61)] = 0.0
    initial, events = sweep_events(sweep, waves, 0.9)
    assert output_steps(output_codes(initial, events, majority_codes)) == {"largest_jump_codes": 10, "falling_steps": 1}


def test_end_code_never_reached():
    sweep = np.linspace(0.35, 0.60, 1001)
    waves = np.array([np.where(sweep > level, 1.8, 0.0) for level in IDEAL])
    initial, events = sweep_events(sweep, waves, 0.9)
    widths = code_widths(sweep[0], sweep[-1], initial, events, majority_codes)
    result = code_linearity(widths, sweep[0], RESOLUTION)
    assert result["missing_codes"] >= 1 and result["no_missing"] == 0
    assert math.isnan(result["dnl_lsb"])


def test_garbled_transitions_fail():
    with pytest.raises(MeasureError):
        decoded(IDEAL[:30])
    levels = IDEAL.copy()
    levels[10] = np.nan
    with pytest.raises(MeasureError):
        decoded(levels)
    with pytest.raises(MeasureError):
        decoded(IDEAL, resolution=0)
    with pytest.raises(MeasureError):
        code_linearity(np.full(31, LSB), 0.4, RESOLUTION)
    with pytest.raises(MeasureError):
        decoded_linearity(IDEAL, lambda states: np.full(len(states), 32), RESOLUTION)
    sweep = np.linspace(0.35, 0.75, 101)
    with pytest.raises(MeasureError):
        sweep_events(sweep, np.zeros((30, 101)), 0.9)
    with pytest.raises(MeasureError):
        sweep_events(sweep[::-1], np.zeros((31, 101)), 0.9)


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
