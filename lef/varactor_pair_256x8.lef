VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO varactor_pair_256x8 ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 115.880 BY 43.700 ;
    PIN VVAR 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 57.340 2.860 58.540 4.060 ; 
        END 
    END VVAR 
    PIN VTUNE 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 57.340 5.060 58.540 6.260 ; 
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
                RECT 46.500 7.260 69.380 8.260 ; 
        END 
    END SUB 
    OBS 
        LAYER Metal1 ;
            RECT 46.500 42.600 69.380 43.600 ; 
        LAYER Metal1 ;
            RECT 46.500 8.260 47.500 42.600 ; 
        LAYER Metal1 ;
            RECT 68.380 8.260 69.380 42.600 ; 
        LAYER Metal1 ;
            RECT 47.500 8.260 68.380 42.600 ; 
        LAYER Metal2 ;
            RECT 57.340 6.260 58.540 40.360 ; 
        LAYER Metal3 ;
            RECT 44.820 2.860 57.340 4.060 ; 
        LAYER Metal3 ;
            RECT 58.540 2.860 71.060 4.060 ; 
        LAYER Metal1 ;
            RECT 44.820 40.780 45.280 41.980 ; 
        LAYER Metal1 ;
            RECT 70.600 40.780 71.060 41.980 ; 
        LAYER Metal1 ;
            RECT 44.820 20.220 45.280 20.520 ; 
        LAYER Metal1 ;
            RECT 70.600 20.220 71.060 20.520 ; 
        LAYER Metal2 ;
            RECT 44.820 40.780 49.300 41.980 ; 
        LAYER Metal2 ;
            RECT 66.580 40.780 71.060 41.980 ; 
        LAYER Metal2 ;
            RECT 48.100 8.880 49.300 41.980 ; 
        LAYER Metal2 ;
            RECT 66.580 8.880 67.780 41.980 ; 
        LAYER Metal2 ;
            RECT 44.820 19.920 45.280 20.520 ; 
        LAYER Metal2 ;
            RECT 70.600 19.920 71.060 20.520 ; 
        LAYER Metal3 ;
            RECT 48.100 8.880 49.300 41.980 ; 
        LAYER Metal3 ;
            RECT 66.580 8.880 67.780 41.980 ; 
        LAYER Metal3 ;
            RECT 44.820 2.860 45.280 20.520 ; 
        LAYER Metal3 ;
            RECT 70.600 2.860 71.060 20.520 ; 
        LAYER Metal4 ;
            RECT 48.100 8.880 49.300 41.980 ; 
        LAYER Metal4 ;
            RECT 66.580 8.880 67.780 41.980 ; 
        LAYER Metal5 ;
            RECT 0.000 0.000 49.300 43.600 ; 
        LAYER Metal5 ;
            RECT 66.580 0.000 115.880 43.600 ; 
    END 
END varactor_pair_256x8 
END LIBRARY 

