* furl_xnor2_1: Y = !(A ^ B), written by hand (not from layout).
* net1 = !(A&B); Y = !(net1 & (A|B)).  Tapless: PMOS body VDD, NMOS body VNB.
.SUBCKT furl_xnor2_1 A B Y VDD VDDV VNB VSS
*.PININFO A:I B:I Y:O VDD:B VDDV:B VNB:B VSS:B
MP0 net1 A VDDV VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP1 net1 B VDDV VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP2 net4 A VDDV VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
MP3 Y B net4 VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
MP4 Y net1 VDDV VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
MN0 net1 B net2 VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 net2 A VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 net3 A VSS VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 net3 B VSS VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 Y net1 net3 VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
