VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO tfmsl_w5_a110 ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 152.200 BY 152.200 ;
    PIN A 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 68.600 1.100 73.600 21.100 ; 
        END 
    END A 
    PIN B 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 78.600 1.100 83.600 21.100 ; 
        END 
    END B 
    PIN GND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.100 0.100 152.100 152.100 ; 
        END 
    END GND 
    OBS 
        LAYER TopMetal2 ;
            RECT 21.100 21.100 131.100 131.100 ; 
    END 
END tfmsl_w5_a110 
END LIBRARY 

