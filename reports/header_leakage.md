# Header devices: on-resistance against leakage

Measured by `python3 scripts/switches/leakage_study.py` (ngspice on one header device, W = 2 µm in 2 fingers,
kit models). Conditions: typ = mos_tt 1.20 V 25 °C, slow = mos_ss 1.08 V 125 °C, hot-fast = mos_ff 1.32 V 125 °C, cold-fast = mos_ff 1.32 V -40 °C.
Ron = 50 mV / I with the gate at 0 V; Ioff = drain current with the gate at VDD and
the full supply across the switch (source and body at VDD, drain at 0 V). Ron·W is the
width a target on-resistance needs; Ron·Ioff does not depend on W (lower is better).
The last three columns size each device to `furl_hdr_1`'s Ron at typ (987 Ω): the
width it then needs and its leakage at typ and at hot-fast (the leakage corner).

| device | L µm | Ron·W typ Ω·µm | Ioff/W typ pA/µm | Ron·Ioff typ nV | Ron·W slow Ω·µm | Ioff/W slow pA/µm | Ron·Ioff slow nV | Ron·W hot-fast Ω·µm | Ioff/W hot-fast pA/µm | Ron·Ioff hot-fast nV | Ron·W cold-fast Ω·µm | Ioff/W cold-fast pA/µm | Ron·Ioff cold-fast nV | W for 987 Ω typ µm | Ioff typ pA | Ioff hot-fast nA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13_lv_pmos | 0.13 | 1974 | 42 | 83 | 2914 | 390 | 1137 | 1546 | 15084 | 23326 | 1307 | 22.8 | 29.8 | 2.00 | 84.1 | 30.2 |
| sg13_lv_pmos | 0.18 | 2756 | 15.6 | 42.9 | 4005 | 335 | 1343 | 2398 | 5163 | 12381 | 1919 | 5.47 | 10.5 | 2.79 | 43.5 | 14.4 |
| sg13_lv_pmos | 0.26 | 3830 | 8.57 | 32.8 | 5563 | 288 | 1602 | 3610 | 2858 | 10317 | 2744 | 3.34 | 9.17 | 3.88 | 33.2 | 11.1 |
| sg13_lv_pmos | 0.52 | 7112 | 4.54 | 32.3 | 10434 | 218 | 2271 | 7329 | 1528 | 11198 | 5228 | 2.68 | 14 | 7.21 | 32.7 | 11 |
| sg13_hv_pmos | 0.4 | 13800 | 0.0659 | 0.909 | 22277 | 14.5 | 323 | 11094 | 162 | 1795 | 8640 | 0.00164 | 0.0141 | 13.98 | 0.921 | 2.26 |
| sg13_hv_pmos | 0.6 | 22713 | 0.0286 | 0.65 | 36986 | 11.1 | 409 | 19376 | 62.5 | 1211 | 14136 | 9.4e-04 | 0.0132 | 23.01 | 0.659 | 1.44 |

What it says (read off the table above): at the leakage corner the best thin-oxide
choice is sg13_lv_pmos L=0.26 (Ron·Ioff 2.3x lower than L = 0.13 µm, for 1.9x the
width at the same Ron); the best thick-oxide one, sg13_hv_pmos L=0.6, is 19x lower for
11.5x the width. Longer thin-oxide gates stop paying beyond the best L: the width
grows faster than the leakage falls. FURL's headers use sg13_lv_pmos at L = 0.13 µm (the
least area); the trickle header of the staged wake-up (`furl_hdrchain_small`) uses L =
0.52 µm to limit inrush, which also cuts its leakage per µm. sg13_hv_pmos needs
ThickGateOx, which the template does not draw yet.
