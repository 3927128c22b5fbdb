#!/usr/bin/env python3
"""Crossings table for doc/crossings.rst from the tables that signoff sim left for each crossing."""

import re
import sys
from pathlib import Path

HEAD = """Crossings
=========

This file is written by ``scripts/crossings_table.py`` from ``make crossings``; do not edit it by hand.

The macro's shortest benches were run once at crossings of the specification's ranges that the four
sign-off corners do not hold, with ``signoff sim crossings/crossings.toml``. Each line gives a row's
worst figure at that crossing and the status that signoff printed. A crossing whose run left no table
is listed as failed, with the reason taken from its log.

"""


def rows_of(table):
    """Rows of a signoff table.md as lists of cells, header and rule left out."""
    lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2 or not set(lines[1].replace("|", "").strip()) <= set("-"):
        raise ValueError(f"{table}: not a table")
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]
    if any(len(row) != 8 for row in rows):
        raise ValueError(f"{table}: a row has not eight cells")
    return rows


def unmeasured(log):
    """Rows that a run's log reports as not measured, with the reason, cut at its first clause."""
    if not log.exists():
        return []
    found = []
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"row (\S+), not measured: (.*)$", line)
        if match:
            reason = match.group(2).split("; see ")[0]
            found.append((match.group(1), reason[:160]))
    return found


def last_error(folder):
    logs = sorted(folder.glob("**/*.log")) + sorted(folder.parent.parent.glob(f"{folder.parent.name}.{folder.name}.log"))
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            if "error" in line.lower() or "fail" in line.lower():
                return line.strip()[:100]
    return "no table and no log"


def main(folder, crossings):
    out = [HEAD]
    out.append(".. list-table::\n   :header-rows: 1\n   :widths: 14 40 12 8 26\n")
    out.append("   * - Crossing\n     - Row\n     - Worst\n     - Unit\n     - Status")
    for crossing in crossings:
        print(f"reading crossing {crossing}", file=sys.stderr)
        runs = sorted(path for path in (Path(folder) / crossing).glob("*") if path.is_dir())
        if not runs:
            out.append(f"   * - {crossing}\n     - every bench\n     -\n     -\n     - failed: no run")
        for run in runs:
            table = run / "spec" / "table.md"
            if not table.exists():
                out.append(f"   * - {crossing}\n     - run {run.name}\n     -\n     -\n     - failed: "
                           f"{last_error(run)}")
                continue
            for row, limit, worst, unit, where, least, greatest, status in rows_of(table):
                # a row with no place was not run here; its bench belongs to the crossing's other run
                if where:
                    out.append(f"   * - {crossing}\n     - {row} ({limit})\n     - {worst}\n     - {unit}\n"
                               f"     - {status}")
            for name, reason in unmeasured(Path(folder) / f"{crossing}.{run.name}.log"):
                out.append(f"   * - {crossing}\n     - {name}\n     -\n     -\n     - not measured: {reason}")
    print("\n".join(out))


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: crossings_table.py FOLDER CROSSING...")
    main(sys.argv[1], sys.argv[2:])
