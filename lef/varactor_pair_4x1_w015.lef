VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO varactor_pair_4x1_w015 ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 12.640 BY 9.990 ;
    PIN VVAR 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 5.720 0.000 6.920 1.200 ; 
        END 
    END VVAR 
    PIN VTUNE 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 5.720 2.200 6.920 3.400 ; 
        END 
    END VTUNE 
    PIN TANKP 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 1.590 6.780 4.110 9.300 ; 
        END 
    END TANKP 
    PIN TANKN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 8.530 6.780 11.050 9.300 ; 
        END 
    END TANKN 
    PIN SUB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.900 4.400 10.740 5.400 ; 
        END 
    END SUB 
    OBS 
        LAYER Metal1 ;
            RECT 1.900 8.890 10.740 9.890 ; 
        LAYER Metal1 ;
            RECT 1.900 5.400 2.900 8.890 ; 
        LAYER Metal1 ;
            RECT 9.740 5.400 10.740 8.890 ; 
        LAYER Metal1 ;
            RECT 2.900 5.400 9.740 8.890 ; 
        LAYER Metal2 ;
            RECT 5.720 3.400 6.920 7.445 ; 
        LAYER Metal3 ;
            RECT 0.220 0.000 5.720 1.200 ; 
        LAYER Metal3 ;
            RECT 6.920 0.000 12.420 1.200 ; 
        LAYER Metal1 ;
            RECT 0.220 7.070 0.680 8.270 ; 
        LAYER Metal1 ;
            RECT 11.960 7.070 12.420 8.270 ; 
        LAYER Metal1 ;
            RECT 0.220 6.010 0.680 6.310 ; 
        LAYER Metal1 ;
            RECT 11.960 6.010 12.420 6.310 ; 
        LAYER Metal2 ;
            RECT 0.220 7.070 4.700 8.270 ; 
        LAYER Metal2 ;
            RECT 7.940 7.070 12.420 8.270 ; 
        LAYER Metal2 ;
            RECT 3.500 6.020 4.700 8.270 ; 
        LAYER Metal2 ;
            RECT 7.940 6.020 9.140 8.270 ; 
        LAYER Metal2 ;
            RECT 0.220 5.710 0.680 6.310 ; 
        LAYER Metal2 ;
            RECT 11.960 5.710 12.420 6.310 ; 
        LAYER Metal3 ;
            RECT 3.500 6.020 4.700 8.270 ; 
        LAYER Metal3 ;
            RECT 7.940 6.020 9.140 8.270 ; 
        LAYER Metal3 ;
            RECT 0.220 0.000 0.680 6.310 ; 
        LAYER Metal3 ;
            RECT 11.960 0.000 12.420 6.310 ; 
        LAYER Metal4 ;
            RECT 3.500 6.020 4.700 8.270 ; 
        LAYER Metal4 ;
            RECT 7.940 6.020 9.140 8.270 ; 
        LAYER Metal5 ;
            RECT 1.000 6.020 4.700 9.890 ; 
        LAYER Metal5 ;
            RECT 7.940 6.020 11.640 9.890 ; 
    END 
END varactor_pair_4x1_w015 
END LIBRARY 

