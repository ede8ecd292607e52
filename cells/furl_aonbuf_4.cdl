* furl_aonbuf_4: always-on buffer x4, written by hand (not from layout): two
* inverters, A -> n1 -> X, sized as furl_buf_4, with every PMOS source on the
* true VDD (not VDDV: VDDV only passes through the cell).  Tapless cell:
* PMOS body VDD (NWell), NMOS body VNB (substrate, tied to VSS by taps).
.SUBCKT furl_aonbuf_4 A X VDD VDDV VNB VSS
*.PININFO A:I X:O VDD:B VDDV:B VNB:B VSS:B
MN1 n1 A VSS VNB sg13_lv_nmos m=1 w=1.10u l=130.00n ng=2
MP1 n1 A VDD VDD sg13_lv_pmos m=1 w=1.68u l=130.00n ng=2
MN2 X n1 VSS VNB sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MP2 X n1 VDD VDD sg13_lv_pmos m=1 w=4.40u l=130.00n ng=4
.ENDS
