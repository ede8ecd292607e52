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
                RECT 0.35 0.21 0.61 3.15 ; 
                RECT 2.27 0.21 2.53 3.15 ; 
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
                RECT 0.35 0.21 0.61 3.15 ; 
                RECT 2.27 0.21 2.53 3.15 ; 
                RECT 4.19 0.21 4.45 3.15 ; 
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
                RECT 0.35 0.21 0.61 3.15 ; 
                RECT 2.27 0.21 2.53 3.15 ; 
                RECT 4.19 0.21 4.45 3.15 ; 
                RECT 6.11 0.21 6.37 3.15 ; 
                RECT 8.03 0.21 8.29 3.15 ; 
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
MACRO furl_hdrchain_small
    CLASS CORE  ;
    FOREIGN furl_hdrchain_small 0 0 ;
    ORIGIN 0 0 ;
    SIZE 5.28 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN SLEEP_IN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.62 1.49 1.995 1.87 ; 
        END 
    END SLEEP_IN 
    PIN SLEEP_OUT 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.23 0.95 4.39 2.65 ; 
        END 
    END SLEEP_OUT 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.35 0 0.61 3.36 ; 
                RECT 2.27 0 2.53 3.36 ; 
                RECT 2.27 2.25 3.81 2.45 ; 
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
            RECT 0.255 0.4 2.725 1.25 ; 
            RECT 0.765 0.4 0.925 3.02 ; 
            RECT 1.665 2.08 1.825 3.36 ; 
            RECT 2.565 0.4 2.725 3.02 ; 
            RECT 3.075 0.95 3.235 2.65 ; 
            RECT 3.075 1.58 4.05 1.78 ; 
            RECT 3.56 2.205 3.77 2.495 ; 
            RECT 3.585 0 3.745 1.21 ; 
            RECT 3.585 2.05 3.745 2.65 ; 
            RECT 4.74 0 4.9 0.945 ; 
    END 
END furl_hdrchain_small 
MACRO furl_hdrchain_large
    CLASS CORE  ;
    FOREIGN furl_hdrchain_large 0 0 ;
    ORIGIN 0 0 ;
    SIZE 7.68 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN SLEEP_IN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.145 1.49 3.59 1.87 ; 
        END 
    END SLEEP_IN 
    PIN SLEEP_OUT 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.51 0.95 6.67 2.65 ; 
        END 
    END SLEEP_OUT 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.35 0 0.61 3.36 ; 
                RECT 2.27 0 2.53 3.36 ; 
                RECT 4.19 0 4.45 3.36 ; 
                RECT 4.19 2.25 6.09 2.45 ; 
        END 
    END VDD 
    PIN VDDV 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 3.21 7.68 3.51 ; 
        END 
    END VDDV 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.15 7.68 0.15 ; 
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
            RECT 5.355 0.95 5.515 2.65 ; 
            RECT 5.355 1.58 6.33 1.78 ; 
            RECT 5.84 2.205 6.05 2.495 ; 
            RECT 5.865 0 6.025 1.21 ; 
            RECT 5.865 2.05 6.025 2.65 ; 
            RECT 7.02 0 7.18 0.945 ; 
    END 
