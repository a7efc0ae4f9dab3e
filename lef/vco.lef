VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO vco ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 644.200 BY 539.080 ;
    PIN VCC 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 4.100 375.700 14.100 380.700 ; 
        END 
    END VCC 
    PIN VCC 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 630.100 375.700 640.100 380.700 ; 
        END 
    END VCC 
    PIN OUT1P 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 109.600 528.980 114.600 538.980 ; 
        END 
    END OUT1P 
    PIN OUT2P 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 19.600 528.980 24.600 538.980 ; 
        END 
    END OUT2P 
    PIN OUT1N 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 529.600 528.980 534.600 538.980 ; 
        END 
    END OUT1N 
    PIN OUT2N 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 619.600 528.980 624.600 538.980 ; 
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
            RECT 0.000 0.000 644.200 539.080 ; 
        LAYER Metal2 ;
            RECT 0.000 0.000 644.200 539.080 ; 
        LAYER Metal3 ;
            RECT 0.000 0.000 644.200 539.080 ; 
        LAYER Metal4 ;
            RECT 0.000 0.000 644.200 539.080 ; 
        LAYER Metal5 ;
            RECT 0.000 0.000 644.200 539.080 ; 
        LAYER TopMetal1 ;
            RECT 0.000 0.000 644.200 539.080 ; 
        LAYER TopMetal2 ;
            RECT 231.100 325.500 251.100 373.000 ; 
        LAYER TopMetal2 ;
            RECT 231.100 273.000 251.100 320.500 ; 
        LAYER TopMetal2 ;
            RECT 151.100 273.000 171.100 373.000 ; 
        LAYER TopMetal2 ;
            RECT 151.100 353.000 251.100 373.000 ; 
        LAYER TopMetal2 ;
            RECT 151.100 273.000 251.100 293.000 ; 
        LAYER TopMetal2 ;
            RECT 251.100 325.500 271.100 345.500 ; 
        LAYER TopMetal2 ;
            RECT 251.100 300.500 271.100 320.500 ; 
        LAYER TopMetal2 ;
            RECT 271.100 300.500 322.100 320.500 ; 
        LAYER TopMetal2 ;
            RECT 274.600 235.420 302.100 240.420 ; 
        LAYER TopMetal2 ;
            RECT 242.100 235.420 269.600 240.420 ; 
        LAYER TopMetal2 ;
            RECT 242.100 180.420 302.100 185.420 ; 
        LAYER TopMetal2 ;
            RECT 297.100 180.420 302.100 240.420 ; 
        LAYER TopMetal2 ;
            RECT 242.100 180.420 247.100 240.420 ; 
        LAYER TopMetal2 ;
            RECT 274.600 240.420 279.600 260.420 ; 
        LAYER TopMetal2 ;
            RECT 264.600 240.420 269.600 260.420 ; 
        LAYER TopMetal2 ;
            RECT 274.600 260.420 279.600 284.420 ; 
        LAYER TopMetal2 ;
            RECT 264.600 416.980 302.100 421.980 ; 
        LAYER TopMetal2 ;
            RECT 222.100 416.980 259.600 421.980 ; 
        LAYER TopMetal2 ;
            RECT 222.100 491.980 302.100 496.980 ; 
        LAYER TopMetal2 ;
            RECT 297.100 416.980 302.100 496.980 ; 
        LAYER TopMetal2 ;
            RECT 222.100 416.980 227.100 496.980 ; 
        LAYER TopMetal2 ;
            RECT 264.600 396.980 269.600 416.980 ; 
        LAYER TopMetal2 ;
            RECT 254.600 396.980 259.600 416.980 ; 
        LAYER TopMetal2 ;
            RECT 254.600 375.700 259.600 416.980 ; 
        LAYER TopMetal2 ;
            RECT 259.600 375.700 322.100 380.700 ; 
        LAYER TopMetal2 ;
            RECT 159.600 416.980 182.100 421.980 ; 
        LAYER TopMetal2 ;
            RECT 132.100 416.980 154.600 421.980 ; 
        LAYER TopMetal2 ;
            RECT 132.100 461.980 182.100 466.980 ; 
        LAYER TopMetal2 ;
            RECT 177.100 416.980 182.100 466.980 ; 
        LAYER TopMetal2 ;
            RECT 132.100 416.980 137.100 466.980 ; 
        LAYER TopMetal2 ;
            RECT 159.600 396.980 164.600 416.980 ; 
        LAYER TopMetal2 ;
            RECT 149.600 396.980 154.600 416.980 ; 
        LAYER TopMetal2 ;
            RECT 129.700 398.980 132.700 401.980 ; 
        LAYER TopMetal2 ;
            RECT 109.600 398.980 132.700 403.980 ; 
        LAYER TopMetal2 ;
            RECT 69.600 416.980 92.100 421.980 ; 
        LAYER TopMetal2 ;
            RECT 42.100 416.980 64.600 421.980 ; 
        LAYER TopMetal2 ;
            RECT 42.100 461.980 92.100 466.980 ; 
        LAYER TopMetal2 ;
            RECT 87.100 416.980 92.100 466.980 ; 
        LAYER TopMetal2 ;
            RECT 42.100 416.980 47.100 466.980 ; 
        LAYER TopMetal2 ;
            RECT 69.600 396.980 74.600 416.980 ; 
        LAYER TopMetal2 ;
            RECT 59.600 396.980 64.600 416.980 ; 
        LAYER TopMetal2 ;
            RECT 39.700 398.980 42.700 401.980 ; 
        LAYER TopMetal2 ;
            RECT 19.600 398.980 42.700 403.980 ; 
        LAYER TopMetal2 ;
            RECT 393.100 325.500 413.100 373.000 ; 
        LAYER TopMetal2 ;
            RECT 393.100 273.000 413.100 320.500 ; 
        LAYER TopMetal2 ;
            RECT 473.100 273.000 493.100 373.000 ; 
        LAYER TopMetal2 ;
            RECT 393.100 353.000 493.100 373.000 ; 
        LAYER TopMetal2 ;
            RECT 393.100 273.000 493.100 293.000 ; 
        LAYER TopMetal2 ;
            RECT 373.100 325.500 393.100 345.500 ; 
        LAYER TopMetal2 ;
            RECT 373.100 300.500 393.100 320.500 ; 
        LAYER TopMetal2 ;
            RECT 322.100 300.500 373.100 320.500 ; 
        LAYER TopMetal2 ;
            RECT 342.100 235.420 369.600 240.420 ; 
        LAYER TopMetal2 ;
            RECT 374.600 235.420 402.100 240.420 ; 
        LAYER TopMetal2 ;
            RECT 342.100 180.420 402.100 185.420 ; 
        LAYER TopMetal2 ;
            RECT 342.100 180.420 347.100 240.420 ; 
        LAYER TopMetal2 ;
            RECT 397.100 180.420 402.100 240.420 ; 
        LAYER TopMetal2 ;
            RECT 364.600 240.420 369.600 260.420 ; 
        LAYER TopMetal2 ;
            RECT 374.600 240.420 379.600 260.420 ; 
        LAYER TopMetal2 ;
            RECT 364.600 260.420 369.600 284.420 ; 
        LAYER TopMetal2 ;
            RECT 342.100 416.980 379.600 421.980 ; 
        LAYER TopMetal2 ;
            RECT 384.600 416.980 422.100 421.980 ; 
        LAYER TopMetal2 ;
            RECT 342.100 491.980 422.100 496.980 ; 
        LAYER TopMetal2 ;
            RECT 342.100 416.980 347.100 496.980 ; 
        LAYER TopMetal2 ;
            RECT 417.100 416.980 422.100 496.980 ; 
        LAYER TopMetal2 ;
            RECT 374.600 396.980 379.600 416.980 ; 
        LAYER TopMetal2 ;
            RECT 384.600 396.980 389.600 416.980 ; 
        LAYER TopMetal2 ;
            RECT 384.600 375.700 389.600 416.980 ; 
        LAYER TopMetal2 ;
            RECT 322.100 375.700 384.600 380.700 ; 
        LAYER TopMetal2 ;
            RECT 462.100 416.980 484.600 421.980 ; 
        LAYER TopMetal2 ;
            RECT 489.600 416.980 512.100 421.980 ; 
        LAYER TopMetal2 ;
            RECT 462.100 461.980 512.100 466.980 ; 
        LAYER TopMetal2 ;
            RECT 462.100 416.980 467.100 466.980 ; 
        LAYER TopMetal2 ;
            RECT 507.100 416.980 512.100 466.980 ; 
        LAYER TopMetal2 ;
            RECT 479.600 396.980 484.600 416.980 ; 
        LAYER TopMetal2 ;
            RECT 489.600 396.980 494.600 416.980 ; 
        LAYER TopMetal2 ;
            RECT 511.500 398.980 514.500 401.980 ; 
        LAYER TopMetal2 ;
            RECT 511.500 398.980 534.600 403.980 ; 
        LAYER TopMetal2 ;
            RECT 552.100 416.980 574.600 421.980 ; 
        LAYER TopMetal2 ;
            RECT 579.600 416.980 602.100 421.980 ; 
        LAYER TopMetal2 ;
            RECT 552.100 461.980 602.100 466.980 ; 
        LAYER TopMetal2 ;
            RECT 552.100 416.980 557.100 466.980 ; 
        LAYER TopMetal2 ;
            RECT 597.100 416.980 602.100 466.980 ; 
        LAYER TopMetal2 ;
            RECT 569.600 396.980 574.600 416.980 ; 
        LAYER TopMetal2 ;
            RECT 579.600 396.980 584.600 416.980 ; 
        LAYER TopMetal2 ;
            RECT 601.500 398.980 604.500 401.980 ; 
        LAYER TopMetal2 ;
            RECT 601.500 398.980 624.600 403.980 ; 
        LAYER TopMetal2 ;
            RECT 321.100 302.500 323.100 318.500 ; 
        LAYER TopMetal2 ;
            RECT 4.100 375.700 259.600 380.700 ; 
        LAYER TopMetal2 ;
            RECT 4.100 42.000 9.100 380.700 ; 
        LAYER TopMetal2 ;
            RECT 4.100 42.000 188.300 45.000 ; 
        LAYER TopMetal2 ;
            RECT 384.600 375.700 640.100 380.700 ; 
        LAYER TopMetal2 ;
            RECT 635.100 42.000 640.100 380.700 ; 
        LAYER TopMetal2 ;
            RECT 455.900 42.000 640.100 45.000 ; 
        LAYER TopMetal2 ;
            RECT 183.300 42.000 188.300 45.000 ; 
        LAYER TopMetal2 ;
            RECT 455.900 42.000 460.900 45.000 ; 
        LAYER TopMetal2 ;
            RECT 320.600 2.100 323.600 5.100 ; 
        LAYER TopMetal2 ;
            RECT 109.600 398.980 114.600 538.980 ; 
        LAYER TopMetal2 ;
            RECT 19.600 398.980 24.600 538.980 ; 
        LAYER TopMetal2 ;
            RECT 529.600 398.980 534.600 538.980 ; 
        LAYER TopMetal2 ;
            RECT 619.600 398.980 624.600 538.980 ; 
    END 
END vco 
END LIBRARY 

