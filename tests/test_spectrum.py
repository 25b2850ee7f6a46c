# ----------------------------------------------------------------------------
# test_spectrum.py  Known answers for SNDR and the spectrum
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from tiq.measure import MeasureError
from tiq.spectrum import coherent_cycles, sndr_db, spectrum_dbfs

SAMPLES = 1024
CYCLES = 67
TIME = np.arange(SAMPLES)


def tone(cycles, amplitude, phase=0.0, samples=SAMPLES):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase)


# ---------------------------------------------------------------------------
# SNDR
# ---------------------------------------------------------------------------

def test_third_harmonic_sets_sndr():
    record = 15.5 + tone(CYCLES, 10.0, 0.4) + tone(3 * CYCLES, 0.1, 1.1)
    assert sndr_db(record, CYCLES) == pytest.approx(40.0, abs=1e-6)
    assert sndr_db(record) == pytest.approx(40.0, abs=1e-6)


def test_doubled_harmonic_costs_6_02_db():
    fundamental = tone(CYCLES, 10.0, 0.4)
    once = sndr_db(fundamental + tone(3 * CYCLES, 0.1, 1.1), CYCLES)
    twice = sndr_db(fundamental + tone(3 * CYCLES, 0.2, 1.1), CYCLES)
    assert once - twice == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_ideal_10_bit_quantiser():
    bits, samples, cycles, backoff = 10, 4096, 1021, 1.0
    amplitude = 2 ** (bits - 1) * 10 ** (-backoff / 20)
    codes = np.round(tone(cycles, amplitude, 0.3, samples) + 2 ** (bits - 1) - 0.5)
    assert codes.min() >= 0 and codes.max() <= 2 ** bits - 1
    expected = 6.02 * bits + 1.76 - backoff
    assert sndr_db(codes.astype(int), cycles) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("large, small", [(101, 211), (211, 101)])
def test_larger_tone_is_the_signal_in_either_order(large, small):
    record = tone(large, 1.0) + tone(small, 0.3, 0.7)
    ratio = 20 * math.log10(1.0 / 0.3)
    assert sndr_db(record) == pytest.approx(ratio, abs=1e-6)
    assert sndr_db(record, large) == pytest.approx(ratio, abs=1e-6)
    assert sndr_db(record, small) == pytest.approx(-ratio, abs=1e-6)


def test_sign_offset_and_order_do_not_matter():
    record = tone(CYCLES, 10.0, 0.4) + tone(3 * CYCLES, 0.1, 1.1) + 0.01 * np.cos(0.37 * TIME ** 1.3)
    reference = sndr_db(record, CYCLES)
    assert sndr_db(-record, CYCLES) == pytest.approx(reference, abs=1e-9)
    assert sndr_db(record + 100, CYCLES) == pytest.approx(reference, abs=1e-9)
    assert sndr_db(record[::-1], CYCLES) == pytest.approx(reference, abs=1e-9)
    assert sndr_db(list(record), CYCLES) == pytest.approx(reference, abs=1e-9)


def test_nyquist_bin_counted_once():
    record = tone(CYCLES, 1.0) + 0.01 * (-1.0) ** TIME
    assert sndr_db(record, CYCLES) == pytest.approx(20 * math.log10(1 / (0.01 * math.sqrt(2))), abs=1e-6)


@pytest.mark.parametrize("record", [
    [],
    list(range(15)),
    np.r_[tone(CYCLES, 1.0)[:-1], np.nan],
    np.r_[tone(CYCLES, 1.0)[:-1], np.inf],
    "1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17",
    [str(code) for code in range(32)],
    [*range(31), None],
    np.full(SAMPLES, 7),
    np.ones((2, SAMPLES)),
])
def test_garbled_record_raises(record):
    with pytest.raises(MeasureError):
        sndr_db(record)
    with pytest.raises(MeasureError):
        spectrum_dbfs(record, 32)


@pytest.mark.parametrize("cycles", [0, -1, SAMPLES // 2, SAMPLES, 66.5, 67.0, "67", True])
def test_wrong_cycles_raise(cycles):
    with pytest.raises(MeasureError):
        sndr_db(tone(CYCLES, 1.0), cycles)


def test_no_noise_or_empty_signal_bin_raises():
    record = np.where(np.arange(64) % 4 < 2, 1.0, -1.0)
    with pytest.raises(MeasureError):
        sndr_db(record, 16)
    with pytest.raises(MeasureError):
        sndr_db(record, 5)


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------

def test_full_scale_sine_reads_0_dbfs():
    bins, dbfs = spectrum_dbfs(15.5 + tone(CYCLES, 16.0, 0.2), 32)
    assert bins[0] == 1 and bins[-1] == SAMPLES // 2 and bins.size == dbfs.size
    assert dbfs[CYCLES - 1] == pytest.approx(0.0, abs=1e-9)
    assert np.max(np.delete(dbfs, CYCLES - 1)) < -200
    _, half = spectrum_dbfs(tone(CYCLES, 8.0, 0.2), 32)
    assert half[CYCLES - 1] == pytest.approx(-20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("full_scale", [0, -32, math.nan, math.inf, "32", None, True])
def test_wrong_full_scale_raises(full_scale):
    with pytest.raises(MeasureError):
        spectrum_dbfs(tone(CYCLES, 1.0), full_scale)


# ---------------------------------------------------------------------------
# Coherent cycle count
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("samples, fraction, expected", [
    (1024, 0.5, 511),
    (1024, 0.1, 103),
    (4096, 0.1, 409),
    (1000, 0.0955, 97),
    (1125, 0.2, 223),
])
def test_coherent_cycles_known_answers(samples, fraction, expected):
    cycles = coherent_cycles(samples, fraction)
    assert cycles == expected
    assert cycles % 2 == 1 and math.gcd(cycles, samples) == 1


@pytest.mark.parametrize("samples, fraction", [
    (0, 0.5), (15, 0.25), (1024.0, 0.5), ("1024", 0.5), (True, 0.5),
    (1024, 0), (1024, -0.1), (1024, 0.6), (1024, math.nan), (1024, "0.5"),
])
def test_coherent_cycles_bad_input_raises(samples, fraction):
    with pytest.raises(MeasureError):
        coherent_cycles(samples, fraction)
