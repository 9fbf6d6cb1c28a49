# Pin A on y tracks 2 to 4, with OBS met1 0.14 above the flat mcon pad of track 4
VERSION 5.7 ;
MACRO obs_014
  CLASS CORE ;
  SIZE 1.380 BY 4.080 ;
  SITE grims12t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.765 0.775 1.615 ;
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
      RECT 0.400 1.785 1.000 1.925 ;
      RECT 0.400 3.000 1.000 3.140 ;
  END
END obs_014
END LIBRARY
