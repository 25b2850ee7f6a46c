# ----------------------------------------------------------------------------
# test_adc_tran.py  Whole-converter post script on synthetic waveforms
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import numpy as np
import pytest

from tiq import adc_tran, array_dc
from tiq.measure import LSB, MeasureError, print_figures
from tiq.spectrum import sndr_db

CASES = Path(__file__).parent / "cases"
PERIOD = 10e-9
VDD = 1.8
IDEAL = 0.39 + LSB * np.arange(1, 32)
ENDS = (IDEAL[0], IDEAL[-1])
FINE_SAMPLES = 31
TOP_SAMPLES = 10
RAMP_SAMPLES = 64
SETTLE = 4
RAMP_SETTLE = 10
SINE_SAMPLES = 32


def schedule(sine_amplitude=0.16):
    """Sample inputs as the bench orders them: the fine ramp, the top, the main ramp and the sine, each after settle samples."""
    sine = 0.55 + sine_amplitude * np.sin(2 * np.pi * 15 / SINE_SAMPLES * (np.arange(SINE_SAMPLES + 2) + 0.25))
    parts = [np.full(SETTLE, 0.535), 0.535 + 0.001 * np.arange(FINE_SAMPLES), np.full(TOP_SAMPLES, 0.88),
             np.full(RAMP_SETTLE, 0.35), 0.35 + 0.4 / (RAMP_SAMPLES - 1) * np.arange(RAMP_SAMPLES),
             np.full(SETTLE, 0.55), sine]
    return np.concatenate(parts)


def main_ramp():
    """Indices of the main ramp's samples in the schedule."""
    first = SETTLE + FINE_SAMPLES + TOP_SAMPLES + RAMP_SETTLE
    return slice(first, first + RAMP_SAMPLES)


def sine_part():
    """Indices of the sine's 32 judged samples in the schedule."""
    first = main_ramp().stop + SETTLE
    return slice(first, first + SINE_SAMPLES)


