# written by python -m irtile.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO tap
  CLASS CORE WELLTAP ;
  FOREIGN tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE irtile_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      POLYGON 0.000 3.245 0.155 3.245 0.155 2.305 0.325 2.305 0.325 3.245 0.480 3.245 0.480 3.415 0.000 3.415 ;
      POLYGON 0.480 0.085 0.325 0.085 0.325 1.025 0.155 1.025 0.155 0.085 0.000 0.085 0.000 -0.085 0.480 -0.085 ;
  END
END tap

END LIBRARY
