VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO varactor_pair_32x4_w10 ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 194.800 BY 204.380 ;
    PIN VVAR 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 96.800 0.000 98.000 1.200 ; 
        END 
    END VVAR 
    PIN VTUNE 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 96.800 110.460 98.000 111.660 ; 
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
                RECT 119.530 129.010 193.870 203.350 ; 
        END 
    END TANKN 
    PIN SUB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 88.600 112.660 106.200 113.660 ; 
        END 
    END SUB 
    OBS 
        LAYER Metal1 ;
            RECT 88.600 203.280 106.200 204.280 ; 
        LAYER Metal1 ;
            RECT 88.600 113.660 89.600 203.280 ; 
        LAYER Metal1 ;
            RECT 105.200 113.660 106.200 203.280 ; 
        LAYER Metal1 ;
            RECT 89.600 113.660 105.200 203.280 ; 
        LAYER Metal2 ;
            RECT 96.800 111.660 98.000 192.040 ; 
        LAYER Metal3 ;
            RECT 77.420 0.000 96.800 1.200 ; 
        LAYER Metal3 ;
            RECT 98.000 0.000 117.380 1.200 ; 
        LAYER Metal1 ;
            RECT 77.420 201.460 87.380 202.660 ; 
        LAYER Metal1 ;
            RECT 107.420 201.460 117.380 202.660 ; 
        LAYER Metal1 ;
            RECT 77.420 0.900 87.380 1.200 ; 
        LAYER Metal1 ;
            RECT 107.420 0.900 117.380 1.200 ; 
        LAYER Metal2 ;
            RECT 77.420 201.460 91.400 202.660 ; 
        LAYER Metal2 ;
            RECT 103.400 201.460 117.380 202.660 ; 
        LAYER Metal2 ;
            RECT 90.200 114.280 91.400 202.660 ; 
        LAYER Metal2 ;
            RECT 103.400 114.280 104.600 202.660 ; 
        LAYER Metal2 ;
            RECT 77.420 0.600 87.380 1.200 ; 
        LAYER Metal2 ;
            RECT 107.420 0.600 117.380 1.200 ; 
        LAYER Metal3 ;
            RECT 90.200 114.280 91.400 202.660 ; 
        LAYER Metal3 ;
            RECT 103.400 114.280 104.600 202.660 ; 
        LAYER Metal3 ;
            RECT 77.420 0.000 87.380 1.200 ; 
        LAYER Metal3 ;
            RECT 107.420 0.000 117.380 1.200 ; 
        LAYER Metal4 ;
            RECT 90.200 114.280 91.400 202.660 ; 
        LAYER Metal4 ;
            RECT 103.400 114.280 104.600 202.660 ; 
        LAYER Metal5 ;
            RECT 0.000 114.280 91.400 204.280 ; 
        LAYER Metal5 ;
            RECT 103.400 114.280 194.800 204.280 ; 
    END 
END varactor_pair_32x4_w10 
END LIBRARY 

