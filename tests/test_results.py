"""Results table"""

import pytest

from arkspread import results

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Duty | at least 45 | 52 | % | tt | 52 | 52 | met on the schematic |
"""


def test_rows_of_every_bench_under_one_header(tmp_path):
    for bench in results.BENCHES:
        folder = tmp_path / f"arkspread.sim.{bench}" / "spec"
        folder.mkdir(parents=True)
        (folder / "table.md").write_text(TABLE.replace("Duty", f"Duty {bench}"))
    lines, missing = results.table(tmp_path)
    assert not missing
    assert lines[0].startswith("| Row")
    assert len(lines) == 2 + len(results.BENCHES)
    assert "Duty loop" in lines[-1]


def test_missing_tables_are_named(tmp_path):
    folder = tmp_path / "arkspread.sim.dco" / "spec"
    folder.mkdir(parents=True)
    (folder / "table.md").write_text(TABLE)
    lines, missing = results.table(tmp_path)
    assert "loop" in missing and "dco" not in missing
    with pytest.raises(SystemExit):
        results.table(tmp_path / "empty")
