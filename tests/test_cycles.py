"""Cycles bench measurements"""

from collections import Counter

import numpy as np
import pytest

from arkspread import cycles, fits
from arkspread.measure import MeasureError

VDD = 1.8
PERIOD = 1 / 3.05e9
STEP = 1e-12


def divider_waves(moduli, late_words=False, drop=None):
    """DCO clock, divider rises after each planned count, and modulus pins.

    The word for cycle k reaches the pins 0.7 ns after rise k - 1, as the logic drives it;
    late_words moves every word one cycle later.
    """
    start = 2e-9
    rises = [start + 0.15e-9]
    for modulus in moduli:
        rises.append(rises[-1] + modulus * PERIOD)
    stop = rises[-1] + 3e-9
    time = np.arange(0, stop, STEP)
    clock = np.where(((time - start) % PERIOD < PERIOD / 2) & (time >= start), VDD, 0.0)
    div = np.zeros_like(time)
    for rise in rises:
        div[(time >= rise) & (time < rise + 10 * PERIOD)] = VDD
    words = np.full(time.shape, moduli[0])
    for k, modulus in enumerate(moduli[1:], start=1):
        change = rises[k - 1 + int(late_words)] + 0.7e-9
        words = np.where(time >= change, modulus, words)
    data = {"time": time, "v(xchip.clk)": clock, "v(xchip.div)": div}
    for bit, name in zip(range(5, -1, -1), cycles.MODULUS_BITS):
        data[name] = np.where((words >> bit) & 1, VDD, 0.0)
    if drop:
        del data[drop]
    return data, np.array(rises)


PLAN = [30, 31, 29, 32, 28, 30, 31, 30, 29, 32, 28]


def test_counts_match_the_words_loaded_at_each_rise():
    data, rises = divider_waves(PLAN)
    counts = cycles.divider_counts(data["time"], data["v(xchip.clk)"], rises, VDD)
    words = cycles.modulus_words(data, rises[:-1], VDD)
    assert list(counts) == PLAN
    assert words == PLAN
    assert cycles.count_errors(counts, words) == 0


def test_words_one_cycle_late_are_caught():
    data, rises = divider_waves(PLAN, late_words=True)
    counts = cycles.divider_counts(data["time"], data["v(xchip.clk)"], rises, VDD)
    words = cycles.modulus_words(data, rises[:-1], VDD)
    assert cycles.count_errors(counts, words) == sum(1 for a, b in zip(PLAN, PLAN[1:]) if a != b)


def test_word_changing_at_the_rise_is_an_error():
    data, rises = divider_waves(PLAN)
    counts = cycles.divider_counts(data["time"], data["v(xchip.clk)"], rises, VDD)
    # move bit 0 to high just before rise 3, so the word is not held
    late = (data["time"] > rises[3] - 1e-9) & (data["time"] < rises[3])
    data["v(xchip.modulus0)"] = np.where(late, VDD - data["v(xchip.modulus0)"], data["v(xchip.modulus0)"])
    words = cycles.modulus_words(data, rises[:-1], VDD)
    assert words[3] is None
    assert cycles.count_errors(counts, words) == 1


def test_missing_modulus_pin_fails():
    data, rises = divider_waves(PLAN, drop="v(xchip.modulus3)")
    with pytest.raises(MeasureError):
        cycles.modulus_words(data, rises[:-1], VDD)


def test_count_and_word_lists_must_match():
    with pytest.raises(MeasureError):
        cycles.count_errors([30, 31], [30])
    with pytest.raises(MeasureError):
        cycles.count_errors([], [])


def test_modulator_sequence_at_half_fraction():
    sequence = cycles.commanded_sequence(30.5, 1640, 1640, 1640, 8)
    assert [step for _, step, _ in sequence] == [0, -4, 0, 4, 0, -4, 0, 4]
    assert [tq for _, _, tq in sequence[:4]] == [0.0, -0.5, 0.0, 0.5]
    assert sum(modulus for modulus, _, _ in sequence[2:]) == 6 * 30 + 3


