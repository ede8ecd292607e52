* furl_hdr_16: PMOS header switch x16, written by hand.
* x1 = 2.0 um of sg13_lv_pmos at L = 0.13 um; x16 = 32 um as 30 fingers (10 of 1.070 um, 20 of 1.065 um, on the 5 nm grid: the
* template's PMOS finger limit is 1.10 um and the count is raised to an even one).
* SLEEP high turns the switch off.  Source on the true VDD (Metal2 strap),
* drain on the switched rail VDDV, body (NWell, tied in the cell) on VDD.
* VSS only passes through on its rail.
.SUBCKT furl_hdr_16 SLEEP VDD VDDV VSS
*.PININFO SLEEP:I VDD:B VDDV:B VSS:B
MP0 VDDV SLEEP VDD VDD sg13_lv_pmos m=1 w=32u l=130n ng=30
.ENDS
