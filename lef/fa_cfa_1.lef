# written by python -m irtile.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fa_cfa_1
  CLASS CORE ;
  FOREIGN fa_cfa_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.160 BY 3.330 ;
  SYMMETRY X Y ;
  SITE irtile_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6930 ;
    PORT
      LAYER li1 ;
        POLYGON 1.285 1.950 1.285 2.120 0.875 2.120 0.875 1.210 1.045 1.210 1.045 1.950 ;
      LAYER met1 ;
        POLYGON 1.105 1.225 2.255 1.225 2.255 1.180 2.545 1.180 2.545 1.410 2.255 1.410 2.255 1.365 1.105 1.365 1.105 1.410 0.815 1.410 0.815 1.180 1.105 1.180 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6930 ;
    PORT
      LAYER li1 ;
        POLYGON 5.435 2.120 5.435 1.950 5.675 1.950 5.675 1.300 5.845 1.300 5.845 2.120 ;
      LAYER met1 ;
        POLYGON 2.065 1.965 3.215 1.965 3.215 1.920 3.505 1.920 3.505 1.965 5.375 1.965 5.375 1.920 5.665 1.920 5.665 2.150 5.375 2.150 5.375 2.105 3.505 2.105 3.505 2.150 3.215 2.150 3.215 2.105 2.065 2.105 2.065 2.150 1.775 2.150 1.775 1.920 2.065 1.920 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4725 ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.300 0.325 2.490 ;
      LAYER met1 ;
        POLYGON 0.385 2.335 2.735 2.335 2.735 2.290 3.025 2.290 3.025 2.520 2.735 2.520 2.735 2.475 0.385 2.475 0.385 2.520 0.095 2.520 0.095 2.290 0.385 2.290 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 ;
    PORT
      LAYER li1 ;
        POLYGON 6.850 3.075 6.850 2.745 6.975 2.745 6.975 0.680 6.850 0.680 6.850 0.350 7.145 0.350 7.145 3.075 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3869 ;
    PORT
      LAYER li1 ;
        POLYGON 8.005 1.580 8.005 1.750 7.980 1.750 7.980 3.075 7.810 3.075 7.810 0.350 7.980 0.350 7.980 1.580 ;
    END
  END CO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 8.160 3.570 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.160 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.660 8.160 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.160 1.660 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      POLYGON 0.000 3.245 1.595 3.245 1.595 2.745 1.765 2.745 1.765 3.245 2.555 3.245 2.555 2.745 2.725 2.745 2.725 3.245 3.515 3.245 3.515 2.745 3.685 2.745 3.685 3.245 6.395 3.245 6.395 2.745 6.565 2.745 6.565 3.245 7.380 3.245 7.380 2.745 7.550 2.745 7.550 3.245 8.160 3.245 8.160 3.415 0.000 3.415 ;
      RECT 1.115 2.745 1.285 3.075 ;
      RECT 2.075 2.690 2.245 3.075 ;
      POLYGON 4.235 2.490 4.235 1.020 0.705 1.020 0.705 2.745 0.805 2.745 0.805 3.075 0.535 3.075 0.535 0.350 0.805 0.350 0.805 0.680 0.705 0.680 0.705 0.850 4.405 0.850 4.405 2.490 ;
      RECT 3.035 2.690 3.205 3.075 ;
      RECT 3.995 2.690 4.165 3.075 ;
      POLYGON 6.635 1.630 6.635 1.020 4.885 1.020 4.885 2.745 5.150 2.745 5.150 3.075 4.450 3.075 4.450 2.745 4.715 2.745 4.715 0.680 4.450 0.680 4.450 0.350 5.150 0.350 5.150 0.680 4.885 0.680 4.885 0.850 6.805 0.850 6.805 1.630 ;
      RECT 5.435 2.745 5.605 3.075 ;
      RECT 5.915 2.745 6.085 3.075 ;
      RECT 0.180 2.690 0.350 3.075 ;
      RECT 2.795 1.210 2.965 2.490 ;
      RECT 7.355 1.300 7.525 2.490 ;
      RECT 3.275 1.300 3.445 2.120 ;
      POLYGON 1.835 2.120 1.835 1.630 1.355 1.630 1.355 1.300 2.005 1.300 2.005 2.120 ;
      RECT 6.155 1.300 6.325 1.750 ;
      RECT 3.755 1.300 3.925 1.750 ;
      RECT 2.315 1.210 2.485 1.750 ;
      RECT 5.195 1.210 5.365 1.630 ;
      RECT 0.180 0.350 0.350 0.680 ;
      RECT 2.075 0.350 2.245 0.680 ;
      RECT 5.435 0.350 5.605 0.680 ;
      POLYGON 8.160 0.085 7.550 0.085 7.550 0.680 7.380 0.680 7.380 0.085 6.565 0.085 6.565 0.680 6.395 0.680 6.395 0.085 3.685 0.085 3.685 0.680 3.515 0.680 3.515 0.085 2.725 0.085 2.725 0.680 2.555 0.680 2.555 0.085 1.765 0.085 1.765 0.680 1.595 0.680 1.595 0.085 0.000 0.085 0.000 -0.085 8.160 -0.085 ;
      RECT 5.915 0.350 6.085 0.680 ;
      RECT 1.115 0.350 1.285 0.680 ;
      RECT 3.035 0.350 3.205 0.680 ;
      RECT 3.995 0.350 4.165 0.680 ;
    LAYER met1 ;
      POLYGON 3.265 2.705 3.935 2.705 3.935 2.660 4.225 2.660 4.225 2.890 3.935 2.890 3.935 2.845 3.265 2.845 3.265 2.890 2.975 2.890 2.975 2.660 3.265 2.660 ;
      POLYGON 0.410 2.705 2.015 2.705 2.015 2.660 2.305 2.660 2.305 2.890 2.015 2.890 2.015 2.845 0.410 2.845 0.410 2.890 0.120 2.890 0.120 2.660 0.410 2.660 ;
      POLYGON 4.465 2.335 7.295 2.335 7.295 2.290 7.585 2.290 7.585 2.520 7.295 2.520 7.295 2.475 4.465 2.475 4.465 2.520 4.175 2.520 4.175 2.290 4.465 2.290 ;
      POLYGON 2.545 1.595 3.695 1.595 3.695 1.550 3.985 1.550 3.985 1.595 6.095 1.595 6.095 1.550 6.385 1.550 6.385 1.780 6.095 1.780 6.095 1.735 3.985 1.735 3.985 1.780 3.695 1.780 3.695 1.735 2.545 1.735 2.545 1.780 2.255 1.780 2.255 1.550 2.545 1.550 ;
      POLYGON 3.025 1.225 5.135 1.225 5.135 1.180 5.425 1.180 5.425 1.410 5.135 1.410 5.135 1.365 3.025 1.365 3.025 1.410 2.735 1.410 2.735 1.180 3.025 1.180 ;
      POLYGON 0.410 0.485 2.015 0.485 2.015 0.440 2.305 0.440 2.305 0.670 2.015 0.670 2.015 0.625 0.410 0.625 0.410 0.670 0.120 0.670 0.120 0.440 0.410 0.440 ;
      POLYGON 3.265 0.485 3.935 0.485 3.935 0.440 4.225 0.440 4.225 0.670 3.935 0.670 3.935 0.625 3.265 0.625 3.265 0.670 2.975 0.670 2.975 0.440 3.265 0.440 ;
  END
END fa_cfa_1

END LIBRARY
