# lna, written by yelmatch emit from design/gnss_l1.toml
VERSION 5.8 ;
MACRO lna
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 308.200 BY 129.200 ;
    PIN INP
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 155.025 0.000 156.025 1.000 ;
        END
    END INP
    PIN INN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 266.375 0.000 267.375 1.000 ;
        END
    END INN
    PIN EP
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 141.525 0.000 143.525 1.000 ;
        END
    END EP
    PIN EN
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 278.875 0.000 280.875 1.000 ;
        END
    END EN
    PIN OUTP
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 118.200 116.680 119.200 117.680 ;
        END
    END OUTP
    PIN OUTN
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 303.200 116.680 304.200 117.680 ;
        END
    END OUTN
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal5 ;
                RECT 307.200 32.480 308.200 36.860 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 306.200 10.000 307.200 12.000 ;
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
            RECT 0.000 0.000 308.200 129.200 ;
        LAYER Metal2 ;
            RECT 0.000 0.000 308.200 129.200 ;
        LAYER Metal3 ;
            RECT 0.000 0.000 308.200 129.200 ;
        LAYER Metal4 ;
            RECT 0.000 0.000 308.200 129.200 ;
        LAYER Metal5 ;
            RECT 0.000 0.000 308.200 129.200 ;
        LAYER TopMetal1 ;
            RECT 0.000 0.000 308.200 129.200 ;
    END
END lna
END LIBRARY

