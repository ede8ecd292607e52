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
                RECT 0.33 0 0.63 3.36 ; 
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
            RECT 0.2 0 0.76 0.4 ; 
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
                RECT 0.855 0.34 1.065 3 ; 
        END 
    END Y 
    OBS 
        LAYER Metal1 ;
            RECT 0.385 0 0.545 0.94 ; 
            RECT 0.385 2.06 0.545 3.36 ; 
    END 
END furl_inv_1 
END LIBRARY 

