"""Model bench fits"""

import numpy as np
import pytest

from arkspread import bench, fits, model, model_bench
from arkspread.bench import BenchError


def corner(tmp_path):
    return bench.Corner("tt", 1.8, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def lc_frequency(band, code):
    """An LC tank whose band capacitance is linear in the band code and fine code."""
    inductance = 2e-9
    capacitance = 1.2e-12 + 0.012e-12 * (31 - band) + 0.0001e-12 * (511 - code)
    return 1 / (2 * np.pi * np.sqrt(inductance * capacitance))


def test_dco_fit_interpolates_the_bands(tmp_path, monkeypatch):
    calls = []

    def fake_tuning(corner, folder, runs, name):
        calls.append(len(runs))
        return np.array([lc_frequency(band, code) for band, code in runs])

    monkeypatch.setattr(fits, "tuning", fake_tuning)
    bands, gains, curvature = fits.dco_fit(corner(tmp_path), tmp_path)
    print(f"model fit test: {calls} runs, bands {bands[0] / 1e9:.4f} to {bands[-1] / 1e9:.4f} GHz")
    assert calls == [9, 6]
    for band in (5, 13, 22):
        assert bands[band] == pytest.approx(lc_frequency(band, 256), rel=2e-4)
    index = int(np.argmin(np.abs(np.array(bands) - fits.TARGET_HZ)))
    slope = (lc_frequency(index, 257) - lc_frequency(index, 255)) / 2
    assert gains[index] == pytest.approx(slope, rel=0.02)
    assert gains[31] > gains[0]


def test_dco_fit_refuses_a_falling_band_table(tmp_path, monkeypatch):
    monkeypatch.setattr(fits, "tuning",
                        lambda corner, folder, runs, name: np.array([lc_frequency(31 - band, code) for band, code in runs]))
    with pytest.raises(BenchError):
        fits.dco_fit(corner(tmp_path), tmp_path)


def test_fit_blocks_builds_the_model_blocks(tmp_path, monkeypatch):
    bands = tuple(2.8e9 + 10e6 * band for band in range(32))
    monkeypatch.setattr(fits, "dco_fit", lambda corner, folder: (bands, (150e3,) * 32, 0.0))
    monkeypatch.setattr(fits, "tadr_gains", lambda corner, folder: fits.TadrFit(8, 8.2, 1.02, 0.98, 8.2 * 30e-12))
    monkeypatch.setattr(fits, "fine_dtc_lsb", lambda corner, folder: 0.29e-12)
    monkeypatch.setattr(fits, "tdc_fit", lambda corner, folder: (11e-12, -17e-12))
    blocks = fits.fit_blocks(corner(tmp_path))
    assert blocks.tadr_null_s == pytest.approx(30e-12)
    assert blocks.tadr_positive == 1.02 and blocks.tadr_negative == 0.98
    assert blocks.tdc_offset_s == -17e-12
    assert (tmp_path / "fit_tdc").is_dir() and (tmp_path / "fit_tadr").is_dir()


def test_fit_failure_reaches_the_bench(tmp_path, monkeypatch):
    def broken(corner, folder):
        raise BenchError("no TDC words")

    bands = tuple(2.8e9 + 10e6 * band for band in range(32))
    monkeypatch.setattr(fits, "dco_fit", lambda corner, folder: (bands, (150e3,) * 32, 0.0))
    monkeypatch.setattr(fits, "tadr_gains", lambda corner, folder: fits.TadrFit(8, 8.0, 1.0, 1.0, 0.0))
    monkeypatch.setattr(fits, "fine_dtc_lsb", lambda corner, folder: 0.29e-12)
    monkeypatch.setattr(fits, "tdc_fit", broken)
    with pytest.raises(BenchError):
        fits.fit_blocks(corner(tmp_path))


def test_model_bench_prints_its_figures(tmp_path, monkeypatch):
    centre = 30.42375e8
    bands = tuple(centre + 18e6 * (band - 16) for band in range(32))
    monkeypatch.setattr(fits, "fit_blocks", lambda corner: model.Blocks(band_hz=bands))
    figures = model_bench.model_bench(corner(tmp_path))
    print(f"model fit test: {figures}")
    assert set(figures) == {"bandwidth_mhz", "peaking_db", "freq_error_ppm", "lock_time_us", "lost_lock_cycles"}
    assert 1 <= figures["bandwidth_mhz"] <= 2.5
    assert figures["lost_lock_cycles"] == 0


def test_model_bench_prints_a_lost_lock(tmp_path, monkeypatch):
    lost = {"bandwidth_mhz": 2.2, "peaking_db": 0.5, "freq_error_ppm": 619.0, "lock_time_us": 200.0,
            "band": 16, "fine_clipped_cycles": 0, "lost_lock_cycles": 9294}
    monkeypatch.setattr(fits, "fit_blocks", lambda corner: model.Blocks())
    monkeypatch.setattr(model, "figures", lambda blocks, report=None: dict(lost))
    figures = model_bench.model_bench(corner(tmp_path))
    print(f"model fit test, lock lost: {figures}")
    assert figures["lost_lock_cycles"] == 9294
    assert figures["freq_error_ppm"] == 619.0


def test_model_mode_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        model_bench.main()
    assert "SIGNOFF_HEADER" in str(stop.value.code)
