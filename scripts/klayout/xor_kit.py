#!/usr/bin/env python3
"""XOR every FURL cell against every kit cell of the same size class.

    $PYTHON_EXE scripts/klayout/xor_kit.py [--build build] [--out build/xor/xor.json]

A FURL cell is drawn, not copied: for every pair (FURL cell, kit cell of
`sg13g2_stdcell`) whose outlines have the same width (the size class; FURL rows
are 3.36 um, the kit's 3.78 um, so heights never match and the test also
compares with the heights equalised by aligning the lower-left corners), the
XOR of Activ (1/0), GatPoly (5/0) and Metal1 (8/0) must be non-empty.  Exit 1
and name the pair if any XOR is empty.
"""
import argparse, json, os, sys
from pathlib import Path

import klayout.db as db

LAYERS = [(1, 0), (5, 0), (8, 0)]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def region(ly, cell, ld):
    li = ly.find_layer(*ld)
    if li is None:
        return db.Region()
    r = db.Region(cell.begin_shapes_rec(li))
    r.merge()
    return r


def outline(ly, cell):
    li = ly.find_layer(189, 4) if ly.find_layer(189, 4) is not None else ly.find_layer(189, 0)
    return cell.dbbox_per_layer(li) if li is not None else cell.dbbox()


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--build", default="build")
    ap.add_argument("--gds", default=None, help="FURL library GDS (default BUILD/gds/furl.gds)")
    ap.add_argument("--out", default=None)
    a = ap.parse_args()
    furl = db.Layout(); furl.read(a.gds or str(Path(a.build) / "gds/furl.gds"))
    kit = db.Layout(); kit.read(str(KIT))
    kit_cells = [c for c in kit.each_cell() if c.name.startswith("sg13g2_")]
    equal, pairs = [], 0
    for fc in furl.top_cells():
        fw = round(outline(furl, fc).width() * 1000)
        fr = {ld: region(furl, fc, ld) for ld in LAYERS}
        for kc in kit_cells:
            kw = round(outline(kit, kc).width() * 1000)
            if kw != fw:
                continue
            pairs += 1
            same = all((fr[ld] ^ region(kit, kc, ld)).is_empty() for ld in LAYERS)
            if same:
                equal.append((fc.name, kc.name))
    res = {"pairs_compared": pairs, "equal": equal}
    out = Path(a.out or Path(a.build) / "xor/xor.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=1) + "\n")
    print(f"xor: {pairs} (FURL cell, kit cell) pairs of equal width compared on Activ, GatPoly, Metal1; "
          f"{len(equal)} equal")
    for f, k in equal:
        print(f"xor: FAIL {f} equals kit cell {k}")
    return 1 if equal else 0


if __name__ == "__main__":
    sys.exit(main())
