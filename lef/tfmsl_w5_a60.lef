VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO tfmsl_w5_a60 ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 142.200 BY 142.200 ;
    PIN A 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 63.600 21.100 68.600 41.100 ; 
        END 
    END A 
    PIN B 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 73.600 21.100 78.600 41.100 ; 
        END 
    END B 
    PIN GND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.100 0.100 142.100 142.100 ; 
        END 
    END GND 
    OBS 
        LAYER TopMetal2 ;
            RECT 41.100 41.100 101.100 101.100 ; 
    END 
END tfmsl_w5_a60 
END LIBRARY 

