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
        POLYGON 1.045 1.580 1.285 1.580 1.285 1.750 0.875 1.750 0.875 1.300 1.045 1.300 ;
      LAYER met1 ;
        POLYGON 1.345 1.595 2.735 1.595 2.735 1.550 3.025 1.550 3.025 1.780 2.735 1.780 2.735 1.735 1.345 1.735 1.345 1.780 1.055 1.780 1.055 1.550 1.345 1.550 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER li1 ;
        POLYGON 3.685 1.950 3.685 2.120 3.275 2.120 3.275 1.300 3.445 1.300 3.445 1.950 ;
      LAYER met1 ;
        POLYGON 2.305 1.965 3.455 1.965 3.455 1.920 3.745 1.920 3.745 1.965 5.135 1.965 5.135 1.920 5.425 1.920 5.425 2.150 5.135 2.150 5.135 2.105 3.745 2.105 3.745 2.150 3.455 2.150 3.455 2.105 2.305 2.105 2.305 2.150 2.015 2.150 2.015 1.920 2.305 1.920 ;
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
    ANTENNADIFFAREA 0.3604 ;
    PORT
      LAYER li1 ;
        POLYGON 6.370 3.075 6.370 2.745 6.495 2.745 6.495 0.680 6.370 0.680 6.370 0.350 6.665 0.350 6.665 3.075 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3869 ;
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
      RECT 4.955 2.320 5.125 3.075 ;
      POLYGON 4.375 0.350 4.645 0.350 4.645 0.680 4.545 0.680 4.545 2.745 4.645 2.745 4.645 3.075 4.375 3.075 ;
      RECT 1.570 2.690 1.740 3.075 ;
      RECT 3.035 2.690 3.205 3.075 ;
      RECT 4.020 2.690 4.190 3.075 ;
      POLYGON 2.100 3.075 2.100 2.490 1.285 2.490 1.285 3.075 1.115 3.075 1.115 2.320 2.270 2.320 2.270 3.075 ;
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
      RECT 4.020 0.350 4.190 0.680 ;
      POLYGON 7.680 0.085 7.070 0.085 7.070 0.680 6.900 0.680 6.900 0.085 6.085 0.085 6.085 0.680 5.915 0.680 5.915 0.085 3.660 0.085 3.660 0.680 3.490 0.680 3.490 0.085 0.805 0.085 0.805 0.680 0.635 0.680 0.635 0.085 0.000 0.085 0.000 -0.085 7.680 -0.085 ;
      RECT 5.435 0.350 5.605 0.680 ;
      RECT 1.570 0.350 1.740 0.680 ;
      RECT 3.035 0.350 3.205 0.680 ;
    LAYER met1 ;
      POLYGON 4.250 2.705 5.375 2.705 5.375 2.660 5.665 2.660 5.665 2.890 5.375 2.890 5.375 2.845 4.250 2.845 4.250 2.890 3.960 2.890 3.960 2.660 4.250 2.660 ;
      POLYGON 1.800 2.705 2.975 2.705 2.975 2.660 3.265 2.660 3.265 2.890 2.975 2.890 2.975 2.845 1.800 2.845 1.800 2.890 1.510 2.890 1.510 2.660 1.800 2.660 ;
      POLYGON 0.410 2.335 4.895 2.335 4.895 2.290 5.185 2.290 5.185 2.520 4.895 2.520 4.895 2.475 0.410 2.475 0.410 2.520 0.120 2.520 0.120 2.290 0.410 2.290 ;
      POLYGON 5.905 2.335 6.815 2.335 6.815 2.290 7.105 2.290 7.105 2.520 6.815 2.520 6.815 2.475 5.905 2.475 5.905 2.520 5.615 2.520 5.615 2.290 5.905 2.290 ;
      POLYGON 4.605 1.595 6.095 1.595 6.095 1.550 6.385 1.550 6.385 1.780 6.095 1.780 6.095 1.735 4.605 1.735 4.605 1.780 4.315 1.780 4.315 1.550 4.605 1.550 ;
      POLYGON 2.685 1.225 4.655 1.225 4.655 1.180 4.945 1.180 4.945 1.225 5.615 1.225 5.615 1.180 5.905 1.180 5.905 1.410 5.615 1.410 5.615 1.365 4.945 1.365 4.945 1.410 4.655 1.410 4.655 1.365 2.685 1.365 2.685 1.410 2.395 1.410 2.395 1.180 2.685 1.180 ;
      POLYGON 0.410 0.855 4.895 0.855 4.895 0.810 5.185 0.810 5.185 1.040 4.895 1.040 4.895 0.995 0.410 0.995 0.410 1.040 0.120 1.040 0.120 0.810 0.410 0.810 ;
      POLYGON 1.800 0.485 2.975 0.485 2.975 0.440 3.265 0.440 3.265 0.670 2.975 0.670 2.975 0.625 1.800 0.625 1.800 0.670 1.510 0.670 1.510 0.440 1.800 0.440 ;
      POLYGON 4.250 0.485 5.375 0.485 5.375 0.440 5.665 0.440 5.665 0.670 5.375 0.670 5.375 0.625 4.250 0.625 4.250 0.670 3.960 0.670 3.960 0.440 4.250 0.440 ;
  END
END fa_fb_1

END LIBRARY
