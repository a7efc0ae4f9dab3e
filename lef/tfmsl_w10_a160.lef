VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO tfmsl_w10_a160 ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 202.200 BY 202.200 ;
    PIN A 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 88.600 1.100 98.600 21.100 ; 
        END 
    END A 
    PIN B 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 103.600 1.100 113.600 21.100 ; 
        END 
    END B 
    PIN GND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.100 0.100 202.100 202.100 ; 
        END 
    END GND 
    OBS 
        LAYER TopMetal2 ;
            RECT 21.100 21.100 181.100 181.100 ; 
    END 
END tfmsl_w10_a160 
END LIBRARY 