def test_tq_follows_the_moduli():
    # each interval's modulus less N moves the next TQ by that many periods
    sequence = cycles.commanded_sequence(30.639, 1640, 1640, 1640, 12)
    for (modulus, _, tq), (_, _, following) in zip(sequence, sequence[1:]):
        assert following - tq == pytest.approx(modulus - 30.639, abs=1e-6)


def test_sequence_offset_found_and_swapped_sign_caught():
    commanded = cycles.commanded_sequence(30.639, 1640, 1640, 1640, 30)
    seen = [(modulus, step) for modulus, step, _ in commanded[5:15]]
    assert cycles.sequence_offset(seen, commanded) == -5
    flipped = [(modulus, -step) for modulus, step in seen]
    assert cycles.sequence_offset(flipped, commanded) is None


def test_rows_before_the_modulator_starts_align_as_held():
    commanded = cycles.commanded_sequence(30.639, 1640, 1640, 1640, 20, idle=4)
    assert commanded[:4] == [(30, 0, 0.0)] * 4
    assert commanded[4:] == cycles.commanded_sequence(30.639, 1640, 1640, 1640, 20)
    # two held cycles, then the first two of the sequence
    seen = [(30, 0), (30, 0)] + [(modulus, step) for modulus, step, _ in commanded[4:6]]
    offset = cycles.sequence_offset(seen, commanded)
    assert offset == -2
    assert [commanded[k - offset][2] for k in range(2)] == [0.0, 0.0]


def loop_codes(errors_lsb, start_code, kp_codes, latency, count, sign=1):
    """DCO codes of a proportional loop: each comparison's error reaches the DCO latency cycles later."""
    codes = [start_code] * (len(errors_lsb) + latency)
    for j, error in enumerate(errors_lsb):
        codes[j + latency] = start_code + sign * int(np.floor(kp_codes * error + 0.5))
    return codes[:count]


DEAD_BAND = 1.0


def test_right_corrections_pass():
    errors = [6.0, 6.0, 5.5, 5.0, 4.6, 4.2, 3.9, 3.6, 3.3, 3.0, 2.8, 2.6, 2.4, 2.2, 2.0, 1.8]
    codes = loop_codes(errors, 250, 0.25, 4, 20)
    assert cycles.wrong_corrections(errors, codes, 250.0, 262e3, 1, 10, DEAD_BAND) == ([], 10)


def test_swapped_sign_is_caught():
    errors = [6.0] * 16
    codes = loop_codes(errors, 250, 0.25, 4, 20, sign=-1)
    assert len(cycles.wrong_corrections(errors, codes, 250.0, 262e3, 1, 10, DEAD_BAND)[0]) == 10
    # a falling tuning slope turns the same codes into right ones
    assert cycles.wrong_corrections(errors, codes, 250.0, -262e3, 1, 10, DEAD_BAND)[0] == []


def test_negative_error_needs_a_falling_code():
    errors = [-6.0] * 16
    falling = loop_codes(errors, 250, 0.25, 4, 20)
    assert cycles.wrong_corrections(errors, falling, 250.0, 262e3, 1, 10, DEAD_BAND)[0] == []
    rising = loop_codes(errors, 250, 0.25, 4, 20, sign=-1)
    assert len(cycles.wrong_corrections(errors, rising, 250.0, 262e3, 1, 10, DEAD_BAND)[0]) == 10


def test_dead_loop_with_sigma_delta_toggle_is_caught():
    # 250.75 held by a sigma-delta: three codes of 251 to one of 250, no correction at all
    errors = [6.0] * 16
    codes = [251, 251, 251, 250] * 5
    assert len(cycles.wrong_corrections(errors, codes, 250.75, 262e3, 1, 10, DEAD_BAND)[0]) == 10


