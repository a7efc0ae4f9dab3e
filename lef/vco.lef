VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO vco ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 644.200 BY 565.970 ;
    PIN VCC 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 4.100 351.590 14.100 356.590 ; 
        END 
    END VCC 
    PIN VCC 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 630.100 351.590 640.100 356.590 ; 
        END 
    END VCC 
    PIN OUT1P 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 105.100 555.870 119.100 565.870 ; 
        END 
    END OUT1P 
    PIN OUT2P 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 15.100 555.870 29.100 565.870 ; 
        END 
    END OUT2P 
    PIN OUT1N 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 525.100 555.870 539.100 565.870 ; 
        END 
    END OUT1N 
    PIN OUT2N 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 615.100 555.870 629.100 565.870 ; 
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
            RECT 0.000 0.000 644.200 565.970 ; 
        LAYER Metal2 ;
            RECT 0.000 0.000 644.200 565.970 ; 
        LAYER Metal3 ;
            RECT 0.000 0.000 644.200 565.970 ; 
        LAYER Metal4 ;
            RECT 0.000 0.000 644.200 565.970 ; 
        LAYER Metal5 ;
            RECT 0.000 0.000 644.200 565.970 ; 
        LAYER TopMetal1 ;
            RECT 0.000 0.000 644.200 565.970 ; 
        LAYER TopMetal2 ;
            RECT 231.100 301.390 251.100 348.890 ; 
        LAYER TopMetal2 ;
            RECT 231.100 248.890 251.100 296.390 ; 
        LAYER TopMetal2 ;
            RECT 151.100 248.890 171.100 348.890 ; 
        LAYER TopMetal2 ;
            RECT 151.100 328.890 251.100 348.890 ; 
        LAYER TopMetal2 ;
            RECT 151.100 248.890 251.100 268.890 ; 
        LAYER TopMetal2 ;
            RECT 251.100 301.390 271.100 321.390 ; 
        LAYER TopMetal2 ;
            RECT 251.100 276.390 271.100 296.390 ; 
        LAYER TopMetal2 ;
            RECT 271.100 276.390 322.100 296.390 ; 
        LAYER TopMetal2 ;
            RECT 274.600 198.520 302.100 203.520 ; 
        LAYER TopMetal2 ;
            RECT 242.100 198.520 269.600 203.520 ; 
        LAYER TopMetal2 ;
            RECT 242.100 143.520 302.100 148.520 ; 
        LAYER TopMetal2 ;
            RECT 297.100 143.520 302.100 203.520 ; 
        LAYER TopMetal2 ;
            RECT 242.100 143.520 247.100 203.520 ; 
        LAYER TopMetal2 ;
            RECT 274.600 203.520 279.600 223.520 ; 
        LAYER TopMetal2 ;
            RECT 264.600 203.520 269.600 223.520 ; 
        LAYER TopMetal2 ;
            RECT 274.600 223.520 279.600 260.310 ; 
        LAYER TopMetal2 ;
            RECT 264.600 392.870 302.100 397.870 ; 
        LAYER TopMetal2 ;
            RECT 222.100 392.870 259.600 397.870 ; 
        LAYER TopMetal2 ;
            RECT 222.100 467.870 302.100 472.870 ; 
        LAYER TopMetal2 ;
            RECT 297.100 392.870 302.100 472.870 ; 
        LAYER TopMetal2 ;
            RECT 222.100 392.870 227.100 472.870 ; 
        LAYER TopMetal2 ;
            RECT 264.600 372.870 269.600 392.870 ; 
        LAYER TopMetal2 ;
            RECT 254.600 372.870 259.600 392.870 ; 
        LAYER TopMetal2 ;
            RECT 254.600 351.590 259.600 392.870 ; 
        LAYER TopMetal2 ;
            RECT 259.600 351.590 322.100 356.590 ; 
        LAYER TopMetal2 ;
            RECT 159.600 392.870 182.100 397.870 ; 
        LAYER TopMetal2 ;
            RECT 132.100 392.870 154.600 397.870 ; 
        LAYER TopMetal2 ;
            RECT 132.100 437.870 182.100 442.870 ; 
        LAYER TopMetal2 ;
            RECT 177.100 392.870 182.100 442.870 ; 
        LAYER TopMetal2 ;
            RECT 132.100 392.870 137.100 442.870 ; 
        LAYER TopMetal2 ;
            RECT 159.600 372.870 164.600 392.870 ; 
        LAYER TopMetal2 ;
            RECT 149.600 372.870 154.600 392.870 ; 
        LAYER TopMetal2 ;
            RECT 129.700 374.870 132.700 377.870 ; 
        LAYER TopMetal2 ;
            RECT 125.100 462.870 139.100 490.870 ; 
        LAYER TopMetal2 ;
            RECT 125.100 495.870 139.100 523.870 ; 
        LAYER TopMetal2 ;
            RECT 172.100 462.870 186.100 523.870 ; 
        LAYER TopMetal2 ;
            RECT 125.100 462.870 186.100 476.870 ; 
        LAYER TopMetal2 ;
            RECT 125.100 509.870 186.100 523.870 ; 
        LAYER TopMetal2 ;
            RECT 105.100 476.870 125.100 490.870 ; 
        LAYER TopMetal2 ;
            RECT 105.100 495.870 125.100 509.870 ; 
        LAYER TopMetal2 ;
            RECT 105.100 374.870 132.700 388.870 ; 
        LAYER TopMetal2 ;
            RECT 105.100 388.870 119.100 476.870 ; 
        LAYER TopMetal2 ;
            RECT 69.600 392.870 92.100 397.870 ; 
        LAYER TopMetal2 ;
            RECT 42.100 392.870 64.600 397.870 ; 
        LAYER TopMetal2 ;
            RECT 42.100 437.870 92.100 442.870 ; 
        LAYER TopMetal2 ;
            RECT 87.100 392.870 92.100 442.870 ; 
        LAYER TopMetal2 ;
            RECT 42.100 392.870 47.100 442.870 ; 
        LAYER TopMetal2 ;
            RECT 69.600 372.870 74.600 392.870 ; 
        LAYER TopMetal2 ;
            RECT 59.600 372.870 64.600 392.870 ; 
        LAYER TopMetal2 ;
            RECT 39.700 374.870 42.700 377.870 ; 
        LAYER TopMetal2 ;
            RECT 35.100 462.870 49.100 490.870 ; 
        LAYER TopMetal2 ;
            RECT 35.100 495.870 49.100 523.870 ; 
        LAYER TopMetal2 ;
            RECT 82.100 462.870 96.100 523.870 ; 
        LAYER TopMetal2 ;
            RECT 35.100 462.870 96.100 476.870 ; 
        LAYER TopMetal2 ;
            RECT 35.100 509.870 96.100 523.870 ; 
        LAYER TopMetal2 ;
            RECT 15.100 476.870 35.100 490.870 ; 
        LAYER TopMetal2 ;
            RECT 15.100 495.870 35.100 509.870 ; 
        LAYER TopMetal2 ;
            RECT 15.100 374.870 42.700 388.870 ; 
        LAYER TopMetal2 ;
            RECT 15.100 388.870 29.100 476.870 ; 
        LAYER TopMetal2 ;
            RECT 393.100 301.390 413.100 348.890 ; 
        LAYER TopMetal2 ;
            RECT 393.100 248.890 413.100 296.390 ; 
        LAYER TopMetal2 ;
            RECT 473.100 248.890 493.100 348.890 ; 
        LAYER TopMetal2 ;
            RECT 393.100 328.890 493.100 348.890 ; 
        LAYER TopMetal2 ;
            RECT 393.100 248.890 493.100 268.890 ; 
        LAYER TopMetal2 ;
            RECT 373.100 301.390 393.100 321.390 ; 
        LAYER TopMetal2 ;
            RECT 373.100 276.390 393.100 296.390 ; 
        LAYER TopMetal2 ;
            RECT 322.100 276.390 373.100 296.390 ; 
        LAYER TopMetal2 ;
            RECT 342.100 198.520 369.600 203.520 ; 
        LAYER TopMetal2 ;
            RECT 374.600 198.520 402.100 203.520 ; 
        LAYER TopMetal2 ;
            RECT 342.100 143.520 402.100 148.520 ; 
        LAYER TopMetal2 ;
            RECT 342.100 143.520 347.100 203.520 ; 
        LAYER TopMetal2 ;
            RECT 397.100 143.520 402.100 203.520 ; 
        LAYER TopMetal2 ;
            RECT 364.600 203.520 369.600 223.520 ; 
        LAYER TopMetal2 ;
            RECT 374.600 203.520 379.600 223.520 ; 
        LAYER TopMetal2 ;
            RECT 364.600 223.520 369.600 260.310 ; 
        LAYER TopMetal2 ;
            RECT 342.100 392.870 379.600 397.870 ; 
        LAYER TopMetal2 ;
            RECT 384.600 392.870 422.100 397.870 ; 
        LAYER TopMetal2 ;
            RECT 342.100 467.870 422.100 472.870 ; 
        LAYER TopMetal2 ;
            RECT 342.100 392.870 347.100 472.870 ; 
        LAYER TopMetal2 ;
            RECT 417.100 392.870 422.100 472.870 ; 
        LAYER TopMetal2 ;
            RECT 374.600 372.870 379.600 392.870 ; 
        LAYER TopMetal2 ;
            RECT 384.600 372.870 389.600 392.870 ; 
        LAYER TopMetal2 ;
            RECT 384.600 351.590 389.600 392.870 ; 
        LAYER TopMetal2 ;
            RECT 322.100 351.590 384.600 356.590 ; 
        LAYER TopMetal2 ;
            RECT 462.100 392.870 484.600 397.870 ; 
        LAYER TopMetal2 ;
            RECT 489.600 392.870 512.100 397.870 ; 
        LAYER TopMetal2 ;
            RECT 462.100 437.870 512.100 442.870 ; 
        LAYER TopMetal2 ;
            RECT 462.100 392.870 467.100 442.870 ; 
        LAYER TopMetal2 ;
            RECT 507.100 392.870 512.100 442.870 ; 
        LAYER TopMetal2 ;
            RECT 479.600 372.870 484.600 392.870 ; 
        LAYER TopMetal2 ;
            RECT 489.600 372.870 494.600 392.870 ; 
        LAYER TopMetal2 ;
            RECT 511.500 374.870 514.500 377.870 ; 
        LAYER TopMetal2 ;
            RECT 505.100 462.870 519.100 490.870 ; 
        LAYER TopMetal2 ;
            RECT 505.100 495.870 519.100 523.870 ; 
        LAYER TopMetal2 ;
            RECT 458.100 462.870 472.100 523.870 ; 
        LAYER TopMetal2 ;
            RECT 458.100 462.870 519.100 476.870 ; 
        LAYER TopMetal2 ;
            RECT 458.100 509.870 519.100 523.870 ; 
        LAYER TopMetal2 ;
            RECT 519.100 476.870 539.100 490.870 ; 
        LAYER TopMetal2 ;
            RECT 519.100 495.870 539.100 509.870 ; 
        LAYER TopMetal2 ;
            RECT 511.500 374.870 539.100 388.870 ; 
        LAYER TopMetal2 ;
            RECT 525.100 388.870 539.100 476.870 ; 
        LAYER TopMetal2 ;
            RECT 552.100 392.870 574.600 397.870 ; 
        LAYER TopMetal2 ;
            RECT 579.600 392.870 602.100 397.870 ; 
        LAYER TopMetal2 ;
            RECT 552.100 437.870 602.100 442.870 ; 
        LAYER TopMetal2 ;
            RECT 552.100 392.870 557.100 442.870 ; 
        LAYER TopMetal2 ;
            RECT 597.100 392.870 602.100 442.870 ; 
        LAYER TopMetal2 ;
            RECT 569.600 372.870 574.600 392.870 ; 
        LAYER TopMetal2 ;
            RECT 579.600 372.870 584.600 392.870 ; 
        LAYER TopMetal2 ;
            RECT 601.500 374.870 604.500 377.870 ; 
        LAYER TopMetal2 ;
            RECT 595.100 462.870 609.100 490.870 ; 
        LAYER TopMetal2 ;
            RECT 595.100 495.870 609.100 523.870 ; 
        LAYER TopMetal2 ;
            RECT 548.100 462.870 562.100 523.870 ; 
        LAYER TopMetal2 ;
            RECT 548.100 462.870 609.100 476.870 ; 
        LAYER TopMetal2 ;
            RECT 548.100 509.870 609.100 523.870 ; 
        LAYER TopMetal2 ;
            RECT 609.100 476.870 629.100 490.870 ; 
        LAYER TopMetal2 ;
            RECT 609.100 495.870 629.100 509.870 ; 
        LAYER TopMetal2 ;
            RECT 601.500 374.870 629.100 388.870 ; 
        LAYER TopMetal2 ;
            RECT 615.100 388.870 629.100 476.870 ; 
        LAYER TopMetal2 ;
            RECT 321.100 278.390 323.100 294.390 ; 
        LAYER TopMetal2 ;
            RECT 4.100 351.590 259.600 356.590 ; 
        LAYER TopMetal2 ;
            RECT 4.100 5.100 9.100 356.590 ; 
        LAYER TopMetal2 ;
            RECT 4.100 5.100 227.180 8.100 ; 
        LAYER TopMetal2 ;
            RECT 384.600 351.590 640.100 356.590 ; 
        LAYER TopMetal2 ;
            RECT 635.100 5.100 640.100 356.590 ; 
        LAYER TopMetal2 ;
            RECT 417.020 5.100 640.100 8.100 ; 
        LAYER TopMetal2 ;
            RECT 222.180 5.100 227.180 8.100 ; 
        LAYER TopMetal2 ;
            RECT 417.020 5.100 422.020 8.100 ; 
        LAYER TopMetal2 ;
            RECT 320.600 2.100 323.600 5.100 ; 
        LAYER TopMetal2 ;
            RECT 105.100 509.870 119.100 565.870 ; 
        LAYER TopMetal2 ;
            RECT 15.100 509.870 29.100 565.870 ; 
        LAYER TopMetal2 ;
            RECT 525.100 509.870 539.100 565.870 ; 
        LAYER TopMetal2 ;
            RECT 615.100 509.870 629.100 565.870 ; 
    END 
END vco 
END LIBRARY 

