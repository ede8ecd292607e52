* furl_fill_8: filler, 8 site(s), written by hand.  No devices; rails pass through.
.SUBCKT furl_fill_8 VDDV VSS
*.PININFO VDDV:B VSS:B
.ENDS
