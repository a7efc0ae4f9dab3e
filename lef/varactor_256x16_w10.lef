VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO varactor_256x16_w10 ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 117.410 BY 204.380 ;
    PIN VTUNE 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 114.510 14.240 115.710 15.440 ; 
        END 
    END VTUNE 
    PIN VVAR 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 77.420 0.000 87.380 1.200 ; 
        END 
    END VVAR 
    PIN TANK 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 0.930 127.390 75.270 201.730 ; 
        END 
    END TANK 
    PIN SUB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 88.600 203.280 117.310 204.280 ; 
        END 
    END SUB 
    OBS 
        LAYER Metal1 ;
            RECT 88.600 16.440 117.310 17.440 ; 
        LAYER Metal1 ;
            RECT 88.600 17.440 89.600 203.280 ; 
        LAYER Metal1 ;
            RECT 116.310 17.440 117.310 203.280 ; 
        LAYER Metal1 ;
            RECT 89.600 17.440 116.310 203.280 ; 
        LAYER Metal1 ;
            RECT 77.420 201.460 87.380 202.660 ; 
        LAYER Metal2 ;
            RECT 77.420 201.460 91.400 202.660 ; 
        LAYER Metal2 ;
            RECT 114.510 15.440 115.710 19.240 ; 
        LAYER Metal2 ;
            RECT 90.200 29.600 91.400 202.660 ; 
        LAYER Metal2 ;
            RECT 114.510 18.040 115.710 192.040 ; 
        LAYER Metal3 ;
            RECT 90.200 29.600 91.400 202.660 ; 
        LAYER Metal4 ;
            RECT 90.200 29.600 91.400 202.660 ; 
        LAYER Metal5 ;
            RECT 0.000 29.600 91.400 202.660 ; 
    END 
END varactor_256x16_w10 
END LIBRARY 

