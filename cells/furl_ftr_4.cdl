* furl_ftr_4: NMOS footer switch x4, written by hand.
* x1 = 2.0 um of sg13_lv_nmos at L = 0.13 um; x4 = 8 um as 8 fingers of 1.0 um.
* NSLEEP high turns the switch on.  Drain on the virtual ground VSSV (the
* bottom rail of a footer-gated row), source on the true VSS (Metal2 straps),
* body (substrate, tied in the cell) on VSS.  VDDV only passes through.
.SUBCKT furl_ftr_4 NSLEEP VDDV VSS VSSV
*.PININFO NSLEEP:I VDDV:B VSS:B VSSV:B
MN0 VSSV NSLEEP VSS VSS sg13_lv_nmos m=1 w=8u l=130n ng=8
.ENDS
