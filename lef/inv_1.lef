VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_1
  CLASS CORE ;
  FOREIGN inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE hs333 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3113 ;
    PORT
      LAYER li1 ;
        RECT 0.240 1.210 0.410 1.750 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.960 1.500 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.500 1.150 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.960 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5499 ;
    PORT
      LAYER li1 ;
        RECT 0.610 0.255 0.780 3.075 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.180 0.085 ;
      RECT 0.000 3.245 0.180 3.415 ;
      RECT 0.180 -0.085 0.350 0.925 ;
      RECT 0.180 2.065 0.350 3.415 ;
      RECT 0.350 -0.085 0.960 0.085 ;
      RECT 0.350 3.245 0.960 3.415 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.245 0.325 3.415 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.245 0.805 3.415 ;
  END
END inv_1

END LIBRARY
