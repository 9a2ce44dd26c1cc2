# lna, written by yelmatch emit from design/gnss_l1.toml
VERSION 5.8 ;
MACRO lna
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 1000.800 BY 129.200 ;
    PIN INP
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 375.525 0.000 376.525 1.000 ;
        END
    END INP
    PIN INN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 962.675 0.000 963.675 1.000 ;
        END
    END INN
    PIN EP
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 363.875 0.000 365.875 1.000 ;
        END
    END EP
    PIN EN
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 973.325 0.000 975.325 1.000 ;
        END
    END EN
    PIN OUTP
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 342.400 97.425 343.400 98.425 ;
        END
    END OUTP
    PIN OUTN
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 995.800 97.425 996.800 98.425 ;
        END
    END OUTN
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal5 ;
                RECT 999.800 32.480 1000.800 40.925 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 998.800 10.000 999.800 12.000 ;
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
            RECT 0.000 0.000 1000.800 129.200 ;
        LAYER Metal2 ;
            RECT 0.000 0.000 1000.800 129.200 ;
        LAYER Metal3 ;
            RECT 0.000 0.000 1000.800 129.200 ;
        LAYER Metal4 ;
            RECT 0.000 0.000 1000.800 129.200 ;
        LAYER Metal5 ;
            RECT 0.000 0.000 1000.800 129.200 ;
        LAYER TopMetal1 ;
            RECT 0.000 0.000 1000.800 129.200 ;
    END
END lna
END LIBRARY

