VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO furl_tap
    CLASS CORE WELLTAP ;
    FOREIGN furl_tap 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.96 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.35 0 0.61 3.36 ; 
        END 
    END VDD 
    PIN VDDV 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 3.21 0.96 3.51 ; 
        END 
    END VDDV 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.15 0.96 0.15 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.33 0 0.63 0.805 ; 
            RECT 0.335 2.29 0.63 2.93 ; 
    END 
END furl_tap 
MACRO furl_fill_1
    CLASS CORE SPACER ;
    FOREIGN furl_fill_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.48 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN VDDV 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 3.21 0.48 3.51 ; 
        END 
    END VDDV 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.15 0.48 0.15 ; 
        END 
    END VSS 
END furl_fill_1 
MACRO furl_fill_2
    CLASS CORE SPACER ;
    FOREIGN furl_fill_2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.96 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN VDDV 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 3.21 0.96 3.51 ; 
        END 
    END VDDV 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.15 0.96 0.15 ; 
        END 
    END VSS 
END furl_fill_2 
MACRO furl_fill_4
    CLASS CORE SPACER ;
    FOREIGN furl_fill_4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.92 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN VDDV 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 3.21 1.92 3.51 ; 
        END 
    END VDDV 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.15 1.92 0.15 ; 
        END 
    END VSS 
END furl_fill_4 
MACRO furl_fill_8
    CLASS CORE SPACER ;
    FOREIGN furl_fill_8 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.84 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN VDDV 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 3.21 3.84 3.51 ; 
        END 
    END VDDV 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.15 3.84 0.15 ; 
        END 
    END VSS 
END furl_fill_8 
MACRO furl_endcap
    CLASS ENDCAP PRE ;
    FOREIGN furl_endcap 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.48 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN VDDV 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 3.21 0.48 3.51 ; 
        END 
    END VDDV 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.15 0.48 0.15 ; 
        END 
    END VSS 
END furl_endcap 
MACRO furl_inv_1
    CLASS CORE  ;
    FOREIGN furl_inv_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.44 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.35 1.46 0.6 1.84 ; 
        END 
    END A 
    PIN VDDV 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 3.21 1.44 3.51 ; 
        END 
    END VDDV 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.15 1.44 0.15 ; 
        END 
    END VSS 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.855 0.36 1.065 2.97 ; 
        END 
    END Y 
    OBS 
        LAYER Metal1 ;
            RECT 0.385 0 0.545 0.94 ; 
            RECT 0.385 2.03 0.545 3.36 ; 
    END 
END furl_inv_1 
MACRO furl_hdr_1
    CLASS CORE  ;
    FOREIGN furl_hdr_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.4 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN SLEEP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.21 1.49 1.605 1.87 ; 
        END 
    END SLEEP 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.35 0 0.61 3.36 ; 
        END 
    END VDD 
    PIN VDDV 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 3.21 2.4 3.51 ; 
        END 
    END VDDV 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.15 2.4 0.15 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.255 0.4 0.415 2.74 ; 
            RECT 0.255 0.4 1.945 1.25 ; 
            RECT 0.765 0.4 0.925 3.02 ; 
            RECT 1.275 2.08 1.435 3.36 ; 
            RECT 1.785 0.4 1.945 3.02 ; 
    END 
END furl_hdr_1 
MACRO furl_hdr_2
    CLASS CORE  ;
    FOREIGN furl_hdr_2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.36 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN SLEEP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.21 1.49 1.605 1.87 ; 
        END 
    END SLEEP 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.35 0 0.61 3.36 ; 
                RECT 2.27 0 2.53 3.36 ; 
        END 
    END VDD 
    PIN VDDV 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 3.21 3.36 3.51 ; 
        END 
    END VDDV 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.15 3.36 0.15 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.255 0.4 0.415 2.74 ; 
            RECT 0.255 0.4 2.965 1.25 ; 
            RECT 0.765 0.4 0.925 3.02 ; 
            RECT 1.275 2.08 1.435 3.36 ; 
            RECT 1.785 0.4 1.945 3.02 ; 
            RECT 2.295 2.08 2.455 3.36 ; 
            RECT 2.805 0.4 2.965 3.02 ; 
    END 
END furl_hdr_2 
MACRO furl_hdr_4
    CLASS CORE  ;
    FOREIGN furl_hdr_4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 5.28 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN SLEEP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.145 1.49 3.59 1.87 ; 
        END 
    END SLEEP 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.35 0 0.61 3.36 ; 
                RECT 2.27 0 2.53 3.36 ; 
                RECT 4.19 0 4.45 3.36 ; 
        END 
    END VDD 
    PIN VDDV 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 3.21 5.28 3.51 ; 
        END 
    END VDDV 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.15 5.28 0.15 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.255 0.4 0.415 2.74 ; 
            RECT 0.255 0.4 5.005 1.25 ; 
            RECT 0.765 0.4 0.925 3.02 ; 
            RECT 1.275 2.08 1.435 3.36 ; 
            RECT 1.785 0.4 1.945 3.02 ; 
            RECT 2.295 2.08 2.455 3.36 ; 
            RECT 2.805 0.4 2.965 3.02 ; 
            RECT 3.315 2.08 3.475 3.36 ; 
            RECT 3.825 0.4 3.985 3.02 ; 
            RECT 4.335 2.08 4.495 3.36 ; 
            RECT 4.845 0.4 5.005 3.02 ; 
    END 
