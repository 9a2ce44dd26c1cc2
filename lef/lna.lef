# lna, written by yelmatch emit from design/gnss_l1.toml
VERSION 5.8 ;
MACRO lna
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 306.100 BY 129.200 ;
    PIN INP
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 152.925 0.000 153.925 1.000 ;
        END
    END INP
    PIN INN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 264.275 0.000 265.275 1.000 ;
        END
    END INN
    PIN EP
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 139.425 0.000 141.425 1.000 ;
        END
    END EP
    PIN EN
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 276.775 0.000 278.775 1.000 ;
        END
    END EN
    PIN OUTP
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 116.100 93.360 117.100 94.360 ;
        END
    END OUTP
    PIN OUTN
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 301.100 93.360 302.100 94.360 ;
        END
    END OUTN
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal5 ;
                RECT 305.100 32.480 306.100 36.860 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 304.100 10.000 305.100 12.000 ;
        END
    END VSS
    PIN PD
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 21.450 0.000 21.950 1.000 ;
        END
    END PD
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 306.100 129.200 ;
        LAYER Metal2 ;
            RECT 0.000 0.000 306.100 129.200 ;
        LAYER Metal3 ;
            RECT 0.000 0.000 306.100 129.200 ;
        LAYER Metal4 ;
            RECT 0.000 0.000 306.100 129.200 ;
        LAYER Metal5 ;
            RECT 0.000 0.000 306.100 129.200 ;
        LAYER TopMetal1 ;
            RECT 0.000 0.000 306.100 129.200 ;
    END
END lna
END LIBRARY

