VERSION 5.7 ;
MACRO grims12t_tap_1
  CLASS CORE WELLTAP ;
  SIZE 0.460 BY 4.080 ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
END grims12t_tap_1
END LIBRARY
