"""The XOR check against the kit must catch a copied cell (a check that never failed proves nothing)."""
import os, subprocess, sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def run(gds, tmp_path):
    return subprocess.run([sys.executable, str(ROOT / "scripts/klayout/xor_kit.py"), "--gds", str(gds),
                           "--out", str(tmp_path / "xor.json")], capture_output=True, text=True)


def test_copied_kit_cell_is_caught(tmp_path):
    kit = db.Layout(); kit.read(str(KIT))
    src = kit.cell("sg13g2_inv_1")
    ly = db.Layout(); ly.dbu = kit.dbu
    dst = ly.create_cell("furl_stolen_inv")
    dst.copy_tree(src)
    gds = tmp_path / "stolen.gds"
    ly.write(str(gds))
    r = run(gds, tmp_path)
    assert r.returncode == 1, r.stdout + r.stderr
    assert "furl_stolen_inv equals kit cell sg13g2_inv_1" in r.stdout


def test_furl_library_has_no_kit_cell(tmp_path):
    gds = ROOT / "build/gds/furl.gds"
    r = run(gds, tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "0 equal" in r.stdout
