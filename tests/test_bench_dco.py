"""DCO deck figures"""

import numpy as np
import pytest

from arkspread.benches import dco
from arkspread.measure import MeasureError


def plan(top=3.2e9, step=15e6, span=60e6, bands=32):
    low = top - step * np.arange(bands)
    return low, low + span


def write_run(path, frequency, clock_ratio=1.0, stop=7.5e-9, points_per_cycle=100, nets=False):
    t = np.linspace(3e-9, stop, int((stop - 3e-9) * frequency * points_per_cycle) + 1)
    tank = np.sin(2 * np.pi * frequency * t)
    clock = np.where(np.sin(2 * np.pi * frequency * clock_ratio * t + 0.3) > 0, 1.8, 0.0)
    columns = {"vd": tank, "v(clk)": clock}
    if nets:
        extra = {name: np.interp(t, values["time"], values[name])
                 for values in [stress_data()] for name in values if name != "time"}
        columns.update(extra)
    np.savetxt(path, np.column_stack([t, *columns.values()]), fmt="%.9e", header="time " + " ".join(columns),
               comments="")
    return path


def test_uniform_plan_known_answers():
    low, high = plan()
    result = dco.band_figures(low, high)
    assert result["low_ghz"] == pytest.approx(3.2 - 0.015 * 31)
    assert result["high_ghz"] == pytest.approx(3.26)
    assert result["overlap_pct"] == pytest.approx(75.0)
    assert result["fine_mhz"] == pytest.approx(60.0)
    assert result["band_step_mhz"] == pytest.approx(15.0)


def test_headroom_counts_drift_twice():
    assert dco.headroom(60.0, 15.0, 4.0) == pytest.approx(60.0 - 15.0 - 15.25 - 8.0 - 8.0)
    assert dco.headroom(60.0, 15.0, 0.0) - dco.headroom(60.0, 15.0, 5.0) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        dco.headroom(60.0, 15.0, -1.0)


def drift_runs(values):
    keys = [(t, v) for t in dco.DRIFT_TEMPERATURES for v in dco.DRIFT_SUPPLIES]
    return dict(zip(keys, values))


def test_drift_is_the_largest_change_in_both_orders():
    assert dco.drift(drift_runs([3.05e9, 3.06e9, 3.04e9, 3.052e9])) == pytest.approx(20e6)
    assert dco.drift(drift_runs([3.04e9, 3.052e9, 3.05e9, 3.06e9])) == pytest.approx(20e6)


def test_drift_with_a_missing_run_fails():
    runs = drift_runs([3.05e9, 3.06e9, 3.04e9, 3.052e9])
    del runs[("125", "1.71")]
    with pytest.raises(MeasureError, match="125 C 1.71 V"):
        dco.drift(runs)


def stress_data(peak=2.3, trough=1.3, tail=0.8, fine=0.7):
    time = np.linspace(0, 7e-9, 2001)
    middle, amplitude = (peak + trough) / 2, (peak - trough) / 2
    outp = middle + amplitude * np.sin(2 * np.pi * 3e9 * time)
    data = {"time": time, "v(outp)": outp, "v(outn)": 2 * middle - outp,
            "v(xdco.tail)": np.full_like(time, tail), "v(iout0)": np.full_like(time, 0.8),
            "v(xdco.vmid)": np.full_like(time, fine), "v(xdco.vlow)": np.full_like(time, 0.15)}
    for k in range(9):
        data[f"v(xdco.fs{k})"] = np.full_like(time, fine)
    for k in range(5):
        for name in ("band", "xdco.bandb", "xdco.ba", "xdco.bb", "xdco.pk"):
            data[f"v({name}{k})"] = np.zeros_like(time)
    return data


def test_stress_of_a_known_tank():
    # fine bits at 0.7 V under a 2.3 V peak see 1.6 V; the pair sees 2.3 - 0.8 = 1.5 V
    worst, device = dco.stress(stress_data())
    assert worst == pytest.approx(1.6, abs=0.01)
    assert device.startswith("xf")
    worst, device = dco.stress(stress_data(fine=1.2, tail=0.2))
    assert worst == pytest.approx(2.1, abs=0.01)
    assert device in ("xm1", "xm2")


