VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO pmos_d1_min ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 10.160 BY 9.560 ;
    PIN G 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.880 3.920 5.280 4.320 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 2.320 4.540 7.840 4.970 ; 
        END 
    END S 
    PIN D1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 5.300 5.210 5.640 9.560 ; 
        END 
    END D1 
    PIN SUB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.100 0.100 10.060 1.100 ; 
        END 
    END SUB 
    OBS 
        LAYER Metal1 ;
            RECT 4.585 4.540 4.795 4.970 ; 
        LAYER Metal1 ;
            RECT 5.365 5.210 5.575 5.640 ; 
        LAYER Metal1 ;
            RECT 5.390 4.840 5.550 5.210 ; 
        LAYER Metal1 ;
            RECT 2.320 2.320 7.840 3.320 ; 
        LAYER Metal1 ;
            RECT 2.320 6.240 7.840 7.240 ; 
        LAYER Metal1 ;
            RECT 2.320 3.320 3.320 6.240 ; 
        LAYER Metal1 ;
            RECT 6.840 3.320 7.840 6.240 ; 
        LAYER Metal1 ;
            RECT 0.100 8.460 10.060 9.460 ; 
        LAYER Metal1 ;
            RECT 0.100 1.100 1.100 8.460 ; 
        LAYER Metal1 ;
            RECT 9.060 1.100 10.060 8.460 ; 
        LAYER Metal1 ;
            RECT 4.610 4.540 4.770 4.840 ; 
        LAYER Metal1 ;
            RECT 5.390 4.540 5.550 4.840 ; 
        LAYER Metal2 ;
            RECT 5.300 5.210 5.640 5.640 ; 
    END 
END pmos_d1_min 
END LIBRARY 

