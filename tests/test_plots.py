# ----------------------------------------------------------------------------
# test_plots.py  Spectrum plot and run checks on synthetic folders
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from tiq.measure import MeasureError


SPEC = importlib.util.spec_from_file_location("plots", Path(__file__).resolve().parents[1] / "tools" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


def write_model(folder, codes, log="sine_cycles = 511\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sine_codes.txt").write_text("".join(f"{code}\n" for code in codes))
    (folder / "model.log").write_text(log)


def ideal_codes(cycles=511, samples=1024):
    sine = 15.5 * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + 0.3)
    return np.clip(np.round(sine + 15.5), 0, 31).astype(int)


def test_spectrum_plot_of_ideal_codes(tmp_path):
    write_model(tmp_path / "model" / "tt", ideal_codes())
    png = tmp_path / "plot_spectrum.png"
    plots.plot_spectrum(tmp_path / "model" / "tt", png)
    assert png.is_file() and 0 < png.stat().st_size < 60_000


@pytest.mark.parametrize("codes, log", [
    (ideal_codes()[:-1], "sine_cycles = 511\n"),
    ([*ideal_codes()[:-1], "x"], "sine_cycles = 511\n"),
    ([*ideal_codes()[:-1], 32], "sine_cycles = 511\n"),
    (ideal_codes(), "sine_cycles = \n"),
    (ideal_codes(), "sine_cycles = 511\nsine_cycles = 509\n"),
    (ideal_codes(), "sine_cycles = 512\n"),
    (np.full(1024, 16), "sine_cycles = 511\n"),
])
def test_garbled_model_run_draws_nothing(tmp_path, codes, log):
    write_model(tmp_path / "tt", codes, log)
    png = tmp_path / "plot_spectrum.png"
    with pytest.raises(MeasureError):
        plots.plot_spectrum(tmp_path / "tt", png)
    assert not png.exists()


def test_missing_run_folders_raise(tmp_path):
    with pytest.raises(MeasureError):
        plots.plot_spectrum(tmp_path / "absent", tmp_path / "plot_spectrum.png")
    with pytest.raises(MeasureError):
        plots.plot_transfer(tmp_path, tmp_path / "plot_transfer.png")
    with pytest.raises(MeasureError):
        plots.plot_calibration(tmp_path, "tt", tmp_path / "plot_calibration.png")
    assert not list(tmp_path.glob("*.png"))


def test_vdd_from_header_then_corner_table(tmp_path):
    folder = tmp_path / "ss_cold"
    folder.mkdir()
    assert plots.corner_vdd(folder) == pytest.approx(1.71)
    (folder / "header.spice").write_text("* ss_cold\n.temp -40\n.param vdd=1.65\n")
    assert plots.corner_vdd(folder) == pytest.approx(1.65)
    assert plots.corner_vdd(tmp_path / "tt_fclk_mhz_125") == pytest.approx(1.8)


def test_truncated_converter_run_raises(tmp_path):
    folder = tmp_path / "spec" / "adc_tran" / "tt"
    folder.mkdir(parents=True)
    case = Path(__file__).resolve().parent / "cases" / "adc_tran_truncated.dat"
    (folder / "adc_tran.dat").write_text(case.read_text())
    with pytest.raises(MeasureError):
        plots.plot_calibration(tmp_path, "tt", tmp_path / "plot_calibration.png")
    assert not (tmp_path / "plot_calibration.png").exists()
