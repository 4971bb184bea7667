"""Loop bench"""

import numpy as np
import pytest

from arkspread import characterise
from arkspread.measure import MeasureError

VARIABLES = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]


def test_missing_environment_exits_with_a_message(monkeypatch, capsys):
    for name in VARIABLES:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        characterise.main(["loop"])
    assert "SIGNOFF_HEADER" in str(stop.value.code)


def test_missing_netlist_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit) as stop:
        characterise.main(["loop"])
    assert "absent.spice" in str(stop.value.code)


def test_ngspice_failure_is_reported(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nx1 a b undefined_subcircuit\n.control\ntran 1p 1n\n.endc\n.end\n")
    with pytest.raises(characterise.BenchError):
        characterise.run_ngspice(deck, "broken deck")


def cycles(tdiv, tref, m, period=328e-12):
    count = len(tdiv)
    return characterise.Edges(np.array(tdiv), np.array(tref), np.array(m), np.zeros(count),
                              np.zeros(count), np.zeros(count), period)


def test_phase_error_known_answer_and_branch_choice():
    gains = (8.0, 1.0, 0.5, 16e-12)
    found = characterise.phase_errors(cycles([10e-9, 20e-9, 30e-9], [10e-9 - 10e-12, 20e-9, 30e-9], [0, 4, -4]), gains)
    assert found[0] == pytest.approx(10e-12 - 2e-12)
    assert found[1] == pytest.approx(-2e-12 - 1.0 * 4 * 328e-12 / 8)
    assert found[2] == pytest.approx(-2e-12 + 0.5 * 4 * 328e-12 / 8)


def edge_waves(shift_ref=0.0, drop_ref=False):
    time = np.arange(0, 40e-9, 1e-12)
    div = ((time % 10e-9) < 4e-9) & (time > 1e-9)
    tdiv = (((time - 3.3e-9) % 10e-9) < 4e-9) & (time > 2e-9)
    ref = (((time - 3.3e-9 + shift_ref) % 10e-9) < 5e-9) & (time > 2e-9)
    high = lambda flag: np.where(flag, 1.8, 0.0)
    data = {"time": time, "v(xchip.div)": high(div), "v(xchip.xtadr.tdiv)": high(tdiv),
            "v(xchip.ref_d)": high(ref) if not drop_ref else np.zeros_like(time),
            "v(lock)": np.zeros_like(time), "v(xchip.clk)": high((time % 328e-12) < 164e-12),
            "v(xchip.sign)": np.zeros_like(time)}
    for bit in range(4):
        data[f"v(xchip.coarse{bit})"] = np.zeros_like(time)
    for bit in range(16):
        data[f"v(xchip.q{bit})"] = np.full_like(time, 1.8 if bit < 8 else 0.0)
    for bit in range(9):
        data[f"v(xchip.fine{bit})"] = np.full_like(time, 1.8 if bit == 8 else 0.0)
    return data


def test_edges_reads_each_cycle():
    found = characterise.edges(edge_waves(shift_ref=12e-12), 1.8, 0.5e-9)
    assert len(found.tdiv) >= 2
    assert found.tdiv - found.tref == pytest.approx(np.full(len(found.tdiv), 12e-12), abs=0.5e-12)
    assert set(found.tdc) == {0}
    assert set(found.fine) == {256}
    assert found.period == pytest.approx(328e-12, rel=1e-3)


def test_edges_without_reference_fails():
    with pytest.raises(MeasureError):
        characterise.edges(edge_waves(drop_ref=True), 1.8, 0.5e-9)


@pytest.mark.parametrize("workers", [1, 3, 4])
def test_trim_search_finds_the_first_clear_code(workers):
    # each threshold, from code 0 clear to no code clear
    for threshold in range(characterise.TRIM_CODES + 1):
        asked = []

        def read(codes):
            asked.extend(codes)
            return {code: characterise.TadrCycle(3.5e-9, None, None, int(code < threshold), 1)
                    for code in codes}

        trim, found = characterise.first_clear_code(read, workers)
        assert trim == threshold
        assert len(asked) == len(set(asked))
        assert len(asked) <= {1: 5, 3: 7, 4: 7}[workers]
        if threshold < characterise.TRIM_CODES:
            assert not found[trim].early
        if threshold > 0:
            assert found[threshold - 1].early
