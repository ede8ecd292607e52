"""`pins`: LEF against GDS pin shapes, labels and prBoundary.

For every MACRO of views/lef/furl.lef:
  - SIZE equals the cell's prBoundary (189/4) in build/gds/<cell>.gds, which
    starts at 0,0 (and ORIGIN, if given, is 0 0);
  - every RECT of every PIN PORT on Metal1/Metal2 coincides with a shape on
    that layer's pin datatype (8/2, 10/2) of the cell: exactly equal to a pin
    box, or (a pin drawn as one polygon, split into rects by LEF) wholly inside
    one merged pin polygon;
  - that pin polygon carries the pin's net: a label with the pin's name
    (on x/25 or x/2) lies inside the rect's pin polygon, no label of another
    pin does, and a label with the pin's name lies inside one of the pin's rects;
  - every pin shape of the GDS is covered by some LEF rect of a pin, and every
    pin of cells.json is in the LEF.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb

from common import METALS, L_PRB, load_library, signoff_dir, write_json


def parse_lef(text: str):
    """{macro: {"size": (w,h), "origin": (x,y), "pins": {pin: [(layer, (x1,y1,x2,y2))]}}} in um."""
    macros = {}
    toks = re.sub(r"#[^\n]*", "", text)
    lines = [l.strip() for l in toks.replace(";", " ;\n").splitlines()]
    m = pin = None
    layer = None
    stack = []
    for line in lines:
        if not line:
            continue
        w = line.split()
        k = w[0].upper()
        if k == "MACRO":
            m = {"size": None, "origin": (0.0, 0.0), "pins": {}, "line": None}
            macros[w[1]] = m
            stack = ["MACRO"]
        elif m is None:
            continue
        elif k == "END":
            if len(w) > 1 and w[1] in macros and macros[w[1]] is m:
                m = None
                pin = None
            elif pin is not None and len(w) > 1 and w[1] == pin:
                pin = None
        elif k == "SIZE":
            m["size"] = (float(w[1]), float(w[3]))
        elif k == "ORIGIN":
            m["origin"] = (float(w[1]), float(w[2]))
        elif k == "PIN":
            pin = w[1]
            m["pins"].setdefault(pin, [])
            layer = None
        elif k == "OBS":
            pin = None
            layer = None
        elif k == "LAYER":
            layer = w[1]
        elif k == "RECT" and pin is not None:
            nums = [float(x) for x in w[1:] if re.match(r"^-?[0-9.]+$", x)]
            if len(nums) >= 4:
                m["pins"][pin].append((layer, tuple(nums[-4:])))
        elif k == "POLYGON" and pin is not None:
            m["pins"][pin].append((layer, ("POLYGON",) + tuple(float(x) for x in w[1:] if x != ";")))
    return macros


def um_box(r, dbu):
    return kdb.Box(int(round(r[0] / dbu)), int(round(r[1] / dbu)), int(round(r[2] / dbu)), int(round(r[3] / dbu)))


def holds(poly: kdb.Polygon, pt: kdb.Point) -> bool:
    """pt inside or on the edge of poly."""
    return poly.inside(pt) or any(e.contains(pt) for e in poly.each_edge())


def check_macro(name, mac, gds_path: Path, lib_cell):
    errs = []
    if not gds_path.exists():
        return [f"{name}: {gds_path} missing"]
    ly = kdb.Layout()
    ly.read(str(gds_path))
    if not ly.has_cell(name):
        return [f"{name}: no cell {name} in {gds_path}"]
    c = ly.cell(name)
    dbu = ly.dbu
    pli = ly.find_layer(*L_PRB)
    pb = c.bbox_per_layer(pli) if pli is not None else kdb.Box()
    if pb.empty():
        errs.append(f"{name}: no prBoundary 189/4 in the GDS")
    else:
        if (pb.left, pb.bottom) != (0, 0):
            errs.append(f"{name}: prBoundary {pb.to_dtype(dbu)} does not start at 0,0")
        if mac["size"] is None:
            errs.append(f"{name}: LEF has no SIZE")
        else:
            sw, sh = (int(round(v / dbu)) for v in mac["size"])
            if (sw, sh) != (pb.width(), pb.height()):
                errs.append(f"{name}: LEF SIZE {mac['size'][0]} BY {mac['size'][1]} != prBoundary "
                            f"{pb.width() * dbu:g} x {pb.height() * dbu:g}")
    if tuple(mac["origin"]) != (0.0, 0.0):
        errs.append(f"{name}: LEF ORIGIN {mac['origin']} is not 0 0")
    # pin shapes and labels per metal
    region, labels, boxes = {}, {}, {}
    for lname, (drw, pin, txt) in METALS.items():
        li = ly.find_layer(*pin)
        r = kdb.Region(c.begin_shapes_rec(li)) if li is not None else kdb.Region()
        boxes[lname] = [s.bbox() for s in (c.shapes(li).each(kdb.Shapes.SBoxes | kdb.Shapes.SPolygons |
                                                            kdb.Shapes.SPaths) if li is not None else [])]
        region[lname] = r.merged()
        labels[lname] = []
        for ld in (txt, pin):
            lt = ly.find_layer(*ld)
            if lt is None:
                continue
            for s in c.shapes(lt).each(kdb.Shapes.STexts):
                labels[lname].append((s.text.string, kdb.Point(s.text.x, s.text.y)))
    covered = {l: kdb.Region() for l in METALS}
    lib_pins = {p.name for p in lib_cell.pins} if lib_cell else set()
    for pin, rects in mac["pins"].items():
        if not rects:
            errs.append(f"{name}: PIN {pin} has no RECT")
            continue
        label_in_rect = False
        for layer, r in rects:
            where = f"{name}: PIN {pin} LAYER {layer} RECT {' '.join(f'{v:g}' for v in r[-4:])}"
            if layer not in METALS:
                errs.append(f"{where}: layer is not Metal1/Metal2")
                continue
            if r[0] == "POLYGON":
                errs.append(f"{where}: POLYGON pins are not checked (not expected from FURL)")
                continue
            b = um_box(r, dbu)
            covered[layer].insert(b)
            exact = b in boxes[layer]
            inside = (kdb.Region(b) - region[layer]).is_empty()
            if not (exact or inside):
                errs.append(f"{where}: no {layer} pin shape ({METALS[layer][1][0]}/{METALS[layer][1][1]}) "
                            f"coincides with it")
                continue
            poly = [p for p in region[layer].each() if (kdb.Region(b) - kdb.Region(p)).is_empty()]
            names = {n for n, pt in labels[layer] if any(holds(p, pt) for p in poly)}
            if pin not in names:
                errs.append(f"{where}: the pin shape under it has no label '{pin}' (labels there: {sorted(names)})")
            other = names - {pin}
            if other:
                errs.append(f"{where}: the pin shape under it also carries label(s) {sorted(other)}")
            if any(n == pin and b.contains(pt) for n, pt in labels[layer]):
                label_in_rect = True
        if not label_in_rect:
            errs.append(f"{name}: PIN {pin}: no label '{pin}' lies inside any of its rects")
    for lname in METALS:
        rest = region[lname] - covered[lname]
        for p in rest.each():
            errs.append(f"{name}: {lname} pin shape {p.bbox().to_dtype(dbu)} is not covered by any LEF pin rect")
    for p in sorted(lib_pins - set(mac["pins"])):
        errs.append(f"{name}: pin {p} of cells.json is not in the LEF")
    for p in sorted(set(mac["pins"]) - lib_pins) if lib_cell else []:
        errs.append(f"{name}: LEF PIN {p} is not a pin in cells.json")
    return errs


def run(build: Path, repo: Path, lef: Path = None) -> int:
    lef = lef or repo / "views" / "lef" / "furl.lef"
    lib = load_library(build)
    if not lef.exists():
        print(f"ERROR {lef} missing")
        return 1
    macros = parse_lef(lef.read_text())
    result, nerr = {}, 0
    for name, mac in macros.items():
        errs = check_macro(name, mac, build / "gds" / f"{name}.gds", lib.cells.get(name))
        result[name] = errs
        nerr += len(errs)
        print(f"  {name:32s} {'PASS' if not errs else 'FAIL'}  {len(mac['pins'])} pins")
        for e in errs:
            print(f"      {e}")
    for c in lib.cells:
        if c not in macros:
            result[c] = [f"{c}: no MACRO in {lef}"]
            print(f"  {c:32s} FAIL  no MACRO in {lef}")
            nerr += 1
    write_json(signoff_dir(build) / "pins.json", {"lef": str(lef), "cells": result})
    print(f"pins: {sum(1 for v in result.values() if not v)}/{len(result)} macros consistent")
    return 1 if nerr else 0
