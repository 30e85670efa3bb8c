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
        RECT 0.155 1.210 0.455 1.380 ;
        RECT 0.455 1.210 0.625 1.565 ;
        RECT 0.625 1.210 0.805 1.380 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3277 ;
    PORT
      LAYER li1 ;
        RECT 1.030 1.210 1.200 1.750 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6132 ;
    ANTENNADIFFAREA 0.4214 ;
    PORT
      LAYER li1 ;
        RECT 1.595 2.320 1.835 2.490 ;
        RECT 1.835 2.150 2.005 2.490 ;
        RECT 2.005 2.320 2.075 2.490 ;
        RECT 2.075 2.320 2.245 2.575 ;
        RECT 2.245 2.405 3.010 2.575 ;
        RECT 3.010 0.255 3.180 3.075 ;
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
      RECT 0.180 1.725 0.350 3.415 ;
      RECT 0.350 -0.085 2.460 0.085 ;
      RECT 0.350 3.245 2.460 3.415 ;
      RECT 1.210 0.255 1.370 0.585 ;
      RECT 1.210 1.980 1.370 3.075 ;
      RECT 1.370 0.255 1.380 3.075 ;
      RECT 1.380 0.415 1.540 2.150 ;
      RECT 1.540 1.810 2.640 1.980 ;
      RECT 2.460 -0.085 2.630 0.585 ;
      RECT 2.460 2.745 2.630 3.415 ;
      RECT 2.630 -0.085 3.360 0.085 ;
      RECT 2.630 3.245 3.360 3.415 ;
      RECT 2.640 1.810 2.810 2.160 ;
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
