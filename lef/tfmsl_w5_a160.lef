VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO tfmsl_w5_a160 ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 242.200 BY 242.200 ;
    PIN A 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 113.600 21.100 118.600 41.100 ; 
        END 
    END A 
    PIN B 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 123.600 21.100 128.600 41.100 ; 
        END 
    END B 
    PIN GND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.100 0.100 242.100 242.100 ; 
        END 
    END GND 
    OBS 
        LAYER TopMetal2 ;
            RECT 41.100 41.100 201.100 201.100 ; 
    END 
END tfmsl_w5_a160 
END LIBRARY 

