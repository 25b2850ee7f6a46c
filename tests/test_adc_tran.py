# ----------------------------------------------------------------------------
# test_adc_tran.py  Whole-converter post script on synthetic waveforms
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import numpy as np
import pytest

from tiq import adc_tran
from tiq.measure import LSB, MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = 10e-9
VDD = 1.8
IDEAL = 0.39 + LSB * np.arange(1, 32)
LOW_START = 0.26
LOW_SAMPLES = 97
RAMP_SAMPLES = 64
SETTLE = 4
RAMP_SETTLE = 10
SINE_SAMPLES = 32


def schedule(sine_amplitude=0.16):
    """Sample inputs as the bench orders them: three slow ramps, the main ramp and the sine, each after settle samples."""
    sine = 0.55 + sine_amplitude * np.sin(2 * np.pi * 15 / SINE_SAMPLES * (np.arange(SINE_SAMPLES + 2) + 0.25))
    parts = [np.full(SETTLE, LOW_START), LOW_START + 0.0025 * np.arange(LOW_SAMPLES), np.full(SETTLE, 0.535),
             0.535 + 0.001 * np.arange(31),
             np.full(SETTLE, 0.60), 0.60 + 0.0025 * np.arange(113), np.full(RAMP_SETTLE, 0.35),
             0.35 + 0.4 / (RAMP_SAMPLES - 1) * np.arange(RAMP_SAMPLES), np.full(SETTLE, 0.55), sine]
    return np.concatenate(parts)


def main_ramp():
    """Indices of the main ramp's samples in the schedule."""
    first = 3 * SETTLE + RAMP_SETTLE + LOW_SAMPLES + 31 + 113
    return slice(first, first + RAMP_SAMPLES)


def write_waveforms(path, levels=IDEAL, latency=2, done_clock=148, ramp_shift=0, sine_amplitude=0.16, cut=0):
    """An ideal converter's pins, on a 0.1 ns grid, with its code latency in periods.

    ramp_shift moves the codes of the main ramp only. Shifted slow ramps would
    lose their endpoint transitions, and the ramp error would then be NaN.
    """
    start = 1.0e-6
    release = start + 10 * PERIOD + PERIOD / 4
    inputs = schedule(sine_amplitude)
    inputs = inputs[:inputs.size - cut]
    first = start + 162 * PERIOD + PERIOD / 2
    stop = first + (inputs.size + 2.5) * PERIOD
    time = np.arange(0, stop, 0.1e-9)
    phase = np.mod(time - start, PERIOD)
    clk = np.where((time >= start) & (phase < PERIOD / 2), VDD, 0.0)
    sample_times = first + PERIOD * np.arange(inputs.size)
    jumps = np.flatnonzero(np.abs(np.diff(inputs)) > 0.01)
    knots = np.concatenate([sample_times, sample_times[jumps] + 0.15 * PERIOD])
    values = np.concatenate([inputs, inputs[jumps + 1]])
    order = np.argsort(knots)
    vin = np.interp(time, knots[order], values[order], left=inputs[0])
    codes = np.searchsorted(levels, inputs, side="right")
    codes[main_ramp()] = np.minimum(codes[main_ramp()] + ramp_shift, 31)
    index = np.floor((time - first) / PERIOD + 0.5).astype(int) - latency
    shown = np.where((index >= 0) & (index < inputs.size), codes[np.clip(index, 0, inputs.size - 1)], 0)
    rising = start + PERIOD * np.arange(400)
    first_after = rising[rising > release][0]
    done_at = first_after + (done_clock - 1) * PERIOD + 0.3e-9
    columns = [vin, clk, np.where(time > release, VDD, 0.0), np.where(time > done_at, VDD, 0.0),
               np.zeros_like(time), np.full_like(time, VDD)]
    columns += [VDD * ((shown >> bit) & 1) for bit in range(5)]
    columns += [VDD * ((41 >> bit) & 1) * np.ones_like(time) for bit in range(6)]
    columns += [np.full_like(time, -1e-3), 1.47 + 0.002 * np.sin(2 * np.pi * time / PERIOD)]
    names = ["time", *(f"v({name})" for name in adc_tran.COLUMNS)]
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack([time, *columns]), fmt="%.9g")


