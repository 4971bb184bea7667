"""Model bench fits"""

import numpy as np
import pytest

from arkspread import bench, fits, model, model_bench
from arkspread.bench import BenchError
from arkspread.measure import MeasureError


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
    assert set(figures) == {"bandwidth_mhz", "peaking_db", "freq_error_ppm", "lock_time_us", "lost_lock_cycles",
                            "range_failed_starts", "range_lock_time_us"}
    assert 1 <= figures["bandwidth_mhz"] <= 2.5
    assert figures["lost_lock_cycles"] == 0
    assert figures["range_failed_starts"] == 0 and figures["range_lock_time_us"] <= 250


def test_model_bench_leaves_out_the_lock_time_of_a_failed_range(tmp_path, monkeypatch):
    """A range start that fails prints its count and no latest lock time."""
    monkeypatch.setattr(fits, "fit_blocks", lambda corner: model.Blocks())
    monkeypatch.setattr(model_bench, "RANGE_WORDS", (32.0,))
    monkeypatch.setattr(model_bench, "RANGE_SEEDS", (1,))
    figures = model_bench.model_bench(corner(tmp_path))
    assert figures["range_failed_starts"] == 1 and "range_lock_time_us" not in figures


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


# TADR fit

PERIOD = 1 / fits.TARGET_HZ


def test_fit_codes_cover_both_sides_of_half_a_period():
    codes = fits.fit_codes((fits.FRAC,))
    print(f"model fit test: TADR codes {codes} at the half fraction")
    assert codes == [-5, -4, 3, 4]


def test_fit_searches_start_at_zero_and_the_largest_codes():
    searches = fits.fit_searches([-5, -4, 3, 4], PERIOD)
    assert [row["m"] for row in searches] == [0, 4, 3, -5, -4]
    assert [row["rough"] for row in searches] == [1, 1, 0, 1, 0]
    assert [row["sign"] for row in searches] == [0, 0, 0, 1, 1]
    assert searches[1]["cc"] == pytest.approx(4 * PERIOD / 8) and searches[1]["ca"] == 1.0
    # m = 3 starts on the line through m = 0 and m = 4
    assert (searches[2]["ib"], searches[2]["ca"], searches[2]["cb"]) == (1, pytest.approx(0.25), pytest.approx(0.75))
    assert (searches[4]["ib"], searches[4]["cb"]) == (3, pytest.approx(0.8))
    again = fits.fit_searches([3], PERIOD, {3: 120e-12})
    assert again == [dict(again[0], m=3, sign=0, rough=0, ca=0.0, cb=0.0, cc=120e-12)]


def trim_cycles(readings, delay=3.7e-9):
    """Trim-mode cycles of a deck that read (code, early, late) in order."""
    return [fits.TadrCycle(delay, None, None, early, late, {"role": 1, "search": -1, "trim": code, "cycle": index + 1})
            for index, (code, early, late) in enumerate(readings)]


def test_trim_from_the_deck_readings():
    # the deck's search read 0, 4, 8, then 5 and 6
    readings = [(0, 1, 1), (4, 1, 1), (8, 0, 0), (5, 1, 1), (6, 0, 1)]
    for workers in (1, 2, 4):
        assert fits.tadr_trim(trim_cycles(readings), workers) == 6
    assert fits.tadr_trim(trim_cycles([(code, int(code < 3), 1) for code in range(5)])) == 3


def test_trim_fails_on_readings_out_of_order_or_past_the_window():
    with pytest.raises(MeasureError):
        fits.tadr_trim(trim_cycles([(0, 1, 1), (4, 0, 1), (6, 1, 1)]))
    with pytest.raises(MeasureError):
        fits.tadr_trim(trim_cycles([(0, 1, 1), (4, 1, 1), (5, 0, 0)]))
    with pytest.raises(MeasureError):
        fits.tadr_trim(trim_cycles([(0, 1, 1), (8, 0, 1)]))
    with pytest.raises(MeasureError):
        fits.tadr_trim([])


def pair_cycles(balances, slopes, trim=6, half=4e-12):
    """A deck's pairs at each code about its balance, on lines of the given slopes."""
    cycles, index = [], 0
    for search, (m, balance) in enumerate(balances.items()):
        for role, x in ((3, balance - half), (4, balance + half)):
            row = {"cycle": index, "role": role, "search": search, "m": m, "trim": trim, "supply": 0}
            cycles.append(fits.TadrCycle(3.7e-9, x, slopes[m] * (x - balance), 0, 0, row))
            index += 1
    return cycles


def ideal(shift_positive, shift_negative, codes, zero=-28e-12):
    return {m: zero + (shift_positive if m > 0 else shift_negative) * m * PERIOD / 8 if m else zero for m in codes}