END furl_hdr_4 
MACRO furl_hdr_8
    CLASS CORE  ;
    FOREIGN furl_hdr_8 0 0 ;
    ORIGIN 0 0 ;
    SIZE 9.6 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN SLEEP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.145 1.49 3.59 1.87 ; 
        END 
    END SLEEP 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.35 0 0.61 3.36 ; 
                RECT 2.27 0 2.53 3.36 ; 
                RECT 4.19 0 4.45 3.36 ; 
                RECT 6.11 0 6.37 3.36 ; 
                RECT 8.03 0 8.29 3.36 ; 
        END 
    END VDD 
    PIN VDDV 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 3.21 9.6 3.51 ; 
        END 
    END VDDV 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.15 9.6 0.15 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.255 0.4 0.415 2.74 ; 
            RECT 0.255 0.4 9.085 1.25 ; 
            RECT 0.765 0.4 0.925 3.02 ; 
            RECT 1.275 2.08 1.435 3.36 ; 
            RECT 1.785 0.4 1.945 3.02 ; 
            RECT 2.295 2.08 2.455 3.36 ; 
            RECT 2.805 0.4 2.965 3.02 ; 
            RECT 3.315 2.08 3.475 3.36 ; 
            RECT 3.825 0.4 3.985 3.02 ; 
            RECT 4.335 2.08 4.495 3.36 ; 
            RECT 4.845 0.4 5.005 3.02 ; 
            RECT 5.355 2.08 5.515 3.36 ; 
            RECT 5.865 0.4 6.025 3.02 ; 
            RECT 6.375 2.08 6.535 3.36 ; 
            RECT 6.885 0.4 7.045 3.02 ; 
            RECT 7.395 2.08 7.555 3.36 ; 
            RECT 7.905 0.4 8.065 3.02 ; 
            RECT 8.415 2.08 8.575 3.36 ; 
            RECT 8.925 0.4 9.085 3.02 ; 
    END 
END furl_hdr_8 
MACRO furl_hdr_16
    CLASS CORE  ;
    FOREIGN furl_hdr_16 0 0 ;
    ORIGIN 0 0 ;
    SIZE 17.76 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN SLEEP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 10.33 1.49 10.785 1.87 ; 
        END 
    END SLEEP 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.35 0 0.61 3.36 ; 
                RECT 2.27 0 2.53 3.36 ; 
                RECT 4.19 0 4.45 3.36 ; 
                RECT 6.11 0 6.37 3.36 ; 
                RECT 8.03 0 8.29 3.36 ; 
                RECT 9.95 0 10.21 3.36 ; 
                RECT 11.87 0 12.13 3.36 ; 
                RECT 13.79 0 14.05 3.36 ; 
                RECT 15.71 0 15.97 3.36 ; 
        END 
    END VDD 
    PIN VDDV 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 3.21 17.76 3.51 ; 
        END 
    END VDDV 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.15 17.76 0.15 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.255 0.4 0.415 2.74 ; 
            RECT 0.255 0.4 17.245 1.25 ; 
            RECT 0.765 0.4 0.925 3.02 ; 
            RECT 1.275 2.08 1.435 3.36 ; 
            RECT 1.785 0.4 1.945 3.02 ; 
            RECT 2.295 2.08 2.455 3.36 ; 
            RECT 2.805 0.4 2.965 3.02 ; 
            RECT 3.315 2.08 3.475 3.36 ; 
            RECT 3.825 0.4 3.985 3.02 ; 
            RECT 4.335 2.08 4.495 3.36 ; 
            RECT 4.845 0.4 5.005 3.02 ; 
            RECT 5.355 2.08 5.515 3.36 ; 
            RECT 5.865 0.4 6.025 3.02 ; 
            RECT 6.375 2.08 6.535 3.36 ; 
            RECT 6.885 0.4 7.045 3.02 ; 
            RECT 7.395 2.08 7.555 3.36 ; 
            RECT 7.905 0.4 8.065 3.02 ; 
            RECT 8.415 2.08 8.575 3.36 ; 
            RECT 8.925 0.4 9.085 3.02 ; 
            RECT 9.435 2.08 9.595 3.36 ; 
            RECT 9.945 0.4 10.105 3.02 ; 
            RECT 10.455 2.08 10.615 3.36 ; 
            RECT 10.965 0.4 11.125 3.02 ; 
            RECT 11.475 2.08 11.635 3.36 ; 
            RECT 11.985 0.4 12.145 3.02 ; 
            RECT 12.495 2.08 12.655 3.36 ; 
            RECT 13.005 0.4 13.165 3.02 ; 
            RECT 13.515 2.08 13.675 3.36 ; 
            RECT 14.025 0.4 14.185 3.02 ; 
            RECT 14.535 2.08 14.695 3.36 ; 
            RECT 15.045 0.4 15.205 3.02 ; 
            RECT 15.555 2.08 15.715 3.36 ; 
            RECT 16.065 0.4 16.225 3.02 ; 
            RECT 16.575 2.08 16.735 3.36 ; 
            RECT 17.085 0.4 17.245 3.02 ; 
    END 