def test_ideal_converter(tmp_path):
    write_waveforms(tmp_path / adc_tran.WAVEFORMS)
    result = adc_tran.figures(adc_tran.read_waveforms(tmp_path / adc_tran.WAVEFORMS))
    # The outer ramps step 2.5 mV, so each endpoint is known to 1.25 mV, and an
    # ideal converter reads at most 0.125 LSB of ramp error at a 10 mV LSB.
    assert result["ramp_error_lsb"] <= 0.125
    assert result["mid_error_lsb"] <= 0.051
    assert result["t1_v"] == pytest.approx(0.40, abs=0.0013)
    assert result["t31_v"] == pytest.approx(0.70, abs=0.0013)
    assert result["cal_clocks"] == 148
    assert result["trim_code"] == 41
    assert result["period_ns"] == pytest.approx(10.0, abs=0.01)
    assert result["power_mw"] == pytest.approx(1.8, rel=1e-3)
    assert result["vrail_ripple_mv"] == pytest.approx(4.0, abs=0.1)
    assert result["vrail_v"] == pytest.approx(1.47, abs=1e-4)
    assert result["vrail_ramp_span_mv"] == pytest.approx(4.0, abs=0.1)


def test_wide_transfer_keeps_its_endpoints(tmp_path):
    wide = 0.278 + 0.017 * np.arange(1, 32)
    write_waveforms(tmp_path / adc_tran.WAVEFORMS, levels=wide)
    result = adc_tran.figures(adc_tran.read_waveforms(tmp_path / adc_tran.WAVEFORMS))
    # A 17 mV LSB puts T_1 at 0.295 V, inside the low slow ramp
    assert result["t1_v"] == pytest.approx(0.295, abs=0.0013)
    assert result["t31_v"] == pytest.approx(0.805, abs=0.0013)
    assert result["ramp_error_lsb"] <= 0.1


def test_power_needs_a_full_scale_sine(tmp_path):
    write_waveforms(tmp_path / adc_tran.WAVEFORMS, sine_amplitude=0.05)
    with pytest.raises(MeasureError):
        adc_tran.figures(adc_tran.read_waveforms(tmp_path / adc_tran.WAVEFORMS))


def test_run_that_ends_early(tmp_path):
    write_waveforms(tmp_path / adc_tran.WAVEFORMS, cut=20)
    with pytest.raises(MeasureError):
        adc_tran.figures(adc_tran.read_waveforms(tmp_path / adc_tran.WAVEFORMS))


def test_wrong_latency_is_seen(tmp_path):
    write_waveforms(tmp_path / adc_tran.WAVEFORMS, latency=3)
    result = adc_tran.figures(adc_tran.read_waveforms(tmp_path / adc_tran.WAVEFORMS))
    # A period late moves the main ramp by 6.35 mV and each endpoint by 2.5 mV
    assert result["ramp_error_lsb"] > 0.38


def test_midscale_offset_and_clock_count(tmp_path):
    write_waveforms(tmp_path / adc_tran.WAVEFORMS, levels=IDEAL + 0.007, done_clock=161)
    result = adc_tran.figures(adc_tran.read_waveforms(tmp_path / adc_tran.WAVEFORMS))
    assert result["mid_error_lsb"] == pytest.approx(0.7, abs=0.06)
    assert result["cal_clocks"] == 161
    assert result["ramp_error_lsb"] <= 0.1


def test_off_by_one_converter(tmp_path):
    write_waveforms(tmp_path / adc_tran.WAVEFORMS, ramp_shift=1)
    result = adc_tran.figures(adc_tran.read_waveforms(tmp_path / adc_tran.WAVEFORMS))
    assert np.isfinite(result["ramp_error_lsb"])
    assert result["ramp_error_lsb"] > 0.9


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        adc_tran.read_waveforms(tmp_path / "absent.dat")
    shutil.copy(CASES / "adc_tran_truncated.dat", tmp_path / adc_tran.WAVEFORMS)
    with pytest.raises(MeasureError):
        adc_tran.read_waveforms(tmp_path / adc_tran.WAVEFORMS)
    assert adc_tran.main(tmp_path) == 1


def test_run_without_the_sine(tmp_path):
    # At a clock rate other than 100 MS/s the bench ends after the main ramp
    write_waveforms(tmp_path / adc_tran.WAVEFORMS, cut=SETTLE + SINE_SAMPLES + 2)
    waves = adc_tran.read_waveforms(tmp_path / adc_tran.WAVEFORMS)
    result = adc_tran.figures(waves, sine=False)
    assert result["ramp_error_lsb"] <= 0.125
    assert result["cal_clocks"] == 148
    assert "power_mw" not in result and "vrail_ripple_mv" not in result
    with pytest.raises(MeasureError):
        adc_tran.figures(waves)


@pytest.mark.parametrize("rate, expected", [("100", True), ("125", False)])
def test_sine_follows_the_clock_rate(monkeypatch, rate, expected):
    monkeypatch.setenv("SIGNOFF_FCLK_MHZ", rate)
    assert adc_tran.sine_expected() is expected
    monkeypatch.setenv("SIGNOFF_FCLK_MHZ", "fast")
    with pytest.raises(MeasureError):
        adc_tran.sine_expected()
