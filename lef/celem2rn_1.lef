VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO celem2rn_1
  CLASS CORE ;
  FOREIGN celem2rn_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 3.330 ;
  SYMMETRY X Y ;
  SITE hs333 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3277 ;
    PORT
      LAYER li1 ;
        RECT 3.035 1.210 3.275 1.380 ;
        RECT 3.275 1.210 3.445 1.565 ;
        RECT 3.445 1.210 3.685 1.380 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3277 ;
    PORT
      LAYER li1 ;
        RECT 2.555 0.840 2.680 1.380 ;
        RECT 2.680 0.840 2.725 1.565 ;
        RECT 2.725 1.210 2.850 1.565 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.7266 ;
    ANTENNADIFFAREA 0.5190 ;
    PORT
      LAYER li1 ;
        RECT 0.535 0.755 0.635 2.490 ;
        RECT 0.635 0.255 0.660 2.490 ;
        RECT 0.660 0.255 0.705 3.075 ;
        RECT 0.705 0.255 0.805 0.925 ;
        RECT 0.705 2.320 0.830 3.075 ;
        RECT 0.830 2.320 1.835 2.490 ;
        RECT 1.835 2.150 2.005 2.490 ;
        RECT 2.005 2.320 2.245 2.490 ;
    END
  END Q
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1905 ;
    PORT
      LAYER li1 ;
        RECT 3.915 1.210 4.085 1.750 ;
    END
  END RN
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.320 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.320 1.500 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.500 4.510 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 4.320 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.180 0.085 ;
      RECT 0.000 3.245 1.140 3.415 ;
      RECT 0.180 -0.085 0.350 0.925 ;
      RECT 0.350 -0.085 1.140 0.085 ;
      RECT 0.875 1.670 1.045 2.000 ;
      RECT 1.045 1.810 2.215 1.980 ;
      RECT 1.140 -0.085 1.310 0.585 ;
      RECT 1.140 2.745 1.310 3.415 ;
      RECT 1.310 -0.085 3.970 0.085 ;
      RECT 1.310 3.245 3.515 3.415 ;
      RECT 2.215 0.415 2.385 1.980 ;
      RECT 2.385 0.415 2.525 0.585 ;
      RECT 2.385 1.810 2.525 1.980 ;
      RECT 2.525 0.255 2.695 0.585 ;
      RECT 2.525 1.810 2.695 3.075 ;
      RECT 2.695 2.405 3.970 2.575 ;
      RECT 3.515 2.745 3.685 3.415 ;
      RECT 3.685 3.245 4.320 3.415 ;
      RECT 3.970 -0.085 4.140 0.925 ;
      RECT 3.970 2.405 4.140 3.075 ;
      RECT 4.140 -0.085 4.320 0.085 ;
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
      RECT 3.515 -0.085 3.685 0.085 ;
      RECT 3.515 3.245 3.685 3.415 ;
      RECT 3.995 -0.085 4.165 0.085 ;
      RECT 3.995 3.245 4.165 3.415 ;
  END
END celem2rn_1

END LIBRARY
