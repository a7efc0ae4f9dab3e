VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO varactor_4x1_w015 ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 15.610 BY 7.545 ;
    PIN VTUNE 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 12.710 0.000 13.910 1.200 ; 
        END 
    END VTUNE 
    PIN VVAR 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.920 2.665 5.380 3.865 ; 
        END 
    END VVAR 
    PIN TANK 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 0.590 2.715 3.110 5.235 ; 
        END 
    END TANK 
    PIN SUB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.600 6.445 15.510 7.445 ; 
        END 
    END SUB 
    OBS 
        LAYER Metal1 ;
            RECT 6.600 2.200 15.510 3.200 ; 
        LAYER Metal1 ;
            RECT 6.600 3.200 7.600 6.445 ; 
        LAYER Metal1 ;
            RECT 14.510 3.200 15.510 6.445 ; 
        LAYER Metal1 ;
            RECT 7.600 3.200 14.510 6.445 ; 
        LAYER Metal1 ;
            RECT 4.920 4.625 5.380 5.825 ; 
        LAYER Metal2 ;
            RECT 4.920 4.625 9.400 5.825 ; 
        LAYER Metal2 ;
            RECT 12.710 1.200 13.910 5.000 ; 
        LAYER Metal2 ;
            RECT 8.200 4.625 9.400 5.825 ; 
        LAYER Metal2 ;
            RECT 12.710 3.800 13.910 5.000 ; 
        LAYER Metal3 ;
            RECT 8.200 4.625 9.400 5.825 ; 
        LAYER Metal4 ;
            RECT 8.200 4.625 9.400 5.825 ; 
        LAYER Metal5 ;
            RECT 0.000 2.125 9.400 5.825 ; 
    END 
END varactor_4x1_w015 
END LIBRARY 

