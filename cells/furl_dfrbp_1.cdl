* furl_dfrbp_1: D flip-flop, positive-edge CLK, active-low async RESET_B, Q and Q_N;
* written by hand (not from layout).  clkb = !CLK, Db = !D; master: clocked inverter
* Db -> m (CLK = 0), mb = !(m & RESET_B), clocked feedback mb -> m (CLK = 1); slave:
* clocked inverter mb -> s (CLK = 1), sb = !(s & RESET_B), clocked feedback sb -> s
* (CLK = 0); Q = !sb, Q_N = !s.  Tapless: PMOS body VDD, NMOS body VNB.
.SUBCKT furl_dfrbp_1 CLK D RESET_B Q Q_N VDD VDDV VNB VSS
*.PININFO CLK:I D:I RESET_B:I Q:O Q_N:O VDD:B VDDV:B VNB:B VSS:B
MPC clkb CLK VDDV VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MNC clkb CLK VSS VNB sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MPI Db D VDDV VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MNI Db D VSS VNB sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP1 a1 Db VDDV VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP2 m CLK a1 VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN1 b1 Db VSS VNB sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN2 m clkb b1 VNB sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP3 mb m VDDV VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP4 mb RESET_B VDDV VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN3 mb m c1 VNB sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN4 c1 RESET_B VSS VNB sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP5 a2 mb VDDV VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP6 m clkb a2 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN5 b2 mb VSS VNB sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN6 m CLK b2 VNB sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP7 a3 mb VDDV VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP8 s clkb a3 VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN7 b3 mb VSS VNB sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN8 s CLK b3 VNB sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP9 sb s VDDV VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP10 sb RESET_B VDDV VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN9 sb s c2 VNB sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN10 c2 RESET_B VSS VNB sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP11 a4 sb VDDV VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP12 s CLK a4 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN11 b4 sb VSS VNB sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN12 s clkb b4 VNB sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPQ Q sb VDDV VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
MNQ Q sb VSS VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPQN Q_N s VDDV VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
MNQN Q_N s VSS VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