def test_latency_sets_which_interval_answers():
    errors = [6.0] * 16
    codes = loop_codes(errors, 250, 0.25, 4, 20)
    assert cycles.wrong_corrections(errors, codes, 250.0, 262e3, 1, 10, DEAD_BAND)[0] == []
    # read two intervals early, the first comparison sees no correction yet
    wrong, _ = cycles.wrong_corrections(errors, codes, 250.0, 262e3, 1, 10, DEAD_BAND, latency=2)
    assert wrong == [1]


def test_small_errors_are_not_judged():
    errors = [6.0, 6.0, 6.0, 0.5, -0.5, 6.0, 6.0, 6.0, 6.0, 6.0, 6.0, 6.0, 6.0, 6.0, 6.0, 6.0]
    codes = loop_codes(errors, 250, 0.25, 4, 20)
    assert cycles.wrong_corrections(errors, codes, 250.0, 262e3, 1, 10, DEAD_BAND) == ([], 8)


def test_short_inputs_fail():
    with pytest.raises(MeasureError):
        cycles.wrong_corrections([6.0] * 5, [250] * 20, 250.0, 262e3, 1, 10, DEAD_BAND)
    with pytest.raises(MeasureError):
        cycles.wrong_corrections([6.0] * 16, [250] * 12, 250.0, 262e3, 1, 10, DEAD_BAND)
    with pytest.raises(MeasureError):
        cycles.wrong_corrections([6.0] * 16, [250] * 20, 250.0, 0.0, 1, 10, DEAD_BAND)


def test_divider_phase_removes_tq_and_takes_the_median_zero():
    period = 328e-12
    tq = np.array([0.0, -0.5, 0.25, 0.75, -0.9])
    late = np.array([8e-12, 7e-12, 6e-12, 5e-12, 4e-12])
    tref = np.arange(5) * 10e-9
    tdiv = tref + 400e-12 + tq * period + late
    steps = np.array([0, -4, 2, 6, -7])
    # balanced errors off the line at every coarse code, as a TADR with INL gives
    balanced = late + np.array([0, 9e-12, -7e-12, 20e-12, 15e-12])
    found = cycles.divider_phase(tdiv, tref, tq, period, balanced, steps)
    assert found == pytest.approx(late, abs=1e-15)
    # with no comparison at m = 0 the median of all sets the zero
    assert cycles.divider_phase(tdiv, tref, tq, period, balanced, steps + 1) == pytest.approx(late + 9e-12, abs=1e-15)
    # TQ with its sign swapped leaves hundreds of ps
    assert np.max(np.abs(cycles.divider_phase(tdiv, tref, -tq, period, balanced, steps) - late)) > 100e-12


def test_divider_phase_rejects_bad_input():
    with pytest.raises(MeasureError):
        cycles.divider_phase([1e-9, 2e-9], [0.0], [0.0, 0.0], 328e-12, [0.0, 0.0], [0, 0])
    with pytest.raises(MeasureError):
        cycles.divider_phase([1e-9], [0.0], [np.nan], 328e-12, [0.0], [0])


def test_supply_power_known_answer():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, -0.010, -0.020)
    assert cycles.supply_power_mw(time, current, 0, 100e-9, 1.8) == pytest.approx(27.0, rel=1e-2)
    assert cycles.supply_power_mw(time, current, 60e-9, 100e-9, 1.8) == pytest.approx(36.0, rel=1e-3)


def test_supply_power_rejects_bad_input():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        cycles.supply_power_mw(time, np.full(time.shape, 0.01), 0, 100e-9, 1.8)
    with pytest.raises(MeasureError):
        cycles.supply_power_mw(time, np.full(time.shape, -0.01), 200e-9, 300e-9, 1.8)
    with pytest.raises(MeasureError):
        cycles.supply_power_mw(time, np.full(time.size - 1, -0.01), 0, 100e-9, 1.8)


def test_first_checked_is_the_fourth_divider_rise():
    every = [23.1e-9, 33.2e-9, 43.0e-9, 53.1e-9, 63.0e-9]
    # the table starts at the release, so its rises begin with the second
    assert cycles.first_checked(every, every[1:]) == 2
    assert cycles.first_checked(every, every) == 3


