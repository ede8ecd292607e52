"""A stand-in FURL build made from IHP kit cells (for proving the harness
before / besides the generator's own output).

    $PYTHON_EXE tests/signoff/kitbuild.py OUTDIR

writes OUTDIR/build/{cells.json,gds/*.gds}, OUTDIR/views/lef/furl.lef and
OUTDIR/cells/*.cdl: kit cells renamed furl_*. The kit has one supply net VDD
(no VDDV) and taps under its rails; sg13g2_fill_2 plays the tap cell and
sg13g2_fill_1 the spacer and the endcap. Kit cells are 3.78 um tall.
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

import klayout.db as kdb

KIT = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell")
# furl name -> (kit cell, class)
CELLS = {
    "furl_tap": ("sg13g2_fill_2", "welltap"),
    "furl_inv_1": ("sg13g2_inv_1", "core"),
    "furl_nand2_1": ("sg13g2_nand2_1", "core"),
    "furl_fill_1": ("sg13g2_fill_1", "spacer"),
    "furl_endcap": ("sg13g2_fill_1", "endcap"),
}
MAX_TAP_PITCH_SITES = 24


def lef_macros(text: str):
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n.*?^END \1\n", text, re.S | re.M):
        out[m.group(1)] = m.group(0)
    return out


def cdl_subckts(text: str):
    out = {}
    for m in re.finditer(r"^\.SUBCKT (\S+).*?^\.ENDS\n", text, re.S | re.M | re.I):
        out[m.group(1)] = m.group(0)
    return out


def lef_from_gds(name, cell, ly, pb):
    """A MACRO whose PIN rects are the cell's 8/2 pin shapes (split into rects)."""
    dbu = ly.dbu
    f = lambda v: f"{v * dbu:.3f}"
    out = [f"MACRO {name}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  FOREIGN {name} 0 0 ;\n",
           f"  SIZE {f(pb.width())} BY {f(pb.height())} ;\n  SYMMETRY X Y ;\n  SITE CoreSite ;\n"]
    pin_li = ly.layer(8, 2)
    texts = [(s.text.string, kdb.Point(s.text.x, s.text.y)) for s in cell.shapes(ly.layer(8, 25)).each(kdb.Shapes.STexts)]
    pins = {}
    for s in cell.shapes(pin_li).each():
        p = s.polygon
        if p is None:
            continue
        names = [n for n, pt in texts if p.inside(pt) or any(e.contains(pt) for e in p.each_edge())]
        if names:
            pins.setdefault(names[0], []).extend(p.decompose_trapezoids(kdb.Polygon.TD_simple))
    for n, polys in pins.items():
        use = "GROUND" if n == "VSS" else "POWER" if n == "VDD" else "SIGNAL"
        out.append(f"  PIN {n}\n    USE {use} ;\n    PORT\n      LAYER Metal1 ;\n")
        for q in polys:
            b = q.bbox()
            out.append(f"        RECT {f(b.left)} {f(b.bottom)} {f(b.right)} {f(b.top)} ;\n")
        out.append(f"    END\n  END {n}\n")
    out.append(f"END {name}\n\n")
    return "".join(out)


def make(outdir: Path) -> Path:
    build = outdir / "build"
    (build / "gds").mkdir(parents=True, exist_ok=True)
    (outdir / "views/lef").mkdir(parents=True, exist_ok=True)
    (outdir / "cells").mkdir(parents=True, exist_ok=True)
    src = kdb.Layout()
    src.read(str(KIT / "gds/sg13g2_stdcell.gds"))
    lib = kdb.Layout()
    lib.dbu = src.dbu
    macros = lef_macros((KIT / "lef/sg13g2_stdcell.lef").read_text())
    subckts = cdl_subckts((KIT / "cdl/sg13g2_stdcell.cdl").read_text())
    cells, lef = [], ["VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n"]
    for name, (kit, cls) in CELLS.items():
        kc = src.cell(kit)
        one = kdb.Layout()
        one.dbu = src.dbu
        for l in (lib, one):
            c = l.create_cell(name)
            c.copy_tree(kc)
        one.write(str(build / "gds" / f"{name}.gds"))
        pb = kc.bbox_per_layer(src.layer(189, 4))
        sub = subckts[kit]
        ports = sub.splitlines()[0].split()[2:]
        info = dict(re.findall(r"(\w+):([IOB])", sub))
        pins = []
        for p in ports:
            use = "ground" if p == "VSS" else "power" if p == "VDD" else "signal"
            d = {"I": "input", "O": "output"}.get(info.get(p, "B"), "inout")
            pins.append({"name": p, "use": use, "direction": d})
        has_dev = bool(re.search(r"^M", sub, re.M))
        cells.append({"name": name, "class": cls, "width_nm": pb.width(), "height_nm": pb.height(),
                      "sites": pb.width() // 480, "tapless": False, "has_devices": has_dev, "pins": pins})
        (outdir / "cells" / f"{name}.cdl").write_text(re.sub(rf"\b{kit}\b", name, sub))
        lef.append(lef_from_gds(name, kc, src, pb))
    lib.write(str(build / "gds" / "furl.gds"))
    lef.append("END LIBRARY\n")
    (outdir / "views/lef/furl.lef").write_text("".join(lef))
    (build / "cells.json").write_text(json.dumps({"cells": cells, "template": {
        "site_nm": 480, "height_nm": cells[0]["height_nm"], "max_tap_pitch_sites": MAX_TAP_PITCH_SITES}}, indent=1))
    return outdir


if __name__ == "__main__":
    make(Path(sys.argv[1]))
    print("kit stand-in build written to", sys.argv[1])
