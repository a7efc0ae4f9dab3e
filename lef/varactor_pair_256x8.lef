VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO varactor_pair_256x8 ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 115.880 BY 45.320 ;
    PIN VVAR 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 57.340 4.480 58.540 5.680 ; 
        END 
    END VVAR 
    PIN VTUNE 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 57.340 6.680 58.540 7.880 ; 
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
                RECT 73.290 1.010 114.870 42.590 ; 
        END 
    END TANKN 
    PIN SUB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 46.500 44.220 69.380 45.220 ; 
        END 
    END SUB 
    OBS 
        LAYER Metal1 ;
            RECT 46.500 8.880 69.380 9.880 ; 
        LAYER Metal1 ;
            RECT 46.500 9.880 47.500 44.220 ; 
        LAYER Metal1 ;
            RECT 68.380 9.880 69.380 44.220 ; 
        LAYER Metal1 ;
            RECT 47.500 9.880 68.380 44.220 ; 
        LAYER Metal2 ;
            RECT 57.340 7.880 58.540 41.980 ; 
        LAYER Metal3 ;
            RECT 44.820 4.480 57.340 5.680 ; 
        LAYER Metal3 ;
            RECT 58.540 4.480 71.060 5.680 ; 
        LAYER Metal1 ;
            RECT 44.820 42.400 45.280 43.600 ; 
        LAYER Metal1 ;
            RECT 70.600 42.400 71.060 43.600 ; 
        LAYER Metal1 ;
            RECT 44.820 21.840 45.280 22.140 ; 
        LAYER Metal1 ;
            RECT 70.600 21.840 71.060 22.140 ; 
        LAYER Metal2 ;
            RECT 44.820 42.400 49.300 43.600 ; 
        LAYER Metal2 ;
            RECT 66.580 42.400 71.060 43.600 ; 
        LAYER Metal2 ;
            RECT 48.100 10.500 49.300 43.600 ; 
        LAYER Metal2 ;
            RECT 66.580 10.500 67.780 43.600 ; 
        LAYER Metal2 ;
            RECT 44.820 21.540 45.280 22.140 ; 
        LAYER Metal2 ;
            RECT 70.600 21.540 71.060 22.140 ; 
        LAYER Metal3 ;
            RECT 48.100 10.500 49.300 43.600 ; 
        LAYER Metal3 ;
            RECT 66.580 10.500 67.780 43.600 ; 
        LAYER Metal3 ;
            RECT 44.820 4.480 45.280 22.140 ; 
        LAYER Metal3 ;
            RECT 70.600 4.480 71.060 22.140 ; 
        LAYER Metal4 ;
            RECT 48.100 10.500 49.300 43.600 ; 
        LAYER Metal4 ;
            RECT 66.580 10.500 67.780 43.600 ; 
        LAYER Metal5 ;
            RECT 0.000 0.000 49.300 43.600 ; 
        LAYER Metal5 ;
            RECT 66.580 0.000 115.880 43.600 ; 
    END 
END varactor_pair_256x8 
END LIBRARY 

