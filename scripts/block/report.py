"""reports/block.md from build/block/<design>/result.json (block.py run/check)."""
from __future__ import annotations

import json
from pathlib import Path

HEAD = """# FURL block flow (issue 10)

Written by `scripts/block/block.py report` from `build/block/<design>/result.json`
(`make block`, `make block-gcd`).  Flow: Yosys with FURL's Liberty alone ->
OpenROAD (ORFS scripts) floorplan, FURL rows (endcaps, header column, tap
columns), FURL power grid, place, CTS, route, fill -> KLayout merge of the DEF
with FURL's cell GDS (`build/block/<design>.gds`) -> the kit's
`run_drc.py --no_density` (every `<item>` of the lyrdb counted) and the kit's
`run_lvs.py --run_mode=deep` against the routed netlist (`write_verilog
-include_pwr_gnd`) expanded to FURL's hand-written CDL (verdict from the log) ->
OpenSTA with FURL's typ and slow Liberty on the routed netlist and SPEF.
The kit column is the same Verilog and SDC through ORFS's own ihp-sg13g2
platform (kit cells, kit rows and power grid, no header column).
"""

POWER = """
## How the true VDD reaches the headers and taps

- VSS and VDDV are the Metal1 rails of the rows (pdngen followpins, 0.30 µm as
  the cells' rails).  VSS rails are joined by a Metal2 stripe over the left
  endcap column, VDDV rails by one over the right endcap column (a Via1 per
  rail; endcaps hold no Metal2).  VDDV has no port: the header column makes it.
- The true VDD is never on Metal1.  The taps are placed in columns (every row,
  same x; pitch at most `max_tap_pitch_sites` = 81 sites from LU.a/LU.b, end
  gaps at most half of that), so their 0.26 µm Metal2 VDD straps stack edge to
  edge into continuous vertical lines; pdngen lays a Metal2 VDD stripe exactly
  on each.  The header column (a `furl_hdrchain_small` and a
  `furl_hdrchain_large` in every row, same x) stacks its VDD straps the same
  way.  Horizontal Metal3 VDD stripes through the middle of every 4th row join
  all these columns with a Via2 on each strap.  So VDD reaches every header's
  switch source, every header's always-on enable buffer and every tap's NWell
  tie on Metal2/Metal3, and nothing of VDD touches a VDDV rail; the kit LVS
  (three distinct supply nets) proves it on the merged GDS.
- Enables: port `sleep` -> the small headers of rows 0, 1, ... -> the large
  headers back down -> port `sleep_ack` (SLEEP_OUT of the last): every trickle
  header turns on before any strong one.
- Why not OpenROAD's `tapcell`: it staggers taps of adjacent rows
  (checkerboard: measured on FURL rows, taps of even rows at x 29.28/67.68 µm,
  odd rows at 48.48/86.88 µm), so the VDD straps would not stack.  The FURL
  script places endcaps with `place_endcaps` and the tap columns itself, and
  stops with an error if a gap breaks the LU spacing.
"""


PRIVATE = """
## counter16 and gcd before `furl_dfrbp_1` reaches views/lib (one-off, 2026-12-16)

Not produced by `make block`: measured by hand to develop the flow while the
flip-flop was drawn (`cells/furl_dfrbp_1.*`, GDS and LEF from `make cells`) but
not yet characterized.  The flip-flop's Liberty was a private file in
`build/block/private/` holding the kit's `sg13g2_dfrbp_1` timing under FURL's
name and pins (same pin names), passed to ORFS as `LIB_FILES=...`; everything
else as `make block`.  Timing of these runs is therefore the kit flop's, not
FURL's.

| | counter16 FURL | counter16 kit platform | gcd FURL | gcd kit platform |
|---|---|---|---|---|
| logic cells / area | 280 / 3001 µm² | 228 / 2898 µm² | 613 / 6559 µm² | 399 / 5588 µm² |
| header column | 46 cells, 1002 µm² | - | 68 cells, 1481 µm² | - |
| core area | 6343 µm² | 6516 µm² | 13544 µm² | 22219 µm² (kit config: 20 % utilisation) |
| setup / hold slack, typ | +1.281 / +0.477 ns (4.0 ns) | +1.627 / +0.406 ns | +0.046 / +0.360 ns (2.8 ns) | +0.541 / +0.299 ns |
| kit DRC items | **0** | - | **0** | - |
| kit LVS | **match** | - | **match** | - |
| ORFS wall time | 44 s (4 cores) | 79 s (2 cores) | 39 s (4 cores) | 109 s (2 cores) |

Commands: `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/designs/<d>/config.mk
WORK_HOME=... PLATFORM_DIR=build/block/platform FURL_ROOT=... FURL_BUILD=...
FURL_TAP_PITCH_SITES=81 "LIB_FILES=views/lib/furl_typ_1p20V_25C.lib
build/block/private/furl_dfrbp_private_typ.lib" finish`, then `block.drc`,
`block.write_pg_verilog` and `block.lvs` on the result; the kit side is
`block.run_kit`.
"""


