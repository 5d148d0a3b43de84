VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO rca1_case
  CLASS BLOCK ;
  FOREIGN rca1_case ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.080 BY 3.330 ;
  SYMMETRY X Y ;
  PIN A[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 1.550 1.505 1.810 1.825 ;
      LAYER met2 ;
        RECT 1.610 1.295 1.750 2.035 ;
    END
  END A[0]
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3869 ;
    PORT
      LAYER met1 ;
        RECT 9.215 1.550 10.080 1.780 ;
    END
  END CO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 10.080 3.570 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.080 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0.635 1.580 0.805 1.750 ;
    LAYER met1 ;
      POLYGON 3.160 0.440 4.450 0.440 4.450 0.670 3.160 0.670 ;
  END
END rca1_case

END LIBRARY
