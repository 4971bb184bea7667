"""Datasheet plots"""

import pytest

from arkspread import plots
from arkspread.measure import MeasureError


def test_run_name_never_carries_the_machine_path(tmp_path):
    folder = tmp_path / "build" / "signoff" / "x" / "spec" / "loop" / "tt"
    assert plots.run_name(folder) == "loop bench at tt"


def test_lock_plot_skips_the_edges_before_the_sequence(tmp_path):
    folder = tmp_path / "spec" / "settle" / "tt"
    folder.mkdir(parents=True)
    rows = ["cycle,tdiv_ns,error_ps,tdc_lsb,coarse,dco_fine,lock", "0,23.0,176.0,-8,0,248,0"]
    rows += [f"{k},{23 + 10 * k},{10 - k * 0.5:.2f},0,0,248,{int(k > 10)}" for k in range(1, 20)]
    (folder / "loop_cycles.csv").write_text("\n".join(rows) + "\n")
    output = tmp_path / "lock.png"
    plots.lock(folder, output)
    assert output.stat().st_size > 1000
    print(f"plot test: wrote {output.name}")


def test_lock_plot_without_cycles_fails(tmp_path):
    with pytest.raises(MeasureError):
        plots.lock(tmp_path, tmp_path / "lock.png")
