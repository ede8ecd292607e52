# Power switches

Measured by `python3 scripts/switches/switch_dc.py --report reports/switches.md furl_hdr_1 furl_hdr_2 furl_hdr_4 furl_hdr_8 furl_hdr_16` (ngspice on the hand-written
schematic `cells/<cell>.cdl`, kit models `cornerMOSlv.lib`; typ = mos_tt 1.20 V 25 °C,
slow = mos_ss 1.08 V 125 °C). All headers are `sg13_lv_pmos`, L = 0.13 µm, fingers of
1.00 µm; x1 = 2.0 µm, doubled per drive.

- Ron = 50 mV / I(VDD→VDDV) with SLEEP = 0 and VDDV held 50 mV below VDD.
- Ioff = I(VDD) with SLEEP = VDD and VDDV at 0 V (full drain bias).
- Isat = I(VDD→VDDV) with SLEEP = 0 and VDDV at 0 V (the inrush limit of one switch);
  Ion/Ioff uses Isat.

| cell | W µm | fingers | sites | area µm² | Ron typ Ω | Ron slow Ω | Ioff typ nA | Ioff slow nA | Ron·area typ Ω·µm² | Isat typ mA | Ion/Ioff typ |
|---|---|---|---|---|---|---|---|---|---|---|---|
| furl_hdr_1 | 2 | 2 | 5 | 8.064 | 987.0 | 1457.0 | 0.082 | 0.780 | 7959 | 0.423 | 5.14e+06 |
| furl_hdr_2 | 4 | 4 | 7 | 11.290 | 493.5 | 728.5 | 0.165 | 1.559 | 5571 | 0.847 | 5.14e+06 |
| furl_hdr_4 | 8 | 8 | 11 | 17.741 | 246.7 | 364.2 | 0.329 | 3.119 | 4377 | 1.694 | 5.14e+06 |
| furl_hdr_8 | 16 | 16 | 20 | 32.256 | 123.4 | 182.1 | 0.659 | 6.237 | 3979 | 3.387 | 5.14e+06 |
| furl_hdr_16 | 32 | 32 | 37 | 59.674 | 61.7 | 91.1 | 1.318 | 12.474 | 3681 | 6.774 | 5.14e+06 |

For comparison, the sky130 open library's header `sleep_pargate_plv_7` is a 7 µm PMOS
in 9.12 × 3.33 µm = 30.4 µm².

Current per via assumed: Via1 0.4 mA, Cont 0.3 mA (process spec 2.15, JMAXVIA1 and
JMAXCNT). Each VDD strap lands on the source bus with the Via1s listed in the LEF
OBS/pins; the Metal2 strap itself carries 0.6 mA (IMAXM2, w 0.2–0.3 µm).
