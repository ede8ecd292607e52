* furl_tiehi: constant 1 on L_HI, written by hand (not from layout).
* L_HI is driven through the PMOS MP, never straight from a rail; MP's gate
* n1 is held at VSS by the diode-connected NMOS MN.  Tapless cell: PMOS body
* VDD (NWell), NMOS body VNB (substrate, tied to VSS by taps).
.SUBCKT furl_tiehi L_HI VDD VDDV VNB VSS
*.PININFO L_HI:O VDD:B VDDV:B VNB:B VSS:B
MP L_HI n1 VDDV VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
MN n1 n1 VSS VNB sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
.ENDS
