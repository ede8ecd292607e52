# FURL — Fingered Unbroken-Row Layout

A Rust generator of standard cells for the IHP SG13G2 kit, specialised in power
gating (PMOS headers, NMOS footers, retention cells, always-on buffers) plus
the plain cells OpenROAD needs. Cells are generated from the template in
`tech/sg13g2.toml` and checked with the kit's own DRC and LVS decks.

## The two commands (fresh `chip` machine)

```sh
make          # build every cell and view: build/gds/<cell>.gds, build/gds/furl.gds,
              # views/lef/furl.lef, views/lef/furl_tech.lef, build/cells.json
make check    # run every test; ends with a line "N passed, N failed"
```

Both first run `scripts/setup/deps.sh`, which installs what is missing
(cargo/make from Debian, `pytest` and `klayout` into `$PYTHON_EXE`); the kit
(`$PDK_ROOT/ihp-sg13g2`) and the EDA tools come with the machine. `.ci/run`
calls `make check`. `make help` lists the other targets (`drc`, `lvs`,
`pins`, `damaged`, `rust-test`).

## Layout of the repository

| path | what |
|---|---|
| `tech/sg13g2.toml` | the template and rule values, each naming the kit rule it comes from (`M1.b`, `NW.c`, `LU.a`…) or its derivation; the layer map (GDS, LEF, Magic names) and device names |
| `crates/geom` | geometry core: `Dbu` (1 nm), `Rect`, `Polygon`, the eight `Orient`s (mirror before rotate), `Cell`, pins, labels; exact µm conversion |
| `crates/furl` | the generator: `tech` (template loader), `cells` (frame, tap, fills, endcap), `stick` and `place` (stick diagrams, placer), `write` (GDS via gds21, LEF via lef21, `cells.json`) |
| `crates/furl-cli` | the `furl` binary (`furl build`) |
| `cells/` | hand-written sources: a hand-written CDL per cell (and a stick file per logic cell) |
| `views/lef/` | committed LEF: `furl.lef` (macros), `furl_tech.lef` (SITE `FurlSite`) |
| `scripts/signoff/` | the sign-off harness (KLayout Python): rows, DRC, LVS, pins, report |
| `scripts/ci/check.sh` | `make check` |
| `reports/` | short committed reports (`signoff.md`) |
| `tests/cases/`, `tests/fixtures/` | test inputs written here / taken from elsewhere |
| `build/` | everything generated (git-ignored) |

## The template

Row height 3.36 µm (8 Metal1 tracks of 0.42 µm), site 0.48 µm (the Metal2
pitch; Metal2 tracks lie on the site edges, x = k·0.48). VSS is a 0.30 µm
Metal1 rail centred on the bottom edge, the switched supply VDDV a 0.30 µm
Metal1 rail centred on the top edge; rows flip (MX) every other row and share
rails. The NWell and the pSD band start at y = 1.64 µm and reach 0.04 µm past
the top edge. The NWell is biased from the **true VDD**, never from VDDV: it
is tied in `furl_tap` and reaches the true VDD through a 0.30 µm Metal2 strap
on the tap's centre track, edge to edge, so taps stacked in a column form the
VDD line. Cells are tapless; taps must sit at most 81 sites (38.88 µm) apart,
derived in `cells::max_tap_pitch_sites` from LU.a/LU.b (20 µm) and the tie
geometry.

Tapless cells have a substrate terminal that is not VSS inside the cell:
their hand-written CDL carries it as a pin `VNB` (as sky130's cells do),
tied to VSS by the taps in a row. The PMOS body is the pin `VDD`.

## Libraries used

`gds21` 0.2 and `lef21` 0.2 write the files (`lef21` has no `UNITS`
writer for macros and needs a class type for `ENDCAP`: FURL's endcap is
`ENDCAP PRE`); `chrono` gives GDS its fixed dates, `rust_decimal` (lef21's
number type) exact LEF numbers; `serde`, `serde_json`, `toml`, `thiserror`,
`anyhow`.
