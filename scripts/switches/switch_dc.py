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
    shutil.copy(PDK / "libs.tech/ngspice/.spiceinit", d / ".spiceinit")
    conn = {"VDD": "vdd", "VDDV": "vddv", "VSS": "0", "SLEEP": "sleep"}
    inst = " ".join(conn[x] for x in p)
    deck = f"""* {cell} DC, {corner}
.lib {PDK}/libs.tech/ngspice/models/cornerMOSlv.lib {lib}
.temp {temp}
{cdl_to_spice(cdl)}
XDUT {inst} {cell}
Vdd vdd 0 {vdd}
Vvddv vddv 0 {vdd - DROP}
Vsleep sleep 0 0
.control
op
let ion = i(Vvddv)
set ionv = "$&ion"
alter Vvddv dc = 0
op
let isat = i(Vvddv)
set isatv = "$&isat"
alter Vsleep dc = {vdd}
op
let ioff = -i(Vdd)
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
        w, ng = float(m.group(1)), int(m.group(2))
        c = cells[name]
        area = c["width_nm"] * c["height_nm"] / 1e6
        t, s = r["typ"], r["slow"]
        rows.append((w, f"| {name} | {w:g} | {ng} | {c['sites']} | {area:.3f} | {t['ron']:.1f} | {s['ron']:.1f} "
                        f"| {t['ioff']*1e9:.3f} | {s['ioff']*1e9:.3f} | {t['ron']*area:.0f} | {t['isat']*1e3:.3f} "
                        f"| {t['isat']/t['ioff']:.2e} |"))
    rows.sort()
    md = f"""# Power switches

Measured by `python3 scripts/switches/switch_dc.py {args}` (ngspice on the hand-written
schematic `cells/<cell>.cdl`, kit models `cornerMOSlv.lib`; typ = mos_tt 1.20 V 25 °C,
slow = mos_ss 1.08 V 125 °C). All headers are `sg13_lv_pmos`, L = 0.13 µm, fingers of
1.00 µm; x1 = 2.0 µm, doubled per drive.

- Ron = 50 mV / I(VDD→VDDV) with SLEEP = 0 and VDDV held 50 mV below VDD.
- Ioff = I(VDD) with SLEEP = VDD and VDDV at 0 V (full drain bias).
- Isat = I(VDD→VDDV) with SLEEP = 0 and VDDV at 0 V (the inrush limit of one switch);
  Ion/Ioff uses Isat.

| cell | W µm | fingers | sites | area µm² | Ron typ Ω | Ron slow Ω | Ioff typ nA | Ioff slow nA | Ron·area typ Ω·µm² | Isat typ mA | Ion/Ioff typ |
|---|---|---|---|---|---|---|---|---|---|---|---|
""" + "\n".join(r for _, r in rows) + """

For comparison, the sky130 open library's header `sleep_pargate_plv_7` is a 7 µm PMOS
in 9.12 × 3.33 µm = 30.4 µm².

Current per via assumed: Via1 0.4 mA, Cont 0.3 mA (process spec 2.15, JMAXVIA1 and
JMAXCNT). Each VDD strap lands on the source bus with the Via1s listed in the LEF
OBS/pins; the Metal2 strap itself carries 0.6 mA (IMAXM2, w 0.2–0.3 µm).
"""
    tmp = path.with_suffix(".tmp")
    tmp.write_text(md)
    tmp.replace(path)


if __name__ == "__main__":
    main()
