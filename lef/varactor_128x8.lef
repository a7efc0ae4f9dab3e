VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO varactor_128x8 ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 48.990 BY 32.920 ;
    PIN VTUNE 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 46.090 6.940 47.290 8.140 ; 
        END 
    END VTUNE 
    PIN VVAR 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 32.420 8.540 32.880 9.740 ; 
        END 
    END VVAR 
    PIN TANK 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 1.110 1.110 30.090 30.090 ; 
        END 
    END TANK 
    PIN SUB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 34.100 31.820 48.890 32.820 ; 
        END 
    END SUB 
    OBS 
        LAYER Metal1 ;
            RECT 34.100 9.140 48.890 10.140 ; 
        LAYER Metal1 ;
            RECT 34.100 10.140 35.100 31.820 ; 
        LAYER Metal1 ;
            RECT 47.890 10.140 48.890 31.820 ; 
        LAYER Metal1 ;
            RECT 35.100 10.140 47.890 31.820 ; 
        LAYER Metal1 ;
            RECT 32.420 30.000 32.880 31.200 ; 
        LAYER Metal2 ;
            RECT 32.420 30.000 36.900 31.200 ; 
        LAYER Metal2 ;
            RECT 46.090 8.140 47.290 11.940 ; 
        LAYER Metal2 ;
            RECT 35.700 13.300 36.900 31.200 ; 
        LAYER Metal2 ;
            RECT 46.090 10.740 47.290 29.580 ; 
        LAYER Metal3 ;
            RECT 35.700 13.300 36.900 31.200 ; 
        LAYER Metal4 ;
            RECT 35.700 13.300 36.900 31.200 ; 
        LAYER Metal5 ;
            RECT 0.000 0.000 36.900 31.200 ; 
    END 
END varactor_128x8 
END LIBRARY 

