# FURL sign-off

Generated 2026-12-16T02:12:48 by `$PYTHON_EXE scripts/signoff/signoff.py report` from `build/signoff/*.json` (kit IHP SG13G2 KLayout DRC/LVS decks).

DRC: occurrences per rule in `row_<cell>` (tap | cell | furl_inv_1 | tap), counted from the `<item>`s of the kit's `*_full.lyrdb`; "in cell" = items the deep-mode DRC stored inside the cell itself (any placement); "arrays" = items of abut_array/tap_column touching a placement of the cell (an item at an abutment touches both cells). LVS: kit `run_lvs.py --run_mode=deep` of `row_<cell>` against the hand-composed row netlist (`build/signoff/lvs/row_<cell>.cdl`), verdict read from the log.

| cell | class | sites | area µm² | DRC row_<cell> | DRC in cell | DRC arrays | LVS row | LEF/GDS pins |
|---|---|---:|---:|---|---|---|---|---|
| furl_tap | welltap | 2 | 3.2256 | pSD.a 2 | 0 | pSD.a 16 | match | ok |
| furl_fill_1 | spacer | 1 | 1.6128 | pSD.a 2 | 0 | 0 | match | ok |
| furl_fill_2 | spacer | 2 | 3.2256 | pSD.a 2 | 0 | 0 | match | ok |
| furl_fill_4 | spacer | 4 | 6.4512 | pSD.a 2 | 0 | 0 | match | ok |
| furl_fill_8 | spacer | 8 | 12.9024 | pSD.a 2 | 0 | 0 | match | ok |
| furl_endcap | endcap | 1 | 1.6128 | 0 | 0 | 0 | match | ok |
| furl_inv_1 | core | 3 | 4.8384 | pSD.a 2 | 0 | 0 | match | ok |
| furl_hdr_1 | switch | 5 | 8.0640 | pSD.a 2 | 0 | 0 | match | ok |
| furl_hdr_2 | switch | 7 | 11.2896 | pSD.a 2 | 0 | 0 | match | ok |
| furl_hdr_4 | switch | 11 | 17.7408 | pSD.a 2 | 0 | 0 | match | ok |
| furl_hdr_8 | switch | 20 | 32.2560 | pSD.a 2 | 0 | 0 | match | ok |
| furl_hdr_16 | switch | 37 | 59.6736 | pSD.a 2 | 0 | 0 | match | ok |

## Arrays

| top | DRC | metal connectivity (`conn`) |
|---|---|---|
| abut_array | 0 | ok |
| tap_column | pSD.a 16 | ok (Metal2 supply VDD is one net over all rows of the tap column) |

abut_array: 484 ordered pairs of (cell, N/FN) abutted once each (Eulerian sequence), 64 rows N/FS alternating, taps at most 81 sites apart (largest 38880 nm), endcaps at row ends.

## Failures

