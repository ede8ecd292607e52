* furl_aonbuf_1: always-on buffer x1, written by hand (not from layout): two
* inverters, A -> n1 -> X, sized as furl_buf_1, with every PMOS source on the
* true VDD (not VDDV: VDDV only passes through the cell).  Tapless cell:
* PMOS body VDD (NWell), NMOS body VNB (substrate, tied to VSS by taps).
.SUBCKT furl_aonbuf_1 A X VDD VDDV VNB VSS
*.PININFO A:I X:O VDD:B VDDV:B VNB:B VSS:B
MN1 n1 A VSS VNB sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP1 n1 A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN2 X n1 VSS VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 X n1 VDD VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
.ENDS
