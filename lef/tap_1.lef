VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tap_1
  CLASS CORE WELLTAP ;
  FOREIGN tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE hs333 ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.155 0.085 ;
      RECT 0.000 3.245 0.155 3.415 ;
      RECT 0.155 -0.085 0.325 0.685 ;
      RECT 0.155 2.305 0.325 3.415 ;
      RECT 0.325 -0.085 0.480 0.085 ;
      RECT 0.325 3.245 0.480 3.415 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.245 0.325 3.415 ;
  END
END tap_1

END LIBRARY