END furl_hdrchain_large 
MACRO furl_a21oi_1
    CLASS CORE  ;
    FOREIGN furl_a21oi_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.36 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.335 1.535 1.545 1.825 ; 
                RECT 1.36 1.6 1.76 1.76 ; 
                RECT 1.55 1.6 1.81 1.76 ; 
            LAYER Metal2 ;
                RECT 1.34 1.16 1.54 1.78 ; 
                RECT 1.34 1.535 1.54 1.825 ; 
                RECT 1.34 1.825 1.54 1.88 ; 
        END 
    END A1 
    PIN A2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.855 1.535 1.065 1.825 ; 
                RECT 0.87 1.6 1.13 1.76 ; 
                RECT 0.87 1.6 1.13 1.885 ; 
                RECT 0.88 1.6 1.08 1.76 ; 
            LAYER Metal2 ;
                RECT 0.86 1.16 1.06 1.78 ; 
                RECT 0.86 1.535 1.06 1.825 ; 
                RECT 0.86 1.825 1.06 1.88 ; 
        END 
    END A2 
    PIN B1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.11 1.6 2.48 1.76 ; 
                RECT 2.23 1.6 2.49 1.76 ; 
                RECT 2.28 1.6 2.48 1.76 ; 
                RECT 2.295 1.535 2.505 1.825 ; 
            LAYER Metal2 ;
                RECT 2.3 1.16 2.5 1.78 ; 
                RECT 2.3 1.535 2.5 1.825 ; 
                RECT 2.3 1.825 2.5 1.88 ; 
        END 
    END B1 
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
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.94 0.33 2.1 0.93 ; 
                RECT 1.94 0.76 2.44 0.92 ; 
                RECT 2.28 0.76 2.44 1.34 ; 
                RECT 2.28 1.18 2.96 1.34 ; 
                RECT 2.62 2.02 2.96 2.18 ; 
                RECT 2.62 2.09 2.78 3.03 ; 
                RECT 2.62 2.44 2.96 2.6 ; 
                RECT 2.775 1.955 2.985 2.245 ; 
                RECT 2.775 2.245 2.985 2.375 ; 
                RECT 2.775 2.375 2.985 2.665 ; 
                RECT 2.8 1.18 2.96 2.18 ; 
        END 
    END Y 
    OBS 
        LAYER Metal1 ;
            RECT 0.4 1.18 0.56 2.18 ; 
            RECT 0.4 1.18 2 1.34 ; 
            RECT 0.4 2.02 0.74 2.18 ; 
            RECT 0.58 0 0.74 0.89 ; 
            RECT 0.58 2.09 0.74 3.03 ; 
            RECT 1.26 2.09 1.42 3.36 ; 
            RECT 1.815 1.115 2.025 1.405 ; 
            RECT 1.815 1.955 2.025 2.245 ; 
            RECT 1.84 2.02 2.1 2.18 ; 
            RECT 1.94 2.09 2.1 3.03 ; 
            RECT 2.62 0 2.78 0.89 ; 
        LAYER Metal2 ;
            RECT 1.82 1.115 2.02 1.405 ; 
            RECT 1.82 1.16 2.02 2.2 ; 
            RECT 1.82 1.955 2.02 2.245 ; 
    END 
END furl_a21oi_1 
MACRO furl_buf_1
    CLASS CORE  ;
    FOREIGN furl_buf_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.4 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.815 1.6 1.075 1.76 ; 
                RECT 0.855 1.535 1.065 1.825 ; 
                RECT 0.855 1.825 1.065 1.955 ; 
                RECT 0.855 1.955 1.065 2.245 ; 
                RECT 0.865 1.6 1.04 1.76 ; 
                RECT 0.88 1.6 1.04 2.18 ; 
        END 
    END A 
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
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.63 0.33 1.79 0.93 ; 
                RECT 1.63 0.76 2 0.92 ; 
                RECT 1.63 2.02 2 2.18 ; 
                RECT 1.63 2.09 1.79 3.03 ; 
                RECT 1.63 2.44 2 2.6 ; 
                RECT 1.72 2.245 1.88 2.375 ; 
                RECT 1.79 0.76 1.84 0.93 ; 
                RECT 1.79 2.085 1.815 2.245 ; 
                RECT 1.79 2.23 1.815 2.39 ; 
                RECT 1.79 2.375 1.815 2.665 ; 
                RECT 1.815 1.955 2.025 2.245 ; 
                RECT 1.815 2.245 2.025 2.375 ; 
                RECT 1.815 2.375 2.025 2.665 ; 
                RECT 1.84 0.76 2 2.18 ; 
        END 
    END Y 
    OBS 
        LAYER Metal1 ;
            RECT 0.4 0.34 0.56 2.6 ; 
            RECT 0.4 0.34 0.77 0.5 ; 
            RECT 0.4 1.18 1.535 1.34 ; 
            RECT 0.4 2.44 0.77 2.6 ; 
            RECT 0.56 0.34 0.61 0.59 ; 
            RECT 0.56 2.43 0.61 2.6 ; 
            RECT 0.61 0.33 0.77 0.59 ; 
            RECT 0.61 2.43 0.77 3.03 ; 
            RECT 1.12 0 1.28 0.55 ; 
            RECT 1.12 2.43 1.28 3.36 ; 
            RECT 1.325 1.6 1.585 1.76 ; 
            RECT 1.375 1.18 1.535 1.76 ; 
    END 
