# written by python -m irtile.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO inv_2
  CLASS CORE ;
  FOREIGN inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE irtile_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5280 ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.300 0.325 1.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5808 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.350 0.805 3.075 ;
    END
  END Y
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
      POLYGON 0.000 3.245 0.180 3.245 0.180 2.065 0.350 2.065 0.350 3.245 1.090 3.245 1.090 2.065 1.260 2.065 1.260 3.245 1.440 3.245 1.440 3.415 0.000 3.415 ;
      POLYGON 1.440 0.085 1.260 0.085 1.260 1.020 1.090 1.020 1.090 0.085 0.350 0.085 0.350 1.020 0.180 1.020 0.180 0.085 0.000 0.085 0.000 -0.085 1.440 -0.085 ;
  END
END inv_2

END LIBRARY
