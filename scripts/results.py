#!/usr/bin/env python3
"""Copies a sign-off run's table of rows into README.md and doc/datasheet.md between their results markers.

Usage: python3 scripts/results.py RUN_FOLDER COMMIT DATE, where RUN_FOLDER is the run's out folder
(build/signoff/tutrix of a `make test` run) and COMMIT names the commit that was run.
"""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TARGETS = [ROOT / "README.md", ROOT / "doc" / "datasheet.md"]
BEGIN = "<!-- results: written by scripts/results.py -->"
END = "<!-- end of results -->"


def section(run, commit, date):
    table = (run / "spec" / "table.md").read_text().strip()
    verdict = json.loads((run / "report.json").read_text())["verdict"]
    return "\n".join([
        BEGIN,
        f"Every figure below comes from one run of `make test` on commit {commit} ({date}), whose verdict "
        f"was SIGNOFF {verdict}. Every bench that holds the comparator slice simulates its extracted layout. "
        "\"On the schematic\" marks a row whose bench also holds blocks that are not drawn (the reference, "
        "clock, switch, divider and the back end's cells). Rows that are not met stand in signoff/pending "
        "with their reasons.",
        "",
        table,
        END,
    ])


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    run, commit, date = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    text = section(run, commit, date)
    for target in TARGETS:
        old = target.read_text()
        if BEGIN not in old or END not in old:
            sys.exit(f"{target.name} has no results markers")
        head, rest = old.split(BEGIN, 1)
        tail = rest.split(END, 1)[1]
        target.write_text(head + text + tail)


if __name__ == "__main__":
    main()