def write_waveforms(path, levels=IDEAL, latency=2, done_clock=148, ramp_shift=0, sine_amplitude=0.16, cut=0,
                    sine_shift=None, ramp_levels=None):
    """An ideal converter's pins, on a 0.1 ns grid, with its code latency in periods.

    ramp_shift moves the codes of the main ramp only, and ramp_levels, where
    given, quantises the main ramp alone, as a converter whose units lag on it.
    sine_shift = {index: codes} moves the codes of the sine's samples by index, 0 to 31.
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
    # Each input holds for 0.02 periods either side of its edge, so the grid's
    # rounding of the edge cannot move it, and a jump ends 0.15 periods after it.
    jumps = np.flatnonzero(np.abs(np.diff(inputs)) > 0.01)
    knots = np.concatenate([sample_times - 0.02 * PERIOD, sample_times + 0.02 * PERIOD,
                            sample_times[jumps] + 0.15 * PERIOD])
    values = np.concatenate([inputs, inputs, inputs[jumps + 1]])
    order = np.argsort(knots)
    vin = np.interp(time, knots[order], values[order], left=inputs[0])
    codes = np.searchsorted(levels, inputs, side="right")
    if ramp_levels is not None:
        codes[main_ramp()] = np.sum(inputs[main_ramp(), None] >= np.asarray(ramp_levels)[None, :], axis=1)
    codes[main_ramp()] = np.minimum(codes[main_ramp()] + ramp_shift, 31)
    for index, shift in (sine_shift or {}).items():
        codes[sine_part().start + index] = np.clip(codes[sine_part().start + index] + shift, 0, 31)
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


def run_figures(tmp_path, ends=ENDS, sine=True, **options):
    write_waveforms(tmp_path / adc_tran.WAVEFORMS, **options)
    return adc_tran.figures(adc_tran.read_waveforms(tmp_path / adc_tran.WAVEFORMS), ends, sine=sine)


def test_ideal_converter(tmp_path):
    result = run_figures(tmp_path)
    assert result["ramp_error_lsb"] == 0
    assert result["mid_error_lsb"] <= 0.051
    assert result["cal_clocks"] == 148
    assert result["trim_code"] == 41
    assert result["period_ns"] == pytest.approx(10.0, abs=0.01)
    assert result["power_mw"] == pytest.approx(1.8, rel=1e-3)
    assert result["vrail_ripple_mv"] == pytest.approx(4.0, abs=0.1)
    assert result["vrail_v"] == pytest.approx(1.47, abs=1e-4)
    assert result["vrail_ramp_span_mv"] == pytest.approx(4.0, abs=0.1)


def test_wide_transfer_on_its_own_line(tmp_path):
    wide = 0.278 + 0.017 * np.arange(1, 32)
    result = run_figures(tmp_path, ends=(wide[0], wide[-1]), levels=wide)
    assert result["ramp_error_lsb"] == 0
    # The same codes against a 10 mV line through 0.40 and 0.70 V lie far off it
    assert run_figures(tmp_path, levels=wide)["ramp_error_lsb"] > 3


def test_late_low_units_on_the_ramp(tmp_path):
    # Units 1 and 2 switch 15 and 11 mV late on the main ramp alone, so the
    # static line holds. The sample at 0.41349 V still reads code 0, 1.349 LSB
    # past T_1, and the one at 0.41984 V reads code 1, 0.984 LSB short of code 2.
    late = IDEAL.copy()
    late[0] += 0.015
    late[1] += 0.011
    result = run_figures(tmp_path, ramp_levels=late)
    assert result["ramp_error_lsb"] == pytest.approx(1.3492, abs=1e-3)
    assert result["ramp_worst_input_v"] == pytest.approx(0.35 + 10 * 0.4 / 63, abs=1e-6)
    # With unit 1 alone late by 13 mV, the sample at 0.40714 V reads code 0
    late[0], late[1] = IDEAL[0] + 0.013, IDEAL[1]
    assert run_figures(tmp_path, ramp_levels=late)["ramp_error_lsb"] == pytest.approx(0.7143, abs=1e-3)


def test_power_needs_a_full_scale_sine(tmp_path):
    with pytest.raises(MeasureError):
        run_figures(tmp_path, sine_amplitude=0.05)


def test_run_that_ends_early(tmp_path):
    with pytest.raises(MeasureError):
        run_figures(tmp_path, cut=20)


def test_wrong_latency_is_seen(tmp_path):
    # A period late, the sample at 0.42619 V (3.619 on the line) reads code 2,
    # the code of the sample before it
    result = run_figures(tmp_path, latency=3)
    assert result["ramp_error_lsb"] == pytest.approx(0.619, abs=1e-3)


def test_midscale_offset_and_clock_count(tmp_path):
    result = run_figures(tmp_path, ends=tuple(np.array(ENDS) + 0.007), levels=IDEAL + 0.007, done_clock=161)
    assert result["mid_error_lsb"] == pytest.approx(0.7, abs=0.06)
    assert result["cal_clocks"] == 161
    assert result["ramp_error_lsb"] == 0


def test_off_by_one_converter(tmp_path):
    result = run_figures(tmp_path, ramp_shift=1)
    assert np.isfinite(result["ramp_error_lsb"])
    assert result["ramp_error_lsb"] > 0.9


def test_no_endpoints_give_no_ramp_error(tmp_path, capsys):
    result = run_figures(tmp_path, ends=(np.nan, 0.70))
    assert np.isnan(result["ramp_error_lsb"])
    assert "no endpoint line" in capsys.readouterr().out


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        adc_tran.read_waveforms(tmp_path / "absent.dat")
    shutil.copy(CASES / "adc_tran_truncated.dat", tmp_path / adc_tran.WAVEFORMS)
    with pytest.raises(MeasureError):
        adc_tran.read_waveforms(tmp_path / adc_tran.WAVEFORMS)
    with pytest.raises(MeasureError):
        adc_tran.report(tmp_path)


def test_main_needs_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert adc_tran.main() == 1
    assert "needs SIGNOFF_DIR" in capsys.readouterr().out


def test_run_without_the_sine(tmp_path):
    # At a clock rate other than 100 MS/s the bench ends after the main ramp
    write_waveforms(tmp_path / adc_tran.WAVEFORMS, cut=SETTLE + SINE_SAMPLES + 2)
    waves = adc_tran.read_waveforms(tmp_path / adc_tran.WAVEFORMS)
    result = adc_tran.figures(waves, ENDS, sine=False)
    assert result["ramp_error_lsb"] == 0
    assert result["cal_clocks"] == 148
    assert "power_mw" not in result and "vrail_ripple_mv" not in result
    with pytest.raises(MeasureError):
        adc_tran.figures(waves, ENDS)


@pytest.mark.parametrize("rate, expected", [("100", True), ("125", False)])
def test_sine_follows_the_clock_rate(monkeypatch, rate, expected):
    monkeypatch.setenv("SIGNOFF_FCLK_MHZ", rate)
    assert adc_tran.sine_expected() is expected
    monkeypatch.setenv("SIGNOFF_FCLK_MHZ", "fast")
    with pytest.raises(MeasureError):
        adc_tran.sine_expected()


# ---------------------------------------------------------------------------
# The near-Nyquist sine against the endpoint line
# ---------------------------------------------------------------------------

# Transitions on their own endpoint line, which is then this quantiser itself
EXACT = IDEAL + 0.00125
# T_1 = 0.45125 V and T_31 = 0.65125 V: some of the sine's samples lie outside.
NARROW = 0.45125 + 0.2 / 30 * np.arange(31)
# T_1 = 0.38125 V and T_31 = 0.71125 V: every sample of the sine lies inside.
WIDE = 0.38125 + 0.011 * np.arange(31)
CYCLES = 15 / SINE_SAMPLES


def sine_schedule():
    """(input before each of the sine's samples, the sample's input)."""
    inputs = schedule()
    part = sine_part()
    return inputs[part.start - 1:part.stop - 1], inputs[part]


def bottom_after_top(levels):
    """Indices of the sine's judged samples in the lower third that follow one in the upper third."""
    previous, inputs = sine_schedule()
    first, last = levels[0], levels[-1]
    third = (last - first) / 3
    return np.flatnonzero((inputs >= first) & (inputs < first + third) & (previous > first + 2 * third))


