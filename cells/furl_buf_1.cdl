* furl_buf_1: buffer, written by hand (not from layout): two inverters,
* A -> n1 -> Y.  Tapless cell: PMOS body VDD (NWell), NMOS body VNB
* (substrate, tied to VSS by taps).
.SUBCKT furl_buf_1 A Y VDD VDDV VNB VSS
*.PININFO A:I Y:O VDD:B VDDV:B VNB:B VSS:B
MN1 n1 A VSS VNB sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP1 n1 A VDDV VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN2 Y n1 VSS VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 Y n1 VDDV VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
.ENDS