END furl_buf_1 
MACRO furl_buf_4
    CLASS CORE  ;
    FOREIGN furl_buf_4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 4.32 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.375 1.115 0.585 1.405 ; 
                RECT 0.375 1.405 0.585 1.535 ; 
                RECT 0.375 1.535 0.585 1.825 ; 
                RECT 0.4 1.18 0.56 1.76 ; 
                RECT 0.4 1.6 0.785 1.76 ; 
                RECT 0.575 1.6 0.835 1.76 ; 
        END 
    END A 
    PIN VDDV 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 3.21 4.32 3.51 ; 
        END 
    END VDDV 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.15 4.32 0.15 ; 
        END 
    END VSS 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.815 1.955 2.025 2.245 ; 
                RECT 1.84 2.02 2.48 2.18 ; 
                RECT 2.025 2.085 2.155 2.245 ; 
                RECT 2.155 0.33 2.315 0.93 ; 
                RECT 2.155 0.76 2.48 0.92 ; 
                RECT 2.155 2.09 2.315 3.03 ; 
                RECT 2.295 1.535 2.505 1.825 ; 
                RECT 2.315 0.76 2.32 0.93 ; 
                RECT 2.32 0.76 2.48 2.18 ; 
                RECT 2.32 1.18 3.335 1.34 ; 
                RECT 3.175 0.33 3.335 0.93 ; 
                RECT 3.175 0.76 3.335 2.18 ; 
                RECT 3.175 2.09 3.335 3.03 ; 
        END 
    END Y 
    OBS 
        LAYER Metal1 ;
            RECT 0.625 0 0.785 0.55 ; 
            RECT 0.625 2.43 0.785 3.36 ; 
            RECT 1.135 0.33 1.295 0.59 ; 
            RECT 1.135 0.34 1.295 2.6 ; 
            RECT 1.135 1.6 2.06 1.76 ; 
            RECT 1.135 2.43 1.295 3.03 ; 
            RECT 1.645 0 1.805 0.55 ; 
            RECT 1.645 2.43 1.805 3.36 ; 
            RECT 1.85 1.6 2.11 1.76 ; 
            RECT 2.665 0 2.825 0.89 ; 
            RECT 2.665 2.09 2.825 3.36 ; 
            RECT 3.685 0 3.845 0.89 ; 
            RECT 3.685 2.09 3.845 3.36 ; 
    END 
END furl_buf_4 
MACRO furl_decap_4
    CLASS CORE SPACER ;
    FOREIGN furl_decap_4 0 0 ;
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
    OBS 
        LAYER Metal1 ;
            RECT 0.255 2.09 0.415 3.36 ; 
            RECT 0.535 1.6 0.795 1.76 ; 
            RECT 0.585 0.76 0.745 1.76 ; 
            RECT 0.585 0.76 1.04 0.92 ; 
            RECT 0.745 0.76 0.915 1.23 ; 
            RECT 0.915 0 1.075 1.23 ; 
            RECT 0.915 2.02 1.405 2.18 ; 
            RECT 0.915 2.09 1.075 3.36 ; 
            RECT 1.195 1.6 1.455 1.76 ; 
            RECT 1.245 1.6 1.405 2.18 ; 
            RECT 1.575 0 1.735 1.23 ; 
    END 
END furl_decap_4 
MACRO furl_decap_8
    CLASS CORE SPACER ;
    FOREIGN furl_decap_8 0 0 ;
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
    OBS 
        LAYER Metal1 ;
            RECT 0.255 2.09 0.415 3.36 ; 
            RECT 1.015 1.6 1.275 1.76 ; 
            RECT 1.065 0.76 1.225 1.76 ; 
            RECT 1.065 0.76 2 0.92 ; 
            RECT 1.875 0 2.035 1.23 ; 
            RECT 1.875 1.6 2.035 2.18 ; 
            RECT 1.875 1.6 2.845 1.76 ; 
            RECT 1.875 2.09 2.035 3.36 ; 
            RECT 2.635 1.6 2.895 1.76 ; 
            RECT 3.495 0 3.655 1.23 ; 
    END 
