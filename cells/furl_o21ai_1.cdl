* furl_o21ai_1: Y = !((A1|A2)&B1), written by hand (not from layout).
* PMOS A1-A2 in series (n1) from VDDV, B1 parallel; NMOS A1||A2 from VSS to n2, B1 from n2 to Y.
* Tapless: PMOS body VDD, NMOS body VNB.
.SUBCKT furl_o21ai_1 A1 A2 B1 Y VDD VDDV VNB VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VDDV:B VNB:B VSS:B
MPA1 n1 A1 VDDV VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
MPA2 Y A2 n1 VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
MPB1 Y B1 VDDV VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
MNA1 n2 A1 VSS VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNA2 n2 A2 VSS VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNB1 Y B1 n2 VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
