# lna_core, written by yelmatch emit from design/gnss_l1.toml
VERSION 5.8 ;
MACRO lna_core
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 194.000 BY 93.000 ;
    PIN INP
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 40.825 0.000 41.825 1.000 ;
        END
    END INP
    PIN INN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 152.175 0.000 153.175 1.000 ;
        END
    END INN
    PIN EP
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 27.325 0.000 29.325 1.000 ;
        END
    END EP
    PIN EN
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 164.675 0.000 166.675 1.000 ;
        END
    END EN
    PIN OUTP
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 4.000 92.000 5.000 93.000 ;
        END
    END OUTP
    PIN OUTN
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 189.000 92.000 190.000 93.000 ;
        END
    END OUTN
    PIN VCAS
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 0.000 24.460 1.000 25.260 ;
        END
    END VCAS
    PIN VBIAS
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 0.000 4.000 1.000 5.500 ;
        END
    END VBIAS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal5 ;
                RECT 0.000 32.480 1.000 35.500 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 1.000 10.000 2.000 12.000 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 194.000 93.000 ;
        LAYER Metal2 ;
            RECT 0.000 0.000 194.000 93.000 ;
        LAYER Metal3 ;
            RECT 0.000 0.000 194.000 93.000 ;
        LAYER Metal4 ;
            RECT 0.000 0.000 194.000 93.000 ;
        LAYER Metal5 ;
            RECT 0.000 0.000 194.000 93.000 ;
        LAYER TopMetal1 ;
            RECT 0.000 0.000 194.000 93.000 ;
    END
END lna_core
END LIBRARY

