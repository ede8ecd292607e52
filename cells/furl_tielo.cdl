* furl_tielo: constant 0 on L_LO, written by hand (not from layout).
* L_LO is driven through the NMOS MN, never straight from a rail; MN's gate
* n1 is held at VDDV by the diode-connected PMOS MP.  Tapless cell: PMOS
* body VDD (NWell), NMOS body VNB (substrate, tied to VSS by taps).
.SUBCKT furl_tielo L_LO VDD VDDV VNB VSS
*.PININFO L_LO:O VDD:B VDDV:B VNB:B VSS:B
MP n1 n1 VDDV VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN L_LO n1 VSS VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
