# written by python -m irtile.tiler
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO rca8_fb_ci0
  CLASS BLOCK ;
  FOREIGN rca8_fb_ci0 ;
  ORIGIN 0.000 0.000 ;
  SIZE 64.800 BY 3.330 ;
  SYMMETRY X Y ;
  PIN A[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 2.990 1.505 3.250 1.825 ;
      LAYER met2 ;
        RECT 3.050 1.295 3.190 2.035 ;
    END
  END A[0]
  PIN A[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 10.670 1.505 10.930 1.825 ;
      LAYER met2 ;
        RECT 10.730 1.295 10.870 2.035 ;
    END
  END A[1]
  PIN A[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 18.350 1.505 18.610 1.825 ;
      LAYER met2 ;
        RECT 18.410 1.295 18.550 2.035 ;
    END
  END A[2]
  PIN A[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 26.510 1.505 26.770 1.825 ;
      LAYER met2 ;
        RECT 26.570 1.295 26.710 2.035 ;
    END
  END A[3]
  PIN A[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 34.190 1.505 34.450 1.825 ;
      LAYER met2 ;
        RECT 34.250 1.295 34.390 2.035 ;
    END
  END A[4]
  PIN A[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 41.870 1.505 42.130 1.825 ;
      LAYER met2 ;
        RECT 41.930 1.295 42.070 2.035 ;
    END
  END A[5]
  PIN A[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 50.030 1.505 50.290 1.825 ;
      LAYER met2 ;
        RECT 50.090 1.295 50.230 2.035 ;
    END
  END A[6]
  PIN A[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 57.710 1.505 57.970 1.825 ;
      LAYER met2 ;
        RECT 57.770 1.295 57.910 2.035 ;
    END
  END A[7]
  PIN B[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 5.390 1.875 5.650 2.195 ;
      LAYER met2 ;
        RECT 5.450 1.665 5.590 2.405 ;
    END
  END B[0]
  PIN B[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 13.070 1.875 13.330 2.195 ;
      LAYER met2 ;
        RECT 13.130 1.665 13.270 2.405 ;
    END
  END B[1]
  PIN B[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 20.750 1.875 21.010 2.195 ;
      LAYER met2 ;
        RECT 20.810 1.665 20.950 2.405 ;
    END
  END B[2]
  PIN B[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 28.910 1.875 29.170 2.195 ;
      LAYER met2 ;
        RECT 28.970 1.665 29.110 2.405 ;
    END
  END B[3]
  PIN B[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 36.590 1.875 36.850 2.195 ;
      LAYER met2 ;
        RECT 36.650 1.665 36.790 2.405 ;
    END
  END B[4]
  PIN B[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 44.270 1.875 44.530 2.195 ;
      LAYER met2 ;
        RECT 44.330 1.665 44.470 2.405 ;
    END
  END B[5]
  PIN B[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 52.430 1.875 52.690 2.195 ;
      LAYER met2 ;
        RECT 52.490 1.665 52.630 2.405 ;
    END
  END B[6]
  PIN B[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 60.110 1.875 60.370 2.195 ;
      LAYER met2 ;
        RECT 60.170 1.665 60.310 2.405 ;
    END
  END B[7]
  PIN S[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 ;
    PORT
      LAYER met2 ;
        RECT 8.270 0.395 8.530 0.715 ;
      LAYER met2 ;
        RECT 8.330 0.185 8.470 0.925 ;
    END
  END S[0]
  PIN S[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 ;
    PORT
      LAYER met2 ;
        RECT 15.950 0.395 16.210 0.715 ;
      LAYER met2 ;
        RECT 16.010 0.185 16.150 0.925 ;
    END
  END S[1]
  PIN S[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 ;
    PORT
      LAYER met2 ;
        RECT 23.630 0.395 23.890 0.715 ;
      LAYER met2 ;
        RECT 23.690 0.185 23.830 0.925 ;
    END
  END S[2]
  PIN S[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 ;
    PORT
      LAYER met2 ;
        RECT 31.790 0.395 32.050 0.715 ;
      LAYER met2 ;
        RECT 31.850 0.185 31.990 0.925 ;
    END
  END S[3]
  PIN S[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 ;
    PORT
      LAYER met2 ;
        RECT 39.470 0.395 39.730 0.715 ;
      LAYER met2 ;
        RECT 39.530 0.185 39.670 0.925 ;
    END
  END S[4]
  PIN S[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 ;
    PORT
      LAYER met2 ;
        RECT 47.150 0.395 47.410 0.715 ;
      LAYER met2 ;
        RECT 47.210 0.185 47.350 0.925 ;
    END
  END S[5]
  PIN S[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 ;
    PORT
      LAYER met2 ;
        RECT 55.310 0.395 55.570 0.715 ;
      LAYER met2 ;
        RECT 55.370 0.185 55.510 0.925 ;
    END
  END S[6]
  PIN S[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 ;
    PORT
      LAYER met2 ;
        RECT 62.990 0.395 63.250 0.715 ;
      LAYER met2 ;
        RECT 63.050 0.185 63.190 0.925 ;
    END
  END S[7]
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3869 ;
    PORT
      LAYER met1 ;
        RECT 63.935 1.550 64.800 1.780 ;
    END
  END CO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 64.800 3.570 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 64.800 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 28.955 1.950 29.125 2.120 ;
      RECT 60.155 1.950 60.325 2.120 ;
      RECT 52.475 1.950 52.645 2.120 ;
      RECT 44.315 1.950 44.485 2.120 ;
      RECT 36.635 1.950 36.805 2.120 ;
      RECT 20.795 1.950 20.965 2.120 ;
      RECT 13.115 1.950 13.285 2.120 ;
      RECT 5.435 1.950 5.605 2.120 ;
      RECT 1.595 1.580 1.765 1.750 ;
      RECT 56.795 1.580 56.965 1.750 ;
      RECT 63.995 1.580 64.165 1.750 ;
      RECT 9.275 1.580 9.445 1.750 ;
      RECT 3.035 1.580 3.205 1.750 ;
      RECT 57.755 1.580 57.925 1.750 ;
      RECT 50.075 1.580 50.245 1.750 ;
      RECT 10.715 1.580 10.885 1.750 ;
      RECT 41.915 1.580 42.085 1.750 ;
      RECT 34.235 1.580 34.405 1.750 ;
      RECT 2.075 1.580 2.245 1.750 ;
      RECT 26.555 1.580 26.725 1.750 ;
      RECT 18.395 1.580 18.565 1.750 ;
      RECT 56.315 1.580 56.485 1.750 ;
      RECT 9.755 1.580 9.925 1.750 ;
      RECT 16.955 1.580 17.125 1.750 ;
      RECT 17.435 1.580 17.605 1.750 ;
      RECT 24.635 1.580 24.805 1.750 ;
      RECT 25.595 1.580 25.765 1.750 ;
      RECT 32.795 1.580 32.965 1.750 ;
      RECT 33.275 1.580 33.445 1.750 ;
      RECT 40.475 1.580 40.645 1.750 ;
      RECT 40.955 1.580 41.125 1.750 ;
      RECT 48.155 1.580 48.325 1.750 ;
      RECT 49.115 1.580 49.285 1.750 ;
      RECT 63.035 0.470 63.205 0.640 ;
      RECT 39.515 0.470 39.685 0.640 ;
      RECT 31.835 0.470 32.005 0.640 ;
      RECT 23.675 0.470 23.845 0.640 ;
      RECT 47.195 0.470 47.365 0.640 ;
      RECT 15.995 0.470 16.165 0.640 ;
      RECT 55.355 0.470 55.525 0.640 ;
      RECT 8.315 0.470 8.485 0.640 ;
      POLYGON 0.325 3.245 0.480 3.245 0.480 3.415 0.000 3.415 0.000 3.245 0.155 3.245 0.155 2.305 0.325 2.305 ;
      POLYGON 0.480 0.085 0.325 0.085 0.325 1.025 0.155 1.025 0.155 0.085 0.000 0.085 0.000 -0.085 0.480 -0.085 ;
      POLYGON 1.740 3.245 1.920 3.245 1.920 3.415 0.480 3.415 0.480 3.245 1.570 3.245 1.570 2.405 1.740 2.405 ;
      POLYGON 0.805 2.405 1.310 2.405 1.310 3.075 1.140 3.075 1.140 2.575 0.635 2.575 0.635 1.300 0.805 1.300 ;
      POLYGON 1.260 0.510 1.765 0.510 1.765 1.750 1.595 1.750 1.595 0.680 1.090 0.680 1.090 0.350 1.260 0.350 ;
      POLYGON 1.920 0.085 0.830 0.085 0.830 0.680 0.660 0.680 0.660 0.085 0.480 0.085 0.480 -0.085 1.920 -0.085 ;
      POLYGON 2.725 3.245 5.410 3.245 5.410 2.745 5.580 2.745 5.580 3.245 7.835 3.245 7.835 2.745 8.005 2.745 8.005 3.245 8.820 3.245 8.820 2.745 8.990 2.745 8.990 3.245 9.600 3.245 9.600 3.415 1.920 3.415 1.920 3.245 2.555 3.245 2.555 2.745 2.725 2.745 ;
      RECT 3.490 2.690 3.660 3.075 ;
      POLYGON 4.645 0.680 4.545 0.680 4.545 2.745 4.645 2.745 4.645 3.075 4.375 3.075 4.375 0.350 4.645 0.350 ;
      RECT 2.100 2.320 2.270 3.075 ;
      POLYGON 4.190 3.075 4.020 3.075 4.020 2.490 3.205 2.490 3.205 3.075 3.035 3.075 3.035 2.320 4.190 2.320 ;
      RECT 5.940 2.690 6.110 3.075 ;
      RECT 4.955 2.690 5.125 3.075 ;
      POLYGON 6.565 0.680 6.465 0.680 6.465 2.745 6.565 2.745 6.565 3.075 6.295 3.075 6.295 0.350 6.565 0.350 ;
      RECT 6.875 2.320 7.045 3.075 ;
      RECT 7.355 2.690 7.525 3.075 ;
      POLYGON 8.585 3.075 8.290 3.075 8.290 2.745 8.415 2.745 8.415 0.680 8.290 0.680 8.290 0.350 8.585 0.350 ;
      POLYGON 9.420 1.580 9.445 1.580 9.445 1.750 9.420 1.750 9.420 3.075 9.250 3.075 9.250 0.350 9.420 0.350 ;
      RECT 7.595 1.210 7.765 2.490 ;
      RECT 8.795 1.300 8.965 2.490 ;
      RECT 3.995 1.300 4.165 2.120 ;
      RECT 7.115 1.300 7.285 2.120 ;
      POLYGON 5.365 1.950 5.605 1.950 5.605 2.120 5.195 2.120 5.195 1.300 5.365 1.300 ;
      POLYGON 2.245 1.950 3.515 1.950 3.515 1.300 3.685 1.300 3.685 2.120 2.075 2.120 2.075 1.300 2.245 1.300 ;
      POLYGON 6.085 1.630 5.915 1.630 5.915 1.020 4.885 1.020 4.885 1.750 4.715 1.750 4.715 0.850 6.085 0.850 ;
      POLYGON 2.965 1.580 3.205 1.580 3.205 1.750 2.795 1.750 2.795 1.300 2.965 1.300 ;
      RECT 8.075 1.300 8.245 1.750 ;
      RECT 6.635 1.210 6.805 1.630 ;
      POLYGON 3.205 0.850 4.020 0.850 4.020 0.350 4.190 0.350 4.190 1.020 3.035 1.020 3.035 0.350 3.205 0.350 ;
      RECT 2.100 0.350 2.270 1.010 ;
      RECT 6.875 0.350 7.045 1.010 ;
      RECT 4.955 0.350 5.125 0.680 ;
      RECT 5.940 0.350 6.110 0.680 ;
      POLYGON 9.600 0.085 8.990 0.085 8.990 0.680 8.820 0.680 8.820 0.085 8.005 0.085 8.005 0.680 7.835 0.680 7.835 0.085 5.580 0.085 5.580 0.680 5.410 0.680 5.410 0.085 2.725 0.085 2.725 0.680 2.555 0.680 2.555 0.085 1.920 0.085 1.920 -0.085 9.600 -0.085 ;
      RECT 7.355 0.350 7.525 0.680 ;
      RECT 3.490 0.350 3.660 0.680 ;
      POLYGON 10.405 3.245 13.090 3.245 13.090 2.745 13.260 2.745 13.260 3.245 15.515 3.245 15.515 2.745 15.685 2.745 15.685 3.245 16.500 3.245 16.500 2.745 16.670 2.745 16.670 3.245 17.280 3.245 17.280 3.415 9.600 3.415 9.600 3.245 10.235 3.245 10.235 2.745 10.405 2.745 ;
      RECT 11.170 2.690 11.340 3.075 ;
      POLYGON 12.325 0.680 12.225 0.680 12.225 2.745 12.325 2.745 12.325 3.075 12.055 3.075 12.055 0.350 12.325 0.350 ;
      RECT 9.780 2.320 9.950 3.075 ;
      POLYGON 11.870 3.075 11.700 3.075 11.700 2.490 10.885 2.490 10.885 3.075 10.715 3.075 10.715 2.320 11.870 2.320 ;
      RECT 13.620 2.690 13.790 3.075 ;
      RECT 12.635 2.690 12.805 3.075 ;
      POLYGON 14.245 0.680 14.145 0.680 14.145 2.745 14.245 2.745 14.245 3.075 13.975 3.075 13.975 0.350 14.245 0.350 ;
      RECT 14.555 2.320 14.725 3.075 ;
      RECT 15.035 2.690 15.205 3.075 ;
      POLYGON 16.265 3.075 15.970 3.075 15.970 2.745 16.095 2.745 16.095 0.680 15.970 0.680 15.970 0.350 16.265 0.350 ;
      POLYGON 17.100 1.580 17.125 1.580 17.125 1.750 17.100 1.750 17.100 3.075 16.930 3.075 16.930 0.350 17.100 0.350 ;
      RECT 15.275 1.210 15.445 2.490 ;
      RECT 16.475 1.300 16.645 2.490 ;
      RECT 11.675 1.300 11.845 2.120 ;
      RECT 14.795 1.300 14.965 2.120 ;
      POLYGON 13.045 1.950 13.285 1.950 13.285 2.120 12.875 2.120 12.875 1.300 13.045 1.300 ;
      POLYGON 9.925 1.950 11.195 1.950 11.195 1.300 11.365 1.300 11.365 2.120 9.755 2.120 9.755 1.300 9.925 1.300 ;
      POLYGON 13.765 1.630 13.595 1.630 13.595 1.020 12.565 1.020 12.565 1.750 12.395 1.750 12.395 0.850 13.765 0.850 ;
      POLYGON 10.645 1.580 10.885 1.580 10.885 1.750 10.475 1.750 10.475 1.300 10.645 1.300 ;
      RECT 15.755 1.300 15.925 1.750 ;
      RECT 14.315 1.210 14.485 1.630 ;
      POLYGON 10.885 0.850 11.700 0.850 11.700 0.350 11.870 0.350 11.870 1.020 10.715 1.020 10.715 0.350 10.885 0.350 ;
      RECT 9.780 0.350 9.950 1.010 ;
      RECT 14.555 0.350 14.725 1.010 ;
      RECT 12.635 0.350 12.805 0.680 ;
      RECT 13.620 0.350 13.790 0.680 ;
      POLYGON 17.280 0.085 16.670 0.085 16.670 0.680 16.500 0.680 16.500 0.085 15.685 0.085 15.685 0.680 15.515 0.680 15.515 0.085 13.260 0.085 13.260 0.680 13.090 0.680 13.090 0.085 10.405 0.085 10.405 0.680 10.235 0.680 10.235 0.085 9.600 0.085 9.600 -0.085 17.280 -0.085 ;
      RECT 15.035 0.350 15.205 0.680 ;
      RECT 11.170 0.350 11.340 0.680 ;
      POLYGON 18.085 3.245 20.770 3.245 20.770 2.745 20.940 2.745 20.940 3.245 23.195 3.245 23.195 2.745 23.365 2.745 23.365 3.245 24.180 3.245 24.180 2.745 24.350 2.745 24.350 3.245 24.960 3.245 24.960 3.415 17.280 3.415 17.280 3.245 17.915 3.245 17.915 2.745 18.085 2.745 ;
      RECT 18.850 2.690 19.020 3.075 ;
      POLYGON 20.005 0.680 19.905 0.680 19.905 2.745 20.005 2.745 20.005 3.075 19.735 3.075 19.735 0.350 20.005 0.350 ;
      RECT 17.460 2.320 17.630 3.075 ;
      POLYGON 19.550 3.075 19.380 3.075 19.380 2.490 18.565 2.490 18.565 3.075 18.395 3.075 18.395 2.320 19.550 2.320 ;
      RECT 21.300 2.690 21.470 3.075 ;
      RECT 20.315 2.690 20.485 3.075 ;
      POLYGON 21.925 0.680 21.825 0.680 21.825 2.745 21.925 2.745 21.925 3.075 21.655 3.075 21.655 0.350 21.925 0.350 ;
      RECT 22.235 2.320 22.405 3.075 ;
      RECT 22.715 2.690 22.885 3.075 ;
      POLYGON 23.945 3.075 23.650 3.075 23.650 2.745 23.775 2.745 23.775 0.680 23.650 0.680 23.650 0.350 23.945 0.350 ;
      POLYGON 24.780 1.580 24.805 1.580 24.805 1.750 24.780 1.750 24.780 3.075 24.610 3.075 24.610 0.350 24.780 0.350 ;
      RECT 22.955 1.210 23.125 2.490 ;
      RECT 24.155 1.300 24.325 2.490 ;
      RECT 19.355 1.300 19.525 2.120 ;
      RECT 22.475 1.300 22.645 2.120 ;
      POLYGON 20.725 1.950 20.965 1.950 20.965 2.120 20.555 2.120 20.555 1.300 20.725 1.300 ;
      POLYGON 17.605 1.950 18.875 1.950 18.875 1.300 19.045 1.300 19.045 2.120 17.435 2.120 17.435 1.300 17.605 1.300 ;
      POLYGON 21.445 1.630 21.275 1.630 21.275 1.020 20.245 1.020 20.245 1.750 20.075 1.750 20.075 0.850 21.445 0.850 ;
      POLYGON 18.325 1.580 18.565 1.580 18.565 1.750 18.155 1.750 18.155 1.300 18.325 1.300 ;
      RECT 23.435 1.300 23.605 1.750 ;
      RECT 21.995 1.210 22.165 1.630 ;
      POLYGON 18.565 0.850 19.380 0.850 19.380 0.350 19.550 0.350 19.550 1.020 18.395 1.020 18.395 0.350 18.565 0.350 ;
      RECT 17.460 0.350 17.630 1.010 ;
      RECT 22.235 0.350 22.405 1.010 ;
      RECT 20.315 0.350 20.485 0.680 ;
      RECT 21.300 0.350 21.470 0.680 ;
      POLYGON 24.960 0.085 24.350 0.085 24.350 0.680 24.180 0.680 24.180 0.085 23.365 0.085 23.365 0.680 23.195 0.680 23.195 0.085 20.940 0.085 20.940 0.680 20.770 0.680 20.770 0.085 18.085 0.085 18.085 0.680 17.915 0.680 17.915 0.085 17.280 0.085 17.280 -0.085 24.960 -0.085 ;
      RECT 22.715 0.350 22.885 0.680 ;
      RECT 18.850 0.350 19.020 0.680 ;
      POLYGON 25.285 3.245 25.440 3.245 25.440 3.415 24.960 3.415 24.960 3.245 25.115 3.245 25.115 2.305 25.285 2.305 ;
      POLYGON 25.440 0.085 25.285 0.085 25.285 1.025 25.115 1.025 25.115 0.085 24.960 0.085 24.960 -0.085 25.440 -0.085 ;
      POLYGON 26.245 3.245 28.930 3.245 28.930 2.745 29.100 2.745 29.100 3.245 31.355 3.245 31.355 2.745 31.525 2.745 31.525 3.245 32.340 3.245 32.340 2.745 32.510 2.745 32.510 3.245 33.120 3.245 33.120 3.415 25.440 3.415 25.440 3.245 26.075 3.245 26.075 2.745 26.245 2.745 ;
      RECT 27.010 2.690 27.180 3.075 ;
      POLYGON 28.165 0.680 28.065 0.680 28.065 2.745 28.165 2.745 28.165 3.075 27.895 3.075 27.895 0.350 28.165 0.350 ;
      RECT 25.620 2.320 25.790 3.075 ;
      POLYGON 27.710 3.075 27.540 3.075 27.540 2.490 26.725 2.490 26.725 3.075 26.555 3.075 26.555 2.320 27.710 2.320 ;
      RECT 29.460 2.690 29.630 3.075 ;
      RECT 28.475 2.690 28.645 3.075 ;
      POLYGON 30.085 0.680 29.985 0.680 29.985 2.745 30.085 2.745 30.085 3.075 29.815 3.075 29.815 0.350 30.085 0.350 ;
      RECT 30.395 2.320 30.565 3.075 ;
      RECT 30.875 2.690 31.045 3.075 ;
      POLYGON 32.105 3.075 31.810 3.075 31.810 2.745 31.935 2.745 31.935 0.680 31.810 0.680 31.810 0.350 32.105 0.350 ;
      POLYGON 32.940 1.580 32.965 1.580 32.965 1.750 32.940 1.750 32.940 3.075 32.770 3.075 32.770 0.350 32.940 0.350 ;
      RECT 31.115 1.210 31.285 2.490 ;
      RECT 32.315 1.300 32.485 2.490 ;
      RECT 27.515 1.300 27.685 2.120 ;
      RECT 30.635 1.300 30.805 2.120 ;
      POLYGON 28.885 1.950 29.125 1.950 29.125 2.120 28.715 2.120 28.715 1.300 28.885 1.300 ;
      POLYGON 25.765 1.950 27.035 1.950 27.035 1.300 27.205 1.300 27.205 2.120 25.595 2.120 25.595 1.300 25.765 1.300 ;
      POLYGON 29.605 1.630 29.435 1.630 29.435 1.020 28.405 1.020 28.405 1.750 28.235 1.750 28.235 0.850 29.605 0.850 ;
      POLYGON 26.485 1.580 26.725 1.580 26.725 1.750 26.315 1.750 26.315 1.300 26.485 1.300 ;
      RECT 31.595 1.300 31.765 1.750 ;
      RECT 30.155 1.210 30.325 1.630 ;
      POLYGON 26.725 0.850 27.540 0.850 27.540 0.350 27.710 0.350 27.710 1.020 26.555 1.020 26.555 0.350 26.725 0.350 ;
      RECT 25.620 0.350 25.790 1.010 ;
      RECT 30.395 0.350 30.565 1.010 ;
      RECT 28.475 0.350 28.645 0.680 ;
      RECT 29.460 0.350 29.630 0.680 ;
      POLYGON 33.120 0.085 32.510 0.085 32.510 0.680 32.340 0.680 32.340 0.085 31.525 0.085 31.525 0.680 31.355 0.680 31.355 0.085 29.100 0.085 29.100 0.680 28.930 0.680 28.930 0.085 26.245 0.085 26.245 0.680 26.075 0.680 26.075 0.085 25.440 0.085 25.440 -0.085 33.120 -0.085 ;
      RECT 30.875 0.350 31.045 0.680 ;
      RECT 27.010 0.350 27.180 0.680 ;
      POLYGON 33.925 3.245 36.610 3.245 36.610 2.745 36.780 2.745 36.780 3.245 39.035 3.245 39.035 2.745 39.205 2.745 39.205 3.245 40.020 3.245 40.020 2.745 40.190 2.745 40.190 3.245 40.800 3.245 40.800 3.415 33.120 3.415 33.120 3.245 33.755 3.245 33.755 2.745 33.925 2.745 ;
      RECT 34.690 2.690 34.860 3.075 ;
      POLYGON 35.845 0.680 35.745 0.680 35.745 2.745 35.845 2.745 35.845 3.075 35.575 3.075 35.575 0.350 35.845 0.350 ;
      RECT 33.300 2.320 33.470 3.075 ;
      POLYGON 35.390 3.075 35.220 3.075 35.220 2.490 34.405 2.490 34.405 3.075 34.235 3.075 34.235 2.320 35.390 2.320 ;
      RECT 37.140 2.690 37.310 3.075 ;
      RECT 36.155 2.690 36.325 3.075 ;
      POLYGON 37.765 0.680 37.665 0.680 37.665 2.745 37.765 2.745 37.765 3.075 37.495 3.075 37.495 0.350 37.765 0.350 ;
      RECT 38.075 2.320 38.245 3.075 ;
      RECT 38.555 2.690 38.725 3.075 ;
      POLYGON 39.785 3.075 39.490 3.075 39.490 2.745 39.615 2.745 39.615 0.680 39.490 0.680 39.490 0.350 39.785 0.350 ;
      POLYGON 40.620 1.580 40.645 1.580 40.645 1.750 40.620 1.750 40.620 3.075 40.450 3.075 40.450 0.350 40.620 0.350 ;
      RECT 38.795 1.210 38.965 2.490 ;
      RECT 39.995 1.300 40.165 2.490 ;
      RECT 35.195 1.300 35.365 2.120 ;
      RECT 38.315 1.300 38.485 2.120 ;
      POLYGON 36.565 1.950 36.805 1.950 36.805 2.120 36.395 2.120 36.395 1.300 36.565 1.300 ;
      POLYGON 33.445 1.950 34.715 1.950 34.715 1.300 34.885 1.300 34.885 2.120 33.275 2.120 33.275 1.300 33.445 1.300 ;
      POLYGON 37.285 1.630 37.115 1.630 37.115 1.020 36.085 1.020 36.085 1.750 35.915 1.750 35.915 0.850 37.285 0.850 ;
      POLYGON 34.165 1.580 34.405 1.580 34.405 1.750 33.995 1.750 33.995 1.300 34.165 1.300 ;
      RECT 39.275 1.300 39.445 1.750 ;
      RECT 37.835 1.210 38.005 1.630 ;
      POLYGON 34.405 0.850 35.220 0.850 35.220 0.350 35.390 0.350 35.390 1.020 34.235 1.020 34.235 0.350 34.405 0.350 ;
      RECT 33.300 0.350 33.470 1.010 ;
      RECT 38.075 0.350 38.245 1.010 ;
      RECT 36.155 0.350 36.325 0.680 ;
      RECT 37.140 0.350 37.310 0.680 ;
      POLYGON 40.800 0.085 40.190 0.085 40.190 0.680 40.020 0.680 40.020 0.085 39.205 0.085 39.205 0.680 39.035 0.680 39.035 0.085 36.780 0.085 36.780 0.680 36.610 0.680 36.610 0.085 33.925 0.085 33.925 0.680 33.755 0.680 33.755 0.085 33.120 0.085 33.120 -0.085 40.800 -0.085 ;
      RECT 38.555 0.350 38.725 0.680 ;
      RECT 34.690 0.350 34.860 0.680 ;
      POLYGON 41.605 3.245 44.290 3.245 44.290 2.745 44.460 2.745 44.460 3.245 46.715 3.245 46.715 2.745 46.885 2.745 46.885 3.245 47.700 3.245 47.700 2.745 47.870 2.745 47.870 3.245 48.480 3.245 48.480 3.415 40.800 3.415 40.800 3.245 41.435 3.245 41.435 2.745 41.605 2.745 ;
      RECT 42.370 2.690 42.540 3.075 ;
      POLYGON 43.525 0.680 43.425 0.680 43.425 2.745 43.525 2.745 43.525 3.075 43.255 3.075 43.255 0.350 43.525 0.350 ;
      RECT 40.980 2.320 41.150 3.075 ;
      POLYGON 43.070 3.075 42.900 3.075 42.900 2.490 42.085 2.490 42.085 3.075 41.915 3.075 41.915 2.320 43.070 2.320 ;
      RECT 44.820 2.690 44.990 3.075 ;
      RECT 43.835 2.690 44.005 3.075 ;
      POLYGON 45.445 0.680 45.345 0.680 45.345 2.745 45.445 2.745 45.445 3.075 45.175 3.075 45.175 0.350 45.445 0.350 ;
      RECT 45.755 2.320 45.925 3.075 ;
      RECT 46.235 2.690 46.405 3.075 ;
      POLYGON 47.465 3.075 47.170 3.075 47.170 2.745 47.295 2.745 47.295 0.680 47.170 0.680 47.170 0.350 47.465 0.350 ;
      POLYGON 48.300 1.580 48.325 1.580 48.325 1.750 48.300 1.750 48.300 3.075 48.130 3.075 48.130 0.350 48.300 0.350 ;
      RECT 46.475 1.210 46.645 2.490 ;
      RECT 47.675 1.300 47.845 2.490 ;
      RECT 42.875 1.300 43.045 2.120 ;
      RECT 45.995 1.300 46.165 2.120 ;
      POLYGON 44.245 1.950 44.485 1.950 44.485 2.120 44.075 2.120 44.075 1.300 44.245 1.300 ;
      POLYGON 41.125 1.950 42.395 1.950 42.395 1.300 42.565 1.300 42.565 2.120 40.955 2.120 40.955 1.300 41.125 1.300 ;
      POLYGON 44.965 1.630 44.795 1.630 44.795 1.020 43.765 1.020 43.765 1.750 43.595 1.750 43.595 0.850 44.965 0.850 ;
      POLYGON 41.845 1.580 42.085 1.580 42.085 1.750 41.675 1.750 41.675 1.300 41.845 1.300 ;
      RECT 46.955 1.300 47.125 1.750 ;
      RECT 45.515 1.210 45.685 1.630 ;
      POLYGON 42.085 0.850 42.900 0.850 42.900 0.350 43.070 0.350 43.070 1.020 41.915 1.020 41.915 0.350 42.085 0.350 ;
      RECT 40.980 0.350 41.150 1.010 ;
      RECT 45.755 0.350 45.925 1.010 ;
      RECT 43.835 0.350 44.005 0.680 ;
      RECT 44.820 0.350 44.990 0.680 ;
      POLYGON 48.480 0.085 47.870 0.085 47.870 0.680 47.700 0.680 47.700 0.085 46.885 0.085 46.885 0.680 46.715 0.680 46.715 0.085 44.460 0.085 44.460 0.680 44.290 0.680 44.290 0.085 41.605 0.085 41.605 0.680 41.435 0.680 41.435 0.085 40.800 0.085 40.800 -0.085 48.480 -0.085 ;
      RECT 46.235 0.350 46.405 0.680 ;
      RECT 42.370 0.350 42.540 0.680 ;
      POLYGON 48.805 3.245 48.960 3.245 48.960 3.415 48.480 3.415 48.480 3.245 48.635 3.245 48.635 2.305 48.805 2.305 ;
      POLYGON 48.960 0.085 48.805 0.085 48.805 1.025 48.635 1.025 48.635 0.085 48.480 0.085 48.480 -0.085 48.960 -0.085 ;
      POLYGON 49.765 3.245 52.450 3.245 52.450 2.745 52.620 2.745 52.620 3.245 54.875 3.245 54.875 2.745 55.045 2.745 55.045 3.245 55.860 3.245 55.860 2.745 56.030 2.745 56.030 3.245 56.640 3.245 56.640 3.415 48.960 3.415 48.960 3.245 49.595 3.245 49.595 2.745 49.765 2.745 ;
      RECT 50.530 2.690 50.700 3.075 ;
      POLYGON 51.685 0.680 51.585 0.680 51.585 2.745 51.685 2.745 51.685 3.075 51.415 3.075 51.415 0.350 51.685 0.350 ;
      RECT 49.140 2.320 49.310 3.075 ;
      POLYGON 51.230 3.075 51.060 3.075 51.060 2.490 50.245 2.490 50.245 3.075 50.075 3.075 50.075 2.320 51.230 2.320 ;
      RECT 52.980 2.690 53.150 3.075 ;
      RECT 51.995 2.690 52.165 3.075 ;
      POLYGON 53.605 0.680 53.505 0.680 53.505 2.745 53.605 2.745 53.605 3.075 53.335 3.075 53.335 0.350 53.605 0.350 ;
      RECT 53.915 2.320 54.085 3.075 ;
      RECT 54.395 2.690 54.565 3.075 ;
      POLYGON 55.625 3.075 55.330 3.075 55.330 2.745 55.455 2.745 55.455 0.680 55.330 0.680 55.330 0.350 55.625 0.350 ;
      POLYGON 56.460 1.580 56.485 1.580 56.485 1.750 56.460 1.750 56.460 3.075 56.290 3.075 56.290 0.350 56.460 0.350 ;
      RECT 54.635 1.210 54.805 2.490 ;
      RECT 55.835 1.300 56.005 2.490 ;
      RECT 51.035 1.300 51.205 2.120 ;
      RECT 54.155 1.300 54.325 2.120 ;
      POLYGON 52.405 1.950 52.645 1.950 52.645 2.120 52.235 2.120 52.235 1.300 52.405 1.300 ;
      POLYGON 49.285 1.950 50.555 1.950 50.555 1.300 50.725 1.300 50.725 2.120 49.115 2.120 49.115 1.300 49.285 1.300 ;
      POLYGON 53.125 1.630 52.955 1.630 52.955 1.020 51.925 1.020 51.925 1.750 51.755 1.750 51.755 0.850 53.125 0.850 ;
      POLYGON 50.005 1.580 50.245 1.580 50.245 1.750 49.835 1.750 49.835 1.300 50.005 1.300 ;
      RECT 55.115 1.300 55.285 1.750 ;
      RECT 53.675 1.210 53.845 1.630 ;
      POLYGON 50.245 0.850 51.060 0.850 51.060 0.350 51.230 0.350 51.230 1.020 50.075 1.020 50.075 0.350 50.245 0.350 ;
      RECT 49.140 0.350 49.310 1.010 ;
      RECT 53.915 0.350 54.085 1.010 ;
      RECT 51.995 0.350 52.165 0.680 ;
      RECT 52.980 0.350 53.150 0.680 ;
      POLYGON 56.640 0.085 56.030 0.085 56.030 0.680 55.860 0.680 55.860 0.085 55.045 0.085 55.045 0.680 54.875 0.680 54.875 0.085 52.620 0.085 52.620 0.680 52.450 0.680 52.450 0.085 49.765 0.085 49.765 0.680 49.595 0.680 49.595 0.085 48.960 0.085 48.960 -0.085 56.640 -0.085 ;
      RECT 54.395 0.350 54.565 0.680 ;
      RECT 50.530 0.350 50.700 0.680 ;
      POLYGON 57.445 3.245 60.130 3.245 60.130 2.745 60.300 2.745 60.300 3.245 62.555 3.245 62.555 2.745 62.725 2.745 62.725 3.245 63.540 3.245 63.540 2.745 63.710 2.745 63.710 3.245 64.320 3.245 64.320 3.415 56.640 3.415 56.640 3.245 57.275 3.245 57.275 2.745 57.445 2.745 ;
      RECT 58.210 2.690 58.380 3.075 ;
      POLYGON 59.365 0.680 59.265 0.680 59.265 2.745 59.365 2.745 59.365 3.075 59.095 3.075 59.095 0.350 59.365 0.350 ;
      RECT 56.820 2.320 56.990 3.075 ;
      POLYGON 58.910 3.075 58.740 3.075 58.740 2.490 57.925 2.490 57.925 3.075 57.755 3.075 57.755 2.320 58.910 2.320 ;
      RECT 60.660 2.690 60.830 3.075 ;
      RECT 59.675 2.690 59.845 3.075 ;
      POLYGON 61.285 0.680 61.185 0.680 61.185 2.745 61.285 2.745 61.285 3.075 61.015 3.075 61.015 0.350 61.285 0.350 ;
      RECT 61.595 2.320 61.765 3.075 ;
      RECT 62.075 2.690 62.245 3.075 ;
      POLYGON 63.305 3.075 63.010 3.075 63.010 2.745 63.135 2.745 63.135 0.680 63.010 0.680 63.010 0.350 63.305 0.350 ;
      POLYGON 64.140 1.580 64.165 1.580 64.165 1.750 64.140 1.750 64.140 3.075 63.970 3.075 63.970 0.350 64.140 0.350 ;
      RECT 62.315 1.210 62.485 2.490 ;
      RECT 63.515 1.300 63.685 2.490 ;
      RECT 58.715 1.300 58.885 2.120 ;
      RECT 61.835 1.300 62.005 2.120 ;
      POLYGON 60.085 1.950 60.325 1.950 60.325 2.120 59.915 2.120 59.915 1.300 60.085 1.300 ;
      POLYGON 56.965 1.950 58.235 1.950 58.235 1.300 58.405 1.300 58.405 2.120 56.795 2.120 56.795 1.300 56.965 1.300 ;
      POLYGON 60.805 1.630 60.635 1.630 60.635 1.020 59.605 1.020 59.605 1.750 59.435 1.750 59.435 0.850 60.805 0.850 ;
      POLYGON 57.685 1.580 57.925 1.580 57.925 1.750 57.515 1.750 57.515 1.300 57.685 1.300 ;
      RECT 62.795 1.300 62.965 1.750 ;
      RECT 61.355 1.210 61.525 1.630 ;
      POLYGON 57.925 0.850 58.740 0.850 58.740 0.350 58.910 0.350 58.910 1.020 57.755 1.020 57.755 0.350 57.925 0.350 ;
      RECT 56.820 0.350 56.990 1.010 ;
      RECT 61.595 0.350 61.765 1.010 ;
      RECT 59.675 0.350 59.845 0.680 ;
      RECT 60.660 0.350 60.830 0.680 ;
      POLYGON 64.320 0.085 63.710 0.085 63.710 0.680 63.540 0.680 63.540 0.085 62.725 0.085 62.725 0.680 62.555 0.680 62.555 0.085 60.300 0.085 60.300 0.680 60.130 0.680 60.130 0.085 57.445 0.085 57.445 0.680 57.275 0.680 57.275 0.085 56.640 0.085 56.640 -0.085 64.320 -0.085 ;
      RECT 62.075 0.350 62.245 0.680 ;
      RECT 58.210 0.350 58.380 0.680 ;
      POLYGON 64.645 3.245 64.800 3.245 64.800 3.415 64.320 3.415 64.320 3.245 64.475 3.245 64.475 2.305 64.645 2.305 ;
      POLYGON 64.800 0.085 64.645 0.085 64.645 1.025 64.475 1.025 64.475 0.085 64.320 0.085 64.320 -0.085 64.800 -0.085 ;
    LAYER met1 ;
      RECT 5.360 1.905 5.680 2.165 ;
      RECT 13.040 1.905 13.360 2.165 ;
      RECT 20.720 1.905 21.040 2.165 ;
      RECT 36.560 1.905 36.880 2.165 ;
      RECT 44.240 1.905 44.560 2.165 ;
      RECT 60.080 1.905 60.400 2.165 ;
      RECT 52.400 1.905 52.720 2.165 ;
      RECT 28.880 1.905 29.200 2.165 ;
      RECT 10.640 1.535 10.960 1.795 ;
      RECT 57.680 1.535 58.000 1.795 ;
      RECT 2.960 1.535 3.280 1.795 ;
      RECT 50.000 1.535 50.320 1.795 ;
      RECT 41.840 1.535 42.160 1.795 ;
      RECT 34.160 1.535 34.480 1.795 ;
      RECT 26.480 1.535 26.800 1.795 ;
      RECT 18.320 1.535 18.640 1.795 ;
      RECT 48.095 1.550 49.345 1.780 ;
      RECT 24.575 1.550 25.825 1.780 ;
      RECT 32.735 1.550 33.505 1.780 ;
      RECT 40.415 1.550 41.185 1.780 ;
      RECT 56.255 1.550 57.025 1.780 ;
      RECT 1.535 1.550 2.305 1.780 ;
      RECT 16.895 1.550 17.665 1.780 ;
      RECT 9.215 1.550 9.985 1.780 ;
      RECT 55.280 0.425 55.600 0.685 ;
      RECT 23.600 0.425 23.920 0.685 ;
      RECT 39.440 0.425 39.760 0.685 ;
      RECT 15.920 0.425 16.240 0.685 ;
      RECT 47.120 0.425 47.440 0.685 ;
      RECT 8.240 0.425 8.560 0.685 ;
      RECT 62.960 0.425 63.280 0.685 ;
      RECT 31.760 0.425 32.080 0.685 ;
      POLYGON 6.170 2.705 7.295 2.705 7.295 2.660 7.585 2.660 7.585 2.890 7.295 2.890 7.295 2.845 6.170 2.845 6.170 2.890 5.880 2.890 5.880 2.660 6.170 2.660 ;
      POLYGON 3.720 2.705 4.895 2.705 4.895 2.660 5.185 2.660 5.185 2.890 4.895 2.890 4.895 2.845 3.720 2.845 3.720 2.890 3.430 2.890 3.430 2.660 3.720 2.660 ;
      POLYGON 2.330 2.335 6.815 2.335 6.815 2.290 7.105 2.290 7.105 2.520 6.815 2.520 6.815 2.475 2.330 2.475 2.330 2.520 2.040 2.520 2.040 2.290 2.330 2.290 ;
      POLYGON 7.825 2.335 8.735 2.335 8.735 2.290 9.025 2.290 9.025 2.520 8.735 2.520 8.735 2.475 7.825 2.475 7.825 2.520 7.535 2.520 7.535 2.290 7.825 2.290 ;
      POLYGON 4.225 1.965 5.375 1.965 5.375 1.920 5.665 1.920 5.665 1.965 7.055 1.965 7.055 1.920 7.345 1.920 7.345 2.150 7.055 2.150 7.055 2.105 5.665 2.105 5.665 2.150 5.375 2.150 5.375 2.105 4.225 2.105 4.225 2.150 3.935 2.150 3.935 1.920 4.225 1.920 ;
      POLYGON 6.525 1.595 8.015 1.595 8.015 1.550 8.305 1.550 8.305 1.780 8.015 1.780 8.015 1.735 6.525 1.735 6.525 1.780 6.235 1.780 6.235 1.550 6.525 1.550 ;
      POLYGON 3.265 1.595 4.655 1.595 4.655 1.550 4.945 1.550 4.945 1.780 4.655 1.780 4.655 1.735 3.265 1.735 3.265 1.780 2.975 1.780 2.975 1.550 3.265 1.550 ;
      POLYGON 4.605 1.225 6.575 1.225 6.575 1.180 6.865 1.180 6.865 1.225 7.535 1.225 7.535 1.180 7.825 1.180 7.825 1.410 7.535 1.410 7.535 1.365 6.865 1.365 6.865 1.410 6.575 1.410 6.575 1.365 4.605 1.365 4.605 1.410 4.315 1.410 4.315 1.180 4.605 1.180 ;
      POLYGON 2.330 0.855 6.815 0.855 6.815 0.810 7.105 0.810 7.105 1.040 6.815 1.040 6.815 0.995 2.330 0.995 2.330 1.040 2.040 1.040 2.040 0.810 2.330 0.810 ;
      POLYGON 3.720 0.485 4.895 0.485 4.895 0.440 5.185 0.440 5.185 0.670 4.895 0.670 4.895 0.625 3.720 0.625 3.720 0.670 3.430 0.670 3.430 0.440 3.720 0.440 ;
      POLYGON 6.170 0.485 7.295 0.485 7.295 0.440 7.585 0.440 7.585 0.670 7.295 0.670 7.295 0.625 6.170 0.625 6.170 0.670 5.880 0.670 5.880 0.440 6.170 0.440 ;
      POLYGON 13.850 2.705 14.975 2.705 14.975 2.660 15.265 2.660 15.265 2.890 14.975 2.890 14.975 2.845 13.850 2.845 13.850 2.890 13.560 2.890 13.560 2.660 13.850 2.660 ;
      POLYGON 11.400 2.705 12.575 2.705 12.575 2.660 12.865 2.660 12.865 2.890 12.575 2.890 12.575 2.845 11.400 2.845 11.400 2.890 11.110 2.890 11.110 2.660 11.400 2.660 ;
      POLYGON 10.010 2.335 14.495 2.335 14.495 2.290 14.785 2.290 14.785 2.520 14.495 2.520 14.495 2.475 10.010 2.475 10.010 2.520 9.720 2.520 9.720 2.290 10.010 2.290 ;
      POLYGON 15.505 2.335 16.415 2.335 16.415 2.290 16.705 2.290 16.705 2.520 16.415 2.520 16.415 2.475 15.505 2.475 15.505 2.520 15.215 2.520 15.215 2.290 15.505 2.290 ;
      POLYGON 11.905 1.965 13.055 1.965 13.055 1.920 13.345 1.920 13.345 1.965 14.735 1.965 14.735 1.920 15.025 1.920 15.025 2.150 14.735 2.150 14.735 2.105 13.345 2.105 13.345 2.150 13.055 2.150 13.055 2.105 11.905 2.105 11.905 2.150 11.615 2.150 11.615 1.920 11.905 1.920 ;
      POLYGON 14.205 1.595 15.695 1.595 15.695 1.550 15.985 1.550 15.985 1.780 15.695 1.780 15.695 1.735 14.205 1.735 14.205 1.780 13.915 1.780 13.915 1.550 14.205 1.550 ;
      POLYGON 10.945 1.595 12.335 1.595 12.335 1.550 12.625 1.550 12.625 1.780 12.335 1.780 12.335 1.735 10.945 1.735 10.945 1.780 10.655 1.780 10.655 1.550 10.945 1.550 ;
      POLYGON 12.285 1.225 14.255 1.225 14.255 1.180 14.545 1.180 14.545 1.225 15.215 1.225 15.215 1.180 15.505 1.180 15.505 1.410 15.215 1.410 15.215 1.365 14.545 1.365 14.545 1.410 14.255 1.410 14.255 1.365 12.285 1.365 12.285 1.410 11.995 1.410 11.995 1.180 12.285 1.180 ;
      POLYGON 10.010 0.855 14.495 0.855 14.495 0.810 14.785 0.810 14.785 1.040 14.495 1.040 14.495 0.995 10.010 0.995 10.010 1.040 9.720 1.040 9.720 0.810 10.010 0.810 ;
      POLYGON 11.400 0.485 12.575 0.485 12.575 0.440 12.865 0.440 12.865 0.670 12.575 0.670 12.575 0.625 11.400 0.625 11.400 0.670 11.110 0.670 11.110 0.440 11.400 0.440 ;
      POLYGON 13.850 0.485 14.975 0.485 14.975 0.440 15.265 0.440 15.265 0.670 14.975 0.670 14.975 0.625 13.850 0.625 13.850 0.670 13.560 0.670 13.560 0.440 13.850 0.440 ;
      POLYGON 21.530 2.705 22.655 2.705 22.655 2.660 22.945 2.660 22.945 2.890 22.655 2.890 22.655 2.845 21.530 2.845 21.530 2.890 21.240 2.890 21.240 2.660 21.530 2.660 ;
      POLYGON 19.080 2.705 20.255 2.705 20.255 2.660 20.545 2.660 20.545 2.890 20.255 2.890 20.255 2.845 19.080 2.845 19.080 2.890 18.790 2.890 18.790 2.660 19.080 2.660 ;
      POLYGON 17.690 2.335 22.175 2.335 22.175 2.290 22.465 2.290 22.465 2.520 22.175 2.520 22.175 2.475 17.690 2.475 17.690 2.520 17.400 2.520 17.400 2.290 17.690 2.290 ;
      POLYGON 23.185 2.335 24.095 2.335 24.095 2.290 24.385 2.290 24.385 2.520 24.095 2.520 24.095 2.475 23.185 2.475 23.185 2.520 22.895 2.520 22.895 2.290 23.185 2.290 ;
      POLYGON 19.585 1.965 20.735 1.965 20.735 1.920 21.025 1.920 21.025 1.965 22.415 1.965 22.415 1.920 22.705 1.920 22.705 2.150 22.415 2.150 22.415 2.105 21.025 2.105 21.025 2.150 20.735 2.150 20.735 2.105 19.585 2.105 19.585 2.150 19.295 2.150 19.295 1.920 19.585 1.920 ;
      POLYGON 21.885 1.595 23.375 1.595 23.375 1.550 23.665 1.550 23.665 1.780 23.375 1.780 23.375 1.735 21.885 1.735 21.885 1.780 21.595 1.780 21.595 1.550 21.885 1.550 ;
      POLYGON 18.625 1.595 20.015 1.595 20.015 1.550 20.305 1.550 20.305 1.780 20.015 1.780 20.015 1.735 18.625 1.735 18.625 1.780 18.335 1.780 18.335 1.550 18.625 1.550 ;
      POLYGON 19.965 1.225 21.935 1.225 21.935 1.180 22.225 1.180 22.225 1.225 22.895 1.225 22.895 1.180 23.185 1.180 23.185 1.410 22.895 1.410 22.895 1.365 22.225 1.365 22.225 1.410 21.935 1.410 21.935 1.365 19.965 1.365 19.965 1.410 19.675 1.410 19.675 1.180 19.965 1.180 ;
      POLYGON 17.690 0.855 22.175 0.855 22.175 0.810 22.465 0.810 22.465 1.040 22.175 1.040 22.175 0.995 17.690 0.995 17.690 1.040 17.400 1.040 17.400 0.810 17.690 0.810 ;
      POLYGON 19.080 0.485 20.255 0.485 20.255 0.440 20.545 0.440 20.545 0.670 20.255 0.670 20.255 0.625 19.080 0.625 19.080 0.670 18.790 0.670 18.790 0.440 19.080 0.440 ;
      POLYGON 21.530 0.485 22.655 0.485 22.655 0.440 22.945 0.440 22.945 0.670 22.655 0.670 22.655 0.625 21.530 0.625 21.530 0.670 21.240 0.670 21.240 0.440 21.530 0.440 ;
      POLYGON 29.690 2.705 30.815 2.705 30.815 2.660 31.105 2.660 31.105 2.890 30.815 2.890 30.815 2.845 29.690 2.845 29.690 2.890 29.400 2.890 29.400 2.660 29.690 2.660 ;
      POLYGON 27.240 2.705 28.415 2.705 28.415 2.660 28.705 2.660 28.705 2.890 28.415 2.890 28.415 2.845 27.240 2.845 27.240 2.890 26.950 2.890 26.950 2.660 27.240 2.660 ;
      POLYGON 25.850 2.335 30.335 2.335 30.335 2.290 30.625 2.290 30.625 2.520 30.335 2.520 30.335 2.475 25.850 2.475 25.850 2.520 25.560 2.520 25.560 2.290 25.850 2.290 ;
      POLYGON 31.345 2.335 32.255 2.335 32.255 2.290 32.545 2.290 32.545 2.520 32.255 2.520 32.255 2.475 31.345 2.475 31.345 2.520 31.055 2.520 31.055 2.290 31.345 2.290 ;
      POLYGON 27.745 1.965 28.895 1.965 28.895 1.920 29.185 1.920 29.185 1.965 30.575 1.965 30.575 1.920 30.865 1.920 30.865 2.150 30.575 2.150 30.575 2.105 29.185 2.105 29.185 2.150 28.895 2.150 28.895 2.105 27.745 2.105 27.745 2.150 27.455 2.150 27.455 1.920 27.745 1.920 ;
      POLYGON 30.045 1.595 31.535 1.595 31.535 1.550 31.825 1.550 31.825 1.780 31.535 1.780 31.535 1.735 30.045 1.735 30.045 1.780 29.755 1.780 29.755 1.550 30.045 1.550 ;
      POLYGON 26.785 1.595 28.175 1.595 28.175 1.550 28.465 1.550 28.465 1.780 28.175 1.780 28.175 1.735 26.785 1.735 26.785 1.780 26.495 1.780 26.495 1.550 26.785 1.550 ;
      POLYGON 28.125 1.225 30.095 1.225 30.095 1.180 30.385 1.180 30.385 1.225 31.055 1.225 31.055 1.180 31.345 1.180 31.345 1.410 31.055 1.410 31.055 1.365 30.385 1.365 30.385 1.410 30.095 1.410 30.095 1.365 28.125 1.365 28.125 1.410 27.835 1.410 27.835 1.180 28.125 1.180 ;
      POLYGON 25.850 0.855 30.335 0.855 30.335 0.810 30.625 0.810 30.625 1.040 30.335 1.040 30.335 0.995 25.850 0.995 25.850 1.040 25.560 1.040 25.560 0.810 25.850 0.810 ;
      POLYGON 27.240 0.485 28.415 0.485 28.415 0.440 28.705 0.440 28.705 0.670 28.415 0.670 28.415 0.625 27.240 0.625 27.240 0.670 26.950 0.670 26.950 0.440 27.240 0.440 ;
      POLYGON 29.690 0.485 30.815 0.485 30.815 0.440 31.105 0.440 31.105 0.670 30.815 0.670 30.815 0.625 29.690 0.625 29.690 0.670 29.400 0.670 29.400 0.440 29.690 0.440 ;
      POLYGON 37.370 2.705 38.495 2.705 38.495 2.660 38.785 2.660 38.785 2.890 38.495 2.890 38.495 2.845 37.370 2.845 37.370 2.890 37.080 2.890 37.080 2.660 37.370 2.660 ;
      POLYGON 34.920 2.705 36.095 2.705 36.095 2.660 36.385 2.660 36.385 2.890 36.095 2.890 36.095 2.845 34.920 2.845 34.920 2.890 34.630 2.890 34.630 2.660 34.920 2.660 ;
      POLYGON 33.530 2.335 38.015 2.335 38.015 2.290 38.305 2.290 38.305 2.520 38.015 2.520 38.015 2.475 33.530 2.475 33.530 2.520 33.240 2.520 33.240 2.290 33.530 2.290 ;
      POLYGON 39.025 2.335 39.935 2.335 39.935 2.290 40.225 2.290 40.225 2.520 39.935 2.520 39.935 2.475 39.025 2.475 39.025 2.520 38.735 2.520 38.735 2.290 39.025 2.290 ;
      POLYGON 35.425 1.965 36.575 1.965 36.575 1.920 36.865 1.920 36.865 1.965 38.255 1.965 38.255 1.920 38.545 1.920 38.545 2.150 38.255 2.150 38.255 2.105 36.865 2.105 36.865 2.150 36.575 2.150 36.575 2.105 35.425 2.105 35.425 2.150 35.135 2.150 35.135 1.920 35.425 1.920 ;
      POLYGON 37.725 1.595 39.215 1.595 39.215 1.550 39.505 1.550 39.505 1.780 39.215 1.780 39.215 1.735 37.725 1.735 37.725 1.780 37.435 1.780 37.435 1.550 37.725 1.550 ;
      POLYGON 34.465 1.595 35.855 1.595 35.855 1.550 36.145 1.550 36.145 1.780 35.855 1.780 35.855 1.735 34.465 1.735 34.465 1.780 34.175 1.780 34.175 1.550 34.465 1.550 ;
      POLYGON 35.805 1.225 37.775 1.225 37.775 1.180 38.065 1.180 38.065 1.225 38.735 1.225 38.735 1.180 39.025 1.180 39.025 1.410 38.735 1.410 38.735 1.365 38.065 1.365 38.065 1.410 37.775 1.410 37.775 1.365 35.805 1.365 35.805 1.410 35.515 1.410 35.515 1.180 35.805 1.180 ;
      POLYGON 33.530 0.855 38.015 0.855 38.015 0.810 38.305 0.810 38.305 1.040 38.015 1.040 38.015 0.995 33.530 0.995 33.530 1.040 33.240 1.040 33.240 0.810 33.530 0.810 ;
      POLYGON 34.920 0.485 36.095 0.485 36.095 0.440 36.385 0.440 36.385 0.670 36.095 0.670 36.095 0.625 34.920 0.625 34.920 0.670 34.630 0.670 34.630 0.440 34.920 0.440 ;
      POLYGON 37.370 0.485 38.495 0.485 38.495 0.440 38.785 0.440 38.785 0.670 38.495 0.670 38.495 0.625 37.370 0.625 37.370 0.670 37.080 0.670 37.080 0.440 37.370 0.440 ;
      POLYGON 45.050 2.705 46.175 2.705 46.175 2.660 46.465 2.660 46.465 2.890 46.175 2.890 46.175 2.845 45.050 2.845 45.050 2.890 44.760 2.890 44.760 2.660 45.050 2.660 ;
      POLYGON 42.600 2.705 43.775 2.705 43.775 2.660 44.065 2.660 44.065 2.890 43.775 2.890 43.775 2.845 42.600 2.845 42.600 2.890 42.310 2.890 42.310 2.660 42.600 2.660 ;
      POLYGON 41.210 2.335 45.695 2.335 45.695 2.290 45.985 2.290 45.985 2.520 45.695 2.520 45.695 2.475 41.210 2.475 41.210 2.520 40.920 2.520 40.920 2.290 41.210 2.290 ;
      POLYGON 46.705 2.335 47.615 2.335 47.615 2.290 47.905 2.290 47.905 2.520 47.615 2.520 47.615 2.475 46.705 2.475 46.705 2.520 46.415 2.520 46.415 2.290 46.705 2.290 ;
      POLYGON 43.105 1.965 44.255 1.965 44.255 1.920 44.545 1.920 44.545 1.965 45.935 1.965 45.935 1.920 46.225 1.920 46.225 2.150 45.935 2.150 45.935 2.105 44.545 2.105 44.545 2.150 44.255 2.150 44.255 2.105 43.105 2.105 43.105 2.150 42.815 2.150 42.815 1.920 43.105 1.920 ;
      POLYGON 45.405 1.595 46.895 1.595 46.895 1.550 47.185 1.550 47.185 1.780 46.895 1.780 46.895 1.735 45.405 1.735 45.405 1.780 45.115 1.780 45.115 1.550 45.405 1.550 ;
      POLYGON 42.145 1.595 43.535 1.595 43.535 1.550 43.825 1.550 43.825 1.780 43.535 1.780 43.535 1.735 42.145 1.735 42.145 1.780 41.855 1.780 41.855 1.550 42.145 1.550 ;
      POLYGON 43.485 1.225 45.455 1.225 45.455 1.180 45.745 1.180 45.745 1.225 46.415 1.225 46.415 1.180 46.705 1.180 46.705 1.410 46.415 1.410 46.415 1.365 45.745 1.365 45.745 1.410 45.455 1.410 45.455 1.365 43.485 1.365 43.485 1.410 43.195 1.410 43.195 1.180 43.485 1.180 ;
      POLYGON 41.210 0.855 45.695 0.855 45.695 0.810 45.985 0.810 45.985 1.040 45.695 1.040 45.695 0.995 41.210 0.995 41.210 1.040 40.920 1.040 40.920 0.810 41.210 0.810 ;
      POLYGON 42.600 0.485 43.775 0.485 43.775 0.440 44.065 0.440 44.065 0.670 43.775 0.670 43.775 0.625 42.600 0.625 42.600 0.670 42.310 0.670 42.310 0.440 42.600 0.440 ;
      POLYGON 45.050 0.485 46.175 0.485 46.175 0.440 46.465 0.440 46.465 0.670 46.175 0.670 46.175 0.625 45.050 0.625 45.050 0.670 44.760 0.670 44.760 0.440 45.050 0.440 ;
      POLYGON 53.210 2.705 54.335 2.705 54.335 2.660 54.625 2.660 54.625 2.890 54.335 2.890 54.335 2.845 53.210 2.845 53.210 2.890 52.920 2.890 52.920 2.660 53.210 2.660 ;
      POLYGON 50.760 2.705 51.935 2.705 51.935 2.660 52.225 2.660 52.225 2.890 51.935 2.890 51.935 2.845 50.760 2.845 50.760 2.890 50.470 2.890 50.470 2.660 50.760 2.660 ;
      POLYGON 49.370 2.335 53.855 2.335 53.855 2.290 54.145 2.290 54.145 2.520 53.855 2.520 53.855 2.475 49.370 2.475 49.370 2.520 49.080 2.520 49.080 2.290 49.370 2.290 ;
      POLYGON 54.865 2.335 55.775 2.335 55.775 2.290 56.065 2.290 56.065 2.520 55.775 2.520 55.775 2.475 54.865 2.475 54.865 2.520 54.575 2.520 54.575 2.290 54.865 2.290 ;
      POLYGON 51.265 1.965 52.415 1.965 52.415 1.920 52.705 1.920 52.705 1.965 54.095 1.965 54.095 1.920 54.385 1.920 54.385 2.150 54.095 2.150 54.095 2.105 52.705 2.105 52.705 2.150 52.415 2.150 52.415 2.105 51.265 2.105 51.265 2.150 50.975 2.150 50.975 1.920 51.265 1.920 ;
      POLYGON 53.565 1.595 55.055 1.595 55.055 1.550 55.345 1.550 55.345 1.780 55.055 1.780 55.055 1.735 53.565 1.735 53.565 1.780 53.275 1.780 53.275 1.550 53.565 1.550 ;
      POLYGON 50.305 1.595 51.695 1.595 51.695 1.550 51.985 1.550 51.985 1.780 51.695 1.780 51.695 1.735 50.305 1.735 50.305 1.780 50.015 1.780 50.015 1.550 50.305 1.550 ;
      POLYGON 51.645 1.225 53.615 1.225 53.615 1.180 53.905 1.180 53.905 1.225 54.575 1.225 54.575 1.180 54.865 1.180 54.865 1.410 54.575 1.410 54.575 1.365 53.905 1.365 53.905 1.410 53.615 1.410 53.615 1.365 51.645 1.365 51.645 1.410 51.355 1.410 51.355 1.180 51.645 1.180 ;
      POLYGON 49.370 0.855 53.855 0.855 53.855 0.810 54.145 0.810 54.145 1.040 53.855 1.040 53.855 0.995 49.370 0.995 49.370 1.040 49.080 1.040 49.080 0.810 49.370 0.810 ;
      POLYGON 50.760 0.485 51.935 0.485 51.935 0.440 52.225 0.440 52.225 0.670 51.935 0.670 51.935 0.625 50.760 0.625 50.760 0.670 50.470 0.670 50.470 0.440 50.760 0.440 ;
      POLYGON 53.210 0.485 54.335 0.485 54.335 0.440 54.625 0.440 54.625 0.670 54.335 0.670 54.335 0.625 53.210 0.625 53.210 0.670 52.920 0.670 52.920 0.440 53.210 0.440 ;
      POLYGON 60.890 2.705 62.015 2.705 62.015 2.660 62.305 2.660 62.305 2.890 62.015 2.890 62.015 2.845 60.890 2.845 60.890 2.890 60.600 2.890 60.600 2.660 60.890 2.660 ;
      POLYGON 58.440 2.705 59.615 2.705 59.615 2.660 59.905 2.660 59.905 2.890 59.615 2.890 59.615 2.845 58.440 2.845 58.440 2.890 58.150 2.890 58.150 2.660 58.440 2.660 ;
      POLYGON 57.050 2.335 61.535 2.335 61.535 2.290 61.825 2.290 61.825 2.520 61.535 2.520 61.535 2.475 57.050 2.475 57.050 2.520 56.760 2.520 56.760 2.290 57.050 2.290 ;
      POLYGON 62.545 2.335 63.455 2.335 63.455 2.290 63.745 2.290 63.745 2.520 63.455 2.520 63.455 2.475 62.545 2.475 62.545 2.520 62.255 2.520 62.255 2.290 62.545 2.290 ;
      POLYGON 58.945 1.965 60.095 1.965 60.095 1.920 60.385 1.920 60.385 1.965 61.775 1.965 61.775 1.920 62.065 1.920 62.065 2.150 61.775 2.150 61.775 2.105 60.385 2.105 60.385 2.150 60.095 2.150 60.095 2.105 58.945 2.105 58.945 2.150 58.655 2.150 58.655 1.920 58.945 1.920 ;
      POLYGON 61.245 1.595 62.735 1.595 62.735 1.550 63.025 1.550 63.025 1.780 62.735 1.780 62.735 1.735 61.245 1.735 61.245 1.780 60.955 1.780 60.955 1.550 61.245 1.550 ;
      POLYGON 57.985 1.595 59.375 1.595 59.375 1.550 59.665 1.550 59.665 1.780 59.375 1.780 59.375 1.735 57.985 1.735 57.985 1.780 57.695 1.780 57.695 1.550 57.985 1.550 ;
      POLYGON 59.325 1.225 61.295 1.225 61.295 1.180 61.585 1.180 61.585 1.225 62.255 1.225 62.255 1.180 62.545 1.180 62.545 1.410 62.255 1.410 62.255 1.365 61.585 1.365 61.585 1.410 61.295 1.410 61.295 1.365 59.325 1.365 59.325 1.410 59.035 1.410 59.035 1.180 59.325 1.180 ;
      POLYGON 57.050 0.855 61.535 0.855 61.535 0.810 61.825 0.810 61.825 1.040 61.535 1.040 61.535 0.995 57.050 0.995 57.050 1.040 56.760 1.040 56.760 0.810 57.050 0.810 ;
      POLYGON 58.440 0.485 59.615 0.485 59.615 0.440 59.905 0.440 59.905 0.670 59.615 0.670 59.615 0.625 58.440 0.625 58.440 0.670 58.150 0.670 58.150 0.440 58.440 0.440 ;
      POLYGON 60.890 0.485 62.015 0.485 62.015 0.440 62.305 0.440 62.305 0.670 62.015 0.670 62.015 0.625 60.890 0.625 60.890 0.670 60.600 0.670 60.600 0.440 60.890 0.440 ;
  END
END rca8_fb_ci0

END LIBRARY
