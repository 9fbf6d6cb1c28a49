# Clock strap on y tracks 2 to 6, with OBS met1 beside tracks 3 and 5 that clears their mcon pads but not their via1 pads
VERSION 5.7 ;
MACRO clk_spaced
  CLASS CORE ;
  SIZE 1.380 BY 4.080 ;
  SITE grims12t_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.765 0.775 2.295 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.840 1.380 4.320 ;
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  OBS
    LAYER met1 ;
      RECT 0.950 1.120 1.240 1.260 ;
      RECT 0.950 1.800 1.240 1.940 ;
  END
END clk_spaced
END LIBRARY
