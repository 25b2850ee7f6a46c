# ----------------------------------------------------------------------------
# test_decoder.py  Decoder read from the committed netlists
# ----------------------------------------------------------------------------
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from tiq import decoder
from tiq.measure import LSB, MeasureError, decoded_linearity

from conftest import listed_miss
from test_measure import IDEAL, majority_codes

SPICE = Path(__file__).resolve().parents[1] / "spice"


def thermometer(code):
    return np.arange(31) < code


def states(*patterns):
    return np.array(patterns, dtype=bool)


@pytest.fixture(scope="module")
def converter():
    return decoder.converter_decoder()


# ---------------------------------------------------------------------------
# Patterns of logic_tran
# ---------------------------------------------------------------------------

def test_logic_tran_patterns(converter):
    low_15 = thermometer(16)
    low_15[14] = False
    low_30 = thermometer(31)
    low_30[29] = False
    only_2 = np.zeros(31, dtype=bool)
    only_2[1] = True
    assert list(converter.codes(states(low_15, low_30, only_2))) == [15, 30, 1]


def test_clean_codes_and_every_single_flip(converter):
    clean = np.array([thermometer(code) for code in range(32)])
    assert list(converter.codes(clean)) == list(range(32))
    flipped = np.repeat(clean, 31, axis=0)
    flipped[np.arange(len(flipped)), np.tile(np.arange(31), 32)] ^= True
    assert np.array_equal(converter.codes(flipped), majority_codes(flipped))
    assert np.max(np.abs(converter.codes(flipped) - np.repeat(np.arange(32), 31))) == 1


def test_swapped_pair_through_the_netlists(converter):
    levels = IDEAL.copy()
    levels[15], levels[16] = 0.553, 0.552
    result = decoded_linearity(levels, converter.codes, 0.0002)
    assert result["missing_codes"] == 0
    assert result["narrowest_code_lsb"] == pytest.approx(0.1, rel=0.01)


def pattern(high_units):
    """Thermometer with the listed units (1 to 31) high."""
    state = np.zeros(31, dtype=bool)
    state[[unit - 1 for unit in high_units]] = True
    return state


# Units 17 and 18 switch below 15 and 16 (Design review, R18): 16 units high.
@listed_miss("decoder_swap_15_16_17_18")
def test_two_unit_swap_reads_near_its_count(converter):
    code = converter.codes(states(pattern([*range(1, 15), 17, 18])))[0]
    assert abs(code - 16) <= 2


# Units 14 to 16 switch below 12 and 13 (Design review, W2): 14 units high.
@listed_miss("decoder_swap_12_13_14_16")
def test_three_unit_swap_reads_near_its_count(converter):
    code = converter.codes(states(pattern([*range(1, 12), 14, 15, 16])))[0]
    assert abs(code - 14) <= 2


# ---------------------------------------------------------------------------
# A change of the logic changes the codes
# ---------------------------------------------------------------------------

def plain_xor_row(folder):
    """A copy of the netlists whose 01-generator has no majority gates."""
    shutil.copytree(SPICE, folder)
    onehot = folder / "onehot.spice"
    text = re.sub(r"(?m)^(xm\d+)\s+q\d+\s+(q\d+)\s+q\d+\s+(.*?)sky130_fd_sc_hd__maj3_1",
                  r"\1 \2 \3sky130_fd_sc_hd__buf_1", onehot.read_text())
    onehot.write_text(text.replace("sky130_fd_sc_hd__or2_1", "sky130_fd_sc_hd__and2_1"))
    return decoder.Decoder(folder / "tiq_adc.spice")


def test_plain_xor_row_reads_the_old_sparkle(tmp_path):
    plain = plain_xor_row(tmp_path / "spice")
    low_15 = thermometer(16)
    low_15[14] = False
    only_2 = np.zeros(31, dtype=bool)
    only_2[1] = True
    assert list(plain.codes(states(thermometer(20), low_15, only_2))) == [20, 31, 3]


# ---------------------------------------------------------------------------
# Netlists and functions that cannot be read
# ---------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        decoder.Decoder(tmp_path / "tiq_adc.spice")


def test_undriven_output_path_fails(tmp_path):
    shutil.copytree(SPICE, tmp_path / "spice")
    encoder = tmp_path / "spice" / "encoder.spice"
    encoder.write_text(re.sub(r"(?m)^xa2 .*$", "", encoder.read_text()))
    broken = decoder.Decoder(tmp_path / "spice" / "tiq_adc.spice")
    with pytest.raises(MeasureError):
        broken.codes(states(thermometer(4)))


def test_wrong_thermometer_width_fails(converter):
    with pytest.raises(MeasureError):
        converter.codes(np.zeros((2, 30), dtype=bool))


def test_kit_is_needed(monkeypatch, tmp_path):
    decoder.kit_texts.cache_clear()
    monkeypatch.delenv("PDK_ROOT", raising=False)
    try:
        with pytest.raises(MeasureError):
            decoder.Decoder()
        monkeypatch.setenv("PDK_ROOT", str(tmp_path))
        with pytest.raises(MeasureError):
            decoder.Decoder()
    finally:
        decoder.kit_texts.cache_clear()


@pytest.mark.parametrize("text, expected", [
    ("(A&!B) | (!A&B)", [False, True, True, False]),
    ("A^B", [False, True, True, False]),
    ("A B", [False, False, False, True]),
    ("!(A|B)", [True, False, False, False]),
    ("(A+B)'", [True, False, False, False]),
    ("A*!B", [False, True, False, False]),
])
def test_liberty_functions(text, expected):
    values = {"A": np.array([False, True, False, True]), "B": np.array([False, False, True, True])}
    assert list(decoder.compile_function(text)(values)) == expected


@pytest.mark.parametrize("text", ["(A&B", "A&", "A)B", "A & # B"])
def test_garbled_functions_fail(text):
    with pytest.raises(MeasureError):
        decoder.compile_function(text)


def test_endpoint_unchanged_by_the_decoder(converter):
    result = decoded_linearity(IDEAL, converter.codes, 0.0002)
    assert result["lsb_v"] == pytest.approx(LSB)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
