# ----------------------------------------------------------------------------
# test_array_dc.py  Array DC figures on synthetic sweeps
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from tiq import array_dc
from tiq.measure import LSB, MeasureError

HALF = 0.9
IDEAL = 0.39 + LSB * np.arange(1, 32)


def write_sweep(path, levels, rail, units=range(1, 32)):
    vh = np.r_[np.full(20, 0.35), np.arange(0.35, 0.75 + 1e-9, 0.0002)]
    time = np.r_[np.linspace(0, array_dc.RAMP_START, 20), array_dc.RAMP_START + 1e-9 + (vh[20:] - 0.35) * 1e-4]
    columns = [time, vh, np.full_like(vh, rail)]
    names = ["time", "vh_source", "vrail"]
    for k in units:
        columns.append(np.where(vh > levels[k - 1], 2 * HALF, 0.0))
        names.append(f"t{k}")
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack(columns), fmt="%.9g")


def write_case(folder, before, after, slope_edges=(0.548, 0.552), slope_rails=(1.45, 1.46)):
    write_sweep(folder / "sweep_32.dat", before, 1.4707)
    write_sweep(folder / "sweep_found.dat", after, 1.49)
    for name, edge, rail in zip(("slope_lower", "slope_upper"), slope_edges, slope_rails):
        levels = np.full(31, np.nan)
        levels[15] = edge
        write_sweep(folder / f"{name}.dat", levels, rail, units=[16])


def test_known_figures(tmp_path):
    before = 0.55 + 1.1 * (IDEAL - 0.55) - 0.023
    after = IDEAL + 0.002
    write_case(tmp_path, before, after)
    result = array_dc.figures(tmp_path, HALF, "search: ...\nfound_code = 37\n")
    assert result["found_code"] == 37
    assert result["offset_before_lsb"] == pytest.approx(-2.3, abs=0.03)
    assert result["offset_after_lsb"] == pytest.approx(0.2, abs=0.03)
    assert result["gain_error_before_lsb"] == pytest.approx(3.0, abs=0.05)
    assert result["gain_error_after_lsb"] == pytest.approx(0.0, abs=0.05)
    assert result["s16"] == pytest.approx(0.4, abs=0.02)
    assert result["missing_codes"] == 0 and result["no_missing"] == 1
    assert result["dnl_lsb"] < 0.05
    assert result["vrail_found_v"] == pytest.approx(1.49)


def test_slope_sign(tmp_path):
    write_case(tmp_path, IDEAL, IDEAL, slope_edges=(0.552, 0.548))
    assert array_dc.figures(tmp_path, HALF, "found_code = 32\n")["s16"] == pytest.approx(-0.4, abs=0.02)


def test_missing_code_found(tmp_path):
    after = IDEAL.copy()
    after[20] = after[19]
    write_case(tmp_path, IDEAL, after)
    result = array_dc.figures(tmp_path, HALF, "found_code = 32\n")
    assert result["missing_codes"] == 1 and result["no_missing"] == 0


def test_swapped_pair_keeps_every_code(tmp_path):
    after = IDEAL.copy()
    after[15], after[16] = 0.553, 0.552
    write_case(tmp_path, IDEAL, after)
    result = array_dc.figures(tmp_path, HALF, "found_code = 32\n")
    assert result["missing_codes"] == 0 and result["no_missing"] == 1
    assert result["units_out_of_order"] == 1
    assert result["narrowest_code_lsb"] == pytest.approx(0.1, abs=0.03)
    assert result["sweep_resolution_mv"] == pytest.approx(0.2, rel=0.01)


@pytest.mark.parametrize("code, free", [(0, 0), (1, 1), (62, 1), (63, 0)])
def test_pinned_search_is_not_free(tmp_path, code, free):
    write_case(tmp_path, IDEAL, IDEAL)
    result = array_dc.figures(tmp_path, HALF, f"found_code = {code}\n")
    assert result["missing_codes"] == 0
    assert result["no_missing"] == free and result["search_pinned"] == 1 - free


def test_missing_or_garbled_runs(tmp_path):
    write_case(tmp_path, IDEAL, IDEAL)
    with pytest.raises(MeasureError):
        array_dc.figures(tmp_path, HALF, "no code printed\n")
    (tmp_path / "slope_upper.dat").unlink()
    with pytest.raises(MeasureError):
        array_dc.figures(tmp_path, HALF, "found_code = 32\n")
    write_case(tmp_path, IDEAL, IDEAL)
    (tmp_path / "sweep_found.dat").write_text("time vh_source vrail t1\n0 0.35 1.4 0\n")
    with pytest.raises(MeasureError):
        array_dc.figures(tmp_path, HALF, "found_code = 32\n")


def test_needs_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert array_dc.main() == 1
    assert "error:" in capsys.readouterr().out


def test_sample_reads_the_found_ramp_alone(tmp_path):
    after = IDEAL + 0.002
    write_sweep(tmp_path / "sweep_found.dat", after, 1.49)
    result = array_dc.figures(tmp_path, HALF, "found_code = 37\n", sample=True)
    assert result["found_code"] == 37 and result["no_missing"] == 1
    assert result["offset_after_lsb"] == pytest.approx(0.2, abs=0.03)
    assert not {"s16", "offset_before_lsb", "gain_error_before_lsb", "t16_code32_v"} & set(result)
    with pytest.raises(MeasureError):
        array_dc.figures(tmp_path, HALF, "found_code = 37\n")
    (tmp_path / "sweep_found.dat").unlink()
    with pytest.raises(MeasureError):
        array_dc.figures(tmp_path, HALF, "found_code = 37\n", sample=True)


def test_sample_deck_leaves_out_the_reset_ramp_and_slopes():
    assert "sweep_32.dat" in array_dc.DECK and "slope_upper.dat" in array_dc.DECK
    assert "sweep_found.dat" in array_dc.SAMPLE_DECK
    assert "sweep_32.dat" not in array_dc.SAMPLE_DECK and "slope_upper.dat" not in array_dc.SAMPLE_DECK
