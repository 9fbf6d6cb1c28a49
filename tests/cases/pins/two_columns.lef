# Pin A offers exactly two points, at y = 1.87 on the adjacent x tracks 0.69 and 1.15
VERSION 5.7 ;
MACRO two_columns
  CLASS CORE ;
  SIZE 1.380 BY 4.080 ;
  SITE grims12t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.785 1.235 1.955 ;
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
END two_columns
END LIBRARY
