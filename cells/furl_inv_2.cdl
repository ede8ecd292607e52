* furl_inv_2: inverter x2, written by hand (not from layout).
* Tapless cell: the PMOS body is the NWell (VDD, the true supply, tied by
* taps); the NMOS body is the substrate, pin VNB, tied to VSS by taps.
* Each device is two fingers around one shared output drain.
.SUBCKT furl_inv_2 A Y VDD VDDV VNB VSS
*.PININFO A:I Y:O VDD:B VDDV:B VNB:B VSS:B
MN0 Y A VSS VNB sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP0 Y A VDDV VDD sg13_lv_pmos m=1 w=2.20u l=130.00n ng=2
.ENDS
