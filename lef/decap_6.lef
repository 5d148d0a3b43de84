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
      POLYGON 0.000 3.245 0.175 3.245 0.175 2.105 1.680 2.105 1.680 1.235 2.705 1.235 2.705 3.245 2.880 3.245 2.880 3.415 0.000 3.415 ;
      POLYGON 0.000 0.085 0.000 -0.085 2.880 -0.085 2.880 0.085 2.705 0.085 2.705 1.065 1.200 1.065 1.200 1.605 0.175 1.605 0.175 0.085 ;
  END
END decap_6

END LIBRARY