END furl_decap_8 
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
                RECT 0.845 1.6 1.105 1.76 ; 
                RECT 0.855 1.115 1.065 1.405 ; 
                RECT 0.855 1.405 1.065 1.535 ; 
                RECT 0.855 1.535 1.065 1.825 ; 
                RECT 0.88 1.18 1.04 1.76 ; 
                RECT 0.88 1.6 1.055 1.76 ; 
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
                RECT 0.375 1.955 0.585 2.245 ; 
                RECT 0.375 2.245 0.585 2.375 ; 
                RECT 0.375 2.375 0.585 2.665 ; 
                RECT 0.385 0.33 0.545 0.93 ; 
                RECT 0.385 0.76 0.545 2.18 ; 
                RECT 0.385 2.02 0.56 2.18 ; 
                RECT 0.385 2.09 0.545 3.03 ; 
                RECT 0.385 2.44 0.56 2.6 ; 
        END 
    END Y 
    OBS 
        LAYER Metal1 ;
            RECT 0.895 0 1.055 0.89 ; 
            RECT 0.895 2.09 1.055 3.36 ; 
    END 
END furl_inv_1 
MACRO furl_inv_2
    CLASS CORE  ;
    FOREIGN furl_inv_2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.92 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.32 1.6 0.58 1.76 ; 
                RECT 0.37 1.425 0.56 1.76 ; 
                RECT 0.37 1.6 0.56 1.76 ; 
                RECT 0.375 1.535 0.585 1.825 ; 
                RECT 1.335 1.535 1.545 1.825 ; 
                RECT 1.34 1.6 1.6 1.76 ; 
                RECT 1.36 1.425 1.55 1.76 ; 
                RECT 1.36 1.6 1.55 1.76 ; 
        END 
    END A 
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
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.855 1.955 1.065 2.245 ; 
                RECT 0.855 2.245 1.065 2.375 ; 
                RECT 0.855 2.375 1.065 2.665 ; 
                RECT 0.88 0.33 1.04 0.93 ; 
                RECT 0.88 0.76 1.04 2.18 ; 
                RECT 0.88 2.09 1.04 3.03 ; 
        END 
    END Y 
    OBS 
        LAYER Metal1 ;
            RECT 0.37 0 0.53 0.89 ; 
            RECT 0.37 2.09 0.53 3.36 ; 
            RECT 1.39 0 1.55 0.89 ; 
            RECT 1.39 2.09 1.55 3.36 ; 
    END 
END furl_inv_2 
MACRO furl_inv_4
    CLASS CORE  ;
    FOREIGN furl_inv_4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.88 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.29 1.6 0.55 1.76 ; 
                RECT 0.34 1.6 0.56 1.76 ; 
                RECT 0.34 1.6 0.56 1.89 ; 
                RECT 0.375 1.535 0.585 1.825 ; 
                RECT 1.31 1.6 1.57 1.76 ; 
                RECT 1.31 1.6 1.57 1.895 ; 
                RECT 1.335 1.535 1.545 1.825 ; 
        END 
    END A 
    PIN VDDV 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 3.21 2.88 3.51 ; 
        END 
    END VDDV 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.15 2.88 0.15 ; 
        END 
    END VSS 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.85 0.33 1.01 0.93 ; 
                RECT 0.85 0.76 1.01 2.18 ; 
                RECT 0.85 1.18 2.03 1.34 ; 
                RECT 0.85 2.02 1.04 2.18 ; 
                RECT 0.85 2.09 1.01 3.03 ; 
                RECT 0.855 1.955 1.065 2.245 ; 
                RECT 1.815 1.115 2.025 1.405 ; 
                RECT 1.87 0.33 2.03 0.93 ; 
                RECT 1.87 0.76 2.03 2.18 ; 
                RECT 1.87 2.09 2.03 3.03 ; 
        END 
    END Y 
    OBS 
        LAYER Metal1 ;
            RECT 0.34 0 0.5 0.89 ; 
            RECT 0.34 2.09 0.5 3.36 ; 
            RECT 1.36 0 1.52 0.89 ; 
            RECT 1.36 2.09 1.52 3.36 ; 
            RECT 2.38 0 2.54 0.89 ; 
            RECT 2.38 2.09 2.54 3.36 ; 
    END 
