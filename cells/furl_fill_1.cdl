* furl_fill_1: filler, 1 site(s), written by hand.  No devices; rails pass through.
.SUBCKT furl_fill_1 VDDV VSS
*.PININFO VDDV:B VSS:B
.ENDS
