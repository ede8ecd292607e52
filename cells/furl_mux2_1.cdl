* furl_mux2_1: X = S ? A1 : A0, written by hand (not from layout).
* NAND-NAND: Sb = !S, n0 = !(A0&Sb), n1 = !(A1&S), X = !(n0&n1).
* Tapless: PMOS body VDD, NMOS body VNB.
.SUBCKT furl_mux2_1 A0 A1 S X VDD VDDV VNB VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VDDV:B VNB:B VSS:B
MPI Sb S VDDV VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MNI Sb S VSS VNB sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP0A n0 A0 VDDV VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
MP0S n0 Sb VDDV VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
MN0A n0 A0 m0 VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN0S m0 Sb VSS VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1A n1 A1 VDDV VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
MP1S n1 S VDDV VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
MN1A n1 A1 m1 VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1S m1 S VSS VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPX0 X n0 VDDV VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
MPX1 X n1 VDDV VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
MNX0 X n0 m2 VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNX1 m2 n1 VSS VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
