* furl_dlhq_1: latch, Q follows D while GATE = 1; written by hand (not from layout).
* GB = !GATE; clocked inverter D -> qint (GATE = 1); qb = !qint; clocked
* feedback inverter qb -> qint (GATE = 0); Q = !qint.  Tapless: PMOS body VDD, NMOS body VNB.
.SUBCKT furl_dlhq_1 D GATE Q VDD VDDV VNB VSS
*.PININFO D:I GATE:I Q:O VDD:B VDDV:B VNB:B VSS:B
MPG GB GATE VDDV VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MNG GB GATE VSS VNB sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MPD na D VDDV VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MPT qint GB na VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MND nb D VSS VNB sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MNT qint GATE nb VNB sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MPF nc qb VDDV VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPFT qint GATE nc VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNF nd qb VSS VNB sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNFT qint GB nd VNB sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPB qb qint VDDV VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MNB qb qint VSS VNB sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MPQ Q qint VDDV VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
MNQ Q qint VSS VNB sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
