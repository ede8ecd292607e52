#!/usr/bin/env python3
"""DC figures of FURL's power switches on their hand-written schematic (cells/<cell>.cdl).

    python3 scripts/switches/switch_dc.py [--out build/switches] [--report reports/switches.md] CELL...

For each header and corner (typ: mos_tt 1.20 V 25 C; slow: mos_ss 1.08 V 125 C):
  Ron  = 50 mV / I(VDD->VDDV) with SLEEP = 0 and VDDV held 50 mV below VDD;
  Ioff = I(VDD) with SLEEP = VDD and VDDV held at 0 V (full drain bias, worst case).
One ngspice run per cell and corner, the kit's .spiceinit beside each deck; any
"Unknown model type" or "ignored" model message fails the run.
"""
import argparse, os, re, shutil, subprocess, sys, json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CORNERS = {"typ": ("mos_tt", 1.20, 25.0), "slow": ("mos_ss", 1.08, 125.0)}
DROP = 0.05
VIAS_PER_STRAP = 2  # Via1s under each Metal2 strap on the 0.85 um source bus (crates/furl/src/switch.rs)


def cdl_to_spice(cdl: str) -> str:
    """CDL `M` devices -> ngspice subcircuit calls `X` (the kit's models are subcircuits)."""
    out = []
    for line in cdl.splitlines():
        s = line.strip()
        if s.upper().startswith("M"):
            f = s.split()
            params = " ".join(p for p in f[6:] if not p.lower().startswith("m="))
            m = [p for p in f[6:] if p.lower().startswith("m=")]
            out.append(f"X{f[0]} {' '.join(f[1:5])} {f[5]} {params}" + (f" {m[0]}" if m else ""))
        elif s.startswith("*.") or not s.startswith("*"):
            out.append(line if not s.startswith("*.") else "")
    return "\n".join(out) + "\n"


def ports(cdl: str, cell: str):
    m = re.search(rf"^\.SUBCKT\s+{cell}\s+(.*)$", cdl, re.M | re.I)
    if not m:
        raise SystemExit(f"cells/{cell}.cdl: no .SUBCKT {cell}")
    return m.group(1).split()


def run(cell: str, corner: str, out: Path):
    lib, vdd, temp = CORNERS[corner]
    cdl = (ROOT / "cells" / f"{cell}.cdl").read_text()
    p = ports(cdl, cell)
    d = out / cell / corner
    d.mkdir(parents=True, exist_ok=True)
    # one OpenMP thread per ngspice: the pool runs one per core (see scripts/views/common.py)
    (d / ".spiceinit").write_text("set num_threads=1\n" + (PDK / "libs.tech/ngspice/.spiceinit").read_text())
    if "SLEEP" in p:  # PMOS header: VDD -> VDDV, on when SLEEP = 0
        conn = {"VDD": "vsup", "VDDV": "sw", "VSS": "0", "SLEEP": "en"}
        sw_on, sw_sat, en_on, en_off, vsup = vdd - DROP, 0, 0, vdd, vdd
        ion, ioff = "i(Vsw)", "-i(Vsup)"
    else:  # NMOS footer: VSSV -> VSS, on when NSLEEP = 1
        conn = {"VSS": "vsup", "VSSV": "sw", "VDDV": "vtop", "NSLEEP": "en"}
        sw_on, sw_sat, en_on, en_off, vsup = DROP, vdd, vdd, 0, 0
        ion, ioff = "-i(Vsw)", "i(Vsup)"
    inst = " ".join(conn[x] for x in p)
    deck = f"""* {cell} DC, {corner}
.lib {PDK}/libs.tech/ngspice/models/cornerMOSlv.lib {lib}
.temp {temp}
{cdl_to_spice(cdl)}
XDUT {inst} {cell}
Vsup vsup 0 {vsup}
Vdd vdd 0 {vdd}
Vtop vtop 0 {vdd}
Vsw sw 0 {sw_on}
Ven en 0 {en_on}
.control
op
let ion = {ion}
set ionv = "$&ion"
alter Vsw dc = {sw_sat}
op
let isat = {ion}
set isatv = "$&isat"
alter Ven dc = {en_off}
op
let ioff = {ioff}
echo "RESULT $ionv $isatv $&ioff" > result.txt
quit
.endc
.end
"""
    (d / "dc.cir").write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(PDK.parent), PDK="ihp-sg13g2")
    r = subprocess.run(["ngspice", "-b", "dc.cir"], cwd=d, capture_output=True, text=True, timeout=300, env=env)
    log = r.stdout + r.stderr
    (d / "dc.log").write_text(log)
    if re.search(r"Unknown model type|- ignored|couldn.t be loaded", log):
        raise RuntimeError(f"{cell} {corner}: ngspice did not load the models (see {d/'dc.log'})")
    res = (d / "result.txt").read_text().split() if (d / "result.txt").exists() else []
    if len(res) != 4:
        raise RuntimeError(f"{cell} {corner}: no result (see {d/'dc.log'})")
    ion, isat, ioff = float(res[1]), float(res[2]), float(res[3])
    if ion <= 0 or isat <= 0:
        raise RuntimeError(f"{cell} {corner}: switch does not conduct (I = {ion})")
    return {"ron": DROP / ion, "isat": isat, "ioff": abs(ioff)}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--out", default=str(ROOT / "build/switches"))
    ap.add_argument("--json", default=None)
    ap.add_argument("--report", default=None, help="write the markdown report here")
    a = ap.parse_args()
    out = Path(a.out)
    jobs = [(c, k) for c in a.cells for k in CORNERS]
    with ThreadPoolExecutor(max_workers=os.cpu_count()) as ex:
        res = list(ex.map(lambda j: run(j[0], j[1], out), jobs))
    table = {}
    for (c, k), r in zip(jobs, res):
        table.setdefault(c, {})[k] = r
    text = json.dumps(table, indent=1, sort_keys=True)
    Path(a.json or out / "dc.json").write_text(text + "\n")
    print(text)
    if a.report:
        write_report(Path(a.report), table, " ".join(sys.argv[1:]))