def sine_run(tmp_path, levels=EXACT, **options):
    return run_figures(tmp_path, ends=(levels[0], levels[-1]), levels=levels, **options)


def test_ideal_quantiser_is_on_the_line(tmp_path):
    result = sine_run(tmp_path, levels=EXACT)
    inputs = sine_schedule()[1]
    judged = int(np.sum((inputs >= EXACT[0]) & (inputs <= EXACT[-1])))
    assert 0 < judged < SINE_SAMPLES
    assert result["sine_judged"] == judged
    assert result["sine_left_out"] == SINE_SAMPLES - judged
    assert result["sine_codes_off"] == 0
    assert result["sine_largest_error_codes"] == 0
    assert result["sine_worst_bottom_error_codes"] == 0
    assert result["sine_worst_bottom_code"] == result["sine_worst_bottom_line_code"]
    assert result["sine_sndr_db"] == pytest.approx(result["sine_sndr_ideal_db"], abs=1e-9)
    assert 20 < result["sine_sndr_db"] < 40


def test_shifted_bottom_samples_are_found(tmp_path):
    previous, inputs = sine_schedule()
    first, last = EXACT[0], EXACT[-1]
    bottom = np.flatnonzero((inputs >= first) & (inputs < first + (last - first) / 3))
    after_top = bottom_after_top(EXACT)
    assert bottom.size > after_top.size > 0
    result = sine_run(tmp_path, levels=EXACT, sine_shift=dict.fromkeys(bottom.tolist(), 5))
    assert result["sine_codes_off"] == bottom.size
    assert result["sine_largest_error_codes"] == 5
    assert result["sine_worst_bottom_error_codes"] == 5
    named = int(np.argmin(np.abs(inputs - result["sine_worst_bottom_v"])))
    assert named in after_top
    assert result["sine_worst_bottom_v"] == pytest.approx(inputs[named], abs=1e-6)
    line_code = int(np.searchsorted(EXACT, inputs[named], side="right"))
    assert result["sine_worst_bottom_line_code"] == line_code
    assert result["sine_worst_bottom_code"] == line_code + 5
    assert result["sine_sndr_db"] < result["sine_sndr_ideal_db"] - 3


