* furl_hdr_2: PMOS header switch x2, written by hand.
* x1 = 2.0 um of sg13_lv_pmos at L = 0.13 um; x2 = 4 um as 4 fingers of 1.0 um.
* SLEEP high turns the switch off.  Source on the true VDD (Metal2 strap),
* drain on the switched rail VDDV, body (NWell, tied in the cell) on VDD.
* VSS only passes through on its rail.
.SUBCKT furl_hdr_2 SLEEP VDD VDDV VSS
*.PININFO SLEEP:I VDD:B VDDV:B VSS:B
MP0 VDDV SLEEP VDD VDD sg13_lv_pmos m=1 w=4u l=130n ng=4
.ENDS