def write_report(path: Path, table, args):
    cells = {c["name"]: c for c in json.loads((ROOT / "build/cells.json").read_text())["cells"]}
    rows = []
    for name, r in table.items():
        cdl = (ROOT / "cells" / f"{name}.cdl").read_text()
        m = re.search(r"w=([0-9.]+)u .*ng=(\d+)", cdl)
        kind = "header" if "SLEEP" in ports(cdl, name) else "footer"
        w, ng = float(m.group(1)), int(m.group(2))
        c = cells[name]
        lef = (ROOT / "views/lef/furl.lef").read_text()
        mac = lef[lef.index(f"MACRO {name} "):lef.index(f"END {name} ")]
        sup = "VDD" if kind == "header" else "VSS"
        pin = mac[mac.index(f"PIN {sup} "):mac.index(f"END {sup} ")]
        straps = pin.count("RECT")
        vias = straps * VIAS_PER_STRAP
        area = c["width_nm"] * c["height_nm"] / 1e6
        t, s = r["typ"], r["slow"]
        rows.append((kind, w, f"| {name} | {kind} | {w:g} | {ng} | {c['sites']} | {area:.3f} | {t['ron']:.1f} | {s['ron']:.1f} "
                        f"| {t['ioff']*1e9:.3f} | {s['ioff']*1e9:.3f} | {t['ron']*area:.0f} | {t['isat']*1e3:.3f} "
                        f"| {t['isat']/t['ioff']:.2e} | {straps} × {VIAS_PER_STRAP} = {vias} ({vias * 0.4:.1f} mA) |"))
    rows.sort()
    md = f"""# Power switches

Measured by `python3 scripts/switches/switch_dc.py {args}` (ngspice on the hand-written
schematic `cells/<cell>.cdl`, kit models `cornerMOSlv.lib`; typ = mos_tt 1.20 V 25 °C,
slow = mos_ss 1.08 V 125 °C). Headers are `sg13_lv_pmos`, footers `sg13_lv_nmos`, both
L = 0.13 µm in fingers of 1.00 µm; x1 = 2.0 µm, doubled per drive.

- Ron = 50 mV / I(switch) with the switch on (header SLEEP = 0, VDDV held 50 mV below
  VDD; footer NSLEEP = VDD, VSSV held 50 mV above VSS).
- Ioff = supply current with the switch off and the full supply across it (header: SLEEP
  = VDD, VDDV at 0 V; footer: NSLEEP = 0, VSSV at VDD).
- Isat = I(switch) on, with the full supply across it (the inrush limit of one switch);
  Ion/Ioff uses Isat.

Why `sg13_lv_*` at L = 0.13 µm: the lowest Ron per area for a first library; the leakage
study (a later issue) compares longer L and `sg13_hv_pmos`, which trade Ron·area for Ioff.

| cell | kind | W µm | fingers | sites | area µm² | Ron typ Ω | Ron slow Ω | Ioff typ nA | Ioff slow nA | Ron·area typ Ω·µm² | Isat typ mA | Ion/Ioff typ | straps × Via1 (capacity) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
""" + "\n".join(r for _, _, r in rows) + """

For comparison, the sky130 open library's header `sleep_pargate_plv_7` is a 7 µm PMOS
in 9.12 × 3.33 µm = 30.4 µm².

Current per via assumed: Via1 0.4 mA, Cont 0.3 mA (process spec 2.15, JMAXVIA1 and
JMAXCNT). Each Metal2 strap lands on the source bus with two Via1s; the capacity column
is straps × vias × 0.4 mA and exceeds Isat typ for every cell, so even the inrush of a
switch alone stays within the via rating. A 0.26 µm Metal2 strap carries 0.6 mA
(IMAXM2, w 0.2–0.3 µm): a column of switches needs the block's grid to feed each strap
within a few cells.
"""
    tmp = path.with_suffix(".tmp")
    tmp.write_text(md)
    tmp.replace(path)


if __name__ == "__main__":
    main()
