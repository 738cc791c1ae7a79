#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossing_table.py    crossing runs gathered into a datasheet table
# ----------------------------------------------------------------------------
"""Usage: crossing_table.py RUN_FOLDER... > doc/crossings.rst

Each RUN_FOLDER is build/crossings/CORNER/BENCH, holding the log of one
`signoff sim` run, ending in a line "exit N", and its out/spec/table.md. A
run that missed a row exits 1 and still has its table. The status of each row is
signoff's own, copied as it stands.
"""

import os
import sys

HEADER = """.. ----------------------------------------------------------------------------
.. crossings.rst    block benches at the crossings, written by tools/crossing_table.py
.. ----------------------------------------------------------------------------

=======================
grillquad crossing runs
=======================

1 Runs
======

Each block's shortest bench was run once outside CI at the crossings that the
specification's ranges allow, by ``make crossings`` on the schematics. The
corners are defined in ``crossings/crossings.toml``. This file is written by
``tools/crossing_table.py`` from those runs, and each status below is the one
``signoff sim`` gave. A run that did not finish is listed as such.

.. list-table::
   :header-rows: 1
   :widths: 14 10 40 14 10 12

   * - Corner
     - Bench
     - Row
     - Limit
     - Figure
     - Status"""


def rows(folder):
    corner, bench = folder.rstrip("/").split("/")[-2:]
    table = os.path.join(folder, "out", "spec", "table.md")
    log = os.path.join(folder, "run.log")
    lines = open(log).read().splitlines() if os.path.exists(log) else []
    if not lines or not lines[-1].startswith("exit ") or not os.path.exists(table):
        yield corner, bench, "run did not finish, see its log", "", "", "failed"
        return
    for line in open(table).read().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"crossing_table: unparsed line in {table}: {line}")
        about, limit, worst, unit, _, _, _, status = cells
        yield corner, bench, about, limit, f"{worst} {unit}".strip(), status


def main(folders):
    if not folders:
        raise SystemExit("crossing_table: no run folders given")
    print(HEADER)
    for folder in sorted(folders):
        for corner, bench, about, limit, figure, status in rows(folder):
            print(f"   * - {corner}\n     - {bench}\n     - {about}\n"
                  f"     - {limit}\n     - {figure}\n     - {status}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
