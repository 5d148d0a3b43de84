# written by python -m irtile.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO tie
  CLASS CORE ;
  FOREIGN tie ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE irtile_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0780 ;
    ANTENNADIFFAREA 0.1961 ;
    PORT
      LAYER li1 ;
        POLYGON 0.660 3.075 0.660 2.575 0.155 2.575 0.155 1.300 0.325 1.300 0.325 2.405 0.830 2.405 0.830 3.075 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1110 ;
    ANTENNADIFFAREA 0.1378 ;
    PORT
      LAYER li1 ;
        POLYGON 1.115 1.750 1.115 0.680 0.610 0.680 0.610 0.350 0.780 0.350 0.780 0.510 1.285 0.510 1.285 1.750 ;
    END
  END LO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.660 1.440 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.440 1.660 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      POLYGON 0.000 3.245 1.090 3.245 1.090 2.405 1.260 2.405 1.260 3.245 1.440 3.245 1.440 3.415 0.000 3.415 ;
      POLYGON 1.440 0.085 0.350 0.085 0.350 0.680 0.180 0.680 0.180 0.085 0.000 0.085 0.000 -0.085 1.440 -0.085 ;
  END
END tie

END LIBRARY
