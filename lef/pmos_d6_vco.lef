VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO pmos_d6_vco ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 46.640 BY 14.080 ;
    PIN G 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 9.700 3.920 36.940 4.320 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 2.320 4.920 44.320 6.920 ; 
        END 
    END S 
    PIN D1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 10.270 7.160 12.270 14.080 ; 
        END 
    END D1 
    PIN D2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 15.090 7.160 17.090 14.080 ; 
        END 
    END D2 
    PIN D3 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 19.910 7.160 21.910 14.080 ; 
        END 
    END D3 
    PIN D4 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 24.730 7.160 26.730 14.080 ; 
        END 
    END D4 
    PIN D5 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 29.550 7.160 31.550 14.080 ; 
        END 
    END D5 
    PIN D6 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 34.370 7.160 36.370 14.080 ; 
        END 
    END D6 
    PIN SUB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.100 0.100 46.540 1.100 ; 
        END 
    END SUB 
    OBS 
        LAYER Metal1 ;
            RECT 9.405 4.920 9.615 6.920 ; 
        LAYER Metal1 ;
            RECT 11.165 4.920 11.375 6.920 ; 
        LAYER Metal1 ;
            RECT 12.925 4.920 13.135 6.920 ; 
        LAYER Metal1 ;
            RECT 10.285 7.160 10.495 9.160 ; 
        LAYER Metal1 ;
            RECT 12.045 7.160 12.255 9.160 ; 
        LAYER Metal1 ;
            RECT 14.225 4.920 14.435 6.920 ; 
        LAYER Metal1 ;
            RECT 15.985 4.920 16.195 6.920 ; 
        LAYER Metal1 ;
            RECT 17.745 4.920 17.955 6.920 ; 
        LAYER Metal1 ;
            RECT 15.105 7.160 15.315 9.160 ; 
        LAYER Metal1 ;
            RECT 16.865 7.160 17.075 9.160 ; 
        LAYER Metal1 ;
            RECT 19.045 4.920 19.255 6.920 ; 
        LAYER Metal1 ;
            RECT 20.805 4.920 21.015 6.920 ; 
        LAYER Metal1 ;
            RECT 22.565 4.920 22.775 6.920 ; 
        LAYER Metal1 ;
            RECT 19.925 7.160 20.135 9.160 ; 
        LAYER Metal1 ;
            RECT 21.685 7.160 21.895 9.160 ; 
        LAYER Metal1 ;
            RECT 23.865 4.920 24.075 6.920 ; 
        LAYER Metal1 ;
            RECT 25.625 4.920 25.835 6.920 ; 
        LAYER Metal1 ;
            RECT 27.385 4.920 27.595 6.920 ; 
        LAYER Metal1 ;
            RECT 24.745 7.160 24.955 9.160 ; 
        LAYER Metal1 ;
            RECT 26.505 7.160 26.715 9.160 ; 
        LAYER Metal1 ;
            RECT 28.685 4.920 28.895 6.920 ; 
        LAYER Metal1 ;
            RECT 30.445 4.920 30.655 6.920 ; 
        LAYER Metal1 ;
            RECT 32.205 4.920 32.415 6.920 ; 
        LAYER Metal1 ;
            RECT 29.565 7.160 29.775 9.160 ; 
        LAYER Metal1 ;
            RECT 31.325 7.160 31.535 9.160 ; 
        LAYER Metal1 ;
            RECT 33.505 4.920 33.715 6.920 ; 
        LAYER Metal1 ;
            RECT 35.265 4.920 35.475 6.920 ; 
        LAYER Metal1 ;
            RECT 37.025 4.920 37.235 6.920 ; 
        LAYER Metal1 ;
            RECT 34.385 7.160 34.595 9.160 ; 
        LAYER Metal1 ;
            RECT 36.145 7.160 36.355 9.160 ; 
        LAYER Metal1 ;
            RECT 2.320 2.320 44.320 3.320 ; 
        LAYER Metal1 ;
            RECT 2.320 10.760 44.320 11.760 ; 
        LAYER Metal1 ;
            RECT 2.320 3.320 3.320 10.760 ; 
        LAYER Metal1 ;
            RECT 43.320 3.320 44.320 10.760 ; 
        LAYER Metal1 ;
            RECT 4.610 3.320 8.290 4.540 ; 
        LAYER Metal1 ;
            RECT 38.350 3.320 42.030 4.540 ; 
        LAYER Metal1 ;
            RECT 0.100 12.980 46.540 13.980 ; 
        LAYER Metal1 ;
            RECT 0.100 1.100 1.100 12.980 ; 
        LAYER Metal1 ;
            RECT 45.540 1.100 46.540 12.980 ; 
        LAYER Metal1 ;
            RECT 4.610 4.540 4.770 9.540 ; 
        LAYER Metal1 ;
            RECT 5.490 4.540 5.650 9.540 ; 
        LAYER Metal1 ;
            RECT 6.370 4.540 6.530 9.540 ; 
        LAYER Metal1 ;
            RECT 7.250 4.540 7.410 9.540 ; 
        LAYER Metal1 ;
            RECT 8.130 4.540 8.290 9.540 ; 
        LAYER Metal1 ;
            RECT 9.430 4.540 9.590 9.540 ; 
        LAYER Metal1 ;
            RECT 10.310 4.540 10.470 9.540 ; 
        LAYER Metal1 ;
            RECT 11.190 4.540 11.350 9.540 ; 
        LAYER Metal1 ;
            RECT 12.070 4.540 12.230 9.540 ; 
        LAYER Metal1 ;
            RECT 12.950 4.540 13.110 9.540 ; 
        LAYER Metal1 ;
            RECT 14.250 4.540 14.410 9.540 ; 
        LAYER Metal1 ;
            RECT 15.130 4.540 15.290 9.540 ; 
        LAYER Metal1 ;
            RECT 16.010 4.540 16.170 9.540 ; 
        LAYER Metal1 ;
            RECT 16.890 4.540 17.050 9.540 ; 
        LAYER Metal1 ;
            RECT 17.770 4.540 17.930 9.540 ; 
        LAYER Metal1 ;
            RECT 19.070 4.540 19.230 9.540 ; 
        LAYER Metal1 ;
            RECT 19.950 4.540 20.110 9.540 ; 
        LAYER Metal1 ;
            RECT 20.830 4.540 20.990 9.540 ; 
        LAYER Metal1 ;
            RECT 21.710 4.540 21.870 9.540 ; 
        LAYER Metal1 ;
            RECT 22.590 4.540 22.750 9.540 ; 
        LAYER Metal1 ;
            RECT 23.890 4.540 24.050 9.540 ; 
        LAYER Metal1 ;
            RECT 24.770 4.540 24.930 9.540 ; 
        LAYER Metal1 ;
            RECT 25.650 4.540 25.810 9.540 ; 
        LAYER Metal1 ;
            RECT 26.530 4.540 26.690 9.540 ; 
        LAYER Metal1 ;
            RECT 27.410 4.540 27.570 9.540 ; 
        LAYER Metal1 ;
            RECT 28.710 4.540 28.870 9.540 ; 
        LAYER Metal1 ;
            RECT 29.590 4.540 29.750 9.540 ; 
        LAYER Metal1 ;
            RECT 30.470 4.540 30.630 9.540 ; 
        LAYER Metal1 ;
            RECT 31.350 4.540 31.510 9.540 ; 
        LAYER Metal1 ;
            RECT 32.230 4.540 32.390 9.540 ; 
        LAYER Metal1 ;
            RECT 33.530 4.540 33.690 9.540 ; 
        LAYER Metal1 ;
            RECT 34.410 4.540 34.570 9.540 ; 
        LAYER Metal1 ;
            RECT 35.290 4.540 35.450 9.540 ; 
        LAYER Metal1 ;
            RECT 36.170 4.540 36.330 9.540 ; 
        LAYER Metal1 ;
            RECT 37.050 4.540 37.210 9.540 ; 
        LAYER Metal1 ;
            RECT 38.350 4.540 38.510 9.540 ; 
        LAYER Metal1 ;
            RECT 39.230 4.540 39.390 9.540 ; 
        LAYER Metal1 ;
            RECT 40.110 4.540 40.270 9.540 ; 
        LAYER Metal1 ;
            RECT 40.990 4.540 41.150 9.540 ; 
        LAYER Metal1 ;
            RECT 41.870 4.540 42.030 9.540 ; 
        LAYER Metal2 ;
            RECT 10.245 7.160 12.295 9.160 ; 
        LAYER Metal2 ;
            RECT 15.065 7.160 17.115 9.160 ; 
        LAYER Metal2 ;
            RECT 19.885 7.160 21.935 9.160 ; 
        LAYER Metal2 ;
            RECT 24.705 7.160 26.755 9.160 ; 
        LAYER Metal2 ;
            RECT 29.525 7.160 31.575 9.160 ; 
        LAYER Metal2 ;
            RECT 34.345 7.160 36.395 9.160 ; 
    END 
END pmos_d6_vco 
END LIBRARY 

