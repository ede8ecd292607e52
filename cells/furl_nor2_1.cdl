* furl_nor2_1: Y = !(A+B), written by hand (not from layout).
* Series PMOS from VDDV through n1, parallel NMOS to VSS.  Tapless cell:
* PMOS body VDD (NWell), NMOS body VNB (substrate, tied to VSS by taps).
.SUBCKT furl_nor2_1 A B Y VDD VDDV VNB VSS
*.PININFO A:I B:I Y:O VDD:B VDDV:B VNB:B VSS:B
MPA n1 A VDDV VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
MPB Y B n1 VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
MNA Y A VSS VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNB Y B VSS VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
