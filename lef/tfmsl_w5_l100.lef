VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO tfmsl_w5_l100 ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 142.200 BY 47.200 ;
    PIN A 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 1.100 21.100 141.100 26.100 ; 
        END 
    END A 
    PIN B 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 1.100 21.100 141.100 26.100 ; 
        END 
    END B 
    PIN GND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.100 0.100 142.100 47.100 ; 
        END 
    END GND 
END tfmsl_w5_l100 
END LIBRARY 

