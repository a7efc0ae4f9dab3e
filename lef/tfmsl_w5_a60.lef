VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO tfmsl_w5_a60 ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 102.200 BY 102.200 ;
    PIN A 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 43.600 1.100 48.600 21.100 ; 
        END 
    END A 
    PIN B 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 53.600 1.100 58.600 21.100 ; 
        END 
    END B 
    PIN GND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.100 0.100 102.100 102.100 ; 
        END 
    END GND 
    OBS 
        LAYER TopMetal2 ;
            RECT 21.100 21.100 81.100 81.100 ; 
    END 
END tfmsl_w5_a60 
END LIBRARY 

