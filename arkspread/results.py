"""Results table of the typical-corner runs"""

import sys
from pathlib import Path

BENCHES = ["dco", "mmd", "tadr", "fine_dtc", "tdc", "bias", "driver", "loop"]


def table(root):
    """Rows of every bench's table.md from its last signoff sim run, under one header."""
    header, rows, missing = None, [], []
    for bench in BENCHES:
        path = root / f"arkspread.sim.{bench}" / "spec" / "table.md"
        if not path.is_file():
            missing.append(bench)
            continue
        lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
        if len(lines) < 2:
            missing.append(bench)
            continue
        header = header or lines[:2]
        rows += lines[2:]
    if header is None:
        raise SystemExit(f"results: no table under {root}; run make first")
    return header + rows, missing


def main():
    root = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff")
    lines, missing = table(root)
    print("\n".join(lines))
    if missing:
        print(f"\nresults: no table for {', '.join(missing)}")
        sys.exit(1)


if __name__ == "__main__":
    main()
