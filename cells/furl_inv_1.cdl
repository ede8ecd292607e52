* furl_inv_1: inverter, written by hand (not from layout).
* Tapless cell: the PMOS body is the NWell (VDD, the true supply, tied by
* taps); the NMOS body is the substrate, pin VNB, tied to VSS by taps.
.SUBCKT furl_inv_1 A Y VDD VDDV VNB VSS
*.PININFO A:I Y:O VDD:B VDDV:B VNB:B VSS:B
MN0 Y A VSS VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDDV VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
.ENDS