def test_first_checked_needs_its_rise_and_comparison():
    every = [23.1e-9, 33.2e-9, 43.0e-9, 53.1e-9]
    with pytest.raises(MeasureError):
        cycles.first_checked(every[:3], every[:3])
    with pytest.raises(MeasureError):
        cycles.first_checked(every, every[:3])


def lead(initial=8.4e-12):
    return cycles.Lead(word=30, second=30, count=60, tq=-0.639, null=-28.2e-12, initial=initial)


def test_deck_gives_the_reference_its_own_supply_and_the_lead_in(tmp_path):
    corner = cycles.Corner("ss_hot", 1.71, tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path)
    deck = cycles.cycles_deck(corner, tmp_path, "closed", 30.639, lead()).read_text()
    lines = deck.splitlines()
    assert "vsup_ref vdd_ref 0 1.71" in lines and "xref ref_src 0 0 vdd_ref vdd_ref ref_clk sky130_fd_sc_hd__inv_4" in lines
    assert "vref ref_src 0 pwl(0 1.71 1 1.71)" in lines and "pulse(" not in deck.split("vref", 1)[1].split("\n")[0]
    written = next(line for line in lines if line.startswith("wrdata closed.txt"))
    saved = [line for line in lines if line.startswith("save ")]
    for line in [written] + saved:
        assert all(name in line for name in [cycles.SUPPLY, cycles.REFERENCE, cycles.SOURCE] + cycles.MODULUS_BITS)

    # one transient, paused by the lead-in, which writes the reference and the end of the run
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert "tran 5.000e-12 4.0000e-07" in lines
    assert lines.index("tran 5.000e-12 4.0000e-07") < lines.index(written)
    assert "  let rise2 = rise1 + 30*nominal" in lines and "let vh = 0.855" in lines
    assert "  let tdivfirst = td2 + 60/frequency" in lines and "  let refperiod = 30.639/frequency" in lines
    assert "  let placed = tdivfirst - (-0.639000000)/frequency - zero - 8.400000e-12 - (tr2 - tf2) - 1.500e-11" in lines
    assert "  let zero = trd2 - tr2 + (-2.820000e-11)" in lines
    assert f"  let runend = tdivfirst + {cycles.CHECKED + cycles.LATENCY - 1}*refperiod + 5.000e-10" in lines
    assert lines.count("  alter vref pwl = refpwl") == 2
    assert "    let refpwl[slot + 2] = falltime + 3.000e-11" in lines and "    let refpwl[slot + 4] = falltime + refperiod/2" in lines
    assert any(line.startswith('  echo "cycles lead-in: rise $&risefirst') for line in lines)
    assert sum(line.strip().startswith('echo "error: cycles lead-in:') for line in lines) == 4


def test_lead_in_takes_the_held_modulator_and_the_first_checked_tq():
    fit = cycles.Fit(20, 305, 261.6e3, 0.293e-12, 11.52e-12, fits.TadrFit(5, 8.2, 1.0, 1.0, 8.2 * -28.2e-12))
    presets = cycles.channel_presets(fit, 30.639)
    found = cycles.lead_for(30.639, presets, fit, 8.4e-12)
    sequence = cycles.commanded_sequence(30.639, presets.fine_gain, presets.extra["GAIN_POS"],
                                         presets.extra["GAIN_NEG"], 2)
    # the first two rises load the held word; the third carries the first step, the fourth the second
    assert found.word == found.second == 30 and found.count == 30 + sequence[0][0]
    assert found.tq == pytest.approx(sequence[1][2]) and found.tq == pytest.approx(-0.639, abs=1e-6)
    assert found.null == pytest.approx(-28.2e-12) and found.initial == 8.4e-12


