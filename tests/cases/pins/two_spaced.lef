# Pin A offers exactly two points, on y tracks 2 and 4 of x = 0.69
VERSION 5.7 ;
MACRO two_spaced
  CLASS CORE ;
  SIZE 1.380 BY 4.080 ;
  SITE grims12t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.765 0.775 0.935 ;
        RECT 0.775 0.765 0.945 1.615 ;
        RECT 0.605 1.445 0.775 1.615 ;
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
END two_spaced
END LIBRARY