def test_stress_picks_the_worst_in_both_orders():
    devices = [("a", "v(outp)", "v(outn)", "v(xdco.tail)"), ("b", "v(xdco.fs0)", "v(outp)", "v(xdco.fs0)")]
    data = stress_data(fine=0.2)
    assert dco.stress(data, devices) == (pytest.approx(2.1, abs=0.01), "b")
    assert dco.stress(data, devices[::-1]) == (pytest.approx(2.1, abs=0.01), "b")


def test_stress_with_a_missing_net_fails():
    data = stress_data()
    del data["v(xdco.ba3)"]
    with pytest.raises(MeasureError, match="xdco.ba3"):
        dco.stress(data)


def square(high=1.8, low=0.0, duty=0.5, frequency=3e9, stop=7e-9):
    time = np.linspace(0, stop, int(stop * frequency * 200) + 1)
    return time, np.where((time * frequency) % 1.0 < duty, high, low)


def test_clock_levels_of_a_known_clock():
    time, clock = square(high=1.5, low=0.27, duty=0.4)
    high, low, duty = dco.clock_levels(time, clock, 1.8)
    assert high == pytest.approx(100 * 1.5 / 1.8)
    assert low == pytest.approx(15.0)
    assert duty == pytest.approx(40.0, abs=0.5)


def test_clock_levels_pick_the_weakest_cycle():
    time, clock = square()
    cycle = (time * 3e9).astype(int)
    clock[(cycle == 12) & (clock > 1)] = 1.2
    clock[(cycle == 15) & (clock < 1)] = 0.5
    high, low, _ = dco.clock_levels(time, clock, 1.8)
    assert high == pytest.approx(100 * 1.2 / 1.8)
    assert low == pytest.approx(100 * 0.5 / 1.8)


def test_clock_that_stops_fails():
    time, clock = square()
    clock[time > 4e-9] = 0.0
    with pytest.raises(MeasureError, match="rising"):
        dco.clock_levels(time, clock, 1.8)


def test_worst_step_found_in_both_orders():
    low, high = plan()
    low[20:] -= 5e6
    high[20:] -= 5e6
    forward = dco.band_figures(low, high)
    backward = dco.band_figures(low[::-1], high[::-1])
    assert forward["band_step_mhz"] == pytest.approx(20.0)
    assert backward["band_step_mhz"] == pytest.approx(20.0)
    assert forward["overlap_pct"] == pytest.approx(100 * 40 / 60)
    assert backward["overlap_pct"] == pytest.approx(100 * 40 / 60)


def test_overlap_uses_the_narrower_band_in_both_orders():
    low, high = plan()
    high[7] = low[7] + 30e6
    for order in (slice(None), slice(None, None, -1)):
        result = dco.band_figures(low[order], high[order])
        assert result["fine_mhz"] == pytest.approx(30.0)
        # bands 6 and 7 share 30 - 15 MHz of band 7's 30 MHz
        assert result["overlap_pct"] == pytest.approx(50.0)


def test_gap_between_bands_gives_negative_overlap():
    low, high = plan(step=70e6)
    assert dco.band_figures(low, high)["overlap_pct"] == pytest.approx(100 * -10 / 60)


def test_preset_picks_band_nearest_mid_code():
    low, high = plan()
    # band 12 spans 3.02 to 3.08 GHz and reaches 3.0501 GHz at code 256.35
    assert dco.preset(low, high, 3.0501e9) == (12, 256)


def test_preset_in_both_orders():
    low = np.array([3.02e9, 2.99e9])
    high = low + 60e6
    # band 0 reaches 3.0501 GHz at code 256.35, band 1 at code 511.9
    assert dco.preset(low, high, 3.0501e9) == (0, 256)
    assert dco.preset(low[::-1], high[::-1], 3.0501e9) == (1, 256)


def test_preset_out_of_reach_fails():
    low, high = plan(top=3.5e9, step=1e6)
    with pytest.raises(MeasureError, match="no band reaches"):
        dco.preset(low, high, 3.05e9)


def test_fine_code_that_lowers_frequency_fails():
    low, high = plan()
    high[4] = low[4] - 1e6
    with pytest.raises(MeasureError, match="band 4"):
        dco.band_figures(low, high)


def test_plan_with_nan_fails():
    low, high = plan()
    low[3] = np.nan
    with pytest.raises(MeasureError):
        dco.band_figures(low, high)


