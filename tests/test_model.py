# ----------------------------------------------------------------------------
# test_model.py  The model bench's readers and figures on synthetic inputs
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from tiq import model
from tiq.measure import LSB, MeasureError

HALF = 0.9
IDEAL = 0.39 + LSB * np.arange(1, 32)


# ---------------------------------------------------------------------------
# Transition error: the worst of 31 differences
# ---------------------------------------------------------------------------
def test_transition_error_takes_the_largest_difference_either_sign():
    transistors = IDEAL.copy()
    above, below = IDEAL.copy(), IDEAL.copy()
    above[4] += 0.3 * LSB
    above[20] -= 0.1 * LSB
    below[4] += 0.1 * LSB
    below[20] -= 0.3 * LSB
    assert model.transition_error(above, transistors) == pytest.approx(0.3)
    assert model.transition_error(below, transistors) == pytest.approx(0.3)
    assert model.transition_error(transistors, above) == pytest.approx(0.3)


def test_transition_error_needs_31_finite_values():
    with pytest.raises(MeasureError):
        model.transition_error(IDEAL[:30], IDEAL[:30])
    missing = IDEAL.copy()
    missing[7] = math.nan
    with pytest.raises(MeasureError):
        model.transition_error(missing, IDEAL)


# ---------------------------------------------------------------------------
# Reading the model's log
# ---------------------------------------------------------------------------
def test_indexed_reads_every_transition_in_order():
    log = "\n".join(f"forced_transition {k} {IDEAL[k - 1]:.7f}" for k in reversed(range(1, 32)))
    assert np.allclose(model.indexed(log, "forced_transition", 31), IDEAL)


def test_indexed_fails_on_a_missing_value():
    log = "\n".join(f"sine_code {i} {i % 32}" for i in range(1024) if i != 500)
    with pytest.raises(MeasureError):
        model.indexed(log, "sine_code", 1024)


def test_echoed_fails_on_a_missing_doubled_or_garbled_figure():
    assert model.echoed("tau_low_ns = 0.185\n", "tau_low_ns") == pytest.approx(0.185)
    for log in ("", "tau_low_ns = 0.1\ntau_low_ns = 0.2\n", "tau_low_ns = nan\n", "tau_low_ns = 0.1x\n"):
        with pytest.raises(MeasureError):
            model.echoed(log, "tau_low_ns")


# ---------------------------------------------------------------------------
# Decision delay and the rail's response, from synthetic waveforms
# ---------------------------------------------------------------------------
def write_wave(path, name, time, values):
    with open(path, "w") as stream:
        stream.write(f"time {name}\n")
        np.savetxt(stream, np.column_stack([time, values]), fmt="%.9g")


def test_step_delay_in_both_directions(tmp_path):
    time = np.linspace(0, model.STEP_STOP, 4001)
    rising = np.where(time > model.STEP_AT + 1.5e-9, 2 * HALF, 0.0)
    write_wave(tmp_path / "rise.dat", "t16", time, rising)
    write_wave(tmp_path / "fall.dat", "t16", time, 2 * HALF - rising)
    assert model.step_delay(tmp_path / "rise.dat", True, HALF) == pytest.approx(1.5, abs=0.02)
    assert model.step_delay(tmp_path / "fall.dat", False, HALF) == pytest.approx(1.5, abs=0.02)


def test_step_delay_fails_when_the_unit_never_decides(tmp_path):
    time = np.linspace(0, model.STEP_STOP, 401)
    write_wave(tmp_path / "still.dat", "t16", time, np.zeros_like(time))
    with pytest.raises(MeasureError):
        model.step_delay(tmp_path / "still.dat", True, HALF)


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_load_step_tau_of_a_first_order_rail(tmp_path, direction):
    time = np.linspace(0, 200e-9, 20001)
    after = np.clip(time - model.LOAD_STEP_AT, 0, None)
    rail = 1.5 + direction * 0.01 * (1 - np.exp(-after / 5e-9))
    write_wave(tmp_path / "step.dat", "vrail", time, rail)
    assert model.load_step_tau(tmp_path / "step.dat") == pytest.approx(5.0, abs=0.02)


def test_load_step_tau_fails_on_a_still_rail_or_a_missing_file(tmp_path):
    time = np.linspace(0, 200e-9, 201)
    write_wave(tmp_path / "still.dat", "vrail", time, np.full_like(time, 1.5))
    with pytest.raises(MeasureError):
        model.load_step_tau(tmp_path / "still.dat")
    with pytest.raises(MeasureError):
        model.load_step_tau(tmp_path / "absent.dat")


# ---------------------------------------------------------------------------
# Trim law of the resistor string
# ---------------------------------------------------------------------------
def test_fraction_puts_code_0_and_63_at_the_rail_ends():
    assert 0.55 / model.fraction(0) == pytest.approx(0.55 * 957 / 390)
    assert 0.55 / model.fraction(63) == pytest.approx(0.55 * 957 / 327)
    assert model.fraction(40) > model.fraction(41)
