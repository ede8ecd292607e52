# Power switches

Measured by `python3 scripts/switches/switch_dc.py --report reports/switches.md furl_hdrchain_small furl_hdrchain_large furl_ftr_2 furl_ftr_4 furl_ftr_8 furl_hdr_1 furl_hdr_16 furl_hdr_2 furl_hdr_4 furl_hdr_8` (ngspice on the hand-written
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

| cell | kind | W µm | fingers | sites | area µm² | Ron typ Ω | Ron slow Ω | Ioff typ nA | Ioff slow nA | Ron·area typ Ω·µm² | Isat typ mA | Ion/Ioff typ | straps: Via1 per strap (capacity) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| furl_ftr_2 | footer | 4 | 4 | 7 | 11.290 | 182.6 | 284.2 | 0.091 | 0.704 | 2062 | 1.605 | 1.76e+07 | 2: 5+3 = 8 (3.2 mA) |
| furl_ftr_4 | footer | 8 | 8 | 11 | 17.741 | 91.3 | 142.1 | 0.182 | 1.407 | 1620 | 3.209 | 1.76e+07 | 3: 5+3+3 = 11 (4.4 mA) |
| furl_ftr_8 | footer | 16 | 16 | 20 | 32.256 | 45.7 | 71.1 | 0.365 | 2.815 | 1473 | 6.418 | 1.76e+07 | 5: 5+3+3+3+5 = 19 (7.6 mA) |
| furl_hdr_1 | header | 2 | 2 | 5 | 8.064 | 987.0 | 1457.0 | 0.082 | 0.780 | 7959 | 0.423 | 5.14e+06 | 1: 4 = 4 (1.6 mA) |
| furl_hdr_2 | header | 4 | 4 | 7 | 11.290 | 493.5 | 728.5 | 0.165 | 1.559 | 5571 | 0.847 | 5.14e+06 | 2: 5+3 = 8 (3.2 mA) |
| furl_hdr_4 | header | 8 | 8 | 11 | 17.741 | 246.7 | 364.2 | 0.329 | 3.119 | 4377 | 1.694 | 5.14e+06 | 3: 5+3+3 = 11 (4.4 mA) |
| furl_hdr_8 | header | 16 | 16 | 20 | 32.256 | 123.4 | 182.1 | 0.659 | 6.237 | 3979 | 3.387 | 5.14e+06 | 5: 5+3+3+3+5 = 19 (7.6 mA) |
| furl_hdr_16 | header | 32 | 30 | 35 | 56.448 | 61.9 | 91.3 | 1.301 | 12.464 | 3492 | 6.768 | 5.20e+06 | 9: 5+3+3+3+5+5+3+3+3 = 33 (13.2 mA) |

## Staged wake-up headers

`furl_hdrchain_small` and `furl_hdrchain_large` are headers with an enable-in pin
`SLEEP_IN` (drives the switch gates) and a buffered enable-out pin `SLEEP_OUT`
(two inverters, PMOS 0.80 µm / NMOS 0.50 µm at L = 0.13 µm) that drives the next
header of a column, so that a column wakes in stages (daisy chain; SLEEP high = off).
The buffer runs on the true VDD (its PMOS sources reach the Metal2 VDD strap through
Via1 and a Metal2 jumper) and on VSS, never on VDDV, so the chain works while VDDV is
off. Its NMOS bodies are tied to VSS by a P+ substrate tie inside the cell (no VNB
pin); a column of switches therefore needs no tap for latch-up.

The small one is the trickle stage: 2 fingers of 1.00 µm at L = 0.52 µm (4 × Lmin).
The longer gate cuts its saturation current, i.e. the inrush it lets into an empty
VDDV, to about a quarter of `furl_hdr_1`'s (its switch leakage drops ~9× at typ,
~2× at slow), so the first
stage charges the domain slowly; the large ones (8 fingers at L = 0.13 µm, as
`furl_hdr_4`) follow one buffer delay apart and take over once VDDV is near VDD.

Ioff sw = the switch alone (current into VDDV, held at 0 V, SLEEP_IN = VDD); Ioff cell
adds the always-on buffer's leakage (all of the cell's VDD current). Buffer delay:
SLEEP_IN 50 % to SLEEP_OUT 50 %, input ramp 40 ps, SLEEP_OUT loaded by the SLEEP_IN
of a `furl_hdrchain_large` plus 5 fF; rise = SLEEP_OUT rising (switching off),
fall = SLEEP_OUT falling (waking up). The transient also checks that SLEEP_OUT
settles within 10 % of the rails after each edge. Both cells have the same buffer and
the same load, hence the same delay.

| cell | W µm | fingers | L µm | sites | area µm² | Ron typ Ω | Ron slow Ω | Ioff sw typ nA | Ioff sw slow nA | Ioff cell typ nA | Ioff cell slow nA | Isat typ mA | delay typ rise / fall ps | delay slow rise / fall ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| furl_hdrchain_large | 8 | 8 | 0.13 | 16 | 25.805 | 246.7 | 364.2 | 0.336 | 3.121 | 0.455 | 3.890 | 1.694 | 115.3 / 100.1 | 171.7 / 153.3 |
| furl_hdrchain_small | 2 | 2 | 0.52 | 11 | 17.741 | 3556.2 | 5216.9 | 0.009 | 0.435 | 0.133 | 1.206 | 0.111 | 115.3 / 100.1 | 171.7 / 153.3 |

For comparison, the sky130 open library's header `sleep_pargate_plv_7` is a 7 µm PMOS
in 9.12 × 3.33 µm = 30.4 µm².

Current per via assumed: Via1 0.4 mA, Cont 0.3 mA (process spec 2.15, JMAXVIA1 and
JMAXCNT). The last column counts the Via1 cuts inside each Metal2 strap in
`build/gds/<cell>.gds` (headers and footers come from stick files: FURL's router joins
the sources to the straps, the polish step widens that bus and puts a Via1 on each strap
wherever it reaches a track row, see `strap_vias` in `build/draw.json`; the staged
headers are drawn by code with two per strap) and gives their capacity at 0.4 mA each;
compare it with Isat typ, the inrush of the switch alone. A 0.26 µm Metal2 strap carries 0.6 mA
(IMAXM2, w 0.2–0.3 µm): a column of switches needs the block's grid to feed each strap
within a few cells.