END furl_inv_4 
MACRO furl_nand2_1
    CLASS CORE  ;
    FOREIGN furl_nand2_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.92 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.32 1.6 0.58 1.76 ; 
                RECT 0.37 1.6 0.56 1.76 ; 
                RECT 0.375 1.115 0.585 1.405 ; 
                RECT 0.375 1.405 0.585 1.535 ; 
                RECT 0.375 1.535 0.585 1.825 ; 
                RECT 0.4 1.18 0.56 1.76 ; 
        END 
    END A 
    PIN B 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.335 1.115 1.545 1.405 ; 
                RECT 1.335 1.405 1.545 1.535 ; 
                RECT 1.335 1.535 1.545 1.825 ; 
                RECT 1.34 1.6 1.6 1.76 ; 
                RECT 1.36 1.18 1.52 1.76 ; 
                RECT 1.36 1.6 1.55 1.76 ; 
        END 
    END B 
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
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.37 0.33 0.53 0.93 ; 
                RECT 0.37 0.76 1.04 0.92 ; 
                RECT 0.855 1.955 1.065 2.245 ; 
                RECT 0.855 2.245 1.065 2.375 ; 
                RECT 0.855 2.375 1.065 2.665 ; 
                RECT 0.88 0.76 1.04 2.18 ; 
                RECT 0.88 2.09 1.04 3.03 ; 
        END 
    END Y 
    OBS 
        LAYER Metal1 ;
            RECT 0.37 2.09 0.53 3.36 ; 
            RECT 1.39 0 1.55 0.89 ; 
            RECT 1.39 2.09 1.55 3.36 ; 
    END 
END furl_nand2_1 
MACRO furl_nor2_1
    CLASS CORE  ;
    FOREIGN furl_nor2_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.92 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.35 1.6 0.61 1.76 ; 
                RECT 0.375 1.115 0.585 1.405 ; 
                RECT 0.375 1.405 0.585 1.535 ; 
                RECT 0.375 1.535 0.585 1.825 ; 
                RECT 0.4 1.18 0.56 1.76 ; 
        END 
    END A 
    PIN B 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.335 1.115 1.545 1.405 ; 
                RECT 1.335 1.405 1.545 1.535 ; 
                RECT 1.335 1.535 1.545 1.825 ; 
                RECT 1.36 1.18 1.52 1.76 ; 
                RECT 1.36 1.6 1.58 1.76 ; 
                RECT 1.37 1.6 1.63 1.76 ; 
        END 
    END B 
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
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.855 2.375 1.065 2.665 ; 
                RECT 0.88 2.44 1.58 2.6 ; 
                RECT 0.91 0.33 1.07 0.93 ; 
                RECT 0.91 0.76 1.07 2.6 ; 
                RECT 1.335 2.375 1.545 2.665 ; 
                RECT 1.42 2.09 1.58 3.03 ; 
        END 
    END Y 
    OBS 
        LAYER Metal1 ;
            RECT 0.4 0 0.56 0.89 ; 
            RECT 0.4 2.09 0.56 3.36 ; 
            RECT 1.42 0 1.58 0.89 ; 
    END 