def fmt(v, nd=3, unit=""):
    if v is None:
        return "-"
    if isinstance(v, float):
        return f"{v:.{nd}f}{unit}"
    return f"{v}{unit}"


def design_section(r: dict) -> str:
    s, st = r["stats"], r["sta"]
    k = r.get("kit") or {}
    lines = [f"\n## {r['design']} ({r['date']})\n"]
    lines.append("| | FURL platform | kit ihp-sg13g2 platform |")
    lines.append("|---|---|---|")
    lines.append(f"| logic cells (no fill/decap/tap/endcap/header) | {s['logic_cells']} | {k.get('logic_cells', '-')} |")
    lines.append(f"| logic cell area | {fmt(s['logic_area_um2'], 1)} µm² | {fmt(k.get('logic_area_um2'), 1)} µm² |")
    lines.append(f"| header column | {s['header_cells']} cells, {fmt(s['header_area_um2'], 1)} µm² | none |")
    lines.append(f"| taps + endcaps | {fmt(s['tap_endcap_area_um2'], 1)} µm² | endcaps/taps: none in the kit |")
    lines.append(f"| core area | {fmt(s['core_um2'], 1)} µm² | {fmt(k.get('core_um2'), 1)} µm² |")
    lines.append(f"| utilisation (logic / core) | {s['utilisation_logic']:.1%} | "
                 f"{(k['utilisation_logic'] if k.get('utilisation_logic') is not None else 0):.1%} |")
    lines.append(f"| utilisation with header column, taps, endcaps | {s['utilisation_with_headers_taps']:.1%} | - |")
    for c in ("typ", "slow"):
        t = st.get(c, {})
        lines.append(f"| worst setup slack, {c} | {fmt(t.get('setup_wns_ns'))} ns | "
                     + (f"{fmt(k.get('setup_ws_ns'))} ns (ORFS final report)" if c == "typ" else "-") + " |")
        lines.append(f"| worst hold slack, {c} | {fmt(t.get('hold_wns_ns'))} ns | "
                     + (f"{fmt(k.get('hold_ws_ns'))} ns" if c == "typ" else "-") + " |")
    d = r["drc"]
    lines.append(f"| kit DRC (`--no_density`) items | **{d.get('items')}** | not run |")
    lines.append(f"| kit LVS | **{r['lvs'].get('result')}** | not run |")
    lines.append(f"| kit cells in the netlist | {', '.join(r['kit_cells_in_netlist']) or 'none'} | - |")
    lines.append(f"| wall time, whole flow | {fmt(r['steps_s'].get('total'), 0)} s | {fmt(k.get('seconds'), 0)} s |")
    lines.append("")
    lines.append("Wall time per step (s): " + ", ".join(f"{a} {b}" for a, b in r["steps_s"].items() if a != "total"))
    lines.append("")
    lines.append("Cells placed: " + ", ".join(f"{m} {n}" for m, n in s["cells"].items()))
    lines.append("")
    lines.append(f"The kit's own slack comes from ORFS's final report (its typ Liberty);"
                 f" FURL's from OpenSTA on `6_final.v` + `6_final.spef` with `views/lib`."
                 f" Merged GDS: `{r['gds']}`.")
    return "\n".join(lines) + "\n"


def write(build: Path, out: Path) -> None:
    results = []
    for f in sorted((build / "block").glob("*/result.json")):
        results.append(json.loads(f.read_text()))
    if not results:
        raise SystemExit(f"ERROR no build/block/*/result.json under {build}; run block.py run first")
    text = HEAD + "".join(design_section(r) for r in results) + POWER
    if not any(r["design"] in ("counter16", "gcd") for r in results):
        text += PRIVATE
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    print(f"wrote {out}")
