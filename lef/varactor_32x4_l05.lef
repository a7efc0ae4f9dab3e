VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO varactor_32x4_l05 ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 29.370 BY 54.380 ;
    PIN VTUNE 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 26.470 34.480 27.670 35.680 ; 
        END 
    END VTUNE 
    PIN VVAR 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 12.420 0.000 14.380 1.200 ; 
        END 
    END VVAR 
    PIN TANK 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 0.560 42.020 10.640 52.100 ; 
        END 
    END TANK 
    PIN SUB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 15.600 53.280 29.270 54.280 ; 
        END 
    END SUB 
    OBS 
        LAYER Metal1 ;
            RECT 15.600 36.680 29.270 37.680 ; 
        LAYER Metal1 ;
            RECT 15.600 37.680 16.600 53.280 ; 
        LAYER Metal1 ;
            RECT 28.270 37.680 29.270 53.280 ; 
        LAYER Metal1 ;
            RECT 16.600 37.680 28.270 53.280 ; 
        LAYER Metal1 ;
            RECT 12.420 51.460 14.380 52.660 ; 
        LAYER Metal2 ;
            RECT 12.420 51.460 18.400 52.660 ; 
        LAYER Metal2 ;
            RECT 26.470 35.680 27.670 39.480 ; 
        LAYER Metal2 ;
            RECT 17.200 41.840 18.400 52.660 ; 
        LAYER Metal2 ;
            RECT 26.470 38.280 27.670 50.040 ; 
        LAYER Metal3 ;
            RECT 17.200 41.840 18.400 52.660 ; 
        LAYER Metal4 ;
            RECT 17.200 41.840 18.400 52.660 ; 
        LAYER Metal5 ;
            RECT 0.000 41.460 18.400 52.660 ; 
    END 
END varactor_32x4_l05 
END LIBRARY 

