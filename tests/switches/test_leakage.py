"""The header leakage study (scripts/switches/leakage_study.py) regenerates the
committed reports/header_leakage.md byte for byte, and its numbers behave as
MOS physics says: for the thin-oxide PMOS a longer gate leaks less per um and
needs more width for the same on-resistance, at every condition; the leakage
corner (hot-fast) leaks the most."""
import json
import subprocess
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]


def test_study_regenerates_and_is_physical(tmp_path):
    rep = tmp_path / "header_leakage.md"
    r = subprocess.run(["python3", str(REPO / "scripts/switches/leakage_study.py"),
                        "--out", str(tmp_path / "run"), "--report", str(rep)], capture_output=True, text=True, timeout=600)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    assert rep.read_text() == (REPO / "reports/header_leakage.md").read_text(), "reports/header_leakage.md is stale"
    t = json.loads((tmp_path / "run/leakage.json").read_text())
    lv = sorted((k for k in t if k.startswith("sg13_lv_pmos")), key=lambda k: float(k.split("L=")[1]))
    for cond in ("typ", "slow", "hot-fast", "cold-fast"):
        ioff = [t[k][cond]["ioff"] for k in lv]
        ron = [t[k][cond]["ron"] for k in lv]
        assert ioff == sorted(ioff, reverse=True), (cond, ioff)
        assert ron == sorted(ron), (cond, ron)
    for k in t:
        assert t[k]["hot-fast"]["ioff"] == max(t[k][c]["ioff"] for c in t[k]), k
    # the x1 header's own figures (reports/switches.md: furl_hdr_1 987 ohm, 0.08 nA at typ)
    x1 = t["sg13_lv_pmos L=0.13"]["typ"]
    assert abs(x1["ron"] - 987) < 10 and 0.05e-9 < x1["ioff"] < 0.12e-9, x1