def test_pairs_give_balance_and_slope():
    balances = ideal(1.0, 1.0, [0, 4, -4])
    slopes = {0: -8.5, 4: -7.9, -4: -8.2}
    found = fits.tadr_pairs(pair_cycles(balances, slopes), 6)
    for m in balances:
        assert found[m][0] == pytest.approx(balances[m], abs=1e-16)
        assert found[m][1] == pytest.approx(slopes[m])
    with pytest.raises(MeasureError):
        fits.tadr_pairs(pair_cycles(balances, slopes), 5)


def test_gains_from_one_deck(tmp_path, monkeypatch):
    # shifts 1.02 and 0.98: the logic picks 0, +3 and -5 at the half fraction
    balances = ideal(1.02, 0.98, [0, 3, 4, -4, -5])
    slopes = {0: -8.5, 3: -8.0, 4: -7.5, -4: -9.0, -5: -8.2}
    cycles = trim_cycles([(0, 1, 1), (4, 1, 1), (8, 0, 0), (5, 1, 1), (6, 0, 1)]) + pair_cycles(balances, slopes)
    decks = []
    monkeypatch.setattr(fits.decks, "tadr_deck",
                        lambda corner, folder, name, searches, trim=None, half=0, step=0: decks.append((name, trim)) or folder)
    monkeypatch.setattr(fits, "run_ngspice", lambda deck, name: 1.0)
    monkeypatch.setattr(fits, "tadr_cycles", lambda corner, folder: cycles)
    fit = fits.tadr_gains(corner(tmp_path), tmp_path)
    print(f"model fit test: {fit}")
    assert decks == [("tadr_fit", None)]
    assert fit.trim == 6
    assert fit.positive == pytest.approx(1.02) and fit.negative == pytest.approx(0.98)
    # gain weighed by use: 128 at m = 0, 64 each at +3 and -5
    assert fit.gain == pytest.approx((128 * 8.5 + 64 * 8.0 + 64 * 8.2) / 256)
    assert fit.offset == pytest.approx(fit.gain * -28e-12)


def test_gains_add_a_deck_for_a_code_outside_the_first(tmp_path, monkeypatch):
    # shifts of 1.06 make the logic pick +3 at the half fraction, which a deck of 0, +4 and -4 lacks
    balances = ideal(1.06, 1.0, [0, 3, 4, -4, -5])
    slopes = {m: -8.0 for m in balances}
    first = trim_cycles([(0, 1, 1), (6, 0, 1), (5, 1, 1)]) + pair_cycles({m: balances[m] for m in (0, 4, -4, -5)}, slopes)
    second = pair_cycles({3: balances[3]}, slopes)
    runs = []
    monkeypatch.setattr(fits, "fit_codes", lambda fractions: [-5, -4, 4])
    monkeypatch.setattr(fits.decks, "tadr_deck",
                        lambda corner, folder, name, searches, trim=None, half=0, step=0: runs.append((name, trim, searches)) or folder)
    monkeypatch.setattr(fits, "run_ngspice", lambda deck, name: 1.0)
    monkeypatch.setattr(fits, "tadr_cycles", lambda corner, folder: first if len(runs) == 1 else second)
    fit = fits.tadr_gains(corner(tmp_path), tmp_path)
    assert [(name, trim) for name, trim, _ in runs] == [("tadr_fit", None), ("tadr_more0", 6)]
    assert [row["m"] for row in runs[1][2]] == [3] and runs[1][2][0]["rough"] == 0
    assert fit.positive == pytest.approx(1.06)


def test_tadr_deck_takes_the_fit_searches(tmp_path):
    deck = fits.decks.tadr_deck(corner(tmp_path), tmp_path, "tadr_fit", fits.fit_searches([-5, -4, 3, 4], PERIOD),
                                half=4e-12)
    text = deck.read_text()
    assert text.startswith("arkspread TADR fit at tt\n.include")
    assert "compose im values 0 4 3 (-5) (-4)" in text and "compose irough values 1 1 0 1 0" in text
    assert "let knowntrim = -1" in text and "let half = 4.000e-12" in text and "let shortest = 0" in text
    assert "let stride = 4" in text and "let fullsweep = 0" in text
    assert 'echo "tadr: mismatch sample' not in text
    assert text.count("compose im values") == 1
    deck = fits.decks.tadr_deck(corner(tmp_path), tmp_path, "more", fits.fit_searches([3], PERIOD, {3: 1e-10}), 6)
    assert "let knowntrim = 6" in deck.read_text() and "let cc[0] = 1.000000e-10" in deck.read_text()


def test_tadr_deck_needs_its_search_table(tmp_path, monkeypatch):
    broken = tmp_path / "tadr.sp"
    broken.write_text("TADR bench\n.control\ntran 10p 2e-6\n.endc\n.end\n")
    monkeypatch.setattr(fits.decks, "TADR_BENCH", broken)
    with pytest.raises(BenchError):
        fits.decks.tadr_deck(corner(tmp_path), tmp_path, "tadr_fit", fits.fit_searches([4], PERIOD))
