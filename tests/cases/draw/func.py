#!/usr/bin/env python3
"""Functional sanity check of FURL logic cells on their hand-written CDL.

    python3 tests/cases/draw/func.py [CELL ...]      (default: every cell below)

ngspice, typical corner (mos_tt, 1.20 V, 25 C), kit models; the kit's
.spiceinit is copied beside each deck with `set num_threads=1` prepended, and
a model-load warning is an error.  Combinational cells: every input vector,
held 2 ns each (inputs switch with 50 ps ramps), outputs sampled at the end
of each vector, each output loaded with 5 fF.  Sequential cells: a short
sequence, checked at the listed sample times.  A logic level is > 0.9*VDD or
< 0.1*VDD; anything between fails.  Decks and logs go to build/func/<cell>/.
Exit status 1 on any failure.
"""
import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
VDD = 1.2
T = 2e-9      # per vector
RAMP = 50e-12

# cell -> (inputs, {output: function of the input dict})
COMB = {
    "furl_a21oi_1": (["A1", "A2", "B1"], {"Y": lambda v: not ((v["A1"] and v["A2"]) or v["B1"])}),
    "furl_o21ai_1": (["A1", "A2", "B1"], {"Y": lambda v: not ((v["A1"] or v["A2"]) and v["B1"])}),
    "furl_mux2_1": (["A0", "A1", "S"], {"X": lambda v: v["A1"] if v["S"] else v["A0"]}),
    "furl_xor2_1": (["A", "B"], {"X": lambda v: v["A"] != v["B"]}),
    "furl_xnor2_1": (["A", "B"], {"Y": lambda v: v["A"] == v["B"]}),
}


def subckt(text, name):
    m = re.search(rf"^\.SUBCKT\s+{name}\s+(.*?)$(.*?)^\.ENDS", text, re.M | re.S | re.I)
    if not m:
        raise SystemExit(f"no .SUBCKT {name}")
    ports = m.group(1).split()
    body = []
    for line in m.group(2).splitlines():
        s = line.strip()
        if s.upper().startswith("M"):
            f = s.split()
            body.append(f"X{f[0]} {' '.join(f[1:6])} " + " ".join(f[6:]))
    return ports, f".SUBCKT {name} {' '.join(ports)}\n" + "\n".join(body) + "\n.ENDS\n"


def pwl(levels):
    """PWL source text for a list of per-vector levels (0/1)."""
    pts = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        t = k * T
        pts.append((t, levels[k - 1]))
        pts.append((t + RAMP, levels[k]))
    return "PWL(" + " ".join(f"{t:.4e} {VDD * l:g}" for t, l in pts) + ")"


