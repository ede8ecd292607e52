* furl_xor2_1: X = A ^ B, written by hand (not from layout).
* net1 = !(A|B); X = !(net1 | (A&B)).  Tapless: PMOS body VDD, NMOS body VNB.
.SUBCKT furl_xor2_1 A B X VDD VDDV VNB VSS
*.PININFO A:I B:I X:O VDD:B VDDV:B VNB:B VSS:B
MP0 net6 A VDDV VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP1 net1 B net6 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP2 net5 A VDDV VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
MP4 net5 B VDDV VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
MP3 X net1 net5 VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
MN0 net1 A VSS VNB sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN1 net1 B VSS VNB sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN2 X net1 VSS VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 X B net3 VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 net3 A VSS VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
