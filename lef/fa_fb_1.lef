# written by python -m irtile.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fa_fb_1
  CLASS CORE ;
  FOREIGN fa_fb_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.680 BY 3.330 ;
  SYMMETRY X Y ;
  SITE irtile_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER li1 ;
        POLYGON 0.875 1.750 0.875 1.210 1.285 1.210 1.285 1.380 1.045 1.380 1.045 1.750 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER li1 ;
        POLYGON 3.445 1.580 3.685 1.580 3.685 1.750 3.445 1.750 3.445 2.120 3.275 2.120 3.275 1.300 3.445 1.300 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3465 ;
    PORT
      LAYER li1 ;
        POLYGON 1.595 1.950 1.595 1.300 1.765 1.300 1.765 2.120 0.155 2.120 0.155 1.300 0.325 1.300 0.325 1.950 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 6.370 3.075 6.370 2.745 6.495 2.745 6.495 0.680 6.370 0.680 6.370 0.350 6.665 0.350 6.665 3.075 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 7.525 1.580 7.525 1.750 7.500 1.750 7.500 3.075 7.330 3.075 7.330 0.350 7.500 0.350 7.500 1.580 ;
    END
  END CO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 7.680 3.570 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.680 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.660 7.680 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 7.680 1.660 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      POLYGON 0.000 3.245 0.635 3.245 0.635 2.745 0.805 2.745 0.805 3.245 3.490 3.245 3.490 2.745 3.660 2.745 3.660 3.245 5.915 3.245 5.915 2.745 6.085 2.745 6.085 3.245 6.900 3.245 6.900 2.745 7.070 2.745 7.070 3.245 7.680 3.245 7.680 3.415 0.000 3.415 ;
      RECT 5.435 2.690 5.605 3.075 ;
      RECT 1.570 2.690 1.740 3.075 ;
      RECT 3.035 2.690 3.205 3.075 ;
      RECT 4.955 2.320 5.125 3.075 ;
      POLYGON 4.375 0.350 4.645 0.350 4.645 0.680 4.545 0.680 4.545 2.745 4.645 2.745 4.645 3.075 4.375 3.075 ;
      POLYGON 2.100 3.075 2.100 2.490 1.285 2.490 1.285 3.075 1.115 3.075 1.115 2.320 2.270 2.320 2.270 3.075 ;
      RECT 4.020 2.690 4.190 3.075 ;
      RECT 0.180 2.320 0.350 3.075 ;
      POLYGON 2.455 0.350 2.725 0.350 2.725 0.680 2.625 0.680 2.625 2.745 2.725 2.745 2.725 3.075 2.455 3.075 ;
      RECT 5.675 1.210 5.845 2.490 ;
      RECT 6.875 1.300 7.045 2.490 ;
      RECT 5.195 1.300 5.365 2.120 ;
      RECT 2.075 1.300 2.245 2.120 ;
      POLYGON 3.995 1.630 3.995 1.020 2.965 1.020 2.965 1.750 2.795 1.750 2.795 0.850 4.165 0.850 4.165 1.630 ;
      RECT 6.155 1.300 6.325 1.750 ;
      RECT 4.715 1.210 4.885 1.630 ;
      POLYGON 2.100 0.850 2.100 0.350 2.270 0.350 2.270 1.020 1.115 1.020 1.115 0.350 1.285 0.350 1.285 0.850 ;
      RECT 0.180 0.350 0.350 1.010 ;
      RECT 4.955 0.350 5.125 1.010 ;
      POLYGON 7.680 0.085 7.070 0.085 7.070 0.680 6.900 0.680 6.900 0.085 6.085 0.085 6.085 0.680 5.915 0.680 5.915 0.085 3.660 0.085 3.660 0.680 3.490 0.680 3.490 0.085 0.805 0.085 0.805 0.680 0.635 0.680 0.635 0.085 0.000 0.085 0.000 -0.085 7.680 -0.085 ;
      RECT 3.035 0.350 3.205 0.680 ;
      RECT 1.570 0.350 1.740 0.680 ;
      RECT 5.435 0.350 5.605 0.680 ;
      RECT 4.020 0.350 4.190 0.680 ;
    LAYER met1 ;
      RECT 3.960 2.660 5.665 2.890 ;
      RECT 1.510 2.660 3.265 2.890 ;
      RECT 0.120 2.290 5.185 2.520 ;
      RECT 5.615 2.290 7.105 2.520 ;
      RECT 2.015 1.920 5.425 2.150 ;
      RECT 4.315 1.550 6.385 1.780 ;
      RECT 0.815 1.550 3.025 1.780 ;
      RECT 2.395 1.180 5.905 1.410 ;
      RECT 0.120 0.810 5.185 1.040 ;
      RECT 3.960 0.440 5.665 0.670 ;
      RECT 1.510 0.440 3.265 0.670 ;
  END
END fa_fb_1

END LIBRARY
