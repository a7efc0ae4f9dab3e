VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO vco ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 644.200 BY 535.100 ;
    PIN VCC 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 4.100 388.000 14.100 393.000 ; 
        END 
    END VCC 
    PIN VCC 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 630.100 388.000 640.100 393.000 ; 
        END 
    END VCC 
    PIN OUT1P 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 229.600 525.000 234.600 535.000 ; 
        END 
    END OUT1P 
    PIN OUT2P 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 139.600 525.000 144.600 535.000 ; 
        END 
    END OUT2P 
    PIN OUT1N 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 409.600 525.000 414.600 535.000 ; 
        END 
    END OUT1N 
    PIN OUT2N 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 499.600 525.000 504.600 535.000 ; 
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
            RECT 0.000 0.000 644.200 535.100 ; 
        LAYER Metal2 ;
            RECT 0.000 0.000 644.200 535.100 ; 
        LAYER Metal3 ;
            RECT 0.000 0.000 644.200 535.100 ; 
        LAYER Metal4 ;
            RECT 0.000 0.000 644.200 535.100 ; 
        LAYER Metal5 ;
            RECT 0.000 0.000 644.200 535.100 ; 
        LAYER TopMetal1 ;
            RECT 0.000 0.000 644.200 535.100 ; 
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
            RECT 279.600 413.000 302.100 418.000 ; 
        LAYER TopMetal2 ;
            RECT 252.100 413.000 274.600 418.000 ; 
        LAYER TopMetal2 ;
            RECT 252.100 458.000 302.100 463.000 ; 
        LAYER TopMetal2 ;
            RECT 297.100 413.000 302.100 463.000 ; 
        LAYER TopMetal2 ;
            RECT 252.100 413.000 257.100 463.000 ; 
        LAYER TopMetal2 ;
            RECT 279.600 393.000 284.600 413.000 ; 
        LAYER TopMetal2 ;
            RECT 269.600 393.000 274.600 413.000 ; 
        LAYER TopMetal2 ;
            RECT 249.700 395.000 252.700 398.000 ; 
        LAYER TopMetal2 ;
            RECT 229.600 395.000 252.700 400.000 ; 
        LAYER TopMetal2 ;
            RECT 189.600 413.000 212.100 418.000 ; 
        LAYER TopMetal2 ;
            RECT 162.100 413.000 184.600 418.000 ; 
        LAYER TopMetal2 ;
            RECT 162.100 458.000 212.100 463.000 ; 
        LAYER TopMetal2 ;
            RECT 207.100 413.000 212.100 463.000 ; 
        LAYER TopMetal2 ;
            RECT 162.100 413.000 167.100 463.000 ; 
        LAYER TopMetal2 ;
            RECT 189.600 393.000 194.600 413.000 ; 
        LAYER TopMetal2 ;
            RECT 179.600 393.000 184.600 413.000 ; 
        LAYER TopMetal2 ;
            RECT 159.700 395.000 162.700 398.000 ; 
        LAYER TopMetal2 ;
            RECT 139.600 395.000 162.700 400.000 ; 
        LAYER TopMetal2 ;
            RECT 84.600 413.000 122.100 418.000 ; 
        LAYER TopMetal2 ;
            RECT 42.100 413.000 79.600 418.000 ; 
        LAYER TopMetal2 ;
            RECT 42.100 488.000 122.100 493.000 ; 
        LAYER TopMetal2 ;
            RECT 117.100 413.000 122.100 493.000 ; 
        LAYER TopMetal2 ;
            RECT 42.100 413.000 47.100 493.000 ; 
        LAYER TopMetal2 ;
            RECT 84.600 393.000 89.600 413.000 ; 
        LAYER TopMetal2 ;
            RECT 74.600 393.000 79.600 413.000 ; 
        LAYER TopMetal2 ;
            RECT 74.600 388.000 79.600 413.000 ; 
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
            RECT 342.100 413.000 364.600 418.000 ; 
        LAYER TopMetal2 ;
            RECT 369.600 413.000 392.100 418.000 ; 
        LAYER TopMetal2 ;
            RECT 342.100 458.000 392.100 463.000 ; 
        LAYER TopMetal2 ;
            RECT 342.100 413.000 347.100 463.000 ; 
        LAYER TopMetal2 ;
            RECT 387.100 413.000 392.100 463.000 ; 
        LAYER TopMetal2 ;
            RECT 359.600 393.000 364.600 413.000 ; 
        LAYER TopMetal2 ;
            RECT 369.600 393.000 374.600 413.000 ; 
        LAYER TopMetal2 ;
            RECT 391.500 395.000 394.500 398.000 ; 
        LAYER TopMetal2 ;
            RECT 391.500 395.000 414.600 400.000 ; 
        LAYER TopMetal2 ;
            RECT 432.100 413.000 454.600 418.000 ; 
        LAYER TopMetal2 ;
            RECT 459.600 413.000 482.100 418.000 ; 
        LAYER TopMetal2 ;
            RECT 432.100 458.000 482.100 463.000 ; 
        LAYER TopMetal2 ;
            RECT 432.100 413.000 437.100 463.000 ; 
        LAYER TopMetal2 ;
            RECT 477.100 413.000 482.100 463.000 ; 
        LAYER TopMetal2 ;
            RECT 449.600 393.000 454.600 413.000 ; 
        LAYER TopMetal2 ;
            RECT 459.600 393.000 464.600 413.000 ; 
        LAYER TopMetal2 ;
            RECT 481.500 395.000 484.500 398.000 ; 
        LAYER TopMetal2 ;
            RECT 481.500 395.000 504.600 400.000 ; 
        LAYER TopMetal2 ;
            RECT 522.100 413.000 559.600 418.000 ; 
        LAYER TopMetal2 ;
            RECT 564.600 413.000 602.100 418.000 ; 
        LAYER TopMetal2 ;
            RECT 522.100 488.000 602.100 493.000 ; 
        LAYER TopMetal2 ;
            RECT 522.100 413.000 527.100 493.000 ; 
        LAYER TopMetal2 ;
            RECT 597.100 413.000 602.100 493.000 ; 
        LAYER TopMetal2 ;
            RECT 554.600 393.000 559.600 413.000 ; 
        LAYER TopMetal2 ;
            RECT 564.600 393.000 569.600 413.000 ; 
        LAYER TopMetal2 ;
            RECT 564.600 388.000 569.600 413.000 ; 
        LAYER TopMetal2 ;
            RECT 321.100 302.500 323.100 318.500 ; 
        LAYER TopMetal2 ;
            RECT 4.100 388.000 79.600 393.000 ; 
        LAYER TopMetal2 ;
            RECT 4.100 42.000 9.100 393.000 ; 
        LAYER TopMetal2 ;
            RECT 4.100 42.000 188.300 45.000 ; 
        LAYER TopMetal2 ;
            RECT 564.600 388.000 640.100 393.000 ; 
        LAYER TopMetal2 ;
            RECT 635.100 42.000 640.100 393.000 ; 
        LAYER TopMetal2 ;
            RECT 455.900 42.000 640.100 45.000 ; 
        LAYER TopMetal2 ;
            RECT 183.300 42.000 188.300 45.000 ; 
        LAYER TopMetal2 ;
            RECT 455.900 42.000 460.900 45.000 ; 
        LAYER TopMetal2 ;
            RECT 320.600 2.100 323.600 5.100 ; 
        LAYER TopMetal2 ;
            RECT 229.600 395.000 234.600 535.000 ; 
        LAYER TopMetal2 ;
            RECT 139.600 395.000 144.600 535.000 ; 
        LAYER TopMetal2 ;
            RECT 409.600 395.000 414.600 535.000 ; 
        LAYER TopMetal2 ;
            RECT 499.600 395.000 504.600 535.000 ; 
    END 
END vco 
END LIBRARY 