- DRC pSD.a (cell row_furl_tap, (0,2.182;0.3,3.038) µm in the cell) in row_furl_tap at (0,2.182;0.3,3.038) µm, touching furl_tap(N x=0 row 0)
- DRC pSD.a (cell row_furl_tap, (3.06,2.182;3.36,3.038) µm in the cell) in row_furl_tap at (3.06,2.182;3.36,3.038) µm, touching furl_tap(N x=2.4 row 0)
- DRC pSD.a (cell row_furl_fill_1, (0,2.182;0.3,3.038) µm in the cell) in row_furl_fill_1 at (0,2.182;0.3,3.038) µm, touching furl_tap(N x=0 row 0)
- DRC pSD.a (cell row_furl_fill_1, (3.54,2.182;3.84,3.038) µm in the cell) in row_furl_fill_1 at (3.54,2.182;3.84,3.038) µm, touching furl_tap(N x=2.88 row 0)
- DRC pSD.a (cell row_furl_fill_2, (0,2.182;0.3,3.038) µm in the cell) in row_furl_fill_2 at (0,2.182;0.3,3.038) µm, touching furl_tap(N x=0 row 0)
- DRC pSD.a (cell row_furl_fill_2, (4.02,2.182;4.32,3.038) µm in the cell) in row_furl_fill_2 at (4.02,2.182;4.32,3.038) µm, touching furl_tap(N x=3.36 row 0)
- DRC pSD.a (cell row_furl_fill_4, (0,2.182;0.3,3.038) µm in the cell) in row_furl_fill_4 at (0,2.182;0.3,3.038) µm, touching furl_tap(N x=0 row 0)
- DRC pSD.a (cell row_furl_fill_4, (4.98,2.182;5.28,3.038) µm in the cell) in row_furl_fill_4 at (4.98,2.182;5.28,3.038) µm, touching furl_tap(N x=4.32 row 0)
- DRC pSD.a (cell row_furl_fill_8, (0,2.182;0.3,3.038) µm in the cell) in row_furl_fill_8 at (0,2.182;0.3,3.038) µm, touching furl_tap(N x=0 row 0)
- DRC pSD.a (cell row_furl_fill_8, (6.9,2.182;7.2,3.038) µm in the cell) in row_furl_fill_8 at (6.9,2.182;7.2,3.038) µm, touching furl_tap(N x=6.24 row 0)
- DRC pSD.a (cell row_furl_inv_1, (0,2.182;0.3,3.038) µm in the cell) in row_furl_inv_1 at (0,2.182;0.3,3.038) µm, touching furl_tap(N x=0 row 0)
- DRC pSD.a (cell row_furl_inv_1, (3.06,2.182;3.36,3.038) µm in the cell) in row_furl_inv_1 at (3.06,2.182;3.36,3.038) µm, touching furl_tap(N x=2.4 row 0)
- DRC pSD.a (cell row_furl_hdr_1, (0,2.182;0.3,3.038) µm in the cell) in row_furl_hdr_1 at (0,2.182;0.3,3.038) µm, touching furl_tap(N x=0 row 0)
- DRC pSD.a (cell row_furl_hdr_1, (5.46,2.182;5.76,3.038) µm in the cell) in row_furl_hdr_1 at (5.46,2.182;5.76,3.038) µm, touching furl_tap(N x=4.8 row 0)
- DRC pSD.a (cell row_furl_hdr_2, (0,2.182;0.3,3.038) µm in the cell) in row_furl_hdr_2 at (0,2.182;0.3,3.038) µm, touching furl_tap(N x=0 row 0)
- DRC pSD.a (cell row_furl_hdr_2, (6.42,2.182;6.72,3.038) µm in the cell) in row_furl_hdr_2 at (6.42,2.182;6.72,3.038) µm, touching furl_tap(N x=5.76 row 0)
- DRC pSD.a (cell row_furl_hdr_4, (0,2.182;0.3,3.038) µm in the cell) in row_furl_hdr_4 at (0,2.182;0.3,3.038) µm, touching furl_tap(N x=0 row 0)
- DRC pSD.a (cell row_furl_hdr_4, (8.34,2.182;8.64,3.038) µm in the cell) in row_furl_hdr_4 at (8.34,2.182;8.64,3.038) µm, touching furl_tap(N x=7.68 row 0)
- DRC pSD.a (cell row_furl_hdr_8, (0,2.182;0.3,3.038) µm in the cell) in row_furl_hdr_8 at (0,2.182;0.3,3.038) µm, touching furl_tap(N x=0 row 0)
- DRC pSD.a (cell row_furl_hdr_8, (12.66,2.182;12.96,3.038) µm in the cell) in row_furl_hdr_8 at (12.66,2.182;12.96,3.038) µm, touching furl_tap(N x=12 row 0)
- DRC pSD.a (cell row_furl_hdr_16, (0,2.182;0.3,3.038) µm in the cell) in row_furl_hdr_16 at (0,2.182;0.3,3.038) µm, touching furl_tap(N x=0 row 0)
- DRC pSD.a (cell row_furl_hdr_16, (20.82,2.182;21.12,3.038) µm in the cell) in row_furl_hdr_16 at (20.82,2.182;21.12,3.038) µm, touching furl_tap(N x=20.16 row 0)
- DRC pSD.a (cell tap_column, (0,22.342;0.3,23.198) µm in the cell) in tap_column at (0,22.342;0.3,23.198) µm, touching furl_tap(N x=0 row 6)
- DRC pSD.a (cell tap_column, (0,23.842;0.3,24.698) µm in the cell) in tap_column at (0,23.842;0.3,24.698) µm, touching furl_tap(FS x=0 row 7)
- DRC pSD.a (cell tap_column, (0.66,22.342;0.96,23.198) µm in the cell) in tap_column at (0.66,22.342;0.96,23.198) µm, touching furl_tap(N x=0 row 6)
- DRC pSD.a (cell tap_column, (0.66,23.842;0.96,24.698) µm in the cell) in tap_column at (0.66,23.842;0.96,24.698) µm, touching furl_tap(FS x=0 row 7)
- DRC pSD.a (cell tap_column, (0,15.622;0.3,16.478) µm in the cell) in tap_column at (0,15.622;0.3,16.478) µm, touching furl_tap(N x=0 row 4)
- DRC pSD.a (cell tap_column, (0,17.122;0.3,17.978) µm in the cell) in tap_column at (0,17.122;0.3,17.978) µm, touching furl_tap(FS x=0 row 5)
- DRC pSD.a (cell tap_column, (0.66,15.622;0.96,16.478) µm in the cell) in tap_column at (0.66,15.622;0.96,16.478) µm, touching furl_tap(N x=0 row 4)
- DRC pSD.a (cell tap_column, (0.66,17.122;0.96,17.978) µm in the cell) in tap_column at (0.66,17.122;0.96,17.978) µm, touching furl_tap(FS x=0 row 5)
- DRC pSD.a (cell tap_column, (0,8.902;0.3,9.758) µm in the cell) in tap_column at (0,8.902;0.3,9.758) µm, touching furl_tap(N x=0 row 2)
- DRC pSD.a (cell tap_column, (0,10.402;0.3,11.258) µm in the cell) in tap_column at (0,10.402;0.3,11.258) µm, touching furl_tap(FS x=0 row 3)
- DRC pSD.a (cell tap_column, (0.66,8.902;0.96,9.758) µm in the cell) in tap_column at (0.66,8.902;0.96,9.758) µm, touching furl_tap(N x=0 row 2)
- DRC pSD.a (cell tap_column, (0.66,10.402;0.96,11.258) µm in the cell) in tap_column at (0.66,10.402;0.96,11.258) µm, touching furl_tap(FS x=0 row 3)
- DRC pSD.a (cell tap_column, (0,2.182;0.3,3.038) µm in the cell) in tap_column at (0,2.182;0.3,3.038) µm, touching furl_tap(N x=0 row 0)
- DRC pSD.a (cell tap_column, (0,3.682;0.3,4.538) µm in the cell) in tap_column at (0,3.682;0.3,4.538) µm, touching furl_tap(FS x=0 row 1)
- DRC pSD.a (cell tap_column, (0.66,2.182;0.96,3.038) µm in the cell) in tap_column at (0.66,2.182;0.96,3.038) µm, touching furl_tap(N x=0 row 0)
- DRC pSD.a (cell tap_column, (0.66,3.682;0.96,4.538) µm in the cell) in tap_column at (0.66,3.682;0.96,4.538) µm, touching furl_tap(FS x=0 row 1)

## Wall time per stage (measured, this machine)

| stage | seconds |
|---|---:|
| rows | 0.04 |
| drc | 44.61 |
| lvs | 13.13 |
| conn | 0.38 |
| pins | 0.02 |
| report | 0.01 |

Commands: `$PYTHON_EXE scripts/signoff/signoff.py all --build build --repo .` (or one stage: rows, drc, lvs, conn, pins, report).
