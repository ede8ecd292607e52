VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO furl_tap ; 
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
            RECT 0.2 0 0.76 0.465 ; 
            RECT 0.33 2.29 0.63 2.93 ; 
    END 
END furl_tap 
MACRO furl_fill_1 ; 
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
MACRO furl_fill_2 ; 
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
MACRO furl_fill_4 ; 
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
MACRO furl_fill_8 ; 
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
MACRO furl_endcap ; 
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
MACRO furl_inv_1 ; 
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
                RECT 0.35 1.48 0.6 1.86 ; 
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
                RECT 0.855 0.36 1.065 2.98 ; 
        END 
    END Y 
    OBS 
        LAYER Metal1 ;
            RECT 0.385 0 0.545 0.94 ; 
            RECT 0.385 2.06 0.545 3.36 ; 
    END 
END furl_inv_1 
MACRO furl_hdr_1 ; 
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
                RECT 1.15 1.49 1.525 1.87 ; 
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
            RECT 0.175 0.4 0.335 2.87 ; 
            RECT 0.175 0.4 1.865 1.25 ; 
            RECT 0.685 0.4 0.845 2.87 ; 
            RECT 1.195 2.12 1.355 3.36 ; 
            RECT 1.705 0.4 1.865 2.87 ; 
    END 
END furl_hdr_1 
MACRO furl_hdr_2 ; 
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
                RECT 1.15 1.49 1.525 1.87 ; 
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
            RECT 0.175 0.4 0.335 2.87 ; 
            RECT 0.175 0.4 2.885 1.25 ; 
            RECT 0.685 0.4 0.845 2.87 ; 
            RECT 1.195 2.12 1.355 3.36 ; 
            RECT 1.705 0.4 1.865 2.87 ; 
            RECT 2.215 2.12 2.375 3.36 ; 
            RECT 2.725 0.4 2.885 2.87 ; 
    END 
END furl_hdr_2 
MACRO furl_hdr_4 ; 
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
                RECT 3.13 1.49 3.565 1.87 ; 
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
            RECT 0.175 0.4 0.335 2.87 ; 
            RECT 0.175 0.4 4.925 1.25 ; 
            RECT 0.685 0.4 0.845 2.87 ; 
            RECT 1.195 2.12 1.355 3.36 ; 
            RECT 1.705 0.4 1.865 2.87 ; 
            RECT 2.215 2.12 2.375 3.36 ; 
            RECT 2.725 0.4 2.885 2.87 ; 
            RECT 3.235 2.12 3.395 3.36 ; 
            RECT 3.745 0.4 3.905 2.87 ; 
            RECT 4.255 2.12 4.415 3.36 ; 
            RECT 4.765 0.4 4.925 2.87 ; 
    END 
END furl_hdr_4 
MACRO furl_hdr_8 ; 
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
                RECT 3.13 1.49 3.565 1.87 ; 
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
            RECT 0.175 0.4 0.335 2.87 ; 
            RECT 0.175 0.4 9.005 1.25 ; 
            RECT 0.685 0.4 0.845 2.87 ; 
            RECT 1.195 2.12 1.355 3.36 ; 
            RECT 1.705 0.4 1.865 2.87 ; 
            RECT 2.215 2.12 2.375 3.36 ; 
            RECT 2.725 0.4 2.885 2.87 ; 
            RECT 3.235 2.12 3.395 3.36 ; 
            RECT 3.745 0.4 3.905 2.87 ; 
            RECT 4.255 2.12 4.415 3.36 ; 
            RECT 4.765 0.4 4.925 2.87 ; 
            RECT 5.275 2.12 5.435 3.36 ; 
            RECT 5.785 0.4 5.945 2.87 ; 
            RECT 6.295 2.12 6.455 3.36 ; 
            RECT 6.805 0.4 6.965 2.87 ; 
            RECT 7.315 2.12 7.475 3.36 ; 
            RECT 7.825 0.4 7.985 2.87 ; 
            RECT 8.335 2.12 8.495 3.36 ; 
            RECT 8.845 0.4 9.005 2.87 ; 
    END 
END furl_hdr_8 
MACRO furl_hdr_16 ; 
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
                RECT 12.25 1.49 12.71 1.87 ; 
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
            RECT 0.175 0.4 0.335 2.87 ; 
            RECT 0.175 0.4 17.165 1.25 ; 
            RECT 0.685 0.4 0.845 2.87 ; 
            RECT 1.195 2.12 1.355 3.36 ; 
            RECT 1.705 0.4 1.865 2.87 ; 
            RECT 2.215 2.12 2.375 3.36 ; 
            RECT 2.725 0.4 2.885 2.87 ; 
            RECT 3.235 2.12 3.395 3.36 ; 
            RECT 3.745 0.4 3.905 2.87 ; 
            RECT 4.255 2.12 4.415 3.36 ; 
            RECT 4.765 0.4 4.925 2.87 ; 
            RECT 5.275 2.12 5.435 3.36 ; 
            RECT 5.785 0.4 5.945 2.87 ; 
            RECT 6.295 2.12 6.455 3.36 ; 
            RECT 6.805 0.4 6.965 2.87 ; 
            RECT 7.315 2.12 7.475 3.36 ; 
            RECT 7.825 0.4 7.985 2.87 ; 
            RECT 8.335 2.12 8.495 3.36 ; 
            RECT 8.845 0.4 9.005 2.87 ; 
            RECT 9.355 2.12 9.515 3.36 ; 
            RECT 9.865 0.4 10.025 2.87 ; 
            RECT 10.375 2.12 10.535 3.36 ; 
            RECT 10.885 0.4 11.045 2.87 ; 
            RECT 11.395 2.12 11.555 3.36 ; 
            RECT 11.905 0.4 12.065 2.87 ; 
            RECT 12.415 2.12 12.575 3.36 ; 
            RECT 12.925 0.4 13.085 2.87 ; 
            RECT 13.435 2.12 13.595 3.36 ; 
            RECT 13.945 0.4 14.105 2.87 ; 
            RECT 14.455 2.12 14.615 3.36 ; 
            RECT 14.965 0.4 15.125 2.87 ; 
            RECT 15.475 2.12 15.635 3.36 ; 
            RECT 15.985 0.4 16.145 2.87 ; 
            RECT 16.495 2.12 16.655 3.36 ; 
            RECT 17.005 0.4 17.165 2.87 ; 
    END 
END furl_hdr_16 
END LIBRARY 

