* furl_buf_4: buffer x4, written by hand (not from layout): an input
* inverter (two fingers each) driving a four-finger output inverter,
* A -> n1 -> Y.  Tapless cell: PMOS body VDD (NWell), NMOS body VNB
* (substrate, tied to VSS by taps).
.SUBCKT furl_buf_4 A Y VDD VDDV VNB VSS
*.PININFO A:I Y:O VDD:B VDDV:B VNB:B VSS:B
MN1 n1 A VSS VNB sg13_lv_nmos m=1 w=1.10u l=130.00n ng=2
MP1 n1 A VDDV VDD sg13_lv_pmos m=1 w=1.68u l=130.00n ng=2
MN2 Y n1 VSS VNB sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MP2 Y n1 VDDV VDD sg13_lv_pmos m=1 w=4.40u l=130.00n ng=4
.ENDS
