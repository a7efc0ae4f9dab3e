VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO varactor_pair_4x1_w015 ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 22.040 BY 9.990 ;
    PIN VVAR 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 10.420 0.000 11.620 1.200 ; 
        END 
    END VVAR 
    PIN VTUNE 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 10.420 2.200 11.620 3.400 ; 
        END 
    END VTUNE 
    PIN TANKP 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 0.590 6.780 3.110 9.300 ; 
        END 
    END TANKP 
    PIN TANKN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 18.930 6.780 21.450 9.300 ; 
        END 
    END TANKN 
    PIN SUB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.600 4.400 15.440 5.400 ; 
        END 
    END SUB 
    OBS 
        LAYER Metal1 ;
            RECT 6.600 8.890 15.440 9.890 ; 
        LAYER Metal1 ;
            RECT 6.600 5.400 7.600 8.890 ; 
        LAYER Metal1 ;
            RECT 14.440 5.400 15.440 8.890 ; 
        LAYER Metal1 ;
            RECT 7.600 5.400 14.440 8.890 ; 
        LAYER Metal2 ;
            RECT 10.420 3.400 11.620 7.445 ; 
        LAYER Metal3 ;
            RECT 4.920 0.000 10.420 1.200 ; 
        LAYER Metal3 ;
            RECT 11.620 0.000 17.120 1.200 ; 
        LAYER Metal1 ;
            RECT 4.920 7.070 5.380 8.270 ; 
        LAYER Metal1 ;
            RECT 16.660 7.070 17.120 8.270 ; 
        LAYER Metal1 ;
            RECT 4.920 6.010 5.380 6.310 ; 
        LAYER Metal1 ;
            RECT 16.660 6.010 17.120 6.310 ; 
        LAYER Metal2 ;
            RECT 4.920 7.070 9.400 8.270 ; 
        LAYER Metal2 ;
            RECT 12.640 7.070 17.120 8.270 ; 
        LAYER Metal2 ;
            RECT 8.200 6.020 9.400 8.270 ; 
        LAYER Metal2 ;
            RECT 12.640 6.020 13.840 8.270 ; 
        LAYER Metal2 ;
            RECT 4.920 5.710 5.380 6.310 ; 
        LAYER Metal2 ;
            RECT 16.660 5.710 17.120 6.310 ; 
        LAYER Metal3 ;
            RECT 8.200 6.020 9.400 8.270 ; 
        LAYER Metal3 ;
            RECT 12.640 6.020 13.840 8.270 ; 
        LAYER Metal3 ;
            RECT 4.920 0.000 5.380 6.310 ; 
        LAYER Metal3 ;
            RECT 16.660 0.000 17.120 6.310 ; 
        LAYER Metal4 ;
            RECT 8.200 6.020 9.400 8.270 ; 
        LAYER Metal4 ;
            RECT 12.640 6.020 13.840 8.270 ; 
        LAYER Metal5 ;
            RECT 0.000 6.020 9.400 9.890 ; 
        LAYER Metal5 ;
            RECT 12.640 6.020 22.040 9.890 ; 
    END 
END varactor_pair_4x1_w015 
END LIBRARY 

