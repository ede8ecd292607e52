* furl_nand2_1: Y = !(A.B), written by hand (not from layout).
* Parallel PMOS from VDDV, series NMOS to VSS through n1.  Tapless cell:
* PMOS body VDD (NWell), NMOS body VNB (substrate, tied to VSS by taps).
.SUBCKT furl_nand2_1 A B Y VDD VDDV VNB VSS
*.PININFO A:I B:I Y:O VDD:B VDDV:B VNB:B VSS:B
MPA Y A VDDV VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
MPB Y B VDDV VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
MNA Y A n1 VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNB n1 B VSS VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
