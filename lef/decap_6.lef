# written by python -m irtile.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO decap_6
  CLASS CORE SPACER ;
  FOREIGN decap_6 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 3.330 ;
  SYMMETRY X Y ;
  SITE irtile_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.880 3.570 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.880 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.660 2.880 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.880 1.660 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      POLYGON 0.000 3.245 0.155 3.245 0.155 1.120 0.325 1.120 0.325 3.245 0.660 3.245 0.660 2.065 0.830 2.065 0.830 3.245 1.115 3.245 1.115 2.065 1.285 2.065 1.285 3.245 1.595 3.245 1.595 2.065 1.765 2.065 1.765 3.245 2.050 3.245 2.050 2.065 2.220 2.065 2.220 3.245 2.880 3.245 2.880 3.415 0.000 3.415 ;
      POLYGON 2.880 0.085 2.725 0.085 2.725 1.630 2.555 1.630 2.555 0.085 2.220 0.085 2.220 1.020 2.050 1.020 2.050 0.085 1.765 0.085 1.765 1.020 1.595 1.020 1.595 0.085 1.285 0.085 1.285 1.020 1.115 1.020 1.115 0.085 0.830 0.085 0.830 1.020 0.660 1.020 0.660 0.085 0.000 0.085 0.000 -0.085 2.880 -0.085 ;
  END
END decap_6

END LIBRARY
