VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO varactor_pair_32x4_w10 ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 155.700 BY 204.380 ;
    PIN VVAR 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 77.250 0.000 78.450 1.200 ; 
        END 
    END VVAR 
    PIN VTUNE 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 77.250 110.460 78.450 111.660 ; 
        END 
    END VTUNE 
    PIN TANKP 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 0.930 129.010 75.270 203.350 ; 
        END 
    END TANKP 
    PIN TANKN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 80.430 129.010 154.770 203.350 ; 
        END 
    END TANKN 
    PIN SUB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 69.050 112.660 86.650 113.660 ; 
        END 
    END SUB 
    OBS 
        LAYER Metal1 ;
            RECT 69.050 203.280 86.650 204.280 ; 
        LAYER Metal1 ;
            RECT 69.050 113.660 70.050 203.280 ; 
        LAYER Metal1 ;
            RECT 85.650 113.660 86.650 203.280 ; 
        LAYER Metal1 ;
            RECT 70.050 113.660 85.650 203.280 ; 
        LAYER Metal2 ;
            RECT 77.250 111.660 78.450 192.040 ; 
        LAYER Metal3 ;
            RECT 57.870 0.000 77.250 1.200 ; 
        LAYER Metal3 ;
            RECT 78.450 0.000 97.830 1.200 ; 
        LAYER Metal1 ;
            RECT 57.870 201.460 67.830 202.660 ; 
        LAYER Metal1 ;
            RECT 87.870 201.460 97.830 202.660 ; 
        LAYER Metal1 ;
            RECT 57.870 0.900 67.830 1.200 ; 
        LAYER Metal1 ;
            RECT 87.870 0.900 97.830 1.200 ; 
        LAYER Metal2 ;
            RECT 57.870 201.460 71.850 202.660 ; 
        LAYER Metal2 ;
            RECT 83.850 201.460 97.830 202.660 ; 
        LAYER Metal2 ;
            RECT 70.650 114.280 71.850 202.660 ; 
        LAYER Metal2 ;
            RECT 83.850 114.280 85.050 202.660 ; 
        LAYER Metal2 ;
            RECT 57.870 0.600 67.830 1.200 ; 
        LAYER Metal2 ;
            RECT 87.870 0.600 97.830 1.200 ; 
        LAYER Metal3 ;
            RECT 70.650 114.280 71.850 202.660 ; 
        LAYER Metal3 ;
            RECT 83.850 114.280 85.050 202.660 ; 
        LAYER Metal3 ;
            RECT 57.870 0.000 67.830 1.200 ; 
        LAYER Metal3 ;
            RECT 87.870 0.000 97.830 1.200 ; 
        LAYER Metal4 ;
            RECT 70.650 114.280 71.850 202.660 ; 
        LAYER Metal4 ;
            RECT 83.850 114.280 85.050 202.660 ; 
        LAYER Metal5 ;
            RECT 0.000 114.280 76.200 204.280 ; 
        LAYER Metal5 ;
            RECT 79.500 114.280 155.700 204.280 ; 
    END 
END varactor_pair_32x4_w10 
END LIBRARY 