def simulate(cell, inputs, outputs, waves, tstop, samples):
    """waves: input -> levels per vector; samples: list of times.  Returns
    {output: [voltage at each sample]}."""
    cdl = ROOT / "cells" / f"{cell}.cdl"
    if not cdl.exists():  # unfinished cells wait in tests/cases/draw/wip/
        cdl = ROOT / "tests" / "cases" / "draw" / "wip" / f"{cell}.cdl"
    ports, sub = subckt(cdl.read_text(), cell)
    d = ROOT / "build" / "func" / cell
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text("set num_threads=1\n" + (PDK / "libs.tech/ngspice/.spiceinit").read_text())
    conn = []
    for p in ports:
        if p in ("VDD", "VDDV"):
            conn.append("vdd")
        elif p in ("VSS", "VNB"):
            conn.append("0")
        else:
            conn.append(p.lower())
    srcs = "\n".join(f"V{i} {i.lower()} 0 {waves[i]}" for i in inputs)
    loads = "\n".join(f"C{o} {o.lower()} 0 5f" for o in outputs)
    meas = "\n".join(
        f"meas tran s_{o.lower()}_{k} find v({o.lower()}) at={t:.4e}" for o in outputs for k, t in enumerate(samples))
    echo = " ".join(f"$&s_{o.lower()}_{k}" for o in outputs for k in range(len(samples)))
    deck = f"""* functional check of {cell} (typ)
.lib {PDK}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
{sub}
Vdd vdd 0 {VDD}
{srcs}
XDUT {' '.join(conn)} {cell}
{loads}
.control
tran 2p {tstop:.4e}
{meas}
echo "RESULT {echo}" > result.txt
quit
.endc
.end
"""
    (d / "func.cir").write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(PDK.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", "func.cir"], cwd=d, capture_output=True, text=True, timeout=600, env=env)
    log = r.stdout + r.stderr
    (d / "func.log").write_text(log)
    if re.search(r"Unknown model type|- ignored|couldn.t be loaded", log):
        raise RuntimeError(f"{cell}: ngspice did not load the models ({d / 'func.log'})")
    res = (d / "result.txt").read_text().split()[1:] if (d / "result.txt").exists() else []
    if len(res) != len(outputs) * len(samples):
        raise RuntimeError(f"{cell}: no result ({d / 'func.log'})")
    vals = [float(x) for x in res]
    n = len(samples)
    return {o: vals[i * n:(i + 1) * n] for i, o in enumerate(outputs)}


def level(v):
    return 1 if v > 0.9 * VDD else 0 if v < 0.1 * VDD else None


def check_comb(cell):
    inputs, funcs = COMB[cell]
    vecs = list(itertools.product([0, 1], repeat=len(inputs)))
    waves = {i: pwl([v[k] for v in vecs]) for k, i in enumerate(inputs)}
    samples = [(k + 1) * T - 0.05e-9 for k in range(len(vecs))]
    out = simulate(cell, inputs, list(funcs), waves, len(vecs) * T, samples)
    ok = True
    for k, v in enumerate(vecs):
        env = dict(zip(inputs, v))
        got = {o: out[o][k] for o in funcs}
        bad = [o for o, f in funcs.items() if level(got[o]) != int(bool(f(env)))]
        ok &= not bad
        print(f"  {cell} {' '.join(f'{i}={env[i]}' for i in inputs)} -> "
              + " ".join(f"{o}={got[o]:.3f} V" for o in funcs) + ("  FAIL" if bad else "  ok"))
    return ok


# cell -> (inputs, outputs, per-vector input levels, expected outputs per
# vector (None = not checked)).  Sampled at the end of each vector.
SEQ = {
    # Q follows D while GATE=1, holds while GATE=0.
    "furl_dlhq_1": (
        ["D", "GATE"], ["Q"],
        [(0, 1), (1, 1), (1, 0), (0, 0), (0, 1), (0, 0), (1, 0), (1, 1), (1, 0), (0, 0)],
        [{"Q": 0}, {"Q": 1}, {"Q": 1}, {"Q": 1}, {"Q": 0}, {"Q": 0}, {"Q": 0}, {"Q": 1}, {"Q": 1}, {"Q": 1}],
    ),
    # Positive-edge D flip-flop, RESET_B active low (asynchronous).
    # vectors: (D, CLK, RESET_B)
    "furl_dfrbp_1": (
        ["D", "CLK", "RESET_B"], ["Q", "Q_N"],
        [(1, 0, 0), (1, 1, 0), (1, 0, 1), (1, 1, 1), (0, 1, 1), (0, 0, 1), (0, 1, 1), (1, 1, 1),
         (1, 0, 1), (1, 1, 1), (1, 1, 0), (1, 0, 1), (1, 1, 1)],
        [{"Q": 0, "Q_N": 1}, {"Q": 0, "Q_N": 1}, {"Q": 0, "Q_N": 1}, {"Q": 1, "Q_N": 0}, {"Q": 1, "Q_N": 0},
         {"Q": 1, "Q_N": 0}, {"Q": 0, "Q_N": 1}, {"Q": 0, "Q_N": 1}, {"Q": 0, "Q_N": 1}, {"Q": 1, "Q_N": 0},
         {"Q": 0, "Q_N": 1}, {"Q": 0, "Q_N": 1}, {"Q": 1, "Q_N": 0}],
    ),
}


def check_seq(cell):
    inputs, outputs, vecs, exp = SEQ[cell]
    waves = {i: pwl([v[k] for v in vecs]) for k, i in enumerate(inputs)}
    samples = [(k + 1) * T - 0.05e-9 for k in range(len(vecs))]
    out = simulate(cell, inputs, outputs, waves, len(vecs) * T, samples)
    ok = True
    for k, v in enumerate(vecs):
        got = {o: out[o][k] for o in outputs}
        bad = [o for o in outputs if exp[k].get(o) is not None and level(got[o]) != exp[k][o]]
        ok &= not bad
        print(f"  {cell} step {k}: {' '.join(f'{i}={v[j]}' for j, i in enumerate(inputs))} -> "
              + " ".join(f"{o}={got[o]:.3f} V" for o in outputs) + ("  FAIL" if bad else "  ok"))
    return ok


def main():
    cells = sys.argv[1:] or [c for c in list(COMB) + list(SEQ) if (ROOT / "cells" / f"{c}.cdl").exists()
                             or (ROOT / "tests/cases/draw/wip" / f"{c}.cdl").exists()]
    ok = True
    for c in cells:
        r = check_comb(c) if c in COMB else check_seq(c)
        print(f"{c}: {'PASS' if r else 'FAIL'}")
        ok &= r
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
