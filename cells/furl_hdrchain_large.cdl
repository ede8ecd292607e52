* furl_hdrchain_large: staged-wake-up PMOS header, written by hand.
* strong header: 8 fingers of 1.0 um at L = 0.13 um (as furl_hdr_4).
* SLEEP_IN high turns the switch off.  SLEEP_OUT = SLEEP_IN through two
* inverters (daisy chain to the next header of a column).  The buffer runs on
* the true VDD (PMOS sources on the Metal2 VDD strap) and VSS, never on VDDV.
* PMOS bodies: the NWell, tied to VDD in the cell.  NMOS bodies: the substrate,
* tied to VSS in the cell (P+ tie at the right end), so no VNB pin.
.SUBCKT furl_hdrchain_large SLEEP_IN SLEEP_OUT VDD VDDV VSS
*.PININFO SLEEP_IN:I SLEEP_OUT:O VDD:B VDDV:B VSS:B
MP0 VDDV SLEEP_IN VDD VDD sg13_lv_pmos m=1 w=8u l=130n ng=8
MP1 n1 SLEEP_IN VDD VDD sg13_lv_pmos m=1 w=800n l=130n ng=1
MN1 n1 SLEEP_IN VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP2 SLEEP_OUT n1 VDD VDD sg13_lv_pmos m=1 w=800n l=130n ng=1
MN2 SLEEP_OUT n1 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
.ENDS
