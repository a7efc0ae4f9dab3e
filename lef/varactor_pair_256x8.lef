VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO varactor_pair_256x8 ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 90.500 BY 43.700 ;
    PIN VVAR 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 44.650 2.860 45.850 4.060 ; 
        END 
    END VVAR 
    PIN VTUNE 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 44.650 5.060 45.850 6.260 ; 
        END 
    END VTUNE 
    PIN TANKP 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 1.010 1.010 42.590 42.590 ; 
        END 
    END TANKP 
    PIN TANKN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 47.910 1.010 89.490 42.590 ; 
        END 
    END TANKN 
    PIN SUB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 33.810 7.260 56.690 8.260 ; 
        END 
    END SUB 
    OBS 
        LAYER Metal1 ;
            RECT 33.810 42.600 56.690 43.600 ; 
        LAYER Metal1 ;
            RECT 33.810 8.260 34.810 42.600 ; 
        LAYER Metal1 ;
            RECT 55.690 8.260 56.690 42.600 ; 
        LAYER Metal1 ;
            RECT 34.810 8.260 55.690 42.600 ; 
        LAYER Metal2 ;
            RECT 44.650 6.260 45.850 40.360 ; 
        LAYER Metal3 ;
            RECT 32.130 2.860 44.650 4.060 ; 
        LAYER Metal3 ;
            RECT 45.850 2.860 58.370 4.060 ; 
        LAYER Metal1 ;
            RECT 32.130 40.780 32.590 41.980 ; 
        LAYER Metal1 ;
            RECT 57.910 40.780 58.370 41.980 ; 
        LAYER Metal1 ;
            RECT 32.130 20.220 32.590 20.520 ; 
        LAYER Metal1 ;
            RECT 57.910 20.220 58.370 20.520 ; 
        LAYER Metal2 ;
            RECT 32.130 40.780 36.610 41.980 ; 
        LAYER Metal2 ;
            RECT 53.890 40.780 58.370 41.980 ; 
        LAYER Metal2 ;
            RECT 35.410 8.880 36.610 41.980 ; 
        LAYER Metal2 ;
            RECT 53.890 8.880 55.090 41.980 ; 
        LAYER Metal2 ;
            RECT 32.130 19.920 32.590 20.520 ; 
        LAYER Metal2 ;
            RECT 57.910 19.920 58.370 20.520 ; 
        LAYER Metal3 ;
            RECT 35.410 8.880 36.610 41.980 ; 
        LAYER Metal3 ;
            RECT 53.890 8.880 55.090 41.980 ; 
        LAYER Metal3 ;
            RECT 32.130 2.860 32.590 20.520 ; 
        LAYER Metal3 ;
            RECT 57.910 2.860 58.370 20.520 ; 
        LAYER Metal4 ;
            RECT 35.410 8.880 36.610 41.980 ; 
        LAYER Metal4 ;
            RECT 53.890 8.880 55.090 41.980 ; 
        LAYER Metal5 ;
            RECT 0.000 0.000 43.600 43.600 ; 
        LAYER Metal5 ;
            RECT 46.900 0.000 90.500 43.600 ; 
    END 
END varactor_pair_256x8 
END LIBRARY 