END furl_nor2_1 
MACRO furl_o21ai_1
    CLASS CORE  ;
    FOREIGN furl_o21ai_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.88 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.375 1.535 0.585 1.825 ; 
                RECT 0.4 1.6 1.04 1.76 ; 
                RECT 0.63 1.6 0.89 1.76 ; 
                RECT 0.855 1.535 1.065 1.825 ; 
        END 
    END A1 
    PIN A2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.31 1.6 1.57 1.76 ; 
                RECT 1.31 1.6 1.57 1.895 ; 
                RECT 1.335 1.535 1.545 1.825 ; 
            LAYER Metal2 ;
                RECT 1.34 1.16 1.54 1.78 ; 
                RECT 1.34 1.535 1.54 1.825 ; 
                RECT 1.34 1.825 1.54 1.88 ; 
        END 
    END A2 
    PIN B1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.295 1.535 2.505 1.825 ; 
                RECT 2.32 1.6 2.54 1.76 ; 
                RECT 2.32 1.6 2.54 1.89 ; 
                RECT 2.33 1.6 2.59 1.76 ; 
            LAYER Metal2 ;
                RECT 2.3 1.16 2.5 1.78 ; 
                RECT 2.3 1.535 2.5 1.825 ; 
                RECT 2.3 1.825 2.5 1.88 ; 
        END 
    END B1 
    PIN VDDV 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 3.21 2.88 3.51 ; 
        END 
    END VDDV 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.15 2.88 0.15 ; 
        END 
    END VSS 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.7 2.02 2 2.18 ; 
                RECT 1.7 2.09 1.86 3.03 ; 
                RECT 1.7 2.44 2 2.6 ; 
                RECT 1.815 1.955 2.025 2.245 ; 
                RECT 1.815 2.245 2.025 2.375 ; 
                RECT 1.815 2.375 2.025 2.665 ; 
                RECT 1.84 1.18 2 2.18 ; 
                RECT 1.84 1.18 2.2 1.34 ; 
                RECT 2.04 0.76 2.2 1.34 ; 
                RECT 2.04 0.76 2.54 0.92 ; 
                RECT 2.38 0.33 2.54 0.93 ; 
        END 
    END Y 
    OBS 
        LAYER Metal1 ;
            RECT 0.34 0.33 0.5 0.93 ; 
            RECT 0.34 0.76 0.84 0.92 ; 
            RECT 0.34 2.09 0.5 3.36 ; 
            RECT 0.68 0.76 0.84 1.34 ; 
            RECT 0.68 1.18 1.52 1.34 ; 
            RECT 1.02 0 1.18 0.89 ; 
            RECT 1.36 0.76 1.52 1.34 ; 
            RECT 1.36 0.76 1.86 0.92 ; 
            RECT 1.7 0.33 1.86 0.93 ; 
            RECT 2.38 2.09 2.54 3.36 ; 
    END 
END furl_o21ai_1 
MACRO furl_tiehi
    CLASS CORE TIEHIGH ;
    FOREIGN furl_tiehi 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.44 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN L_HI 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.375 1.955 0.585 2.245 ; 
                RECT 0.375 2.245 0.585 2.375 ; 
                RECT 0.375 2.375 0.585 2.665 ; 
                RECT 0.385 2.02 0.56 2.18 ; 
                RECT 0.385 2.09 0.545 3.03 ; 
                RECT 0.385 2.44 0.56 2.6 ; 
        END 
    END L_HI 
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
    OBS 
        LAYER Metal1 ;
            RECT 0.385 0.33 0.545 0.59 ; 
            RECT 0.385 0.34 0.545 1.76 ; 
            RECT 0.385 1.6 0.8 1.76 ; 
            RECT 0.59 1.6 0.85 1.76 ; 
            RECT 0.895 0 1.055 0.55 ; 
            RECT 0.895 2.09 1.055 3.36 ; 
    END 
END furl_tiehi 
MACRO furl_tielo
    CLASS CORE TIELOW ;
    FOREIGN furl_tielo 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.44 BY 3.36 ;
    SYMMETRY X Y ;
    SITE FurlSite ;
    PIN L_LO 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.375 0.695 0.585 0.985 ; 
                RECT 0.385 0.33 0.545 0.93 ; 
                RECT 0.385 0.76 0.56 0.92 ; 
                RECT 0.4 0.76 0.56 1.34 ; 
                RECT 0.4 1.18 1.04 1.34 ; 
                RECT 0.855 1.115 1.065 1.405 ; 
        END 
    END L_LO 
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
    OBS 
        LAYER Metal1 ;
            RECT 0.385 1.6 0.545 3.02 ; 
            RECT 0.385 1.6 0.8 1.76 ; 
            RECT 0.385 2.77 0.545 3.03 ; 
            RECT 0.59 1.6 0.85 1.76 ; 
            RECT 0.895 0 1.055 0.89 ; 
            RECT 0.895 2.77 1.055 3.36 ; 
    END 
END furl_tielo 
END LIBRARY 

