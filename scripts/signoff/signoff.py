#!/usr/bin/env python3
"""FURL sign-off harness (issue 2).

    $PYTHON_EXE scripts/signoff/signoff.py {rows,drc,lvs,conn,pins,report,all} --build build --repo .

rows   assemble build/signoff/rows.gds: row_<cell> tops, abut_array, tap_column
drc    kit DRC once on all tops (build/signoff/drc_all.gds), every <item> of the
       *_full.lyrdb attributed to its top; build/signoff/drc.json
lvs    kit LVS per row_<cell> against a hand-composed row netlist; build/signoff/lvs.json
conn   metal connectivity of abut_array and tap_column: no two pins/supplies shorted,
       the VDD Metal2 strap continuous over the tap column; build/signoff/conn.json
pins   LEF (views/lef/furl.lef) against GDS pins/labels/prBoundary; build/signoff/pins.json
report reports/signoff.md
all    every stage in order (all run even when one fails); non-zero if any fails

Pass/fail is never taken from the kit tools' exit codes: DRC counts <item>s in the
result database, LVS reads "Netlists match" / "Netlists don't match" from the log.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from common import timed  # noqa: E402

STAGES = ["rows", "drc", "lvs", "conn", "pins", "report"]


def stage_fn(name):
    if name == "rows":
        import rows
        return rows.run
    if name == "drc":
        import drc
        return drc.run
    if name == "lvs":
        import lvs
        return lvs.run
    if name == "conn":
        import conn
        return conn.run
    if name == "pins":
        import pins
        return pins.run
    if name == "report":
        import report
        return report.run
    raise ValueError(name)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("stage", choices=STAGES + ["all"])
    ap.add_argument("--build", default="build", help="build folder of `furl build` (default: build)")
    ap.add_argument("--repo", default=".", help="repository root (cells/*.cdl, views/lef/, reports/)")
    ap.add_argument("--jobs", type=int, default=0, help="parallel LVS runs (default: nproc)")
    ap.add_argument("--mp", type=int, default=0, help="pass --mp=N to run_drc.py (default: not passed)")
    ap.add_argument("--lef", default=None, help="LEF to check in `pins` (default: REPO/views/lef/furl.lef)")
    a = ap.parse_args(argv)
    build, repo = Path(a.build).resolve(), Path(a.repo).resolve()
    stages = STAGES if a.stage == "all" else [a.stage]
    rc = 0
    for s in stages:
        kwargs = {}
        if s == "lvs":
            kwargs["jobs"] = a.jobs
        if s == "drc" and a.mp:
            kwargs["mp"] = a.mp
        if s == "pins" and a.lef:
            kwargs["lef"] = Path(a.lef).resolve()
        with timed(build, s):
            r = stage_fn(s)(build, repo, **kwargs)
        print(f"[{s}] {'PASS' if r == 0 else 'FAIL'}")
        rc = rc or r
        if s == "rows" and r != 0:
            break  # nothing to check without rows
    return rc


if __name__ == "__main__":
    sys.exit(main())
