* furl_fill_2: filler, 2 site(s), written by hand.  No devices; rails pass through.
.SUBCKT furl_fill_2 VDDV VSS
*.PININFO VDDV:B VSS:B
.ENDS