def test_fine_lsb_known_answer_and_order():
    assert dco.fine_lsb({240: 3.050e9, 272: 3.056e9}) == pytest.approx(187.5e3)
    assert dco.fine_lsb({272: 3.056e9, 240: 3.050e9}) == pytest.approx(187.5e3)
    with pytest.raises(MeasureError):
        dco.fine_lsb({240: 3.056e9, 272: 3.050e9})
    with pytest.raises(MeasureError):
        dco.fine_lsb({240: 3.05e9})


def test_run_frequency_of_known_waveform(tmp_path):
    path = write_run(tmp_path / "run.txt", 3.05e9)
    assert dco.run_frequency(path, 1.8) == pytest.approx(3.05e9, rel=1e-4)


def test_run_with_clock_at_half_rate_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", 3.05e9, clock_ratio=0.5)
    with pytest.raises(MeasureError, match="clk runs"):
        dco.run_frequency(path, 1.8)


def test_run_too_short_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", 3.05e9, stop=5e-9)
    with pytest.raises(MeasureError, match="cycles"):
        dco.run_frequency(path, 1.8)


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        dco.run_frequency(tmp_path / "absent.txt", 1.8)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time vd v(clk)\n1e-9 0.1 x\n2e-9 0.2 0.3\n")
    with pytest.raises(MeasureError):
        dco.run_frequency(garbled, 1.8)
    wrong = tmp_path / "wrong.txt"
    wrong.write_text("time v(outp) v(clk)\n1e-9 0.1 0\n2e-9 0.2 0\n")
    with pytest.raises(MeasureError, match="no column vd"):
        dco.run_frequency(wrong, 1.8)


def write_folder(folder, drift_values=(3.05e9, 3.051e9, 3.058e9, 3.053e9)):
    low, high = plan()
    for band in range(32):
        write_run(folder / f"dco_band{band}_fine0.txt", low[band], nets=True)
        write_run(folder / f"dco_band{band}_fine511.txt", high[band], nets=True)
    band, fine = dco.preset(low, high)
    lsb = (high[band] - low[band]) / 511
    for code in (fine - 16, fine + 16):
        write_run(folder / f"dco_step_band{band}_fine{code}.txt", low[band] + lsb * code)
    runs = [(t, v) for t in ("-40", "125") for v in ("1.71", "1.89")]
    for (temperature, supply), frequency in zip(runs, drift_values):
        write_run(folder / f"dco_drift_band{band}_fine{fine}_{temperature}C_{supply}V.txt", frequency, nets=True)
    for first, second in ((255, 256), (239, 240)):
        write_step_pair(folder, band, first, second, 3.05e9, 3.05e9 + lsb, 5e6, 1e-9)
    return low, high, band, fine, lsb


def test_whole_folder(tmp_path):
    low, high, band, fine, lsb = write_folder(tmp_path)
    result = dco.figures(tmp_path, 1.8)
    assert result["preset_band"] == band
    assert result["preset_fine"] == fine
    assert result["fine_lsb_khz"] == pytest.approx(lsb / 1e3, rel=0.05)
    assert result["overlap_pct"] == pytest.approx(75.0, abs=0.5)
    assert result["drift_mhz"] == pytest.approx(8.0, rel=0.01)
    assert result["headroom_mhz"] == pytest.approx(60.0 - 15.0 - 23.25 - 16.0, abs=0.5)
    assert result["stress_v"] == pytest.approx(1.6, abs=0.01)
    assert result["clock_high_pct"] == pytest.approx(100.0)
    assert result["clock_low_pct"] == pytest.approx(0.0)
    assert result["code_settle_ns"] == pytest.approx(np.log(5e6 / 260e3), abs=0.8)
    # four periods average a 5 MHz move that decays with 1 ns to about 2.6 MHz
    assert result["code_move_mhz"] == pytest.approx(2.6, rel=0.1)


def test_folder_with_an_unsettled_step_has_no_settling_figure(tmp_path):
    _, _, band, _, lsb = write_folder(tmp_path)
    # a decay of 20 ns is still 2 MHz off when the run ends
    write_step_pair(tmp_path, band, 255, 256, 3.05e9, 3.05e9 + lsb, 5e6, 20e-9)
    result = dco.figures(tmp_path, 1.8)
    assert "code_settle_ns" not in result
    assert result["code_move_mhz"] > 1.0


