VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO tfmsl_w2_a110 ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 192.200 BY 192.200 ;
    PIN A 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 91.600 21.100 93.600 41.100 ; 
        END 
    END A 
    PIN B 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 98.600 21.100 100.600 41.100 ; 
        END 
    END B 
    PIN GND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.100 0.100 192.100 192.100 ; 
        END 
    END GND 
    OBS 
        LAYER TopMetal2 ;
            RECT 41.100 41.100 151.100 151.100 ; 
    END 
END tfmsl_w2_a110 
END LIBRARY 

