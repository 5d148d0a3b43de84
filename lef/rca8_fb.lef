# written by python -m irtile.tiler
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO rca8_fb
  CLASS BLOCK ;
  FOREIGN rca8_fb ;
  ORIGIN 0.000 0.000 ;
  SIZE 63.360 BY 3.330 ;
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
  PIN A[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 9.230 1.505 9.490 1.825 ;
      LAYER met2 ;
        RECT 9.290 1.295 9.430 2.035 ;
    END
  END A[1]
  PIN A[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 16.910 1.505 17.170 1.825 ;
      LAYER met2 ;
        RECT 16.970 1.295 17.110 2.035 ;
    END
  END A[2]
  PIN A[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 25.070 1.505 25.330 1.825 ;
      LAYER met2 ;
        RECT 25.130 1.295 25.270 2.035 ;
    END
  END A[3]
  PIN A[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 32.750 1.505 33.010 1.825 ;
      LAYER met2 ;
        RECT 32.810 1.295 32.950 2.035 ;
    END
  END A[4]
  PIN A[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 40.430 1.505 40.690 1.825 ;
      LAYER met2 ;
        RECT 40.490 1.295 40.630 2.035 ;
    END
  END A[5]
  PIN A[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 48.590 1.505 48.850 1.825 ;
      LAYER met2 ;
        RECT 48.650 1.295 48.790 2.035 ;
    END
  END A[6]
  PIN A[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 56.270 1.505 56.530 1.825 ;
      LAYER met2 ;
        RECT 56.330 1.295 56.470 2.035 ;
    END
  END A[7]
  PIN B[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 3.950 1.875 4.210 2.195 ;
      LAYER met2 ;
        RECT 4.010 1.665 4.150 2.405 ;
    END
  END B[0]
  PIN B[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 11.630 1.875 11.890 2.195 ;
      LAYER met2 ;
        RECT 11.690 1.665 11.830 2.405 ;
    END
  END B[1]
  PIN B[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 19.310 1.875 19.570 2.195 ;
      LAYER met2 ;
        RECT 19.370 1.665 19.510 2.405 ;
    END
  END B[2]
  PIN B[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 27.470 1.875 27.730 2.195 ;
      LAYER met2 ;
        RECT 27.530 1.665 27.670 2.405 ;
    END
  END B[3]
  PIN B[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 35.150 1.875 35.410 2.195 ;
      LAYER met2 ;
        RECT 35.210 1.665 35.350 2.405 ;
    END
  END B[4]
  PIN B[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 42.830 1.875 43.090 2.195 ;
      LAYER met2 ;
        RECT 42.890 1.665 43.030 2.405 ;
    END
  END B[5]
  PIN B[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 50.990 1.875 51.250 2.195 ;
      LAYER met2 ;
        RECT 51.050 1.665 51.190 2.405 ;
    END
  END B[6]
  PIN B[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 58.670 1.875 58.930 2.195 ;
      LAYER met2 ;
        RECT 58.730 1.665 58.870 2.405 ;
    END
  END B[7]
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3465 ;
    PORT
      LAYER met1 ;
        RECT 0.000 1.550 0.865 1.780 ;
    END
  END CI
  PIN S[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 ;
    PORT
      LAYER met2 ;
        RECT 6.830 0.395 7.090 0.715 ;
      LAYER met2 ;
        RECT 6.890 0.185 7.030 0.925 ;
    END
  END S[0]
  PIN S[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 ;
    PORT
      LAYER met2 ;
        RECT 14.510 0.395 14.770 0.715 ;
      LAYER met2 ;
        RECT 14.570 0.185 14.710 0.925 ;
    END
  END S[1]
  PIN S[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 ;
    PORT
      LAYER met2 ;
        RECT 22.190 0.395 22.450 0.715 ;
      LAYER met2 ;
        RECT 22.250 0.185 22.390 0.925 ;
    END
  END S[2]
  PIN S[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 ;
    PORT
      LAYER met2 ;
        RECT 30.350 0.395 30.610 0.715 ;
      LAYER met2 ;
        RECT 30.410 0.185 30.550 0.925 ;
    END
  END S[3]
  PIN S[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 ;
    PORT
      LAYER met2 ;
        RECT 38.030 0.395 38.290 0.715 ;
      LAYER met2 ;
        RECT 38.090 0.185 38.230 0.925 ;
    END
  END S[4]
  PIN S[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 ;
    PORT
      LAYER met2 ;
        RECT 45.710 0.395 45.970 0.715 ;
      LAYER met2 ;
        RECT 45.770 0.185 45.910 0.925 ;
    END
  END S[5]
  PIN S[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 ;
    PORT
      LAYER met2 ;
        RECT 53.870 0.395 54.130 0.715 ;
      LAYER met2 ;
        RECT 53.930 0.185 54.070 0.925 ;
    END
  END S[6]
  PIN S[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 ;
    PORT
      LAYER met2 ;
        RECT 61.550 0.395 61.810 0.715 ;
      LAYER met2 ;
        RECT 61.610 0.185 61.750 0.925 ;
    END
  END S[7]
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3869 ;
    PORT
      LAYER met1 ;
        RECT 62.495 1.550 63.360 1.780 ;
    END
  END CO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 63.360 3.570 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 63.360 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 27.515 1.950 27.685 2.120 ;
      RECT 58.715 1.950 58.885 2.120 ;
      RECT 51.035 1.950 51.205 2.120 ;
      RECT 42.875 1.950 43.045 2.120 ;
      RECT 35.195 1.950 35.365 2.120 ;
      RECT 19.355 1.950 19.525 2.120 ;
      RECT 11.675 1.950 11.845 2.120 ;
      RECT 3.995 1.950 4.165 2.120 ;
      RECT 0.635 1.580 0.805 1.750 ;
      RECT 55.355 1.580 55.525 1.750 ;
      RECT 7.835 1.580 8.005 1.750 ;
      RECT 62.555 1.580 62.725 1.750 ;
      RECT 56.315 1.580 56.485 1.750 ;
      RECT 48.635 1.580 48.805 1.750 ;
      RECT 9.275 1.580 9.445 1.750 ;
      RECT 40.475 1.580 40.645 1.750 ;
      RECT 32.795 1.580 32.965 1.750 ;
      RECT 1.595 1.580 1.765 1.750 ;
      RECT 25.115 1.580 25.285 1.750 ;
      RECT 16.955 1.580 17.125 1.750 ;
      RECT 54.875 1.580 55.045 1.750 ;
      RECT 8.315 1.580 8.485 1.750 ;
      RECT 15.515 1.580 15.685 1.750 ;
      RECT 15.995 1.580 16.165 1.750 ;
      RECT 23.195 1.580 23.365 1.750 ;
      RECT 24.155 1.580 24.325 1.750 ;
      RECT 31.355 1.580 31.525 1.750 ;
      RECT 31.835 1.580 32.005 1.750 ;
      RECT 39.035 1.580 39.205 1.750 ;
      RECT 39.515 1.580 39.685 1.750 ;
      RECT 46.715 1.580 46.885 1.750 ;
      RECT 47.675 1.580 47.845 1.750 ;
      RECT 61.595 0.470 61.765 0.640 ;
      RECT 30.395 0.470 30.565 0.640 ;
      RECT 38.075 0.470 38.245 0.640 ;
      RECT 22.235 0.470 22.405 0.640 ;
      RECT 45.755 0.470 45.925 0.640 ;
      RECT 14.555 0.470 14.725 0.640 ;
      RECT 6.875 0.470 7.045 0.640 ;
      RECT 53.915 0.470 54.085 0.640 ;
      POLYGON 0.325 3.245 0.480 3.245 0.480 3.415 0.000 3.415 0.000 3.245 0.155 3.245 0.155 2.305 0.325 2.305 ;
      POLYGON 0.480 0.085 0.325 0.085 0.325 1.025 0.155 1.025 0.155 0.085 0.000 0.085 0.000 -0.085 0.480 -0.085 ;
      POLYGON 1.285 3.245 3.970 3.245 3.970 2.745 4.140 2.745 4.140 3.245 6.395 3.245 6.395 2.745 6.565 2.745 6.565 3.245 7.380 3.245 7.380 2.745 7.550 2.745 7.550 3.245 8.160 3.245 8.160 3.415 0.480 3.415 0.480 3.245 1.115 3.245 1.115 2.745 1.285 2.745 ;
      RECT 2.050 2.690 2.220 3.075 ;
      POLYGON 3.205 0.680 3.105 0.680 3.105 2.745 3.205 2.745 3.205 3.075 2.935 3.075 2.935 0.350 3.205 0.350 ;
      RECT 0.660 2.320 0.830 3.075 ;
      POLYGON 2.750 3.075 2.580 3.075 2.580 2.490 1.765 2.490 1.765 3.075 1.595 3.075 1.595 2.320 2.750 2.320 ;
      RECT 4.500 2.690 4.670 3.075 ;
      RECT 3.515 2.690 3.685 3.075 ;
      POLYGON 5.125 0.680 5.025 0.680 5.025 2.745 5.125 2.745 5.125 3.075 4.855 3.075 4.855 0.350 5.125 0.350 ;
      RECT 5.435 2.320 5.605 3.075 ;
      RECT 5.915 2.690 6.085 3.075 ;
      POLYGON 7.145 3.075 6.850 3.075 6.850 2.745 6.975 2.745 6.975 0.680 6.850 0.680 6.850 0.350 7.145 0.350 ;
      POLYGON 7.980 1.580 8.005 1.580 8.005 1.750 7.980 1.750 7.980 3.075 7.810 3.075 7.810 0.350 7.980 0.350 ;
      RECT 6.155 1.210 6.325 2.490 ;
      RECT 7.355 1.300 7.525 2.490 ;
      RECT 2.555 1.300 2.725 2.120 ;
      RECT 5.675 1.300 5.845 2.120 ;
      POLYGON 3.925 1.950 4.165 1.950 4.165 2.120 3.755 2.120 3.755 1.300 3.925 1.300 ;
      POLYGON 0.805 1.950 2.075 1.950 2.075 1.300 2.245 1.300 2.245 2.120 0.635 2.120 0.635 1.300 0.805 1.300 ;
      POLYGON 4.645 1.630 4.475 1.630 4.475 1.020 3.445 1.020 3.445 1.750 3.275 1.750 3.275 0.850 4.645 0.850 ;
      POLYGON 1.525 1.580 1.765 1.580 1.765 1.750 1.355 1.750 1.355 1.300 1.525 1.300 ;
      RECT 6.635 1.300 6.805 1.750 ;
      RECT 5.195 1.210 5.365 1.630 ;
      POLYGON 1.765 0.850 2.580 0.850 2.580 0.350 2.750 0.350 2.750 1.020 1.595 1.020 1.595 0.350 1.765 0.350 ;
      RECT 0.660 0.350 0.830 1.010 ;
      RECT 5.435 0.350 5.605 1.010 ;
      RECT 3.515 0.350 3.685 0.680 ;
      RECT 4.500 0.350 4.670 0.680 ;
      POLYGON 8.160 0.085 7.550 0.085 7.550 0.680 7.380 0.680 7.380 0.085 6.565 0.085 6.565 0.680 6.395 0.680 6.395 0.085 4.140 0.085 4.140 0.680 3.970 0.680 3.970 0.085 1.285 0.085 1.285 0.680 1.115 0.680 1.115 0.085 0.480 0.085 0.480 -0.085 8.160 -0.085 ;
      RECT 5.915 0.350 6.085 0.680 ;
      RECT 2.050 0.350 2.220 0.680 ;
      POLYGON 8.965 3.245 11.650 3.245 11.650 2.745 11.820 2.745 11.820 3.245 14.075 3.245 14.075 2.745 14.245 2.745 14.245 3.245 15.060 3.245 15.060 2.745 15.230 2.745 15.230 3.245 15.840 3.245 15.840 3.415 8.160 3.415 8.160 3.245 8.795 3.245 8.795 2.745 8.965 2.745 ;
      RECT 9.730 2.690 9.900 3.075 ;
      POLYGON 10.885 0.680 10.785 0.680 10.785 2.745 10.885 2.745 10.885 3.075 10.615 3.075 10.615 0.350 10.885 0.350 ;
      RECT 8.340 2.320 8.510 3.075 ;
      POLYGON 10.430 3.075 10.260 3.075 10.260 2.490 9.445 2.490 9.445 3.075 9.275 3.075 9.275 2.320 10.430 2.320 ;
      RECT 12.180 2.690 12.350 3.075 ;
      RECT 11.195 2.690 11.365 3.075 ;
      POLYGON 12.805 0.680 12.705 0.680 12.705 2.745 12.805 2.745 12.805 3.075 12.535 3.075 12.535 0.350 12.805 0.350 ;
      RECT 13.115 2.320 13.285 3.075 ;
      RECT 13.595 2.690 13.765 3.075 ;
      POLYGON 14.825 3.075 14.530 3.075 14.530 2.745 14.655 2.745 14.655 0.680 14.530 0.680 14.530 0.350 14.825 0.350 ;
      POLYGON 15.660 1.580 15.685 1.580 15.685 1.750 15.660 1.750 15.660 3.075 15.490 3.075 15.490 0.350 15.660 0.350 ;
      RECT 13.835 1.210 14.005 2.490 ;
      RECT 15.035 1.300 15.205 2.490 ;
      RECT 10.235 1.300 10.405 2.120 ;
      RECT 13.355 1.300 13.525 2.120 ;
      POLYGON 11.605 1.950 11.845 1.950 11.845 2.120 11.435 2.120 11.435 1.300 11.605 1.300 ;
      POLYGON 8.485 1.950 9.755 1.950 9.755 1.300 9.925 1.300 9.925 2.120 8.315 2.120 8.315 1.300 8.485 1.300 ;
      POLYGON 12.325 1.630 12.155 1.630 12.155 1.020 11.125 1.020 11.125 1.750 10.955 1.750 10.955 0.850 12.325 0.850 ;
      POLYGON 9.205 1.580 9.445 1.580 9.445 1.750 9.035 1.750 9.035 1.300 9.205 1.300 ;
      RECT 14.315 1.300 14.485 1.750 ;
      RECT 12.875 1.210 13.045 1.630 ;
      POLYGON 9.445 0.850 10.260 0.850 10.260 0.350 10.430 0.350 10.430 1.020 9.275 1.020 9.275 0.350 9.445 0.350 ;
      RECT 8.340 0.350 8.510 1.010 ;
      RECT 13.115 0.350 13.285 1.010 ;
      RECT 11.195 0.350 11.365 0.680 ;
      RECT 12.180 0.350 12.350 0.680 ;
      POLYGON 15.840 0.085 15.230 0.085 15.230 0.680 15.060 0.680 15.060 0.085 14.245 0.085 14.245 0.680 14.075 0.680 14.075 0.085 11.820 0.085 11.820 0.680 11.650 0.680 11.650 0.085 8.965 0.085 8.965 0.680 8.795 0.680 8.795 0.085 8.160 0.085 8.160 -0.085 15.840 -0.085 ;
      RECT 13.595 0.350 13.765 0.680 ;
      RECT 9.730 0.350 9.900 0.680 ;
      POLYGON 16.645 3.245 19.330 3.245 19.330 2.745 19.500 2.745 19.500 3.245 21.755 3.245 21.755 2.745 21.925 2.745 21.925 3.245 22.740 3.245 22.740 2.745 22.910 2.745 22.910 3.245 23.520 3.245 23.520 3.415 15.840 3.415 15.840 3.245 16.475 3.245 16.475 2.745 16.645 2.745 ;
      RECT 17.410 2.690 17.580 3.075 ;
      POLYGON 18.565 0.680 18.465 0.680 18.465 2.745 18.565 2.745 18.565 3.075 18.295 3.075 18.295 0.350 18.565 0.350 ;
      RECT 16.020 2.320 16.190 3.075 ;
      POLYGON 18.110 3.075 17.940 3.075 17.940 2.490 17.125 2.490 17.125 3.075 16.955 3.075 16.955 2.320 18.110 2.320 ;
      RECT 19.860 2.690 20.030 3.075 ;
      RECT 18.875 2.690 19.045 3.075 ;
      POLYGON 20.485 0.680 20.385 0.680 20.385 2.745 20.485 2.745 20.485 3.075 20.215 3.075 20.215 0.350 20.485 0.350 ;
      RECT 20.795 2.320 20.965 3.075 ;
      RECT 21.275 2.690 21.445 3.075 ;
      POLYGON 22.505 3.075 22.210 3.075 22.210 2.745 22.335 2.745 22.335 0.680 22.210 0.680 22.210 0.350 22.505 0.350 ;
      POLYGON 23.340 1.580 23.365 1.580 23.365 1.750 23.340 1.750 23.340 3.075 23.170 3.075 23.170 0.350 23.340 0.350 ;
      RECT 21.515 1.210 21.685 2.490 ;
      RECT 22.715 1.300 22.885 2.490 ;
      RECT 17.915 1.300 18.085 2.120 ;
      RECT 21.035 1.300 21.205 2.120 ;
      POLYGON 19.285 1.950 19.525 1.950 19.525 2.120 19.115 2.120 19.115 1.300 19.285 1.300 ;
      POLYGON 16.165 1.950 17.435 1.950 17.435 1.300 17.605 1.300 17.605 2.120 15.995 2.120 15.995 1.300 16.165 1.300 ;
      POLYGON 20.005 1.630 19.835 1.630 19.835 1.020 18.805 1.020 18.805 1.750 18.635 1.750 18.635 0.850 20.005 0.850 ;
      POLYGON 16.885 1.580 17.125 1.580 17.125 1.750 16.715 1.750 16.715 1.300 16.885 1.300 ;
      RECT 21.995 1.300 22.165 1.750 ;
      RECT 20.555 1.210 20.725 1.630 ;
      POLYGON 17.125 0.850 17.940 0.850 17.940 0.350 18.110 0.350 18.110 1.020 16.955 1.020 16.955 0.350 17.125 0.350 ;
      RECT 16.020 0.350 16.190 1.010 ;
      RECT 20.795 0.350 20.965 1.010 ;
      RECT 18.875 0.350 19.045 0.680 ;
      RECT 19.860 0.350 20.030 0.680 ;
      POLYGON 23.520 0.085 22.910 0.085 22.910 0.680 22.740 0.680 22.740 0.085 21.925 0.085 21.925 0.680 21.755 0.680 21.755 0.085 19.500 0.085 19.500 0.680 19.330 0.680 19.330 0.085 16.645 0.085 16.645 0.680 16.475 0.680 16.475 0.085 15.840 0.085 15.840 -0.085 23.520 -0.085 ;
      RECT 21.275 0.350 21.445 0.680 ;
      RECT 17.410 0.350 17.580 0.680 ;
      POLYGON 23.845 3.245 24.000 3.245 24.000 3.415 23.520 3.415 23.520 3.245 23.675 3.245 23.675 2.305 23.845 2.305 ;
      POLYGON 24.000 0.085 23.845 0.085 23.845 1.025 23.675 1.025 23.675 0.085 23.520 0.085 23.520 -0.085 24.000 -0.085 ;
      POLYGON 24.805 3.245 27.490 3.245 27.490 2.745 27.660 2.745 27.660 3.245 29.915 3.245 29.915 2.745 30.085 2.745 30.085 3.245 30.900 3.245 30.900 2.745 31.070 2.745 31.070 3.245 31.680 3.245 31.680 3.415 24.000 3.415 24.000 3.245 24.635 3.245 24.635 2.745 24.805 2.745 ;
      RECT 25.570 2.690 25.740 3.075 ;
      POLYGON 26.725 0.680 26.625 0.680 26.625 2.745 26.725 2.745 26.725 3.075 26.455 3.075 26.455 0.350 26.725 0.350 ;
      RECT 24.180 2.320 24.350 3.075 ;
      POLYGON 26.270 3.075 26.100 3.075 26.100 2.490 25.285 2.490 25.285 3.075 25.115 3.075 25.115 2.320 26.270 2.320 ;
      RECT 28.020 2.690 28.190 3.075 ;
      RECT 27.035 2.690 27.205 3.075 ;
      POLYGON 28.645 0.680 28.545 0.680 28.545 2.745 28.645 2.745 28.645 3.075 28.375 3.075 28.375 0.350 28.645 0.350 ;
      RECT 28.955 2.320 29.125 3.075 ;
      RECT 29.435 2.690 29.605 3.075 ;
      POLYGON 30.665 3.075 30.370 3.075 30.370 2.745 30.495 2.745 30.495 0.680 30.370 0.680 30.370 0.350 30.665 0.350 ;
      POLYGON 31.500 1.580 31.525 1.580 31.525 1.750 31.500 1.750 31.500 3.075 31.330 3.075 31.330 0.350 31.500 0.350 ;
      RECT 29.675 1.210 29.845 2.490 ;
      RECT 30.875 1.300 31.045 2.490 ;
      RECT 26.075 1.300 26.245 2.120 ;
      RECT 29.195 1.300 29.365 2.120 ;
      POLYGON 27.445 1.950 27.685 1.950 27.685 2.120 27.275 2.120 27.275 1.300 27.445 1.300 ;
      POLYGON 24.325 1.950 25.595 1.950 25.595 1.300 25.765 1.300 25.765 2.120 24.155 2.120 24.155 1.300 24.325 1.300 ;
      POLYGON 28.165 1.630 27.995 1.630 27.995 1.020 26.965 1.020 26.965 1.750 26.795 1.750 26.795 0.850 28.165 0.850 ;
      POLYGON 25.045 1.580 25.285 1.580 25.285 1.750 24.875 1.750 24.875 1.300 25.045 1.300 ;
      RECT 30.155 1.300 30.325 1.750 ;
      RECT 28.715 1.210 28.885 1.630 ;
      POLYGON 25.285 0.850 26.100 0.850 26.100 0.350 26.270 0.350 26.270 1.020 25.115 1.020 25.115 0.350 25.285 0.350 ;
      RECT 24.180 0.350 24.350 1.010 ;
      RECT 28.955 0.350 29.125 1.010 ;
      RECT 27.035 0.350 27.205 0.680 ;
      RECT 28.020 0.350 28.190 0.680 ;
      POLYGON 31.680 0.085 31.070 0.085 31.070 0.680 30.900 0.680 30.900 0.085 30.085 0.085 30.085 0.680 29.915 0.680 29.915 0.085 27.660 0.085 27.660 0.680 27.490 0.680 27.490 0.085 24.805 0.085 24.805 0.680 24.635 0.680 24.635 0.085 24.000 0.085 24.000 -0.085 31.680 -0.085 ;
      RECT 29.435 0.350 29.605 0.680 ;
      RECT 25.570 0.350 25.740 0.680 ;
      POLYGON 32.485 3.245 35.170 3.245 35.170 2.745 35.340 2.745 35.340 3.245 37.595 3.245 37.595 2.745 37.765 2.745 37.765 3.245 38.580 3.245 38.580 2.745 38.750 2.745 38.750 3.245 39.360 3.245 39.360 3.415 31.680 3.415 31.680 3.245 32.315 3.245 32.315 2.745 32.485 2.745 ;
      RECT 33.250 2.690 33.420 3.075 ;
      POLYGON 34.405 0.680 34.305 0.680 34.305 2.745 34.405 2.745 34.405 3.075 34.135 3.075 34.135 0.350 34.405 0.350 ;
      RECT 31.860 2.320 32.030 3.075 ;
      POLYGON 33.950 3.075 33.780 3.075 33.780 2.490 32.965 2.490 32.965 3.075 32.795 3.075 32.795 2.320 33.950 2.320 ;
      RECT 35.700 2.690 35.870 3.075 ;
      RECT 34.715 2.690 34.885 3.075 ;
      POLYGON 36.325 0.680 36.225 0.680 36.225 2.745 36.325 2.745 36.325 3.075 36.055 3.075 36.055 0.350 36.325 0.350 ;
      RECT 36.635 2.320 36.805 3.075 ;
      RECT 37.115 2.690 37.285 3.075 ;
      POLYGON 38.345 3.075 38.050 3.075 38.050 2.745 38.175 2.745 38.175 0.680 38.050 0.680 38.050 0.350 38.345 0.350 ;
      POLYGON 39.180 1.580 39.205 1.580 39.205 1.750 39.180 1.750 39.180 3.075 39.010 3.075 39.010 0.350 39.180 0.350 ;
      RECT 37.355 1.210 37.525 2.490 ;
      RECT 38.555 1.300 38.725 2.490 ;
      RECT 33.755 1.300 33.925 2.120 ;
      RECT 36.875 1.300 37.045 2.120 ;
      POLYGON 35.125 1.950 35.365 1.950 35.365 2.120 34.955 2.120 34.955 1.300 35.125 1.300 ;
      POLYGON 32.005 1.950 33.275 1.950 33.275 1.300 33.445 1.300 33.445 2.120 31.835 2.120 31.835 1.300 32.005 1.300 ;
      POLYGON 35.845 1.630 35.675 1.630 35.675 1.020 34.645 1.020 34.645 1.750 34.475 1.750 34.475 0.850 35.845 0.850 ;
      POLYGON 32.725 1.580 32.965 1.580 32.965 1.750 32.555 1.750 32.555 1.300 32.725 1.300 ;
      RECT 37.835 1.300 38.005 1.750 ;
      RECT 36.395 1.210 36.565 1.630 ;
      POLYGON 32.965 0.850 33.780 0.850 33.780 0.350 33.950 0.350 33.950 1.020 32.795 1.020 32.795 0.350 32.965 0.350 ;
      RECT 31.860 0.350 32.030 1.010 ;
      RECT 36.635 0.350 36.805 1.010 ;
      RECT 34.715 0.350 34.885 0.680 ;
      RECT 35.700 0.350 35.870 0.680 ;
      POLYGON 39.360 0.085 38.750 0.085 38.750 0.680 38.580 0.680 38.580 0.085 37.765 0.085 37.765 0.680 37.595 0.680 37.595 0.085 35.340 0.085 35.340 0.680 35.170 0.680 35.170 0.085 32.485 0.085 32.485 0.680 32.315 0.680 32.315 0.085 31.680 0.085 31.680 -0.085 39.360 -0.085 ;
      RECT 37.115 0.350 37.285 0.680 ;
      RECT 33.250 0.350 33.420 0.680 ;
      POLYGON 40.165 3.245 42.850 3.245 42.850 2.745 43.020 2.745 43.020 3.245 45.275 3.245 45.275 2.745 45.445 2.745 45.445 3.245 46.260 3.245 46.260 2.745 46.430 2.745 46.430 3.245 47.040 3.245 47.040 3.415 39.360 3.415 39.360 3.245 39.995 3.245 39.995 2.745 40.165 2.745 ;
      RECT 40.930 2.690 41.100 3.075 ;
      POLYGON 42.085 0.680 41.985 0.680 41.985 2.745 42.085 2.745 42.085 3.075 41.815 3.075 41.815 0.350 42.085 0.350 ;
      RECT 39.540 2.320 39.710 3.075 ;
      POLYGON 41.630 3.075 41.460 3.075 41.460 2.490 40.645 2.490 40.645 3.075 40.475 3.075 40.475 2.320 41.630 2.320 ;
      RECT 43.380 2.690 43.550 3.075 ;
      RECT 42.395 2.690 42.565 3.075 ;
      POLYGON 44.005 0.680 43.905 0.680 43.905 2.745 44.005 2.745 44.005 3.075 43.735 3.075 43.735 0.350 44.005 0.350 ;
      RECT 44.315 2.320 44.485 3.075 ;
      RECT 44.795 2.690 44.965 3.075 ;
      POLYGON 46.025 3.075 45.730 3.075 45.730 2.745 45.855 2.745 45.855 0.680 45.730 0.680 45.730 0.350 46.025 0.350 ;
      POLYGON 46.860 1.580 46.885 1.580 46.885 1.750 46.860 1.750 46.860 3.075 46.690 3.075 46.690 0.350 46.860 0.350 ;
      RECT 45.035 1.210 45.205 2.490 ;
      RECT 46.235 1.300 46.405 2.490 ;
      RECT 41.435 1.300 41.605 2.120 ;
      RECT 44.555 1.300 44.725 2.120 ;
      POLYGON 42.805 1.950 43.045 1.950 43.045 2.120 42.635 2.120 42.635 1.300 42.805 1.300 ;
      POLYGON 39.685 1.950 40.955 1.950 40.955 1.300 41.125 1.300 41.125 2.120 39.515 2.120 39.515 1.300 39.685 1.300 ;
      POLYGON 43.525 1.630 43.355 1.630 43.355 1.020 42.325 1.020 42.325 1.750 42.155 1.750 42.155 0.850 43.525 0.850 ;
      POLYGON 40.405 1.580 40.645 1.580 40.645 1.750 40.235 1.750 40.235 1.300 40.405 1.300 ;
      RECT 45.515 1.300 45.685 1.750 ;
      RECT 44.075 1.210 44.245 1.630 ;
      POLYGON 40.645 0.850 41.460 0.850 41.460 0.350 41.630 0.350 41.630 1.020 40.475 1.020 40.475 0.350 40.645 0.350 ;
      RECT 39.540 0.350 39.710 1.010 ;
      RECT 44.315 0.350 44.485 1.010 ;
      RECT 42.395 0.350 42.565 0.680 ;
      RECT 43.380 0.350 43.550 0.680 ;
      POLYGON 47.040 0.085 46.430 0.085 46.430 0.680 46.260 0.680 46.260 0.085 45.445 0.085 45.445 0.680 45.275 0.680 45.275 0.085 43.020 0.085 43.020 0.680 42.850 0.680 42.850 0.085 40.165 0.085 40.165 0.680 39.995 0.680 39.995 0.085 39.360 0.085 39.360 -0.085 47.040 -0.085 ;
      RECT 44.795 0.350 44.965 0.680 ;
      RECT 40.930 0.350 41.100 0.680 ;
      POLYGON 47.365 3.245 47.520 3.245 47.520 3.415 47.040 3.415 47.040 3.245 47.195 3.245 47.195 2.305 47.365 2.305 ;
      POLYGON 47.520 0.085 47.365 0.085 47.365 1.025 47.195 1.025 47.195 0.085 47.040 0.085 47.040 -0.085 47.520 -0.085 ;
      POLYGON 48.325 3.245 51.010 3.245 51.010 2.745 51.180 2.745 51.180 3.245 53.435 3.245 53.435 2.745 53.605 2.745 53.605 3.245 54.420 3.245 54.420 2.745 54.590 2.745 54.590 3.245 55.200 3.245 55.200 3.415 47.520 3.415 47.520 3.245 48.155 3.245 48.155 2.745 48.325 2.745 ;
      RECT 49.090 2.690 49.260 3.075 ;
      POLYGON 50.245 0.680 50.145 0.680 50.145 2.745 50.245 2.745 50.245 3.075 49.975 3.075 49.975 0.350 50.245 0.350 ;
      RECT 47.700 2.320 47.870 3.075 ;
      POLYGON 49.790 3.075 49.620 3.075 49.620 2.490 48.805 2.490 48.805 3.075 48.635 3.075 48.635 2.320 49.790 2.320 ;
      RECT 51.540 2.690 51.710 3.075 ;
      RECT 50.555 2.690 50.725 3.075 ;
      POLYGON 52.165 0.680 52.065 0.680 52.065 2.745 52.165 2.745 52.165 3.075 51.895 3.075 51.895 0.350 52.165 0.350 ;
      RECT 52.475 2.320 52.645 3.075 ;
      RECT 52.955 2.690 53.125 3.075 ;
      POLYGON 54.185 3.075 53.890 3.075 53.890 2.745 54.015 2.745 54.015 0.680 53.890 0.680 53.890 0.350 54.185 0.350 ;
      POLYGON 55.020 1.580 55.045 1.580 55.045 1.750 55.020 1.750 55.020 3.075 54.850 3.075 54.850 0.350 55.020 0.350 ;
      RECT 53.195 1.210 53.365 2.490 ;
      RECT 54.395 1.300 54.565 2.490 ;
      RECT 49.595 1.300 49.765 2.120 ;
      RECT 52.715 1.300 52.885 2.120 ;
      POLYGON 50.965 1.950 51.205 1.950 51.205 2.120 50.795 2.120 50.795 1.300 50.965 1.300 ;
      POLYGON 47.845 1.950 49.115 1.950 49.115 1.300 49.285 1.300 49.285 2.120 47.675 2.120 47.675 1.300 47.845 1.300 ;
      POLYGON 51.685 1.630 51.515 1.630 51.515 1.020 50.485 1.020 50.485 1.750 50.315 1.750 50.315 0.850 51.685 0.850 ;
      POLYGON 48.565 1.580 48.805 1.580 48.805 1.750 48.395 1.750 48.395 1.300 48.565 1.300 ;
      RECT 53.675 1.300 53.845 1.750 ;
      RECT 52.235 1.210 52.405 1.630 ;
      POLYGON 48.805 0.850 49.620 0.850 49.620 0.350 49.790 0.350 49.790 1.020 48.635 1.020 48.635 0.350 48.805 0.350 ;
      RECT 47.700 0.350 47.870 1.010 ;
      RECT 52.475 0.350 52.645 1.010 ;
      RECT 50.555 0.350 50.725 0.680 ;
      RECT 51.540 0.350 51.710 0.680 ;
      POLYGON 55.200 0.085 54.590 0.085 54.590 0.680 54.420 0.680 54.420 0.085 53.605 0.085 53.605 0.680 53.435 0.680 53.435 0.085 51.180 0.085 51.180 0.680 51.010 0.680 51.010 0.085 48.325 0.085 48.325 0.680 48.155 0.680 48.155 0.085 47.520 0.085 47.520 -0.085 55.200 -0.085 ;
      RECT 52.955 0.350 53.125 0.680 ;
      RECT 49.090 0.350 49.260 0.680 ;
      POLYGON 56.005 3.245 58.690 3.245 58.690 2.745 58.860 2.745 58.860 3.245 61.115 3.245 61.115 2.745 61.285 2.745 61.285 3.245 62.100 3.245 62.100 2.745 62.270 2.745 62.270 3.245 62.880 3.245 62.880 3.415 55.200 3.415 55.200 3.245 55.835 3.245 55.835 2.745 56.005 2.745 ;
      RECT 56.770 2.690 56.940 3.075 ;
      POLYGON 57.925 0.680 57.825 0.680 57.825 2.745 57.925 2.745 57.925 3.075 57.655 3.075 57.655 0.350 57.925 0.350 ;
      RECT 55.380 2.320 55.550 3.075 ;
      POLYGON 57.470 3.075 57.300 3.075 57.300 2.490 56.485 2.490 56.485 3.075 56.315 3.075 56.315 2.320 57.470 2.320 ;
      RECT 59.220 2.690 59.390 3.075 ;
      RECT 58.235 2.690 58.405 3.075 ;
      POLYGON 59.845 0.680 59.745 0.680 59.745 2.745 59.845 2.745 59.845 3.075 59.575 3.075 59.575 0.350 59.845 0.350 ;
      RECT 60.155 2.320 60.325 3.075 ;
      RECT 60.635 2.690 60.805 3.075 ;
      POLYGON 61.865 3.075 61.570 3.075 61.570 2.745 61.695 2.745 61.695 0.680 61.570 0.680 61.570 0.350 61.865 0.350 ;
      POLYGON 62.700 1.580 62.725 1.580 62.725 1.750 62.700 1.750 62.700 3.075 62.530 3.075 62.530 0.350 62.700 0.350 ;
      RECT 60.875 1.210 61.045 2.490 ;
      RECT 62.075 1.300 62.245 2.490 ;
      RECT 57.275 1.300 57.445 2.120 ;
      RECT 60.395 1.300 60.565 2.120 ;
      POLYGON 58.645 1.950 58.885 1.950 58.885 2.120 58.475 2.120 58.475 1.300 58.645 1.300 ;
      POLYGON 55.525 1.950 56.795 1.950 56.795 1.300 56.965 1.300 56.965 2.120 55.355 2.120 55.355 1.300 55.525 1.300 ;
      POLYGON 59.365 1.630 59.195 1.630 59.195 1.020 58.165 1.020 58.165 1.750 57.995 1.750 57.995 0.850 59.365 0.850 ;
      POLYGON 56.245 1.580 56.485 1.580 56.485 1.750 56.075 1.750 56.075 1.300 56.245 1.300 ;
      RECT 61.355 1.300 61.525 1.750 ;
      RECT 59.915 1.210 60.085 1.630 ;
      POLYGON 56.485 0.850 57.300 0.850 57.300 0.350 57.470 0.350 57.470 1.020 56.315 1.020 56.315 0.350 56.485 0.350 ;
      RECT 55.380 0.350 55.550 1.010 ;
      RECT 60.155 0.350 60.325 1.010 ;
      RECT 58.235 0.350 58.405 0.680 ;
      RECT 59.220 0.350 59.390 0.680 ;
      POLYGON 62.880 0.085 62.270 0.085 62.270 0.680 62.100 0.680 62.100 0.085 61.285 0.085 61.285 0.680 61.115 0.680 61.115 0.085 58.860 0.085 58.860 0.680 58.690 0.680 58.690 0.085 56.005 0.085 56.005 0.680 55.835 0.680 55.835 0.085 55.200 0.085 55.200 -0.085 62.880 -0.085 ;
      RECT 60.635 0.350 60.805 0.680 ;
      RECT 56.770 0.350 56.940 0.680 ;
      POLYGON 63.205 3.245 63.360 3.245 63.360 3.415 62.880 3.415 62.880 3.245 63.035 3.245 63.035 2.305 63.205 2.305 ;
      POLYGON 63.360 0.085 63.205 0.085 63.205 1.025 63.035 1.025 63.035 0.085 62.880 0.085 62.880 -0.085 63.360 -0.085 ;
    LAYER met1 ;
      RECT 27.440 1.905 27.760 2.165 ;
      RECT 50.960 1.905 51.280 2.165 ;
      RECT 58.640 1.905 58.960 2.165 ;
      RECT 42.800 1.905 43.120 2.165 ;
      RECT 35.120 1.905 35.440 2.165 ;
      RECT 19.280 1.905 19.600 2.165 ;
      RECT 11.600 1.905 11.920 2.165 ;
      RECT 3.920 1.905 4.240 2.165 ;
      RECT 25.040 1.535 25.360 1.795 ;
      RECT 16.880 1.535 17.200 1.795 ;
      RECT 32.720 1.535 33.040 1.795 ;
      RECT 40.400 1.535 40.720 1.795 ;
      RECT 48.560 1.535 48.880 1.795 ;
      RECT 1.520 1.535 1.840 1.795 ;
      RECT 56.240 1.535 56.560 1.795 ;
      RECT 9.200 1.535 9.520 1.795 ;
      RECT 31.295 1.550 32.065 1.780 ;
      RECT 54.815 1.550 55.585 1.780 ;
      RECT 46.655 1.550 47.905 1.780 ;
      RECT 38.975 1.550 39.745 1.780 ;
      RECT 23.135 1.550 24.385 1.780 ;
      RECT 15.455 1.550 16.225 1.780 ;
      RECT 7.775 1.550 8.545 1.780 ;
      RECT 30.320 0.425 30.640 0.685 ;
      RECT 22.160 0.425 22.480 0.685 ;
      RECT 38.000 0.425 38.320 0.685 ;
      RECT 14.480 0.425 14.800 0.685 ;
      RECT 45.680 0.425 46.000 0.685 ;
      RECT 6.800 0.425 7.120 0.685 ;
      RECT 61.520 0.425 61.840 0.685 ;
      RECT 53.840 0.425 54.160 0.685 ;
      POLYGON 4.730 2.705 5.855 2.705 5.855 2.660 6.145 2.660 6.145 2.890 5.855 2.890 5.855 2.845 4.730 2.845 4.730 2.890 4.440 2.890 4.440 2.660 4.730 2.660 ;
      POLYGON 2.280 2.705 3.455 2.705 3.455 2.660 3.745 2.660 3.745 2.890 3.455 2.890 3.455 2.845 2.280 2.845 2.280 2.890 1.990 2.890 1.990 2.660 2.280 2.660 ;
      POLYGON 0.890 2.335 5.375 2.335 5.375 2.290 5.665 2.290 5.665 2.520 5.375 2.520 5.375 2.475 0.890 2.475 0.890 2.520 0.600 2.520 0.600 2.290 0.890 2.290 ;
      POLYGON 6.385 2.335 7.295 2.335 7.295 2.290 7.585 2.290 7.585 2.520 7.295 2.520 7.295 2.475 6.385 2.475 6.385 2.520 6.095 2.520 6.095 2.290 6.385 2.290 ;
      POLYGON 2.785 1.965 3.935 1.965 3.935 1.920 4.225 1.920 4.225 1.965 5.615 1.965 5.615 1.920 5.905 1.920 5.905 2.150 5.615 2.150 5.615 2.105 4.225 2.105 4.225 2.150 3.935 2.150 3.935 2.105 2.785 2.105 2.785 2.150 2.495 2.150 2.495 1.920 2.785 1.920 ;
      POLYGON 5.085 1.595 6.575 1.595 6.575 1.550 6.865 1.550 6.865 1.780 6.575 1.780 6.575 1.735 5.085 1.735 5.085 1.780 4.795 1.780 4.795 1.550 5.085 1.550 ;
      POLYGON 1.825 1.595 3.215 1.595 3.215 1.550 3.505 1.550 3.505 1.780 3.215 1.780 3.215 1.735 1.825 1.735 1.825 1.780 1.535 1.780 1.535 1.550 1.825 1.550 ;
      POLYGON 3.165 1.225 5.135 1.225 5.135 1.180 5.425 1.180 5.425 1.225 6.095 1.225 6.095 1.180 6.385 1.180 6.385 1.410 6.095 1.410 6.095 1.365 5.425 1.365 5.425 1.410 5.135 1.410 5.135 1.365 3.165 1.365 3.165 1.410 2.875 1.410 2.875 1.180 3.165 1.180 ;
      POLYGON 0.890 0.855 5.375 0.855 5.375 0.810 5.665 0.810 5.665 1.040 5.375 1.040 5.375 0.995 0.890 0.995 0.890 1.040 0.600 1.040 0.600 0.810 0.890 0.810 ;
      POLYGON 2.280 0.485 3.455 0.485 3.455 0.440 3.745 0.440 3.745 0.670 3.455 0.670 3.455 0.625 2.280 0.625 2.280 0.670 1.990 0.670 1.990 0.440 2.280 0.440 ;
      POLYGON 4.730 0.485 5.855 0.485 5.855 0.440 6.145 0.440 6.145 0.670 5.855 0.670 5.855 0.625 4.730 0.625 4.730 0.670 4.440 0.670 4.440 0.440 4.730 0.440 ;
      POLYGON 12.410 2.705 13.535 2.705 13.535 2.660 13.825 2.660 13.825 2.890 13.535 2.890 13.535 2.845 12.410 2.845 12.410 2.890 12.120 2.890 12.120 2.660 12.410 2.660 ;
      POLYGON 9.960 2.705 11.135 2.705 11.135 2.660 11.425 2.660 11.425 2.890 11.135 2.890 11.135 2.845 9.960 2.845 9.960 2.890 9.670 2.890 9.670 2.660 9.960 2.660 ;
      POLYGON 8.570 2.335 13.055 2.335 13.055 2.290 13.345 2.290 13.345 2.520 13.055 2.520 13.055 2.475 8.570 2.475 8.570 2.520 8.280 2.520 8.280 2.290 8.570 2.290 ;
      POLYGON 14.065 2.335 14.975 2.335 14.975 2.290 15.265 2.290 15.265 2.520 14.975 2.520 14.975 2.475 14.065 2.475 14.065 2.520 13.775 2.520 13.775 2.290 14.065 2.290 ;
      POLYGON 10.465 1.965 11.615 1.965 11.615 1.920 11.905 1.920 11.905 1.965 13.295 1.965 13.295 1.920 13.585 1.920 13.585 2.150 13.295 2.150 13.295 2.105 11.905 2.105 11.905 2.150 11.615 2.150 11.615 2.105 10.465 2.105 10.465 2.150 10.175 2.150 10.175 1.920 10.465 1.920 ;
      POLYGON 12.765 1.595 14.255 1.595 14.255 1.550 14.545 1.550 14.545 1.780 14.255 1.780 14.255 1.735 12.765 1.735 12.765 1.780 12.475 1.780 12.475 1.550 12.765 1.550 ;
      POLYGON 9.505 1.595 10.895 1.595 10.895 1.550 11.185 1.550 11.185 1.780 10.895 1.780 10.895 1.735 9.505 1.735 9.505 1.780 9.215 1.780 9.215 1.550 9.505 1.550 ;
      POLYGON 10.845 1.225 12.815 1.225 12.815 1.180 13.105 1.180 13.105 1.225 13.775 1.225 13.775 1.180 14.065 1.180 14.065 1.410 13.775 1.410 13.775 1.365 13.105 1.365 13.105 1.410 12.815 1.410 12.815 1.365 10.845 1.365 10.845 1.410 10.555 1.410 10.555 1.180 10.845 1.180 ;
      POLYGON 8.570 0.855 13.055 0.855 13.055 0.810 13.345 0.810 13.345 1.040 13.055 1.040 13.055 0.995 8.570 0.995 8.570 1.040 8.280 1.040 8.280 0.810 8.570 0.810 ;
      POLYGON 9.960 0.485 11.135 0.485 11.135 0.440 11.425 0.440 11.425 0.670 11.135 0.670 11.135 0.625 9.960 0.625 9.960 0.670 9.670 0.670 9.670 0.440 9.960 0.440 ;
      POLYGON 12.410 0.485 13.535 0.485 13.535 0.440 13.825 0.440 13.825 0.670 13.535 0.670 13.535 0.625 12.410 0.625 12.410 0.670 12.120 0.670 12.120 0.440 12.410 0.440 ;
      POLYGON 20.090 2.705 21.215 2.705 21.215 2.660 21.505 2.660 21.505 2.890 21.215 2.890 21.215 2.845 20.090 2.845 20.090 2.890 19.800 2.890 19.800 2.660 20.090 2.660 ;
      POLYGON 17.640 2.705 18.815 2.705 18.815 2.660 19.105 2.660 19.105 2.890 18.815 2.890 18.815 2.845 17.640 2.845 17.640 2.890 17.350 2.890 17.350 2.660 17.640 2.660 ;
      POLYGON 16.250 2.335 20.735 2.335 20.735 2.290 21.025 2.290 21.025 2.520 20.735 2.520 20.735 2.475 16.250 2.475 16.250 2.520 15.960 2.520 15.960 2.290 16.250 2.290 ;
      POLYGON 21.745 2.335 22.655 2.335 22.655 2.290 22.945 2.290 22.945 2.520 22.655 2.520 22.655 2.475 21.745 2.475 21.745 2.520 21.455 2.520 21.455 2.290 21.745 2.290 ;
      POLYGON 18.145 1.965 19.295 1.965 19.295 1.920 19.585 1.920 19.585 1.965 20.975 1.965 20.975 1.920 21.265 1.920 21.265 2.150 20.975 2.150 20.975 2.105 19.585 2.105 19.585 2.150 19.295 2.150 19.295 2.105 18.145 2.105 18.145 2.150 17.855 2.150 17.855 1.920 18.145 1.920 ;
      POLYGON 20.445 1.595 21.935 1.595 21.935 1.550 22.225 1.550 22.225 1.780 21.935 1.780 21.935 1.735 20.445 1.735 20.445 1.780 20.155 1.780 20.155 1.550 20.445 1.550 ;
      POLYGON 17.185 1.595 18.575 1.595 18.575 1.550 18.865 1.550 18.865 1.780 18.575 1.780 18.575 1.735 17.185 1.735 17.185 1.780 16.895 1.780 16.895 1.550 17.185 1.550 ;
      POLYGON 18.525 1.225 20.495 1.225 20.495 1.180 20.785 1.180 20.785 1.225 21.455 1.225 21.455 1.180 21.745 1.180 21.745 1.410 21.455 1.410 21.455 1.365 20.785 1.365 20.785 1.410 20.495 1.410 20.495 1.365 18.525 1.365 18.525 1.410 18.235 1.410 18.235 1.180 18.525 1.180 ;
      POLYGON 16.250 0.855 20.735 0.855 20.735 0.810 21.025 0.810 21.025 1.040 20.735 1.040 20.735 0.995 16.250 0.995 16.250 1.040 15.960 1.040 15.960 0.810 16.250 0.810 ;
      POLYGON 17.640 0.485 18.815 0.485 18.815 0.440 19.105 0.440 19.105 0.670 18.815 0.670 18.815 0.625 17.640 0.625 17.640 0.670 17.350 0.670 17.350 0.440 17.640 0.440 ;
      POLYGON 20.090 0.485 21.215 0.485 21.215 0.440 21.505 0.440 21.505 0.670 21.215 0.670 21.215 0.625 20.090 0.625 20.090 0.670 19.800 0.670 19.800 0.440 20.090 0.440 ;
      POLYGON 28.250 2.705 29.375 2.705 29.375 2.660 29.665 2.660 29.665 2.890 29.375 2.890 29.375 2.845 28.250 2.845 28.250 2.890 27.960 2.890 27.960 2.660 28.250 2.660 ;
      POLYGON 25.800 2.705 26.975 2.705 26.975 2.660 27.265 2.660 27.265 2.890 26.975 2.890 26.975 2.845 25.800 2.845 25.800 2.890 25.510 2.890 25.510 2.660 25.800 2.660 ;
      POLYGON 24.410 2.335 28.895 2.335 28.895 2.290 29.185 2.290 29.185 2.520 28.895 2.520 28.895 2.475 24.410 2.475 24.410 2.520 24.120 2.520 24.120 2.290 24.410 2.290 ;
      POLYGON 29.905 2.335 30.815 2.335 30.815 2.290 31.105 2.290 31.105 2.520 30.815 2.520 30.815 2.475 29.905 2.475 29.905 2.520 29.615 2.520 29.615 2.290 29.905 2.290 ;
      POLYGON 26.305 1.965 27.455 1.965 27.455 1.920 27.745 1.920 27.745 1.965 29.135 1.965 29.135 1.920 29.425 1.920 29.425 2.150 29.135 2.150 29.135 2.105 27.745 2.105 27.745 2.150 27.455 2.150 27.455 2.105 26.305 2.105 26.305 2.150 26.015 2.150 26.015 1.920 26.305 1.920 ;
      POLYGON 28.605 1.595 30.095 1.595 30.095 1.550 30.385 1.550 30.385 1.780 30.095 1.780 30.095 1.735 28.605 1.735 28.605 1.780 28.315 1.780 28.315 1.550 28.605 1.550 ;
      POLYGON 25.345 1.595 26.735 1.595 26.735 1.550 27.025 1.550 27.025 1.780 26.735 1.780 26.735 1.735 25.345 1.735 25.345 1.780 25.055 1.780 25.055 1.550 25.345 1.550 ;
      POLYGON 26.685 1.225 28.655 1.225 28.655 1.180 28.945 1.180 28.945 1.225 29.615 1.225 29.615 1.180 29.905 1.180 29.905 1.410 29.615 1.410 29.615 1.365 28.945 1.365 28.945 1.410 28.655 1.410 28.655 1.365 26.685 1.365 26.685 1.410 26.395 1.410 26.395 1.180 26.685 1.180 ;
      POLYGON 24.410 0.855 28.895 0.855 28.895 0.810 29.185 0.810 29.185 1.040 28.895 1.040 28.895 0.995 24.410 0.995 24.410 1.040 24.120 1.040 24.120 0.810 24.410 0.810 ;
      POLYGON 25.800 0.485 26.975 0.485 26.975 0.440 27.265 0.440 27.265 0.670 26.975 0.670 26.975 0.625 25.800 0.625 25.800 0.670 25.510 0.670 25.510 0.440 25.800 0.440 ;
      POLYGON 28.250 0.485 29.375 0.485 29.375 0.440 29.665 0.440 29.665 0.670 29.375 0.670 29.375 0.625 28.250 0.625 28.250 0.670 27.960 0.670 27.960 0.440 28.250 0.440 ;
      POLYGON 35.930 2.705 37.055 2.705 37.055 2.660 37.345 2.660 37.345 2.890 37.055 2.890 37.055 2.845 35.930 2.845 35.930 2.890 35.640 2.890 35.640 2.660 35.930 2.660 ;
      POLYGON 33.480 2.705 34.655 2.705 34.655 2.660 34.945 2.660 34.945 2.890 34.655 2.890 34.655 2.845 33.480 2.845 33.480 2.890 33.190 2.890 33.190 2.660 33.480 2.660 ;
      POLYGON 32.090 2.335 36.575 2.335 36.575 2.290 36.865 2.290 36.865 2.520 36.575 2.520 36.575 2.475 32.090 2.475 32.090 2.520 31.800 2.520 31.800 2.290 32.090 2.290 ;
      POLYGON 37.585 2.335 38.495 2.335 38.495 2.290 38.785 2.290 38.785 2.520 38.495 2.520 38.495 2.475 37.585 2.475 37.585 2.520 37.295 2.520 37.295 2.290 37.585 2.290 ;
      POLYGON 33.985 1.965 35.135 1.965 35.135 1.920 35.425 1.920 35.425 1.965 36.815 1.965 36.815 1.920 37.105 1.920 37.105 2.150 36.815 2.150 36.815 2.105 35.425 2.105 35.425 2.150 35.135 2.150 35.135 2.105 33.985 2.105 33.985 2.150 33.695 2.150 33.695 1.920 33.985 1.920 ;
      POLYGON 36.285 1.595 37.775 1.595 37.775 1.550 38.065 1.550 38.065 1.780 37.775 1.780 37.775 1.735 36.285 1.735 36.285 1.780 35.995 1.780 35.995 1.550 36.285 1.550 ;
      POLYGON 33.025 1.595 34.415 1.595 34.415 1.550 34.705 1.550 34.705 1.780 34.415 1.780 34.415 1.735 33.025 1.735 33.025 1.780 32.735 1.780 32.735 1.550 33.025 1.550 ;
      POLYGON 34.365 1.225 36.335 1.225 36.335 1.180 36.625 1.180 36.625 1.225 37.295 1.225 37.295 1.180 37.585 1.180 37.585 1.410 37.295 1.410 37.295 1.365 36.625 1.365 36.625 1.410 36.335 1.410 36.335 1.365 34.365 1.365 34.365 1.410 34.075 1.410 34.075 1.180 34.365 1.180 ;
      POLYGON 32.090 0.855 36.575 0.855 36.575 0.810 36.865 0.810 36.865 1.040 36.575 1.040 36.575 0.995 32.090 0.995 32.090 1.040 31.800 1.040 31.800 0.810 32.090 0.810 ;
      POLYGON 33.480 0.485 34.655 0.485 34.655 0.440 34.945 0.440 34.945 0.670 34.655 0.670 34.655 0.625 33.480 0.625 33.480 0.670 33.190 0.670 33.190 0.440 33.480 0.440 ;
      POLYGON 35.930 0.485 37.055 0.485 37.055 0.440 37.345 0.440 37.345 0.670 37.055 0.670 37.055 0.625 35.930 0.625 35.930 0.670 35.640 0.670 35.640 0.440 35.930 0.440 ;
      POLYGON 43.610 2.705 44.735 2.705 44.735 2.660 45.025 2.660 45.025 2.890 44.735 2.890 44.735 2.845 43.610 2.845 43.610 2.890 43.320 2.890 43.320 2.660 43.610 2.660 ;
      POLYGON 41.160 2.705 42.335 2.705 42.335 2.660 42.625 2.660 42.625 2.890 42.335 2.890 42.335 2.845 41.160 2.845 41.160 2.890 40.870 2.890 40.870 2.660 41.160 2.660 ;
      POLYGON 39.770 2.335 44.255 2.335 44.255 2.290 44.545 2.290 44.545 2.520 44.255 2.520 44.255 2.475 39.770 2.475 39.770 2.520 39.480 2.520 39.480 2.290 39.770 2.290 ;
      POLYGON 45.265 2.335 46.175 2.335 46.175 2.290 46.465 2.290 46.465 2.520 46.175 2.520 46.175 2.475 45.265 2.475 45.265 2.520 44.975 2.520 44.975 2.290 45.265 2.290 ;
      POLYGON 41.665 1.965 42.815 1.965 42.815 1.920 43.105 1.920 43.105 1.965 44.495 1.965 44.495 1.920 44.785 1.920 44.785 2.150 44.495 2.150 44.495 2.105 43.105 2.105 43.105 2.150 42.815 2.150 42.815 2.105 41.665 2.105 41.665 2.150 41.375 2.150 41.375 1.920 41.665 1.920 ;
      POLYGON 43.965 1.595 45.455 1.595 45.455 1.550 45.745 1.550 45.745 1.780 45.455 1.780 45.455 1.735 43.965 1.735 43.965 1.780 43.675 1.780 43.675 1.550 43.965 1.550 ;
      POLYGON 40.705 1.595 42.095 1.595 42.095 1.550 42.385 1.550 42.385 1.780 42.095 1.780 42.095 1.735 40.705 1.735 40.705 1.780 40.415 1.780 40.415 1.550 40.705 1.550 ;
      POLYGON 42.045 1.225 44.015 1.225 44.015 1.180 44.305 1.180 44.305 1.225 44.975 1.225 44.975 1.180 45.265 1.180 45.265 1.410 44.975 1.410 44.975 1.365 44.305 1.365 44.305 1.410 44.015 1.410 44.015 1.365 42.045 1.365 42.045 1.410 41.755 1.410 41.755 1.180 42.045 1.180 ;
      POLYGON 39.770 0.855 44.255 0.855 44.255 0.810 44.545 0.810 44.545 1.040 44.255 1.040 44.255 0.995 39.770 0.995 39.770 1.040 39.480 1.040 39.480 0.810 39.770 0.810 ;
      POLYGON 41.160 0.485 42.335 0.485 42.335 0.440 42.625 0.440 42.625 0.670 42.335 0.670 42.335 0.625 41.160 0.625 41.160 0.670 40.870 0.670 40.870 0.440 41.160 0.440 ;
      POLYGON 43.610 0.485 44.735 0.485 44.735 0.440 45.025 0.440 45.025 0.670 44.735 0.670 44.735 0.625 43.610 0.625 43.610 0.670 43.320 0.670 43.320 0.440 43.610 0.440 ;
      POLYGON 51.770 2.705 52.895 2.705 52.895 2.660 53.185 2.660 53.185 2.890 52.895 2.890 52.895 2.845 51.770 2.845 51.770 2.890 51.480 2.890 51.480 2.660 51.770 2.660 ;
      POLYGON 49.320 2.705 50.495 2.705 50.495 2.660 50.785 2.660 50.785 2.890 50.495 2.890 50.495 2.845 49.320 2.845 49.320 2.890 49.030 2.890 49.030 2.660 49.320 2.660 ;
      POLYGON 47.930 2.335 52.415 2.335 52.415 2.290 52.705 2.290 52.705 2.520 52.415 2.520 52.415 2.475 47.930 2.475 47.930 2.520 47.640 2.520 47.640 2.290 47.930 2.290 ;
      POLYGON 53.425 2.335 54.335 2.335 54.335 2.290 54.625 2.290 54.625 2.520 54.335 2.520 54.335 2.475 53.425 2.475 53.425 2.520 53.135 2.520 53.135 2.290 53.425 2.290 ;
      POLYGON 49.825 1.965 50.975 1.965 50.975 1.920 51.265 1.920 51.265 1.965 52.655 1.965 52.655 1.920 52.945 1.920 52.945 2.150 52.655 2.150 52.655 2.105 51.265 2.105 51.265 2.150 50.975 2.150 50.975 2.105 49.825 2.105 49.825 2.150 49.535 2.150 49.535 1.920 49.825 1.920 ;
      POLYGON 52.125 1.595 53.615 1.595 53.615 1.550 53.905 1.550 53.905 1.780 53.615 1.780 53.615 1.735 52.125 1.735 52.125 1.780 51.835 1.780 51.835 1.550 52.125 1.550 ;
      POLYGON 48.865 1.595 50.255 1.595 50.255 1.550 50.545 1.550 50.545 1.780 50.255 1.780 50.255 1.735 48.865 1.735 48.865 1.780 48.575 1.780 48.575 1.550 48.865 1.550 ;
      POLYGON 50.205 1.225 52.175 1.225 52.175 1.180 52.465 1.180 52.465 1.225 53.135 1.225 53.135 1.180 53.425 1.180 53.425 1.410 53.135 1.410 53.135 1.365 52.465 1.365 52.465 1.410 52.175 1.410 52.175 1.365 50.205 1.365 50.205 1.410 49.915 1.410 49.915 1.180 50.205 1.180 ;
      POLYGON 47.930 0.855 52.415 0.855 52.415 0.810 52.705 0.810 52.705 1.040 52.415 1.040 52.415 0.995 47.930 0.995 47.930 1.040 47.640 1.040 47.640 0.810 47.930 0.810 ;
      POLYGON 49.320 0.485 50.495 0.485 50.495 0.440 50.785 0.440 50.785 0.670 50.495 0.670 50.495 0.625 49.320 0.625 49.320 0.670 49.030 0.670 49.030 0.440 49.320 0.440 ;
      POLYGON 51.770 0.485 52.895 0.485 52.895 0.440 53.185 0.440 53.185 0.670 52.895 0.670 52.895 0.625 51.770 0.625 51.770 0.670 51.480 0.670 51.480 0.440 51.770 0.440 ;
      POLYGON 59.450 2.705 60.575 2.705 60.575 2.660 60.865 2.660 60.865 2.890 60.575 2.890 60.575 2.845 59.450 2.845 59.450 2.890 59.160 2.890 59.160 2.660 59.450 2.660 ;
      POLYGON 57.000 2.705 58.175 2.705 58.175 2.660 58.465 2.660 58.465 2.890 58.175 2.890 58.175 2.845 57.000 2.845 57.000 2.890 56.710 2.890 56.710 2.660 57.000 2.660 ;
      POLYGON 55.610 2.335 60.095 2.335 60.095 2.290 60.385 2.290 60.385 2.520 60.095 2.520 60.095 2.475 55.610 2.475 55.610 2.520 55.320 2.520 55.320 2.290 55.610 2.290 ;
      POLYGON 61.105 2.335 62.015 2.335 62.015 2.290 62.305 2.290 62.305 2.520 62.015 2.520 62.015 2.475 61.105 2.475 61.105 2.520 60.815 2.520 60.815 2.290 61.105 2.290 ;
      POLYGON 57.505 1.965 58.655 1.965 58.655 1.920 58.945 1.920 58.945 1.965 60.335 1.965 60.335 1.920 60.625 1.920 60.625 2.150 60.335 2.150 60.335 2.105 58.945 2.105 58.945 2.150 58.655 2.150 58.655 2.105 57.505 2.105 57.505 2.150 57.215 2.150 57.215 1.920 57.505 1.920 ;
      POLYGON 59.805 1.595 61.295 1.595 61.295 1.550 61.585 1.550 61.585 1.780 61.295 1.780 61.295 1.735 59.805 1.735 59.805 1.780 59.515 1.780 59.515 1.550 59.805 1.550 ;
      POLYGON 56.545 1.595 57.935 1.595 57.935 1.550 58.225 1.550 58.225 1.780 57.935 1.780 57.935 1.735 56.545 1.735 56.545 1.780 56.255 1.780 56.255 1.550 56.545 1.550 ;
      POLYGON 57.885 1.225 59.855 1.225 59.855 1.180 60.145 1.180 60.145 1.225 60.815 1.225 60.815 1.180 61.105 1.180 61.105 1.410 60.815 1.410 60.815 1.365 60.145 1.365 60.145 1.410 59.855 1.410 59.855 1.365 57.885 1.365 57.885 1.410 57.595 1.410 57.595 1.180 57.885 1.180 ;
      POLYGON 55.610 0.855 60.095 0.855 60.095 0.810 60.385 0.810 60.385 1.040 60.095 1.040 60.095 0.995 55.610 0.995 55.610 1.040 55.320 1.040 55.320 0.810 55.610 0.810 ;
      POLYGON 57.000 0.485 58.175 0.485 58.175 0.440 58.465 0.440 58.465 0.670 58.175 0.670 58.175 0.625 57.000 0.625 57.000 0.670 56.710 0.670 56.710 0.440 57.000 0.440 ;
      POLYGON 59.450 0.485 60.575 0.485 60.575 0.440 60.865 0.440 60.865 0.670 60.575 0.670 60.575 0.625 59.450 0.625 59.450 0.670 59.160 0.670 59.160 0.440 59.450 0.440 ;
  END
END rca8_fb

END LIBRARY