def test_folder_missing_a_drift_run_fails(tmp_path):
    _, _, band, fine, _ = write_folder(tmp_path)
    (tmp_path / f"dco_drift_band{band}_fine{fine}_125C_1.89V.txt").unlink()
    with pytest.raises(MeasureError, match="no drift run"):
        dco.figures(tmp_path, 1.8)


def test_folder_missing_a_band_fails(tmp_path):
    low, high = plan()
    for band in range(31):
        write_run(tmp_path / f"dco_band{band}_fine0.txt", low[band], nets=True)
        write_run(tmp_path / f"dco_band{band}_fine511.txt", high[band], nets=True)
    with pytest.raises(MeasureError, match="dco_band31_fine0"):
        dco.figures(tmp_path, 1.8)


STEP_AT = 8e-9


def step_waveform(before_hz, after_hz, excursion_hz, tau, at=STEP_AT, stop=28e-9, before=255, after=256,
                  vdd=1.8, sample=2e-12):
    """Tank and fine inputs of a code step whose frequency jumps by excursion and decays to after_hz."""
    time = np.arange(2.2e-9, stop, sample)
    late = np.clip(time - at, 0.0, None)
    frequency = np.where(time < at, before_hz, after_hz + excursion_hz * np.exp(-late / tau))
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    data = {"time": time, "vd": np.sin(phase), "v(clk)": np.where(np.sin(phase) > 0, vdd, 0.0)}
    for k in range(9):
        bit_before, bit_after = (before >> k) & 1, (after >> k) & 1
        data[f"v(fine{k})"] = np.where(time < at + 20e-12, vdd * bit_before, vdd * bit_after)
    return data


def save(path, data):
    names = list(data)
    np.savetxt(path, np.column_stack([data[name] for name in names]), fmt="%.12e", header=" ".join(names),
               comments="")


def write_step_pair(folder, band, first, second, first_hz, second_hz, excursion_hz, tau):
    save(folder / f"dco_codestep_band{band}_fine{first}_to{second}.txt",
         step_waveform(first_hz, second_hz, excursion_hz, tau, before=first, after=second))
    save(folder / f"dco_codestep_band{band}_fine{second}_to{first}.txt",
         step_waveform(second_hz, first_hz, excursion_hz, tau, before=second, after=first))


def test_window_frequencies_of_a_steady_tank():
    data = step_waveform(3.05e9, 3.05e9, 0.0, 1e-9)
    start, end, frequency = dco.window_frequencies(data["time"], data["vd"])
    assert np.allclose(frequency, 3.05e9, rtol=2e-6)
    assert np.allclose(end - start, 4 / 3.05e9, rtol=2e-6)


def test_code_settle_of_a_known_decay():
    # 10 MHz decaying with 2 ns is inside 260 kHz after 2 ln(38.5) = 7.3 ns, and a window lags by up to 1.3 ns
    for excursion in (10e6, -10e6):
        data = step_waveform(3.05e9, 3.05026e9, excursion, 2e-9)
        settle, move = dco.code_settle(data["time"], data["vd"], STEP_AT, 3.05026e9)
        assert 7.0e-9 < settle < 8.8e-9
        # four periods average the move to about 7 MHz
        assert move == pytest.approx(7e6, rel=0.1)


def test_code_settle_of_a_clean_step_is_one_window():
    data = step_waveform(3.05e9, 3.05026e9, 0.0, 1e-9)
    settle, move = dco.code_settle(data["time"], data["vd"], STEP_AT, 3.05026e9)
    assert settle < 1.7e-9
    assert move < 30e3


def test_code_settle_against_a_wrong_final_never_settles():
    data = step_waveform(3.05e9, 3.05026e9, 0.0, 1e-9)
    settle, move = dco.code_settle(data["time"], data["vd"], STEP_AT, 3.0515e9)
    assert settle is None
    assert move == pytest.approx(1.24e6, rel=0.05)


def test_code_settle_of_a_short_run_fails():
    data = step_waveform(3.05e9, 3.05026e9, 0.0, 1e-9, stop=18e-9)
    with pytest.raises(MeasureError, match="ends"):
        dco.code_settle(data["time"], data["vd"], STEP_AT, 3.05026e9)