@pytest.mark.parametrize("which", [0, -1])
def test_worst_bottom_sample_in_either_place(tmp_path, which):
    after_top = bottom_after_top(EXACT)
    assert after_top.size >= 2
    shift = dict.fromkeys(after_top.tolist(), 5) | {int(after_top[which]): 7}
    result = sine_run(tmp_path, levels=EXACT, sine_shift=shift)
    inputs = sine_schedule()[1]
    assert result["sine_worst_bottom_v"] == pytest.approx(inputs[after_top[which]], abs=1e-6)
    assert result["sine_worst_bottom_error_codes"] == 7
    assert result["sine_largest_error_codes"] == 7
    assert result["sine_codes_off"] == after_top.size


def test_samples_outside_the_endpoints_are_left_out(tmp_path):
    inputs = sine_schedule()[1]
    outside = int(np.sum((inputs < NARROW[0]) | (inputs > NARROW[-1])))
    assert outside > 0
    result = sine_run(tmp_path, levels=NARROW)
    assert result["sine_left_out"] == outside
    assert result["sine_judged"] == SINE_SAMPLES - outside
    assert result["sine_codes_off"] == 0
    # A code moved on a sample that is left out counts nowhere
    low = int(np.argmin(inputs))
    shifted = sine_run(tmp_path, levels=NARROW, sine_shift={low: 5})
    assert shifted["sine_codes_off"] == 0 and shifted["sine_left_out"] == outside
    wide = sine_run(tmp_path, levels=WIDE)
    assert wide["sine_judged"] == SINE_SAMPLES and wide["sine_left_out"] == 0
    assert wide["sine_codes_off"] == 0


# ---------------------------------------------------------------------------
# Static transfer, pedestal and the whole report
# ---------------------------------------------------------------------------

def write_static(path, levels, step=0.00005):
    """A threshold ramp of the array from 0.20 to 0.95 V whose units switch at levels (vh)."""
    vh = np.arange(0.20, 0.95 + step / 2, step)
    time = np.concatenate([[0.0, 1e-6], 2e-6 + (vh - 0.20) / 0.75 * 75e-6])
    vh = np.concatenate([[0.55, 0.20], vh])
    taps = [np.where(vh >= level, VDD, 0.0) for level in levels]
    with open(path, "w") as stream:
        stream.write(" ".join(["time", "vh_source", "vrail", *(f"t{k}" for k in range(1, 32))]) + "\n")
        np.savetxt(stream, np.column_stack([time, vh, np.full_like(vh, 1.47), *taps]), fmt="%.9g")


def write_pedestal(path, first, last, pedestals, edges=adc_tran.PEDESTAL_EDGES, cut=0):
    """The pedestal deck's nodes: vin held at first, then last, and vh off vin by each pedestal in hold."""
    settle = adc_tran.PEDESTAL_SETTLE
    time = np.arange(0, settle + (2 * edges + 0.5) * PERIOD, 0.02e-9)
    phase = np.mod(time - settle, PERIOD)
    hold = (time >= settle) & (phase < PERIOD / 2)
    clk = np.where(hold, 0.0, VDD)
    second = time > settle + (edges - 0.7) * PERIOD
    vin = np.where(second, last, first)
    vh = vin + np.where(hold, np.where(second, pedestals[1], pedestals[0]), 0.0)
    with open(path, "w") as stream:
        stream.write("time vin_source clk vh\n")
        np.savetxt(stream, np.column_stack([time, vin, clk, vh])[:time.size - cut], fmt="%.9g")


def test_static_endpoints_from_the_decoder(tmp_path):
    write_static(tmp_path / adc_tran.STATIC, IDEAL + 0.003)
    table = array_dc.read_table(tmp_path / adc_tran.STATIC, ["vh_source", "vrail", *array_dc.TAPS.split()])
    t1, t31 = adc_tran.static_endpoints(table, VDD / 2)
    assert t1 == pytest.approx(0.403, abs=5e-5)
    assert t31 == pytest.approx(0.703, abs=5e-5)
    # A unit 31 that never switches leaves no code 31, and so no line
    write_static(tmp_path / adc_tran.STATIC, np.append(IDEAL[:-1], 1.0))
    table = array_dc.read_table(tmp_path / adc_tran.STATIC, ["vh_source", "vrail", *array_dc.TAPS.split()])
    assert all(np.isnan(adc_tran.static_endpoints(table, VDD / 2)))


