* furl_decap_8: decoupling capacitor between VDDV and VSS, written by hand
* (not from layout): two MOS capacitors.  MP: gate on VSS over a channel
* whose source and drain are VDDV; MN: gate on VDDV over a VSS channel.
* Tapless cell: PMOS body VDD (NWell), NMOS body VNB (substrate, tied to VSS
* by taps).
.SUBCKT furl_decap_8 VDD VDDV VNB VSS
*.PININFO VDD:B VDDV:B VNB:B VSS:B
MP VDDV VSS VDDV VDD sg13_lv_pmos m=1 w=1.10u l=1.24u ng=1
MN VSS VDDV VSS VNB sg13_lv_nmos m=1 w=1.06u l=1.24u ng=1
.ENDS
