* furl_fill_4: filler, 4 site(s), written by hand.  No devices; rails pass through.
.SUBCKT furl_fill_4 VDDV VSS
*.PININFO VDDV:B VSS:B
.ENDS