@pytest.mark.parametrize("pedestals", [(-0.7e-3, 0.3e-3), (0.3e-3, -0.7e-3)])
def test_held_pedestals(tmp_path, pedestals):
    write_pedestal(tmp_path / adc_tran.PEDESTAL, 0.403, 0.703, pedestals)
    table = adc_tran.read_columns(tmp_path / adc_tran.PEDESTAL, ["vin_source", "clk", "vh"])
    found = adc_tran.held_pedestals(table, (0.403, 0.703), adc_tran.PEDESTAL_EDGES, VDD / 2)
    assert found == pytest.approx(pedestals, abs=1e-7)


def test_held_pedestals_of_a_short_or_wrong_run(tmp_path):
    write_pedestal(tmp_path / adc_tran.PEDESTAL, 0.403, 0.703, (0, 0), cut=5000)
    table = adc_tran.read_columns(tmp_path / adc_tran.PEDESTAL, ["vin_source", "clk", "vh"])
    with pytest.raises(MeasureError, match="sampling edges"):
        adc_tran.held_pedestals(table, (0.403, 0.703), adc_tran.PEDESTAL_EDGES, VDD / 2)
    write_pedestal(tmp_path / adc_tran.PEDESTAL, 0.403, 0.703, (0, 0))
    table = adc_tran.read_columns(tmp_path / adc_tran.PEDESTAL, ["vin_source", "clk", "vh"])
    with pytest.raises(MeasureError, match="vin is"):
        adc_tran.held_pedestals(table, (0.403, 0.71), adc_tran.PEDESTAL_EDGES, VDD / 2)


def write_run(folder, pedestals=(-0.8e-3, -0.3e-3), **options):
    """The three files of a run whose converter switches at IDEAL in vin, so at IDEAL plus the pedestal in vh."""
    write_waveforms(folder / adc_tran.WAVEFORMS, **options)
    held = IDEAL + np.interp(IDEAL, ENDS, pedestals)
    write_static(folder / adc_tran.STATIC, held)
    write_pedestal(folder / adc_tran.PEDESTAL, held[0], held[-1], pedestals)


def test_report_refers_the_endpoints_to_vin(tmp_path):
    write_run(tmp_path)
    result = adc_tran.report(tmp_path)
    assert result["t1_vh_v"] == pytest.approx(0.3992, abs=5e-5)
    assert result["t31_vh_v"] == pytest.approx(0.6997, abs=5e-5)
    assert result["pedestal_t1_mv"] == pytest.approx(-0.8, abs=1e-3)
    assert result["pedestal_t31_mv"] == pytest.approx(-0.3, abs=1e-3)
    assert result["t1_v"] == pytest.approx(0.40, abs=5e-5)
    assert result["t31_v"] == pytest.approx(0.70, abs=5e-5)
    assert result["endpoint_lsb_mv"] == pytest.approx(10.0, abs=0.01)
    assert result["ramp_error_lsb"] <= 0.01


