* furl_endcap: row end, written by hand.  No devices; rails pass through.
.SUBCKT furl_endcap VDDV VSS
*.PININFO VDDV:B VSS:B
.ENDS
