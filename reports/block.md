# FURL block flow (issue 10)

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

## alu8 (2026-12-16)

| | FURL platform | kit ihp-sg13g2 platform |
|---|---|---|
| logic cells (no fill/decap/tap/endcap/header) | 217 | 208 |
| logic cell area | 1864.4 µm² | 1950.5 µm² |
| header column | 36 cells, 783.8 µm² | none |
| taps + endcaps | 174.2 µm² | endcaps/taps: none in the kit |
| core area | 3890.1 µm² | 4256.6 µm² |
| utilisation (logic / core) | 47.9% | 45.8% |
| utilisation with header column, taps, endcaps | 72.5% | - |
| worst setup slack, typ | 0.822 ns | 1.167 ns (ORFS final report) |
| worst hold slack, typ | 2.346 ns | 2.276 ns |
| worst setup slack, slow | -0.457 ns | - |
| worst hold slack, slow | 2.547 ns | - |
| kit DRC (`--no_density`) items | **0** | not run |
| kit LVS | **match** | not run |
| kit cells in the netlist | none | - |
| wall time, whole flow | 70 s | 63 s |

Wall time per step (s): synth 3.4, floorplan 4.5, place 6.3, cts 2.2, route 15.3, finish+merge 5.2, drc 29.8, lvs 2.7, sta 0.1

Cells placed: furl_a21oi_1 22, furl_buf_1 30, furl_decap_4 44, furl_decap_8 32, furl_endcap 36, furl_fill_1 82, furl_fill_2 74, furl_hdrchain_large 18, furl_hdrchain_small 18, furl_inv_1 21, furl_mux2_1 3, furl_nand2_1 42, furl_nor2_1 47, furl_o21ai_1 28, furl_tap 36, furl_tiehi 1, furl_tielo 1, furl_xnor2_1 18, furl_xor2_1 4

The kit's own slack comes from ORFS's final report (its typ Liberty); FURL's from OpenSTA on `6_final.v` + `6_final.spef` with `views/lib`. Merged GDS: `/work/main/build/block/alu8.gds`.

## counter16 (2026-12-16)

| | FURL platform | kit ihp-sg13g2 platform |
|---|---|---|
| logic cells (no fill/decap/tap/endcap/header) | 301 | 228 |
| logic cell area | 3195.0 µm² | 2897.6 µm² |
| header column | 48 cells, 1045.1 µm² | none |
| taps + endcaps | 232.2 µm² | endcaps/taps: none in the kit |
| core area | 6889.9 µm² | 6515.5 µm² |
| utilisation (logic / core) | 46.4% | 44.5% |
| utilisation with header column, taps, endcaps | 64.9% | - |
| worst setup slack, typ | 1.212 ns | 1.627 ns (ORFS final report) |
| worst hold slack, typ | 0.534 ns | 0.406 ns |
| worst setup slack, slow | -0.004 ns | - |
| worst hold slack, slow | 0.348 ns | - |
| kit DRC (`--no_density`) items | **0** | not run |
| kit LVS | **match** | not run |
| kit cells in the netlist | none | - |
| wall time, whole flow | 100 s | 157 s |

Wall time per step (s): synth 4.3, floorplan 4.8, place 12.4, cts 2.5, route 26.6, finish+merge 10.4, drc 32.2, lvs 6.2, sta 0.2

Cells placed: furl_a21oi_1 11, furl_buf_1 46, furl_decap_4 78, furl_decap_8 108, furl_dfrbp_1 16, furl_endcap 48, furl_fill_1 111, furl_fill_2 106, furl_hdrchain_large 24, furl_hdrchain_small 24, furl_inv_1 27, furl_inv_4 1, furl_mux2_1 9, furl_nand2_1 79, furl_nor2_1 53, furl_o21ai_1 25, furl_tap 48, furl_tiehi 2, furl_tielo 2, furl_xnor2_1 27, furl_xor2_1 3

The kit's own slack comes from ORFS's final report (its typ Liberty); FURL's from OpenSTA on `6_final.v` + `6_final.spef` with `views/lib`. Merged GDS: `/work/main/build/block/counter16.gds`.

## gcd (2026-12-16)

| | FURL platform | kit ihp-sg13g2 platform |
|---|---|---|
| logic cells (no fill/decap/tap/endcap/header) | 735 | 399 |
| logic cell area | 7665.6 µm² | 5588.4 µm² |
| header column | 68 cells, 1480.5 µm² | none |
| taps + endcaps | 438.7 µm² | endcaps/taps: none in the kit |
| core area | 13544.3 µm² | 22219.1 µm² |
| utilisation (logic / core) | 56.6% | 25.1% |
| utilisation with header column, taps, endcaps | 70.8% | - |
| worst setup slack, typ | -0.356 ns | 0.541 ns (ORFS final report) |
| worst hold slack, typ | 0.201 ns | 0.299 ns |
| worst setup slack, slow | -2.154 ns | - |
| worst hold slack, slow | 0.004 ns | - |
| kit DRC (`--no_density`) items | **0** | not run |
| kit LVS | **match** | not run |
| kit cells in the netlist | none | - |
| wall time, whole flow | 98 s | 95 s |

Wall time per step (s): synth 5.0, floorplan 6.0, place 8.0, cts 4.5, route 37.7, finish+merge 9.8, drc 20.9, lvs 5.5, sta 0.2

Cells placed: furl_a21oi_1 56, furl_buf_1 202, furl_buf_4 26, furl_decap_4 132, furl_decap_8 169, furl_dfrbp_1 35, furl_endcap 68, furl_fill_1 203, furl_fill_2 186, furl_hdrchain_large 34, furl_hdrchain_small 34, furl_inv_1 35, furl_inv_2 5, furl_inv_4 1, furl_mux2_1 19, furl_nand2_1 119, furl_nor2_1 92, furl_o21ai_1 90, furl_tap 102, furl_tiehi 35, furl_xnor2_1 16, furl_xor2_1 4

The kit's own slack comes from ORFS's final report (its typ Liberty); FURL's from OpenSTA on `6_final.v` + `6_final.spef` with `views/lib`. Merged GDS: `/work/main/build/block/gcd.gds`.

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
