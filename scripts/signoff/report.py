"""`report`: reports/signoff.md from the stage results in build/signoff/."""
from __future__ import annotations

import datetime
from collections import defaultdict
from pathlib import Path

from common import load_library, read_json, signoff_dir


def fmt_rules(d):
    return ", ".join(f"{r} {n}" for r, n in sorted(d.items())) if d else "0"


def run(build: Path, repo: Path) -> int:
    so = signoff_dir(build)
    lib = load_library(build)
    drc = read_json(so / "drc.json", None)
    items = read_json(so / "drc_items.json", {"items": []})
    lvs = read_json(so / "lvs.json", None)
    pins = read_json(so / "pins.json", None)
    conn = read_json(so / "conn.json", None)
    times = read_json(so / "times.json", {})
    # DRC items drawn inside a library cell (stored in that cell by the deep-mode
    # DRC), wherever it is placed
    in_cell = defaultdict(lambda: defaultdict(int))
    near_arr = defaultdict(lambda: defaultdict(int))  # cell -> rule -> array items touching it
    for it in items.get("items", []):
        in_cell[it["cell"]][it["rule"]] += 1
        for o in it["occurrences"]:
            if o["top"] in ("abut_array", "tap_column"):
                for cname in {c.split("(")[0] for c in o.get("cells", [])}:
                    near_arr[cname][it["rule"]] += 1
    L = ["# FURL sign-off", "",
         f"Generated {datetime.datetime.now().isoformat(timespec='seconds')} by "
         "`$PYTHON_EXE scripts/signoff/signoff.py report` from `build/signoff/*.json` "
         "(kit IHP SG13G2 KLayout DRC/LVS decks).", "",
         "DRC: occurrences per rule in `row_<cell>` (tap | cell | furl_inv_1 | tap), counted from the "
         "`<item>`s of the kit's `*_full.lyrdb`; \"in cell\" = items the deep-mode DRC stored inside the cell "
         "itself (any placement); \"arrays\" = items of abut_array/tap_column touching a placement of the cell "
         "(an item at an abutment touches both cells). LVS: kit `run_lvs.py --run_mode=deep` of `row_<cell>` against the "
         "hand-composed row netlist (`build/signoff/lvs/row_<cell>.cdl`), verdict read from the log.", "",
         "| cell | class | sites | area µm² | DRC row_<cell> | DRC in cell | DRC arrays | LVS row | LEF/GDS pins |",
         "|---|---|---:|---:|---|---|---|---|---|"]
    fails = 0
    for c in lib.cells.values():
        row = f"row_{c.name}"
        d = (drc or {}).get(row)
        dtxt = "not run" if drc is None else ("—" if d is None else fmt_rules(d))
        ic = fmt_rules(in_cell.get(c.name, {})) if drc is not None else "not run"
        lv = (lvs or {}).get(row)
        ltxt = "not run" if lvs is None else ("—" if lv is None else
                                               ("match" if lv["pass"] else f"**{lv['result']}**"))
        pe = (pins or {}).get("cells", {}).get(c.name)
        ptxt = "not run" if pins is None else ("no MACRO" if pe is None else
                                                ("ok" if not pe else f"**{len(pe)} errors**"))
        area = c.width_nm * c.height_nm / 1e6
        na = fmt_rules(near_arr.get(c.name, {})) if drc is not None else "not run"
        L.append(f"| {c.name} | {c.cls} | {c.sites} | {area:.4f} | {dtxt} | {ic} | {na} | {ltxt} | {ptxt} |")
        fails += bool(d) or (lv is not None and not lv["pass"]) or bool(pe)
    L += ["", "## Arrays", "",
          "| top | DRC | metal connectivity (`conn`) |", "|---|---|---|"]
    for top in ("abut_array", "tap_column"):
        d = (drc or {}).get(top)
        cn = (conn or {}).get(top)
        ctxt = "not run" if cn is None else ("ok" if cn["pass"] else f"**{len(cn['errors'])} errors**")
        if cn and cn.get("notes"):
            ctxt += " (" + "; ".join(cn["notes"]) + ")"
        L.append(f"| {top} | {'not run' if drc is None else fmt_rules(d or {})} | {ctxt} |")
    man = read_json(so / "rows.json", {})
    arr = man.get("tops", {}).get("abut_array", {})
    if arr:
        L += ["", f"abut_array: {arr.get('pairs')} ordered pairs of (cell, N/FN) abutted once each (Eulerian "
                  f"sequence), {arr.get('rows')} rows N/FS alternating, taps at most "
                  f"{lib.max_tap_pitch_sites} sites apart (largest {arr.get('max_tap_spacing_nm')} nm), "
                  "endcaps at row ends."]
    # failures in detail
    det = []
    for it in items.get("items", []):
        for o in it["occurrences"][:5]:
            det.append(f"- DRC {it['rule']} (cell {it['cell']}{':' + it['variant'] if it['variant'] else ''}, "
                       f"{it['cell_bbox_um']} µm in the cell) in {o['top']} at {o['rel_bbox_um']} µm"
                       + (f", touching {', '.join(o['cells'])}" if o.get("cells") else ""))
        if len(it["occurrences"]) > 5:
            det.append(f"  - … {len(it['occurrences']) - 5} more placements")
    for n, r in (lvs or {}).items():
        if not r["pass"]:
            det.append(f"- LVS {n}: {r['result']}" + "".join(f"\n  - {x}" for x in r.get("details", [])))
    for n, errs in (pins or {}).get("cells", {}).items():
        for e in errs:
            det.append(f"- pins: {e}")
    for n, r in (conn or {}).items():
        for e in r["errors"][:10]:
            det.append(f"- conn {n}: {e}")
    if det:
        L += ["", "## Failures", ""] + det
    L += ["", "## Wall time per stage (measured, this machine)", "", "| stage | seconds |", "|---|---:|"]
    for s in ("rows", "drc", "lvs", "conn", "pins", "report"):
        if s in times:
            L.append(f"| {s} | {times[s]} |")
    L += ["", "Commands: `$PYTHON_EXE scripts/signoff/signoff.py all --build build --repo .` "
          "(or one stage: rows, drc, lvs, conn, pins, report)."]
    out = repo / "reports" / "signoff.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L) + "\n")
    print(f"report: wrote {out}")
    return 0
