# Two abutting OBS met1 shapes run from y 0.44 to 3.64, across every signal track
VERSION 5.7 ;
MACRO met1_full
  CLASS CORE ;
  SIZE 1.380 BY 4.080 ;
  SITE grims12t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.765 1.235 1.615 ;
    END
  END A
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
      RECT 0.160 0.440 0.300 2.000 ;
      RECT 0.160 2.000 0.300 3.640 ;
  END
END met1_full
END LIBRARY
