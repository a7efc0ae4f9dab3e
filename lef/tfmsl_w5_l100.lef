VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO tfmsl_w5_l100 ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 182.200 BY 87.200 ;
    PIN A 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 21.100 41.100 161.100 46.100 ; 
        END 
    END A 
    PIN B 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 21.100 41.100 161.100 46.100 ; 
        END 
    END B 
    PIN GND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.100 0.100 182.100 87.100 ; 
        END 
    END GND 
END tfmsl_w5_l100 
END LIBRARY 

