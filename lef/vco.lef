VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO vco ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 644.200 BY 536.590 ;
    PIN VCC 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 4.100 322.210 14.100 327.210 ; 
        END 
    END VCC 
    PIN VCC 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 630.100 322.210 640.100 327.210 ; 
        END 
    END VCC 
    PIN OUT1P 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 105.100 526.490 119.100 536.490 ; 
        END 
    END OUT1P 
    PIN OUT2P 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 15.100 526.490 29.100 536.490 ; 
        END 
    END OUT2P 
    PIN OUT1N 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 525.100 526.490 539.100 536.490 ; 
        END 
    END OUT1N 
    PIN OUT2N 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 615.100 526.490 629.100 536.490 ; 
        END 
    END OUT2N 
    PIN VTUNE 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 320.600 0.100 323.600 5.100 ; 
        END 
    END VTUNE 
    PIN GND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 342.100 0.100 352.100 2.100 ; 
        END 
    END GND 
    OBS 
        LAYER Metal1 ;
            RECT 0.000 0.000 644.200 536.590 ; 
        LAYER Metal2 ;
            RECT 0.000 0.000 644.200 536.590 ; 
        LAYER Metal3 ;
            RECT 0.000 0.000 644.200 536.590 ; 
        LAYER Metal4 ;
            RECT 0.000 0.000 644.200 536.590 ; 
        LAYER Metal5 ;
            RECT 0.000 0.000 644.200 536.590 ; 
        LAYER TopMetal1 ;
            RECT 0.000 0.000 644.200 536.590 ; 
        LAYER TopMetal2 ;
            RECT 231.100 272.010 251.100 319.510 ; 
        LAYER TopMetal2 ;
            RECT 231.100 219.510 251.100 267.010 ; 
        LAYER TopMetal2 ;
            RECT 151.100 219.510 171.100 319.510 ; 
        LAYER TopMetal2 ;
            RECT 151.100 299.510 251.100 319.510 ; 
        LAYER TopMetal2 ;
            RECT 151.100 219.510 251.100 239.510 ; 
        LAYER TopMetal2 ;
            RECT 251.100 272.010 271.100 292.010 ; 
        LAYER TopMetal2 ;
            RECT 251.100 247.010 271.100 267.010 ; 
        LAYER TopMetal2 ;
            RECT 271.100 247.010 322.100 267.010 ; 
        LAYER TopMetal2 ;
            RECT 277.600 198.520 305.100 203.520 ; 
        LAYER TopMetal2 ;
            RECT 245.100 198.520 272.600 203.520 ; 
        LAYER TopMetal2 ;
            RECT 245.100 143.520 305.100 148.520 ; 
        LAYER TopMetal2 ;
            RECT 300.100 143.520 305.100 203.520 ; 
        LAYER TopMetal2 ;
            RECT 245.100 143.520 250.100 203.520 ; 
        LAYER TopMetal2 ;
            RECT 277.600 203.520 282.600 223.520 ; 
        LAYER TopMetal2 ;
            RECT 267.600 203.520 272.600 223.520 ; 
        LAYER TopMetal2 ;
            RECT 277.600 223.520 282.600 229.730 ; 
        LAYER TopMetal2 ;
            RECT 264.600 363.490 302.100 368.490 ; 
        LAYER TopMetal2 ;
            RECT 222.100 363.490 259.600 368.490 ; 
        LAYER TopMetal2 ;
            RECT 222.100 438.490 302.100 443.490 ; 
        LAYER TopMetal2 ;
            RECT 297.100 363.490 302.100 443.490 ; 
        LAYER TopMetal2 ;
            RECT 222.100 363.490 227.100 443.490 ; 
        LAYER TopMetal2 ;
            RECT 264.600 343.490 269.600 363.490 ; 
        LAYER TopMetal2 ;
            RECT 254.600 343.490 259.600 363.490 ; 
        LAYER TopMetal2 ;
            RECT 254.600 322.210 259.600 363.490 ; 
        LAYER TopMetal2 ;
            RECT 259.600 322.210 322.100 327.210 ; 
        LAYER TopMetal2 ;
            RECT 159.600 363.490 182.100 368.490 ; 
        LAYER TopMetal2 ;
            RECT 132.100 363.490 154.600 368.490 ; 
        LAYER TopMetal2 ;
            RECT 132.100 408.490 182.100 413.490 ; 
        LAYER TopMetal2 ;
            RECT 177.100 363.490 182.100 413.490 ; 
        LAYER TopMetal2 ;
            RECT 132.100 363.490 137.100 413.490 ; 
        LAYER TopMetal2 ;
            RECT 159.600 343.490 164.600 363.490 ; 
        LAYER TopMetal2 ;
            RECT 149.600 343.490 154.600 363.490 ; 
        LAYER TopMetal2 ;
            RECT 129.700 345.490 132.700 348.490 ; 
        LAYER TopMetal2 ;
            RECT 125.100 433.490 139.100 461.490 ; 
        LAYER TopMetal2 ;
            RECT 125.100 466.490 139.100 494.490 ; 
        LAYER TopMetal2 ;
            RECT 172.100 433.490 186.100 494.490 ; 
        LAYER TopMetal2 ;
            RECT 125.100 433.490 186.100 447.490 ; 
        LAYER TopMetal2 ;
            RECT 125.100 480.490 186.100 494.490 ; 
        LAYER TopMetal2 ;
            RECT 105.100 447.490 125.100 461.490 ; 
        LAYER TopMetal2 ;
            RECT 105.100 466.490 125.100 480.490 ; 
        LAYER TopMetal2 ;
            RECT 105.100 345.490 132.700 359.490 ; 
        LAYER TopMetal2 ;
            RECT 105.100 359.490 119.100 447.490 ; 
        LAYER TopMetal2 ;
            RECT 69.600 363.490 92.100 368.490 ; 
        LAYER TopMetal2 ;
            RECT 42.100 363.490 64.600 368.490 ; 
        LAYER TopMetal2 ;
            RECT 42.100 408.490 92.100 413.490 ; 
        LAYER TopMetal2 ;
            RECT 87.100 363.490 92.100 413.490 ; 
        LAYER TopMetal2 ;
            RECT 42.100 363.490 47.100 413.490 ; 
        LAYER TopMetal2 ;
            RECT 69.600 343.490 74.600 363.490 ; 
        LAYER TopMetal2 ;
            RECT 59.600 343.490 64.600 363.490 ; 
        LAYER TopMetal2 ;
            RECT 39.700 345.490 42.700 348.490 ; 
        LAYER TopMetal2 ;
            RECT 35.100 433.490 49.100 461.490 ; 
        LAYER TopMetal2 ;
            RECT 35.100 466.490 49.100 494.490 ; 
        LAYER TopMetal2 ;
            RECT 82.100 433.490 96.100 494.490 ; 
        LAYER TopMetal2 ;
            RECT 35.100 433.490 96.100 447.490 ; 
        LAYER TopMetal2 ;
            RECT 35.100 480.490 96.100 494.490 ; 
        LAYER TopMetal2 ;
            RECT 15.100 447.490 35.100 461.490 ; 
        LAYER TopMetal2 ;
            RECT 15.100 466.490 35.100 480.490 ; 
        LAYER TopMetal2 ;
            RECT 15.100 345.490 42.700 359.490 ; 
        LAYER TopMetal2 ;
            RECT 15.100 359.490 29.100 447.490 ; 
        LAYER TopMetal2 ;
            RECT 393.100 272.010 413.100 319.510 ; 
        LAYER TopMetal2 ;
            RECT 393.100 219.510 413.100 267.010 ; 
        LAYER TopMetal2 ;
            RECT 473.100 219.510 493.100 319.510 ; 
        LAYER TopMetal2 ;
            RECT 393.100 299.510 493.100 319.510 ; 
        LAYER TopMetal2 ;
            RECT 393.100 219.510 493.100 239.510 ; 
        LAYER TopMetal2 ;
            RECT 373.100 272.010 393.100 292.010 ; 
        LAYER TopMetal2 ;
            RECT 373.100 247.010 393.100 267.010 ; 
        LAYER TopMetal2 ;
            RECT 322.100 247.010 373.100 267.010 ; 
        LAYER TopMetal2 ;
            RECT 339.100 198.520 366.600 203.520 ; 
        LAYER TopMetal2 ;
            RECT 371.600 198.520 399.100 203.520 ; 
        LAYER TopMetal2 ;
            RECT 339.100 143.520 399.100 148.520 ; 
        LAYER TopMetal2 ;
            RECT 339.100 143.520 344.100 203.520 ; 
        LAYER TopMetal2 ;
            RECT 394.100 143.520 399.100 203.520 ; 
        LAYER TopMetal2 ;
            RECT 361.600 203.520 366.600 223.520 ; 
        LAYER TopMetal2 ;
            RECT 371.600 203.520 376.600 223.520 ; 
        LAYER TopMetal2 ;
            RECT 361.600 223.520 366.600 229.730 ; 
        LAYER TopMetal2 ;
            RECT 342.100 363.490 379.600 368.490 ; 
        LAYER TopMetal2 ;
            RECT 384.600 363.490 422.100 368.490 ; 
        LAYER TopMetal2 ;
            RECT 342.100 438.490 422.100 443.490 ; 
        LAYER TopMetal2 ;
            RECT 342.100 363.490 347.100 443.490 ; 
        LAYER TopMetal2 ;
            RECT 417.100 363.490 422.100 443.490 ; 
        LAYER TopMetal2 ;
            RECT 374.600 343.490 379.600 363.490 ; 
        LAYER TopMetal2 ;
            RECT 384.600 343.490 389.600 363.490 ; 
        LAYER TopMetal2 ;
            RECT 384.600 322.210 389.600 363.490 ; 
        LAYER TopMetal2 ;
            RECT 322.100 322.210 384.600 327.210 ; 
        LAYER TopMetal2 ;
            RECT 462.100 363.490 484.600 368.490 ; 
        LAYER TopMetal2 ;
            RECT 489.600 363.490 512.100 368.490 ; 
        LAYER TopMetal2 ;
            RECT 462.100 408.490 512.100 413.490 ; 
        LAYER TopMetal2 ;
            RECT 462.100 363.490 467.100 413.490 ; 
        LAYER TopMetal2 ;
            RECT 507.100 363.490 512.100 413.490 ; 
        LAYER TopMetal2 ;
            RECT 479.600 343.490 484.600 363.490 ; 
        LAYER TopMetal2 ;
            RECT 489.600 343.490 494.600 363.490 ; 
        LAYER TopMetal2 ;
            RECT 511.500 345.490 514.500 348.490 ; 
        LAYER TopMetal2 ;
            RECT 505.100 433.490 519.100 461.490 ; 
        LAYER TopMetal2 ;
            RECT 505.100 466.490 519.100 494.490 ; 
        LAYER TopMetal2 ;
            RECT 458.100 433.490 472.100 494.490 ; 
        LAYER TopMetal2 ;
            RECT 458.100 433.490 519.100 447.490 ; 
        LAYER TopMetal2 ;
            RECT 458.100 480.490 519.100 494.490 ; 
        LAYER TopMetal2 ;
            RECT 519.100 447.490 539.100 461.490 ; 
        LAYER TopMetal2 ;
            RECT 519.100 466.490 539.100 480.490 ; 
        LAYER TopMetal2 ;
            RECT 511.500 345.490 539.100 359.490 ; 
        LAYER TopMetal2 ;
            RECT 525.100 359.490 539.100 447.490 ; 
        LAYER TopMetal2 ;
            RECT 552.100 363.490 574.600 368.490 ; 
        LAYER TopMetal2 ;
            RECT 579.600 363.490 602.100 368.490 ; 
        LAYER TopMetal2 ;
            RECT 552.100 408.490 602.100 413.490 ; 
        LAYER TopMetal2 ;
            RECT 552.100 363.490 557.100 413.490 ; 
        LAYER TopMetal2 ;
            RECT 597.100 363.490 602.100 413.490 ; 
        LAYER TopMetal2 ;
            RECT 569.600 343.490 574.600 363.490 ; 
        LAYER TopMetal2 ;
            RECT 579.600 343.490 584.600 363.490 ; 
        LAYER TopMetal2 ;
            RECT 601.500 345.490 604.500 348.490 ; 
        LAYER TopMetal2 ;
            RECT 595.100 433.490 609.100 461.490 ; 
        LAYER TopMetal2 ;
            RECT 595.100 466.490 609.100 494.490 ; 
        LAYER TopMetal2 ;
            RECT 548.100 433.490 562.100 494.490 ; 
        LAYER TopMetal2 ;
            RECT 548.100 433.490 609.100 447.490 ; 
        LAYER TopMetal2 ;
            RECT 548.100 480.490 609.100 494.490 ; 
        LAYER TopMetal2 ;
            RECT 609.100 447.490 629.100 461.490 ; 
        LAYER TopMetal2 ;
            RECT 609.100 466.490 629.100 480.490 ; 
        LAYER TopMetal2 ;
            RECT 601.500 345.490 629.100 359.490 ; 
        LAYER TopMetal2 ;
            RECT 615.100 359.490 629.100 447.490 ; 
        LAYER TopMetal2 ;
            RECT 321.100 249.010 323.100 265.010 ; 
        LAYER TopMetal2 ;
            RECT 4.100 322.210 259.600 327.210 ; 
        LAYER TopMetal2 ;
            RECT 4.100 5.100 9.100 327.210 ; 
        LAYER TopMetal2 ;
            RECT 4.100 5.100 227.180 8.100 ; 
        LAYER TopMetal2 ;
            RECT 384.600 322.210 640.100 327.210 ; 
        LAYER TopMetal2 ;
            RECT 635.100 5.100 640.100 327.210 ; 
        LAYER TopMetal2 ;
            RECT 417.020 5.100 640.100 8.100 ; 
        LAYER TopMetal2 ;
            RECT 222.180 5.100 227.180 8.100 ; 
        LAYER TopMetal2 ;
            RECT 417.020 5.100 422.020 8.100 ; 
        LAYER TopMetal2 ;
            RECT 320.600 2.100 323.600 5.100 ; 
        LAYER TopMetal2 ;
            RECT 105.100 480.490 119.100 536.490 ; 
        LAYER TopMetal2 ;
            RECT 15.100 480.490 29.100 536.490 ; 
        LAYER TopMetal2 ;
            RECT 525.100 480.490 539.100 536.490 ; 
        LAYER TopMetal2 ;
            RECT 615.100 480.490 629.100 536.490 ; 
    END 
END vco 
END LIBRARY 