LEAD_TEXT = ("cycles lead-in: rise 5.048251e-08 tdiv 5.410270e-08 period 1.000018e-08 frequency 3.063845e+09 "
             "zero 4.276500e-10 source 5.383640e-08 stop 1.751029e-07 ppm -1.845000e+01\n")


def test_lead_in_line_is_read_and_a_missing_or_garbled_one_fails():
    found = cycles.read_lead("Note: something\n" + LEAD_TEXT + "rusage\n")
    assert found["rise"] == pytest.approx(50.48251e-9) and found["period"] == pytest.approx(10.00018e-9)
    assert found["ppm"] == pytest.approx(-18.45) and list(found) == list(cycles.LEAD_FIELDS)
    for text in ("", LEAD_TEXT * 2, LEAD_TEXT.replace("zero", "nil"), LEAD_TEXT.replace("4.276500e-10", "nan"),
                 LEAD_TEXT.replace(" ppm -1.845000e+01", ""), LEAD_TEXT.replace("3.063845e+09", "x")):
        with pytest.raises(MeasureError):
            cycles.read_lead(text)


def test_fit_window_holds_the_codes_of_the_checked_comparisons():
    uses = cycles.window_codes(30.639, 1.0, 1.0)
    assert sum(uses.values()) == cycles.FIT_STEPS == cycles.CHECKED + 1
    assert sorted(uses) == [-7, -6, -4, -3, -2, 0, 1, 3, 4, 7]
    sequence = cycles.commanded_sequence(30.639, 1113, 1113, 1113, cycles.FIT_STEPS)
    assert uses == Counter(step for _, step, _ in sequence)
    # a longer negative branch reaches TQ near -7/8 with -6
    longer = cycles.window_codes(30.639, 1.0, 1.03)
    assert -7 not in longer and longer[-6] == 1 and longer[-5] == 1


def tadr_run(balances, slopes, trim=6, half=4e-12):
    """Trim cycles that select trim, then a pair about each code's balance on lines of the given slopes."""
    readings = [(0, 1, 1), (4, 1, 1), (8, 0, 0), (5, 1, 1), (6, 0, 1)]
    found = [fits.TadrCycle(3.7e-9, None, None, early, late, {"role": 1, "search": -1, "trim": code, "cycle": index})
             for index, (code, early, late) in enumerate(readings)]
    for search, (m, balance) in enumerate(balances.items()):
        for role, x in ((3, balance - half), (4, balance + half)):
            row = {"cycle": len(found), "role": role, "search": search, "m": m, "trim": trim, "supply": 0}
            found.append(fits.TadrCycle(3.7e-9, x, slopes[m] * (x - balance), 0, 0, row))
    return found


def balances_at(positive, negative, codes, zero=-28e-12):
    return {m: zero + (positive if m > 0 else negative) * m * PERIOD / 8 if m else zero for m in codes}


def fake_tadr_decks(monkeypatch, runs):
    """Record each TADR deck's name, trim and searches, and hand back runs' cycles in turn."""
    decks = []
    monkeypatch.setattr(fits.decks, "tadr_deck",
                        lambda corner, folder, name, searches, trim=None, half=0, step=0, **settings:
                        decks.append((name, trim, [row["m"] for row in searches])) or folder)
    monkeypatch.setattr(fits, "run_ngspice", lambda deck, name: 1.0)
    monkeypatch.setattr(fits, "tadr_cycles", lambda corner, folder: runs[len(decks) - 1])
    return decks


def test_tadr_fit_takes_the_run_codes_and_their_uses(tmp_path, monkeypatch):
    corner = cycles.Corner("tt", 1.8, tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path)
    slopes = {0: -8.5, 3: -8.0, -5: -8.2}
    decks = fake_tadr_decks(monkeypatch, [tadr_run(balances_at(1.02, 0.98, slopes), slopes)])
    fit = fits.tadr_gains(corner, tmp_path, uses=lambda positive, negative: Counter({0: 2, 3: 1, -5: 1}))
    print(f"cycles fit test: {fit}")
    assert decks == [("tadr_fit", None, [0, 3, -5])]
    assert fit.trim == 6
    assert fit.positive == pytest.approx(1.02) and fit.negative == pytest.approx(0.98)
    assert fit.gain == pytest.approx((2 * 8.5 + 8.0 + 8.2) / 4)
    assert fit.offset == pytest.approx(fit.gain * -28e-12)