END furl_hdr_16 
MACRO furl_ftr_2
    CLASS CORE  ;
    FOREIGN furl_ftr_2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.36 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN NSLEEP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.21 1.49 1.605 1.87 ; 
        END 
    END NSLEEP 
    PIN VDDV 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 3.21 3.36 3.51 ; 
        END 
    END VDDV 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.35 0 0.61 3.36 ; 
                RECT 2.27 0 2.53 3.36 ; 
        END 
    END VSS 
    PIN VSSV 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.15 3.36 0.15 ; 
        END 
    END VSSV 
    OBS 
        LAYER Metal1 ;
            RECT 0.255 0.335 0.415 2.96 ; 
            RECT 0.255 2.11 2.965 2.96 ; 
            RECT 0.765 0.49 0.925 2.96 ; 
            RECT 1.275 0 1.435 1.24 ; 
            RECT 1.785 0.49 1.945 2.96 ; 
            RECT 2.295 0 2.455 1.24 ; 
            RECT 2.805 0.49 2.965 2.96 ; 
    END 
END furl_ftr_2 
MACRO furl_ftr_4
    CLASS CORE  ;
    FOREIGN furl_ftr_4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 5.28 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN NSLEEP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.145 1.49 3.59 1.87 ; 
        END 
    END NSLEEP 
    PIN VDDV 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 3.21 5.28 3.51 ; 
        END 
    END VDDV 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.35 0 0.61 3.36 ; 
                RECT 2.27 0 2.53 3.36 ; 
                RECT 4.19 0 4.45 3.36 ; 
        END 
    END VSS 
    PIN VSSV 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.15 5.28 0.15 ; 
        END 
    END VSSV 
    OBS 
        LAYER Metal1 ;
            RECT 0.255 0.335 0.415 2.96 ; 
            RECT 0.255 2.11 5.005 2.96 ; 
            RECT 0.765 0.49 0.925 2.96 ; 
            RECT 1.275 0 1.435 1.24 ; 
            RECT 1.785 0.49 1.945 2.96 ; 
            RECT 2.295 0 2.455 1.24 ; 
            RECT 2.805 0.49 2.965 2.96 ; 
            RECT 3.315 0 3.475 1.24 ; 
            RECT 3.825 0.49 3.985 2.96 ; 
            RECT 4.335 0 4.495 1.24 ; 
            RECT 4.845 0.49 5.005 2.96 ; 
    END 
END furl_ftr_4 
MACRO furl_ftr_8
    CLASS CORE  ;
    FOREIGN furl_ftr_8 0 0 ;
    ORIGIN 0 0 ;
    SIZE 9.6 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN NSLEEP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.145 1.49 3.59 1.87 ; 
        END 
    END NSLEEP 
    PIN VDDV 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 3.21 9.6 3.51 ; 
        END 
    END VDDV 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.35 0 0.61 3.36 ; 
                RECT 2.27 0 2.53 3.36 ; 
                RECT 4.19 0 4.45 3.36 ; 
                RECT 6.11 0 6.37 3.36 ; 
                RECT 8.03 0 8.29 3.36 ; 
        END 
    END VSS 
    PIN VSSV 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.15 9.6 0.15 ; 
        END 
    END VSSV 
    OBS 
        LAYER Metal1 ;
            RECT 0.255 0.335 0.415 2.96 ; 
            RECT 0.255 2.11 9.085 2.96 ; 
            RECT 0.765 0.49 0.925 2.96 ; 
            RECT 1.275 0 1.435 1.24 ; 
            RECT 1.785 0.49 1.945 2.96 ; 
            RECT 2.295 0 2.455 1.24 ; 
            RECT 2.805 0.49 2.965 2.96 ; 
            RECT 3.315 0 3.475 1.24 ; 
            RECT 3.825 0.49 3.985 2.96 ; 
            RECT 4.335 0 4.495 1.24 ; 
            RECT 4.845 0.49 5.005 2.96 ; 
            RECT 5.355 0 5.515 1.24 ; 
            RECT 5.865 0.49 6.025 2.96 ; 
            RECT 6.375 0 6.535 1.24 ; 
            RECT 6.885 0.49 7.045 2.96 ; 
            RECT 7.395 0 7.555 1.24 ; 
            RECT 7.905 0.49 8.065 2.96 ; 
            RECT 8.415 0 8.575 1.24 ; 
            RECT 8.925 0.49 9.085 2.96 ; 
    END 
END furl_ftr_8 
END LIBRARY 