def test_report_prints_the_sine_figures(tmp_path, capsys):
    write_run(tmp_path, sine_shift={int(bottom_after_top(IDEAL)[0]): -3})
    print_figures(adc_tran.report(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["sine_codes_off"] == "1"
    assert printed["sine_largest_error_codes"] == "-3"
    assert printed["sine_worst_bottom_error_codes"] == "-3"
    for name in ("sine_judged", "sine_left_out", "sine_worst_bottom_v", "sine_worst_bottom_code",
                 "sine_worst_bottom_line_code", "sine_sndr_db", "sine_sndr_ideal_db"):
        assert np.isfinite(float(printed[name]))


def test_no_sine_figures_at_125(tmp_path):
    write_run(tmp_path, cut=SETTLE + SINE_SAMPLES + 2)
    result = adc_tran.report(tmp_path, sine=False)
    assert result["ramp_error_lsb"] <= 0.01
    assert not any(name.startswith("sine_") for name in result)


def test_report_without_its_files_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / adc_tran.PEDESTAL).unlink()
    with pytest.raises(MeasureError):
        adc_tran.report(tmp_path)
    (tmp_path / adc_tran.STATIC).unlink()
    with pytest.raises(MeasureError):
        adc_tran.report(tmp_path)


def test_garbled_and_short_runs_fail(tmp_path):
    write_run(tmp_path)
    path = tmp_path / adc_tran.WAVEFORMS
    lines = path.read_text().split("\n")
    lines[len(lines) // 2] = lines[len(lines) // 2].replace(" ", " x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="does not parse"):
        adc_tran.report(tmp_path)
    # The run ends half way through the sine
    write_run(tmp_path, cut=SINE_SAMPLES // 2)
    with pytest.raises(MeasureError, match="short of the sine"):
        adc_tran.report(tmp_path)
    path = tmp_path / adc_tran.PEDESTAL
    path.write_text(path.read_text().replace("\n", "\nnan 0 0 0\n", 1))
    write_waveforms(tmp_path / adc_tran.WAVEFORMS)
    with pytest.raises(MeasureError):
        adc_tran.report(tmp_path)


def test_converter_deck(tmp_path, monkeypatch):
    deck = adc_tran.converter_deck("head.spice", "cells.spice", tmp_path / "top.spice", 125)
    assert '.include "head.spice"\n.include "cells.spice"' in deck
    assert ".subckt tiq_adc " in deck and "../spice/tiq_adc.spice" not in deck
    assert ".param fclk_mhz   = 125\n" in deck and ".param fclk_mhz   = 100" not in deck
    bench = tmp_path / "adc_tran.sp"
    bench.write_text(adc_tran.BENCH.read_text().replace(".include ../spice/tiq_adc.spice", ""))
    monkeypatch.setattr(adc_tran, "BENCH", bench)
    with pytest.raises(MeasureError):
        adc_tran.converter_deck("head.spice", "cells.spice", tmp_path / "top.spice", 100)


def test_top_cells_from_the_kit():
    library = ".subckt other A Y\n.ends\n.SUBCKT sky130_fd_sc_hd__clkbuf_8 A X\nx1 A X inv\n.ENDS\n"
    assert adc_tran.subcircuit(library, "sky130_fd_sc_hd__clkbuf_8").startswith(".SUBCKT sky130_fd_sc_hd__clkbuf_8")
    with pytest.raises(MeasureError):
        adc_tran.subcircuit(library, "sky130_fd_sc_hd__clkbuf_4")


# ---------------------------------------------------------------------------
# Helpers of the sine's figures
# ---------------------------------------------------------------------------

def test_endpoint_codes():
    inputs = [0.1, 0.3999, 0.4001, 0.4149, 0.5501, 0.6999, 0.7001, 0.9]
    assert adc_tran.endpoint_codes(inputs, 0.40, 0.70).tolist() == [0, 0, 1, 2, 16, 30, 31, 31]
    for first, last in [(0.7, 0.4), (0.4, 0.4), (np.nan, 0.7)]:
        with pytest.raises(MeasureError):
            adc_tran.endpoint_codes(inputs, first, last)


@pytest.mark.parametrize("values, expected", [([5, -6], -6), ([-6, 5], -6), ([-2, 3], 3), ([3, -2], 3),
                                              ([0, 0], 0), ([4, -4], 4), ([-4, 4], -4)])
def test_largest_signed(values, expected):
    assert adc_tran.largest_signed(values) == expected


def test_largest_signed_of_nothing():
    assert np.isnan(adc_tran.largest_signed([]))


def test_fitted_sndr_of_a_pure_sine():
    n = np.arange(SINE_SAMPLES)
    codes = 15.5 + 10 * np.sin(2 * np.pi * CYCLES * n + 0.3)
    assert adc_tran.fitted_sndr_db(codes, CYCLES) > 200


def test_fitted_sndr_with_a_known_residual():
    n = np.arange(SINE_SAMPLES)
    sine = 15.5 + 10 * np.cos(2 * np.pi * CYCLES * n - 1.1)
    # An alternating residual lies at Nyquist, apart from the sine and DC: 50 / 1
    assert adc_tran.fitted_sndr_db(sine + (-1.0) ** n, CYCLES) == pytest.approx(10 * np.log10(50), abs=1e-6)
    # White noise with its sine and DC parts taken out, so the fit leaves all of it
    noise = np.random.default_rng(7).normal(0, 0.8, SINE_SAMPLES)
    basis = np.column_stack([np.cos(2 * np.pi * CYCLES * n), np.sin(2 * np.pi * CYCLES * n), np.ones(n.size)])
    noise -= basis @ np.linalg.lstsq(basis, noise, rcond=None)[0]
    expected = 10 * np.log10(50 / np.mean(noise ** 2))
    assert adc_tran.fitted_sndr_db(sine + noise, CYCLES) == pytest.approx(expected, abs=0.1)


def test_fitted_sndr_agrees_with_the_spectrum():
    codes = np.random.default_rng(3).integers(0, 32, SINE_SAMPLES)
    codes = np.clip(np.round(15.5 + 15 * np.sin(2 * np.pi * CYCLES * np.arange(SINE_SAMPLES))) + codes % 3 - 1, 0, 31)
    assert adc_tran.fitted_sndr_db(codes, CYCLES) == pytest.approx(sndr_db(codes, 15), abs=1e-9)


def test_fitted_sndr_of_no_sine():
    assert np.isnan(adc_tran.fitted_sndr_db(np.full(SINE_SAMPLES, 12), CYCLES))
    with pytest.raises(MeasureError):
        adc_tran.fitted_sndr_db([1.0, np.nan, 3.0, 4.0], CYCLES)


def synthetic_sine(errors):
    """Inputs (0.55 V before them) and codes with the given errors against a line from 0.40 to 0.70 V.

    Two bottom samples at 0.42 and 0.43 V follow tops at 0.68 and 0.69 V.
    """
    inputs = np.array([0.55, 0.68, 0.42, 0.69, 0.43, 0.56])
    codes = adc_tran.endpoint_codes(inputs[1:], 0.40, 0.70)
    codes[[1, 3]] += errors
    return inputs, codes


@pytest.mark.parametrize("errors, worst", [([7, 3], 0.42), ([3, 7], 0.43), ([-7, 3], 0.42), ([3, -7], 0.43)])
def test_worst_bottom_sample_in_both_orders(errors, worst, capsys):
    inputs, codes = synthetic_sine(errors)
    result = adc_tran.sine_figures(inputs, codes, 0.40, 0.70)
    assert result["sine_worst_bottom_v"] == pytest.approx(worst)
    assert result["sine_worst_bottom_error_codes"] == max(errors, key=abs)
    assert result["sine_largest_error_codes"] == max(errors, key=abs)
    assert result["sine_worst_bottom_code"] - result["sine_worst_bottom_line_code"] == max(errors, key=abs)
    assert result["sine_codes_off"] == 2 and result["sine_judged"] == 5 and result["sine_left_out"] == 0
    assert "estimates from 5 samples" in capsys.readouterr().out


def test_no_bottom_sample_after_a_top_prints_nan(capsys):
    inputs = np.array([0.55, 0.56, 0.42, 0.57, 0.43, 0.75])
    codes = adc_tran.endpoint_codes(inputs[1:], 0.40, 0.70)
    result = adc_tran.sine_figures(inputs, codes, 0.40, 0.70)
    assert result["sine_judged"] == 4 and result["sine_left_out"] == 1
    print_figures(result)
    printed = capsys.readouterr().out
    assert "note: no judged sample in the lower third follows one in the upper third" in printed
    for name in ("sine_worst_bottom_v", "sine_worst_bottom_code", "sine_worst_bottom_line_code",
                 "sine_worst_bottom_error_codes"):
        assert f"{name} = nan\n" in printed


def test_no_endpoint_line_prints_nan(capsys):
    inputs, codes = synthetic_sine([2, 1])
    result = adc_tran.sine_figures(inputs, codes, np.nan, 0.70)
    assert np.isfinite(result["sine_sndr_db"])
    print_figures(result)
    printed = capsys.readouterr().out
    assert "note: no endpoint line" in printed
    for name in ("sine_judged", "sine_left_out", "sine_codes_off", "sine_largest_error_codes",
                 "sine_worst_bottom_v", "sine_sndr_ideal_db"):
        assert f"{name} = nan\n" in printed


def test_wire_estimates_from_the_top_cell(tmp_path, monkeypatch):
    lines = adc_tran.wire_estimates().splitlines()
    assert len(lines) == 62
    assert "cw_q16  q16  0 12f" in lines and "cw_t31  t31  0 18f" in lines
    top = tmp_path / "tiq_adc.spice"
    top.write_text(adc_tran.TOP.read_text().replace("cw_q7 ", "cw_x7 "))
    monkeypatch.setattr(adc_tran, "TOP", top)
    with pytest.raises(MeasureError, match="61 wire estimates on the t and q lines, not one on each"):
        adc_tran.wire_estimates()
