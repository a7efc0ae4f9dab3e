VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO tfmsl_w10_a200 ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 282.200 BY 282.200 ;
    PIN A 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 128.600 21.100 138.600 41.100 ; 
        END 
    END A 
    PIN B 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 143.600 21.100 153.600 41.100 ; 
        END 
    END B 
    PIN GND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.100 0.100 282.100 282.100 ; 
        END 
    END GND 
    OBS 
        LAYER TopMetal2 ;
            RECT 41.100 41.100 241.100 241.100 ; 
    END 
END tfmsl_w10_a200 
END LIBRARY 

