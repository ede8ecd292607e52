* furl_inv_4: inverter x4, written by hand (not from layout).
* Tapless cell: PMOS body VDD (NWell), NMOS body VNB (substrate, tied to VSS
* by taps).  Each device is four fingers around two shared output drains.
.SUBCKT furl_inv_4 A Y VDD VDDV VNB VSS
*.PININFO A:I Y:O VDD:B VDDV:B VNB:B VSS:B
MN0 Y A VSS VNB sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MP0 Y A VDDV VDD sg13_lv_pmos m=1 w=4.40u l=130.00n ng=4
.ENDS
