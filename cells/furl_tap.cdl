* furl_tap: well tap, written by hand.  No devices: the NWell tie joins the
* NWell to the true VDD (Metal2 strap), the substrate tie joins the PWell to VSS.
* VDDV only passes through on its rail.
.SUBCKT furl_tap VDD VDDV VSS
*.PININFO VDD:B VDDV:B VSS:B
.ENDS