def test_tadr_fit_adds_a_run_code_that_the_fitted_shifts_pick(tmp_path, monkeypatch):
    corner = cycles.Corner("tt", 1.8, tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path)
    slopes = {m: -8.0 for m in (0, 3, 4, -5)}
    balances = balances_at(1.06, 1.0, slopes)
    runs = [tadr_run({m: balances[m] for m in (0, 3, -5)}, slopes), tadr_run({4: balances[4]}, slopes)[5:]]
    decks = fake_tadr_decks(monkeypatch, runs)

    def uses(positive, negative):
        return Counter({0: 2, 4 if positive > 1.04 else 3: 1, -5: 1})

    fit = fits.tadr_gains(corner, tmp_path, uses=uses)
    assert decks == [("tadr_fit", None, [0, 3, -5]), ("tadr_more0", 6, [4])]
    assert fit.positive == pytest.approx(1.06) and fit.negative == pytest.approx(1.0)


def test_tadr_deck_of_one_search_gets_an_inert_second_row(tmp_path):
    corner = cycles.Corner("ff_cold", 1.89, tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path)
    searches = fits.fit_searches([6], PERIOD, {6: 2.3e-10})
    text = fits.decks.tadr_deck(corner, tmp_path, "more", searches, 14).read_text()
    assert "compose im values 6 6" in text and "compose ipass values 1 3" in text
    assert "let cc = vector(2)*0" in text and "let knowntrim = 14" in text
    text = fits.decks.tadr_deck(corner, tmp_path, "more", fits.fit_searches([5, 6], PERIOD, {5: 2e-10, 6: 2.3e-10}),
                                14).read_text()
    assert "compose im values 5 6" in text and "compose ipass values 1 1" in text


def lc_frequency(band, code):
    """An LC tank whose capacitance is linear in the band and fine codes."""
    capacitance = 1.2e-12 + 0.012e-12 * (31 - band) + 0.0001e-12 * (511 - code)
    return 1 / (2 * np.pi * np.sqrt(2e-9 * capacitance))


def test_predicted_band_runs_two_bands_and_picks_as_all_five(tmp_path, monkeypatch):
    corner = cycles.Corner("tt", 1.8, tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path)
    runs = []

    def tuning(corner, folder, pairs, name):
        runs.append(len(pairs))
        return np.array([lc_frequency(band, code) for band, code in pairs])

    monkeypatch.setattr(fits, "tuning", tuning)
    every = fits.choose_band(corner, tmp_path)
    assert runs == [9, 10]
    predicted = fits.choose_band(corner, tmp_path, predicted=True)
    assert runs[2:] == [9, 4]
    assert predicted == every
    band, code, step = predicted
    assert lc_frequency(band, 0) < fits.TARGET_HZ < lc_frequency(band, 511) and abs(code - 256) < 60


def result(initial, judged):
    return {"initial_steps": initial, "judged_cycles": judged}


def test_start_of_either_sign_beyond_four_steps_passes():
    cycles.check_start(result(6.2, 10))
    cycles.check_start(result(-4.0, 5))


def test_small_start_or_few_judged_cycles_fail():
    with pytest.raises(cycles.BenchError):
        cycles.check_start(result(3.9, 10))
    with pytest.raises(cycles.BenchError):
        cycles.check_start(result(-2.0, 10))
    with pytest.raises(cycles.BenchError):
        cycles.check_start(result(6.0, 4))
    with pytest.raises(cycles.BenchError):
        cycles.check_start(result(float("nan"), 10))


def test_missing_environment_exits_with_a_message(monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        cycles.main([])
    assert "SIGNOFF_HEADER" in str(stop.value.code)