def test_code_step_reads_the_time_and_codes():
    data = step_waveform(3.05e9, 3.05e9, 0.0, 1e-9, before=103, after=104)
    at, before, after = dco.code_step(data, 1.8)
    assert at == pytest.approx(STEP_AT + 20e-12, abs=3e-12)
    assert (before, after) == (103, 104)
    data["v(fine5)"][:] = 0.9
    with pytest.raises(MeasureError, match="between the thresholds"):
        dco.code_step(data, 1.8)
    del data["v(fine3)"]
    with pytest.raises(MeasureError, match="fine3"):
        dco.code_step(data, 1.8)


def test_settled_frequency_of_a_steady_tank():
    data = step_waveform(3.05e9, 3.07e9, 0.0, 1e-9)
    assert dco.settled_frequency(data["time"], data["vd"], STEP_AT) == pytest.approx(3.05e9, rel=2e-6)


def test_settled_frequency_that_still_moves_fails():
    # the tank moves 2 MHz over the 3 ns before the step
    time = np.arange(2.2e-9, 28e-9, 2e-12)
    frequency = 3.05e9 + 2e6 * (time - 5e-9) / 3e-9
    tank = np.sin(2 * np.pi * np.cumsum(frequency) * 2e-12)
    with pytest.raises(MeasureError, match="had not settled"):
        dco.settled_frequency(time, tank, STEP_AT)


def test_code_steps_pair_runs_and_keep_each_result(tmp_path):
    write_step_pair(tmp_path, 20, 255, 256, 3.05e9, 3.05026e9, 10e6, 2e-9)
    write_step_pair(tmp_path, 20, 239, 240, 3.04e9, 3.04026e9, 1e6, 0.5e-9)
    results = dco.code_steps(tmp_path, 1.8, 20)
    assert set(results) == {(255, 256), (256, 255), (239, 240), (240, 239)}
    assert results[(255, 256)][0] > 6e-9
    assert results[(239, 240)][0] < 3e-9


def test_worst_code_step_in_both_orders(tmp_path):
    for slow in ((255, 256), (239, 240)):
        folder = tmp_path / f"slow{slow[0]}"
        folder.mkdir()
        for pair in ((255, 256), (239, 240)):
            tau = 2e-9 if pair == slow else 0.5e-9
            write_step_pair(folder, 20, *pair, 3.05e9, 3.05026e9, 10e6, tau)
        results = dco.code_steps(folder, 1.8, 20)
        worst = max(results, key=lambda pair: results[pair][0])
        assert worst in (slow, slow[::-1])
        assert 7.0e-9 < results[worst][0] < 8.8e-9


def test_code_steps_missing_the_reverse_run_fails(tmp_path):
    write_step_pair(tmp_path, 20, 255, 256, 3.05e9, 3.05026e9, 10e6, 2e-9)
    (tmp_path / "dco_codestep_band20_fine256_to255.txt").unlink()
    with pytest.raises(MeasureError, match="no step from 256 to 255"):
        dco.code_steps(tmp_path, 1.8, 20)


def test_code_steps_with_mislabelled_or_absent_runs_fail(tmp_path):
    with pytest.raises(MeasureError, match="no code-step runs"):
        dco.code_steps(tmp_path, 1.8, 20)
    write_step_pair(tmp_path, 20, 239, 240, 3.05e9, 3.05026e9, 1e6, 1e-9)
    with pytest.raises(MeasureError, match="255 to 256"):
        dco.code_steps(tmp_path, 1.8, 20)
    save(tmp_path / "dco_codestep_band20_fine255_to256.txt",
         step_waveform(3.05e9, 3.05e9, 0.0, 1e-9, before=256, after=255))
    with pytest.raises(MeasureError, match="step from 256 to 255"):
        dco.code_steps(tmp_path, 1.8, 20)
    (tmp_path / "dco_codestep_band20_fine255_to256.txt").write_text("time vd\n1e-9 0.1\n2e-9 x\n")
    with pytest.raises(MeasureError):
        dco.code_steps(tmp_path, 1.8, 20)


def test_code_steps_at_a_far_band_fail(tmp_path):
    write_step_pair(tmp_path, 5, 255, 256, 3.05e9, 3.05026e9, 10e6, 2e-9)
    with pytest.raises(MeasureError, match="far from the preset band"):
        dco.code_steps(tmp_path, 1.8, 20)
