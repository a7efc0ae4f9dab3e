VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO vco ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 644.200 BY 553.180 ;
    PIN VCC 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 4.100 338.800 14.100 343.800 ; 
        END 
    END VCC 
    PIN VCC 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 630.100 338.800 640.100 343.800 ; 
        END 
    END VCC 
    PIN OUT1P 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 105.100 543.080 119.100 553.080 ; 
        END 
    END OUT1P 
    PIN OUT2P 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 15.100 543.080 29.100 553.080 ; 
        END 
    END OUT2P 
    PIN OUT1N 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 525.100 543.080 539.100 553.080 ; 
        END 
    END OUT1N 
    PIN OUT2N 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 615.100 543.080 629.100 553.080 ; 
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
            RECT 0.000 0.000 644.200 553.180 ; 
        LAYER Metal2 ;
            RECT 0.000 0.000 644.200 553.180 ; 
        LAYER Metal3 ;
            RECT 0.000 0.000 644.200 553.180 ; 
        LAYER Metal4 ;
            RECT 0.000 0.000 644.200 553.180 ; 
        LAYER Metal5 ;
            RECT 0.000 0.000 644.200 553.180 ; 
        LAYER TopMetal1 ;
            RECT 0.000 0.000 644.200 553.180 ; 
        LAYER TopMetal2 ;
            RECT 231.100 288.600 251.100 336.100 ; 
        LAYER TopMetal2 ;
            RECT 231.100 236.100 251.100 283.600 ; 
        LAYER TopMetal2 ;
            RECT 151.100 236.100 171.100 336.100 ; 
        LAYER TopMetal2 ;
            RECT 151.100 316.100 251.100 336.100 ; 
        LAYER TopMetal2 ;
            RECT 151.100 236.100 251.100 256.100 ; 
        LAYER TopMetal2 ;
            RECT 251.100 288.600 271.100 308.600 ; 
        LAYER TopMetal2 ;
            RECT 251.100 263.600 271.100 283.600 ; 
        LAYER TopMetal2 ;
            RECT 271.100 263.600 322.100 283.600 ; 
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
            RECT 274.600 223.520 279.600 247.520 ; 
        LAYER TopMetal2 ;
            RECT 264.600 380.080 302.100 385.080 ; 
        LAYER TopMetal2 ;
            RECT 222.100 380.080 259.600 385.080 ; 
        LAYER TopMetal2 ;
            RECT 222.100 455.080 302.100 460.080 ; 
        LAYER TopMetal2 ;
            RECT 297.100 380.080 302.100 460.080 ; 
        LAYER TopMetal2 ;
            RECT 222.100 380.080 227.100 460.080 ; 
        LAYER TopMetal2 ;
            RECT 264.600 360.080 269.600 380.080 ; 
        LAYER TopMetal2 ;
            RECT 254.600 360.080 259.600 380.080 ; 
        LAYER TopMetal2 ;
            RECT 254.600 338.800 259.600 380.080 ; 
        LAYER TopMetal2 ;
            RECT 259.600 338.800 322.100 343.800 ; 
        LAYER TopMetal2 ;
            RECT 159.600 380.080 182.100 385.080 ; 
        LAYER TopMetal2 ;
            RECT 132.100 380.080 154.600 385.080 ; 
        LAYER TopMetal2 ;
            RECT 132.100 425.080 182.100 430.080 ; 
        LAYER TopMetal2 ;
            RECT 177.100 380.080 182.100 430.080 ; 
        LAYER TopMetal2 ;
            RECT 132.100 380.080 137.100 430.080 ; 
        LAYER TopMetal2 ;
            RECT 159.600 360.080 164.600 380.080 ; 
        LAYER TopMetal2 ;
            RECT 149.600 360.080 154.600 380.080 ; 
        LAYER TopMetal2 ;
            RECT 129.700 362.080 132.700 365.080 ; 
        LAYER TopMetal2 ;
            RECT 125.100 450.080 139.100 478.080 ; 
        LAYER TopMetal2 ;
            RECT 125.100 483.080 139.100 511.080 ; 
        LAYER TopMetal2 ;
            RECT 172.100 450.080 186.100 511.080 ; 
        LAYER TopMetal2 ;
            RECT 125.100 450.080 186.100 464.080 ; 
        LAYER TopMetal2 ;
            RECT 125.100 497.080 186.100 511.080 ; 
        LAYER TopMetal2 ;
            RECT 105.100 464.080 125.100 478.080 ; 
        LAYER TopMetal2 ;
            RECT 105.100 483.080 125.100 497.080 ; 
        LAYER TopMetal2 ;
            RECT 105.100 362.080 132.700 376.080 ; 
        LAYER TopMetal2 ;
            RECT 105.100 376.080 119.100 464.080 ; 
        LAYER TopMetal2 ;
            RECT 69.600 380.080 92.100 385.080 ; 
        LAYER TopMetal2 ;
            RECT 42.100 380.080 64.600 385.080 ; 
        LAYER TopMetal2 ;
            RECT 42.100 425.080 92.100 430.080 ; 
        LAYER TopMetal2 ;
            RECT 87.100 380.080 92.100 430.080 ; 
        LAYER TopMetal2 ;
            RECT 42.100 380.080 47.100 430.080 ; 
        LAYER TopMetal2 ;
            RECT 69.600 360.080 74.600 380.080 ; 
        LAYER TopMetal2 ;
            RECT 59.600 360.080 64.600 380.080 ; 
        LAYER TopMetal2 ;
            RECT 39.700 362.080 42.700 365.080 ; 
        LAYER TopMetal2 ;
            RECT 35.100 450.080 49.100 478.080 ; 
        LAYER TopMetal2 ;
            RECT 35.100 483.080 49.100 511.080 ; 
        LAYER TopMetal2 ;
            RECT 82.100 450.080 96.100 511.080 ; 
        LAYER TopMetal2 ;
            RECT 35.100 450.080 96.100 464.080 ; 
        LAYER TopMetal2 ;
            RECT 35.100 497.080 96.100 511.080 ; 
        LAYER TopMetal2 ;
            RECT 15.100 464.080 35.100 478.080 ; 
        LAYER TopMetal2 ;
            RECT 15.100 483.080 35.100 497.080 ; 
        LAYER TopMetal2 ;
            RECT 15.100 362.080 42.700 376.080 ; 
        LAYER TopMetal2 ;
            RECT 15.100 376.080 29.100 464.080 ; 
        LAYER TopMetal2 ;
            RECT 393.100 288.600 413.100 336.100 ; 
        LAYER TopMetal2 ;
            RECT 393.100 236.100 413.100 283.600 ; 
        LAYER TopMetal2 ;
            RECT 473.100 236.100 493.100 336.100 ; 
        LAYER TopMetal2 ;
            RECT 393.100 316.100 493.100 336.100 ; 
        LAYER TopMetal2 ;
            RECT 393.100 236.100 493.100 256.100 ; 
        LAYER TopMetal2 ;
            RECT 373.100 288.600 393.100 308.600 ; 
        LAYER TopMetal2 ;
            RECT 373.100 263.600 393.100 283.600 ; 
        LAYER TopMetal2 ;
            RECT 322.100 263.600 373.100 283.600 ; 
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
            RECT 364.600 223.520 369.600 247.520 ; 
        LAYER TopMetal2 ;
            RECT 342.100 380.080 379.600 385.080 ; 
        LAYER TopMetal2 ;
            RECT 384.600 380.080 422.100 385.080 ; 
        LAYER TopMetal2 ;
            RECT 342.100 455.080 422.100 460.080 ; 
        LAYER TopMetal2 ;
            RECT 342.100 380.080 347.100 460.080 ; 
        LAYER TopMetal2 ;
            RECT 417.100 380.080 422.100 460.080 ; 
        LAYER TopMetal2 ;
            RECT 374.600 360.080 379.600 380.080 ; 
        LAYER TopMetal2 ;
            RECT 384.600 360.080 389.600 380.080 ; 
        LAYER TopMetal2 ;
            RECT 384.600 338.800 389.600 380.080 ; 
        LAYER TopMetal2 ;
            RECT 322.100 338.800 384.600 343.800 ; 
        LAYER TopMetal2 ;
            RECT 462.100 380.080 484.600 385.080 ; 
        LAYER TopMetal2 ;
            RECT 489.600 380.080 512.100 385.080 ; 
        LAYER TopMetal2 ;
            RECT 462.100 425.080 512.100 430.080 ; 
        LAYER TopMetal2 ;
            RECT 462.100 380.080 467.100 430.080 ; 
        LAYER TopMetal2 ;
            RECT 507.100 380.080 512.100 430.080 ; 
        LAYER TopMetal2 ;
            RECT 479.600 360.080 484.600 380.080 ; 
        LAYER TopMetal2 ;
            RECT 489.600 360.080 494.600 380.080 ; 
        LAYER TopMetal2 ;
            RECT 511.500 362.080 514.500 365.080 ; 
        LAYER TopMetal2 ;
            RECT 505.100 450.080 519.100 478.080 ; 
        LAYER TopMetal2 ;
            RECT 505.100 483.080 519.100 511.080 ; 
        LAYER TopMetal2 ;
            RECT 458.100 450.080 472.100 511.080 ; 
        LAYER TopMetal2 ;
            RECT 458.100 450.080 519.100 464.080 ; 
        LAYER TopMetal2 ;
            RECT 458.100 497.080 519.100 511.080 ; 
        LAYER TopMetal2 ;
            RECT 519.100 464.080 539.100 478.080 ; 
        LAYER TopMetal2 ;
            RECT 519.100 483.080 539.100 497.080 ; 
        LAYER TopMetal2 ;
            RECT 511.500 362.080 539.100 376.080 ; 
        LAYER TopMetal2 ;
            RECT 525.100 376.080 539.100 464.080 ; 
        LAYER TopMetal2 ;
            RECT 552.100 380.080 574.600 385.080 ; 
        LAYER TopMetal2 ;
            RECT 579.600 380.080 602.100 385.080 ; 
        LAYER TopMetal2 ;
            RECT 552.100 425.080 602.100 430.080 ; 
        LAYER TopMetal2 ;
            RECT 552.100 380.080 557.100 430.080 ; 
        LAYER TopMetal2 ;
            RECT 597.100 380.080 602.100 430.080 ; 
        LAYER TopMetal2 ;
            RECT 569.600 360.080 574.600 380.080 ; 
        LAYER TopMetal2 ;
            RECT 579.600 360.080 584.600 380.080 ; 
        LAYER TopMetal2 ;
            RECT 601.500 362.080 604.500 365.080 ; 
        LAYER TopMetal2 ;
            RECT 595.100 450.080 609.100 478.080 ; 
        LAYER TopMetal2 ;
            RECT 595.100 483.080 609.100 511.080 ; 
        LAYER TopMetal2 ;
            RECT 548.100 450.080 562.100 511.080 ; 
        LAYER TopMetal2 ;
            RECT 548.100 450.080 609.100 464.080 ; 
        LAYER TopMetal2 ;
            RECT 548.100 497.080 609.100 511.080 ; 
        LAYER TopMetal2 ;
            RECT 609.100 464.080 629.100 478.080 ; 
        LAYER TopMetal2 ;
            RECT 609.100 483.080 629.100 497.080 ; 
        LAYER TopMetal2 ;
            RECT 601.500 362.080 629.100 376.080 ; 
        LAYER TopMetal2 ;
            RECT 615.100 376.080 629.100 464.080 ; 
        LAYER TopMetal2 ;
            RECT 321.100 265.600 323.100 281.600 ; 
        LAYER TopMetal2 ;
            RECT 4.100 338.800 259.600 343.800 ; 
        LAYER TopMetal2 ;
            RECT 4.100 5.100 9.100 343.800 ; 
        LAYER TopMetal2 ;
            RECT 4.100 5.100 227.180 8.100 ; 
        LAYER TopMetal2 ;
            RECT 384.600 338.800 640.100 343.800 ; 
        LAYER TopMetal2 ;
            RECT 635.100 5.100 640.100 343.800 ; 
        LAYER TopMetal2 ;
            RECT 417.020 5.100 640.100 8.100 ; 
        LAYER TopMetal2 ;
            RECT 222.180 5.100 227.180 8.100 ; 
        LAYER TopMetal2 ;
            RECT 417.020 5.100 422.020 8.100 ; 
        LAYER TopMetal2 ;
            RECT 320.600 2.100 323.600 5.100 ; 
        LAYER TopMetal2 ;
            RECT 105.100 497.080 119.100 553.080 ; 
        LAYER TopMetal2 ;
            RECT 15.100 497.080 29.100 553.080 ; 
        LAYER TopMetal2 ;
            RECT 525.100 497.080 539.100 553.080 ; 
        LAYER TopMetal2 ;
            RECT 615.100 497.080 629.100 553.080 ; 
    END 
END vco 
END LIBRARY 

