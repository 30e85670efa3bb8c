VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO celem2_1
  CLASS CORE ;
  FOREIGN celem2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.330 ;
  SYMMETRY X Y ;
  SITE hs333 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3278 ;
    PORT
      LAYER li1 ;
        RECT 0.240 1.210 0.410 1.750 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3277 ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.210 0.875 1.380 ;
        RECT 0.875 1.210 1.045 1.565 ;
        RECT 1.045 1.210 1.285 1.380 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6132 ;
    ANTENNADIFFAREA 0.4214 ;
    PORT
      LAYER li1 ;
        RECT 1.595 1.950 1.765 2.575 ;
        RECT 1.765 2.405 2.530 2.575 ;
        RECT 2.530 0.255 2.700 0.925 ;
        RECT 2.530 2.405 2.700 3.075 ;
        RECT 2.700 0.755 2.810 0.925 ;
        RECT 2.700 2.405 2.810 2.575 ;
        RECT 2.810 0.755 2.980 2.575 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.360 1.500 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.500 3.550 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.360 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.180 0.085 ;
      RECT 0.000 3.245 0.180 3.415 ;
      RECT 0.180 -0.085 0.350 0.925 ;
      RECT 0.180 2.065 0.350 3.415 ;
      RECT 0.350 -0.085 2.100 0.085 ;
      RECT 0.350 3.245 2.100 3.415 ;
      RECT 1.090 0.255 1.260 0.585 ;
      RECT 1.090 2.745 1.215 3.075 ;
      RECT 1.215 1.610 1.260 3.075 ;
      RECT 1.260 0.415 1.455 0.585 ;
      RECT 1.260 1.610 1.385 2.915 ;
      RECT 1.385 1.610 1.455 1.780 ;
      RECT 1.455 0.415 1.625 1.780 ;
      RECT 1.625 1.610 2.470 1.780 ;
      RECT 2.100 -0.085 2.270 0.585 ;
      RECT 2.100 2.745 2.270 3.415 ;
      RECT 2.270 -0.085 3.360 0.085 ;
      RECT 2.270 3.245 3.360 3.415 ;
      RECT 2.470 1.610 2.640 2.160 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.245 0.325 3.415 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.245 0.805 3.415 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.115 3.245 1.285 3.415 ;
      RECT 1.595 -0.085 1.765 0.085 ;
      RECT 1.595 3.245 1.765 3.415 ;
      RECT 2.075 -0.085 2.245 0.085 ;
      RECT 2.075 3.245 2.245 3.415 ;
      RECT 2.555 -0.085 2.725 0.085 ;
      RECT 2.555 3.245 2.725 3.415 ;
      RECT 3.035 -0.085 3.205 0.085 ;
      RECT 3.035 3.245 3.205 3.415 ;
  END
END celem2_1

END LIBRARY
