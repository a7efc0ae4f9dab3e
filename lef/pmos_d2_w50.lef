VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO pmos_d2_w50 ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 58.280 BY 14.080 ;
    PIN G 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.880 3.920 53.400 4.320 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 2.320 4.920 55.960 6.920 ; 
        END 
    END S 
    PIN D1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 15.590 7.160 17.590 14.080 ; 
        END 
    END D1 
    PIN D2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 40.690 7.160 42.690 14.080 ; 
        END 
    END D2 
    PIN SUB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.100 0.100 58.180 1.100 ; 
        END 
    END SUB 
    OBS 
        LAYER Metal1 ;
            RECT 4.585 4.920 4.795 6.920 ; 
        LAYER Metal1 ;
            RECT 9.345 4.920 9.555 6.920 ; 
        LAYER Metal1 ;
            RECT 14.105 4.920 14.315 6.920 ; 
        LAYER Metal1 ;
            RECT 18.865 4.920 19.075 6.920 ; 
        LAYER Metal1 ;
            RECT 23.625 4.920 23.835 6.920 ; 
        LAYER Metal1 ;
            RECT 28.385 4.920 28.595 6.920 ; 
        LAYER Metal1 ;
            RECT 6.965 7.160 7.175 9.160 ; 
        LAYER Metal1 ;
            RECT 11.725 7.160 11.935 9.160 ; 
        LAYER Metal1 ;
            RECT 16.485 7.160 16.695 9.160 ; 
        LAYER Metal1 ;
            RECT 21.245 7.160 21.455 9.160 ; 
        LAYER Metal1 ;
            RECT 26.005 7.160 26.215 9.160 ; 
        LAYER Metal1 ;
            RECT 29.685 4.920 29.895 6.920 ; 
        LAYER Metal1 ;
            RECT 34.445 4.920 34.655 6.920 ; 
        LAYER Metal1 ;
            RECT 39.205 4.920 39.415 6.920 ; 
        LAYER Metal1 ;
            RECT 43.965 4.920 44.175 6.920 ; 
        LAYER Metal1 ;
            RECT 48.725 4.920 48.935 6.920 ; 
        LAYER Metal1 ;
            RECT 53.485 4.920 53.695 6.920 ; 
        LAYER Metal1 ;
            RECT 32.065 7.160 32.275 9.160 ; 
        LAYER Metal1 ;
            RECT 36.825 7.160 37.035 9.160 ; 
        LAYER Metal1 ;
            RECT 41.585 7.160 41.795 9.160 ; 
        LAYER Metal1 ;
            RECT 46.345 7.160 46.555 9.160 ; 
        LAYER Metal1 ;
            RECT 51.105 7.160 51.315 9.160 ; 
        LAYER Metal1 ;
            RECT 2.320 2.320 55.960 3.320 ; 
        LAYER Metal1 ;
            RECT 2.320 10.760 55.960 11.760 ; 
        LAYER Metal1 ;
            RECT 2.320 3.320 3.320 10.760 ; 
        LAYER Metal1 ;
            RECT 54.960 3.320 55.960 10.760 ; 
        LAYER Metal1 ;
            RECT 0.100 12.980 58.180 13.980 ; 
        LAYER Metal1 ;
            RECT 0.100 1.100 1.100 12.980 ; 
        LAYER Metal1 ;
            RECT 57.180 1.100 58.180 12.980 ; 
        LAYER Metal1 ;
            RECT 4.610 4.540 4.770 9.540 ; 
        LAYER Metal1 ;
            RECT 6.990 4.540 7.150 9.540 ; 
        LAYER Metal1 ;
            RECT 9.370 4.540 9.530 9.540 ; 
        LAYER Metal1 ;
            RECT 11.750 4.540 11.910 9.540 ; 
        LAYER Metal1 ;
            RECT 14.130 4.540 14.290 9.540 ; 
        LAYER Metal1 ;
            RECT 16.510 4.540 16.670 9.540 ; 
        LAYER Metal1 ;
            RECT 18.890 4.540 19.050 9.540 ; 
        LAYER Metal1 ;
            RECT 21.270 4.540 21.430 9.540 ; 
        LAYER Metal1 ;
            RECT 23.650 4.540 23.810 9.540 ; 
        LAYER Metal1 ;
            RECT 26.030 4.540 26.190 9.540 ; 
        LAYER Metal1 ;
            RECT 28.410 4.540 28.570 9.540 ; 
        LAYER Metal1 ;
            RECT 29.710 4.540 29.870 9.540 ; 
        LAYER Metal1 ;
            RECT 32.090 4.540 32.250 9.540 ; 
        LAYER Metal1 ;
            RECT 34.470 4.540 34.630 9.540 ; 
        LAYER Metal1 ;
            RECT 36.850 4.540 37.010 9.540 ; 
        LAYER Metal1 ;
            RECT 39.230 4.540 39.390 9.540 ; 
        LAYER Metal1 ;
            RECT 41.610 4.540 41.770 9.540 ; 
        LAYER Metal1 ;
            RECT 43.990 4.540 44.150 9.540 ; 
        LAYER Metal1 ;
            RECT 46.370 4.540 46.530 9.540 ; 
        LAYER Metal1 ;
            RECT 48.750 4.540 48.910 9.540 ; 
        LAYER Metal1 ;
            RECT 51.130 4.540 51.290 9.540 ; 
        LAYER Metal1 ;
            RECT 53.510 4.540 53.670 9.540 ; 
        LAYER Metal2 ;
            RECT 6.925 7.160 26.255 9.160 ; 
        LAYER Metal2 ;
            RECT 32.025 7.160 51.355 9.160 ; 
    END 
END pmos_d2_w50 
END LIBRARY 

