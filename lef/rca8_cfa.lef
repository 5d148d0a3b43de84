# written by python -m irtile.tiler
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO rca8_cfa
  CLASS BLOCK ;
  FOREIGN rca8_cfa ;
  ORIGIN 0.000 0.000 ;
  SIZE 67.200 BY 3.330 ;
  SYMMETRY X Y ;
  PIN A[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6930 ;
    PORT
      LAYER met2 ;
        RECT 1.550 1.875 1.810 2.195 ;
      LAYER met2 ;
        RECT 1.610 1.665 1.750 2.405 ;
    END
  END A[0]
  PIN A[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6930 ;
    PORT
      LAYER met2 ;
        RECT 9.710 1.875 9.970 2.195 ;
      LAYER met2 ;
        RECT 9.770 1.665 9.910 2.405 ;
    END
  END A[1]
  PIN A[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6930 ;
    PORT
      LAYER met2 ;
        RECT 17.870 1.875 18.130 2.195 ;
      LAYER met2 ;
        RECT 17.930 1.665 18.070 2.405 ;
    END
  END A[2]
  PIN A[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6930 ;
    PORT
      LAYER met2 ;
        RECT 26.510 1.875 26.770 2.195 ;
      LAYER met2 ;
        RECT 26.570 1.665 26.710 2.405 ;
    END
  END A[3]
  PIN A[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6930 ;
    PORT
      LAYER met2 ;
        RECT 34.670 1.875 34.930 2.195 ;
      LAYER met2 ;
        RECT 34.730 1.665 34.870 2.405 ;
    END
  END A[4]
  PIN A[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6930 ;
    PORT
      LAYER met2 ;
        RECT 42.830 1.875 43.090 2.195 ;
      LAYER met2 ;
        RECT 42.890 1.665 43.030 2.405 ;
    END
  END A[5]
  PIN A[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6930 ;
    PORT
      LAYER met2 ;
        RECT 51.470 1.875 51.730 2.195 ;
      LAYER met2 ;
        RECT 51.530 1.665 51.670 2.405 ;
    END
  END A[6]
  PIN A[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6930 ;
    PORT
      LAYER met2 ;
        RECT 59.630 1.875 59.890 2.195 ;
      LAYER met2 ;
        RECT 59.690 1.665 59.830 2.405 ;
    END
  END A[7]
  PIN B[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6930 ;
    PORT
      LAYER met2 ;
        RECT 5.870 1.875 6.130 2.195 ;
      LAYER met2 ;
        RECT 5.930 1.665 6.070 2.405 ;
    END
  END B[0]
  PIN B[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6930 ;
    PORT
      LAYER met2 ;
        RECT 14.030 1.875 14.290 2.195 ;
      LAYER met2 ;
        RECT 14.090 1.665 14.230 2.405 ;
    END
  END B[1]
  PIN B[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6930 ;
    PORT
      LAYER met2 ;
        RECT 22.190 1.875 22.450 2.195 ;
      LAYER met2 ;
        RECT 22.250 1.665 22.390 2.405 ;
    END
  END B[2]
  PIN B[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6930 ;
    PORT
      LAYER met2 ;
        RECT 30.830 1.875 31.090 2.195 ;
      LAYER met2 ;
        RECT 30.890 1.665 31.030 2.405 ;
    END
  END B[3]
  PIN B[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6930 ;
    PORT
      LAYER met2 ;
        RECT 38.990 1.875 39.250 2.195 ;
      LAYER met2 ;
        RECT 39.050 1.665 39.190 2.405 ;
    END
  END B[4]
  PIN B[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6930 ;
    PORT
      LAYER met2 ;
        RECT 47.150 1.875 47.410 2.195 ;
      LAYER met2 ;
        RECT 47.210 1.665 47.350 2.405 ;
    END
  END B[5]
  PIN B[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6930 ;
    PORT
      LAYER met2 ;
        RECT 55.790 1.875 56.050 2.195 ;
      LAYER met2 ;
        RECT 55.850 1.665 55.990 2.405 ;
    END
  END B[6]
  PIN B[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6930 ;
    PORT
      LAYER met2 ;
        RECT 63.950 1.875 64.210 2.195 ;
      LAYER met2 ;
        RECT 64.010 1.665 64.150 2.405 ;
    END
  END B[7]
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4725 ;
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
        RECT 7.310 0.395 7.570 0.715 ;
      LAYER met2 ;
        RECT 7.370 0.185 7.510 0.925 ;
    END
  END S[0]
  PIN S[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 ;
    PORT
      LAYER met2 ;
        RECT 15.470 0.395 15.730 0.715 ;
      LAYER met2 ;
        RECT 15.530 0.185 15.670 0.925 ;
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
        RECT 32.270 0.395 32.530 0.715 ;
      LAYER met2 ;
        RECT 32.330 0.185 32.470 0.925 ;
    END
  END S[3]
  PIN S[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 ;
    PORT
      LAYER met2 ;
        RECT 40.430 0.395 40.690 0.715 ;
      LAYER met2 ;
        RECT 40.490 0.185 40.630 0.925 ;
    END
  END S[4]
  PIN S[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 ;
    PORT
      LAYER met2 ;
        RECT 48.590 0.395 48.850 0.715 ;
      LAYER met2 ;
        RECT 48.650 0.185 48.790 0.925 ;
    END
  END S[5]
  PIN S[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 ;
    PORT
      LAYER met2 ;
        RECT 57.230 0.395 57.490 0.715 ;
      LAYER met2 ;
        RECT 57.290 0.185 57.430 0.925 ;
    END
  END S[6]
  PIN S[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 ;
    PORT
      LAYER met2 ;
        RECT 65.390 0.395 65.650 0.715 ;
      LAYER met2 ;
        RECT 65.450 0.185 65.590 0.925 ;
    END
  END S[7]
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3869 ;
    PORT
      LAYER met1 ;
        RECT 66.335 1.550 67.200 1.780 ;
    END
  END CO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 67.200 3.570 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 67.200 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 55.835 1.950 56.005 2.120 ;
      RECT 63.995 1.950 64.165 2.120 ;
      RECT 59.675 1.950 59.845 2.120 ;
      RECT 51.515 1.950 51.685 2.120 ;
      RECT 47.195 1.950 47.365 2.120 ;
      RECT 42.875 1.950 43.045 2.120 ;
      RECT 39.035 1.950 39.205 2.120 ;
      RECT 34.715 1.950 34.885 2.120 ;
      RECT 30.875 1.950 31.045 2.120 ;
      RECT 26.555 1.950 26.725 2.120 ;
      RECT 22.235 1.950 22.405 2.120 ;
      RECT 17.915 1.950 18.085 2.120 ;
      RECT 14.075 1.950 14.245 2.120 ;
      RECT 9.755 1.950 9.925 2.120 ;
      RECT 5.915 1.950 6.085 2.120 ;
      RECT 1.595 1.950 1.765 2.120 ;
      RECT 58.235 1.580 58.405 1.750 ;
      RECT 8.315 1.580 8.485 1.750 ;
      RECT 0.635 1.580 0.805 1.750 ;
      RECT 58.715 1.580 58.885 1.750 ;
      RECT 50.555 1.580 50.725 1.750 ;
      RECT 8.795 1.580 8.965 1.750 ;
      RECT 66.395 1.580 66.565 1.750 ;
      RECT 16.475 1.580 16.645 1.750 ;
      RECT 16.955 1.580 17.125 1.750 ;
      RECT 24.635 1.580 24.805 1.750 ;
      RECT 25.595 1.580 25.765 1.750 ;
      RECT 33.275 1.580 33.445 1.750 ;
      RECT 33.755 1.580 33.925 1.750 ;
      RECT 41.435 1.580 41.605 1.750 ;
      RECT 41.915 1.580 42.085 1.750 ;
      RECT 49.595 1.580 49.765 1.750 ;
      RECT 65.435 0.470 65.605 0.640 ;
      RECT 40.475 0.470 40.645 0.640 ;
      RECT 32.315 0.470 32.485 0.640 ;
      RECT 23.675 0.470 23.845 0.640 ;
      RECT 48.635 0.470 48.805 0.640 ;
      RECT 15.515 0.470 15.685 0.640 ;
      RECT 57.275 0.470 57.445 0.640 ;
      RECT 7.355 0.470 7.525 0.640 ;
      POLYGON 0.325 3.245 0.480 3.245 0.480 3.415 0.000 3.415 0.000 3.245 0.155 3.245 0.155 2.305 0.325 2.305 ;
      POLYGON 0.480 0.085 0.325 0.085 0.325 1.025 0.155 1.025 0.155 0.085 0.000 0.085 0.000 -0.085 0.480 -0.085 ;
      POLYGON 2.245 3.245 3.035 3.245 3.035 2.745 3.205 2.745 3.205 3.245 3.995 3.245 3.995 2.745 4.165 2.745 4.165 3.245 6.875 3.245 6.875 2.745 7.045 2.745 7.045 3.245 7.860 3.245 7.860 2.745 8.030 2.745 8.030 3.245 8.640 3.245 8.640 3.415 0.480 3.415 0.480 3.245 2.075 3.245 2.075 2.745 2.245 2.745 ;
      RECT 3.515 2.690 3.685 3.075 ;
      POLYGON 8.460 1.580 8.485 1.580 8.485 1.750 8.460 1.750 8.460 3.075 8.290 3.075 8.290 0.350 8.460 0.350 ;
      POLYGON 7.625 3.075 7.330 3.075 7.330 2.745 7.455 2.745 7.455 0.680 7.330 0.680 7.330 0.350 7.625 0.350 ;
      RECT 0.660 2.690 0.830 3.075 ;
      RECT 6.395 2.745 6.565 3.075 ;
      RECT 5.915 2.745 6.085 3.075 ;
      POLYGON 5.630 0.680 5.365 0.680 5.365 0.850 7.285 0.850 7.285 1.630 7.115 1.630 7.115 1.020 5.365 1.020 5.365 2.745 5.630 2.745 5.630 3.075 4.930 3.075 4.930 2.745 5.195 2.745 5.195 0.680 4.930 0.680 4.930 0.350 5.630 0.350 ;
      RECT 4.475 2.690 4.645 3.075 ;
      POLYGON 1.285 0.680 1.185 0.680 1.185 0.850 4.885 0.850 4.885 2.490 4.715 2.490 4.715 1.020 1.185 1.020 1.185 2.745 1.285 2.745 1.285 3.075 1.015 3.075 1.015 0.350 1.285 0.350 ;
      RECT 2.555 2.690 2.725 3.075 ;
      RECT 1.595 2.745 1.765 3.075 ;
      RECT 7.835 1.300 8.005 2.490 ;
      RECT 0.635 1.300 0.805 2.490 ;
      RECT 3.275 1.210 3.445 2.490 ;
      RECT 3.755 1.300 3.925 2.120 ;
      POLYGON 1.525 1.950 1.765 1.950 1.765 2.120 1.355 2.120 1.355 1.210 1.525 1.210 ;
      POLYGON 6.325 2.120 5.915 2.120 5.915 1.950 6.155 1.950 6.155 1.300 6.325 1.300 ;
      POLYGON 2.485 2.120 2.315 2.120 2.315 1.630 1.835 1.630 1.835 1.300 2.485 1.300 ;
      RECT 6.635 1.300 6.805 1.750 ;
      RECT 4.235 1.300 4.405 1.750 ;
      RECT 2.795 1.210 2.965 1.750 ;
      RECT 5.675 1.210 5.845 1.630 ;
      RECT 3.515 0.350 3.685 0.680 ;
      RECT 4.475 0.350 4.645 0.680 ;
      RECT 1.595 0.350 1.765 0.680 ;
      RECT 6.395 0.350 6.565 0.680 ;
      POLYGON 8.640 0.085 8.030 0.085 8.030 0.680 7.860 0.680 7.860 0.085 7.045 0.085 7.045 0.680 6.875 0.680 6.875 0.085 4.165 0.085 4.165 0.680 3.995 0.680 3.995 0.085 3.205 0.085 3.205 0.680 3.035 0.680 3.035 0.085 2.245 0.085 2.245 0.680 2.075 0.680 2.075 0.085 0.480 0.085 0.480 -0.085 8.640 -0.085 ;
      RECT 5.915 0.350 6.085 0.680 ;
      RECT 2.555 0.350 2.725 0.680 ;
      RECT 0.660 0.350 0.830 0.680 ;
      POLYGON 10.405 3.245 11.195 3.245 11.195 2.745 11.365 2.745 11.365 3.245 12.155 3.245 12.155 2.745 12.325 2.745 12.325 3.245 15.035 3.245 15.035 2.745 15.205 2.745 15.205 3.245 16.020 3.245 16.020 2.745 16.190 2.745 16.190 3.245 16.800 3.245 16.800 3.415 8.640 3.415 8.640 3.245 10.235 3.245 10.235 2.745 10.405 2.745 ;
      RECT 11.675 2.690 11.845 3.075 ;
      POLYGON 16.620 1.580 16.645 1.580 16.645 1.750 16.620 1.750 16.620 3.075 16.450 3.075 16.450 0.350 16.620 0.350 ;
      POLYGON 15.785 3.075 15.490 3.075 15.490 2.745 15.615 2.745 15.615 0.680 15.490 0.680 15.490 0.350 15.785 0.350 ;
      RECT 8.820 2.690 8.990 3.075 ;
      RECT 14.555 2.745 14.725 3.075 ;
      RECT 14.075 2.745 14.245 3.075 ;
      POLYGON 13.790 0.680 13.525 0.680 13.525 0.850 15.445 0.850 15.445 1.630 15.275 1.630 15.275 1.020 13.525 1.020 13.525 2.745 13.790 2.745 13.790 3.075 13.090 3.075 13.090 2.745 13.355 2.745 13.355 0.680 13.090 0.680 13.090 0.350 13.790 0.350 ;
      RECT 12.635 2.690 12.805 3.075 ;
      POLYGON 9.445 0.680 9.345 0.680 9.345 0.850 13.045 0.850 13.045 2.490 12.875 2.490 12.875 1.020 9.345 1.020 9.345 2.745 9.445 2.745 9.445 3.075 9.175 3.075 9.175 0.350 9.445 0.350 ;
      RECT 10.715 2.690 10.885 3.075 ;
      RECT 9.755 2.745 9.925 3.075 ;
      RECT 15.995 1.300 16.165 2.490 ;
      RECT 8.795 1.300 8.965 2.490 ;
      RECT 11.435 1.210 11.605 2.490 ;
      RECT 11.915 1.300 12.085 2.120 ;
      POLYGON 9.685 1.950 9.925 1.950 9.925 2.120 9.515 2.120 9.515 1.210 9.685 1.210 ;
      POLYGON 14.485 2.120 14.075 2.120 14.075 1.950 14.315 1.950 14.315 1.300 14.485 1.300 ;
      POLYGON 10.645 2.120 10.475 2.120 10.475 1.630 9.995 1.630 9.995 1.300 10.645 1.300 ;
      RECT 14.795 1.300 14.965 1.750 ;
      RECT 12.395 1.300 12.565 1.750 ;
      RECT 10.955 1.210 11.125 1.750 ;
      RECT 13.835 1.210 14.005 1.630 ;
      RECT 11.675 0.350 11.845 0.680 ;
      RECT 12.635 0.350 12.805 0.680 ;
      RECT 9.755 0.350 9.925 0.680 ;
      RECT 14.555 0.350 14.725 0.680 ;
      POLYGON 16.800 0.085 16.190 0.085 16.190 0.680 16.020 0.680 16.020 0.085 15.205 0.085 15.205 0.680 15.035 0.680 15.035 0.085 12.325 0.085 12.325 0.680 12.155 0.680 12.155 0.085 11.365 0.085 11.365 0.680 11.195 0.680 11.195 0.085 10.405 0.085 10.405 0.680 10.235 0.680 10.235 0.085 8.640 0.085 8.640 -0.085 16.800 -0.085 ;
      RECT 14.075 0.350 14.245 0.680 ;
      RECT 10.715 0.350 10.885 0.680 ;
      RECT 8.820 0.350 8.990 0.680 ;
      POLYGON 18.565 3.245 19.355 3.245 19.355 2.745 19.525 2.745 19.525 3.245 20.315 3.245 20.315 2.745 20.485 2.745 20.485 3.245 23.195 3.245 23.195 2.745 23.365 2.745 23.365 3.245 24.180 3.245 24.180 2.745 24.350 2.745 24.350 3.245 24.960 3.245 24.960 3.415 16.800 3.415 16.800 3.245 18.395 3.245 18.395 2.745 18.565 2.745 ;
      RECT 19.835 2.690 20.005 3.075 ;
      POLYGON 24.780 1.580 24.805 1.580 24.805 1.750 24.780 1.750 24.780 3.075 24.610 3.075 24.610 0.350 24.780 0.350 ;
      POLYGON 23.945 3.075 23.650 3.075 23.650 2.745 23.775 2.745 23.775 0.680 23.650 0.680 23.650 0.350 23.945 0.350 ;
      RECT 16.980 2.690 17.150 3.075 ;
      RECT 22.715 2.745 22.885 3.075 ;
      RECT 22.235 2.745 22.405 3.075 ;
      POLYGON 21.950 0.680 21.685 0.680 21.685 0.850 23.605 0.850 23.605 1.630 23.435 1.630 23.435 1.020 21.685 1.020 21.685 2.745 21.950 2.745 21.950 3.075 21.250 3.075 21.250 2.745 21.515 2.745 21.515 0.680 21.250 0.680 21.250 0.350 21.950 0.350 ;
      RECT 20.795 2.690 20.965 3.075 ;
      POLYGON 17.605 0.680 17.505 0.680 17.505 0.850 21.205 0.850 21.205 2.490 21.035 2.490 21.035 1.020 17.505 1.020 17.505 2.745 17.605 2.745 17.605 3.075 17.335 3.075 17.335 0.350 17.605 0.350 ;
      RECT 18.875 2.690 19.045 3.075 ;
      RECT 17.915 2.745 18.085 3.075 ;
      RECT 24.155 1.300 24.325 2.490 ;
      RECT 16.955 1.300 17.125 2.490 ;
      RECT 19.595 1.210 19.765 2.490 ;
      RECT 20.075 1.300 20.245 2.120 ;
      POLYGON 17.845 1.950 18.085 1.950 18.085 2.120 17.675 2.120 17.675 1.210 17.845 1.210 ;
      POLYGON 22.645 2.120 22.235 2.120 22.235 1.950 22.475 1.950 22.475 1.300 22.645 1.300 ;
      POLYGON 18.805 2.120 18.635 2.120 18.635 1.630 18.155 1.630 18.155 1.300 18.805 1.300 ;
      RECT 22.955 1.300 23.125 1.750 ;
      RECT 20.555 1.300 20.725 1.750 ;
      RECT 19.115 1.210 19.285 1.750 ;
      RECT 21.995 1.210 22.165 1.630 ;
      RECT 19.835 0.350 20.005 0.680 ;
      RECT 20.795 0.350 20.965 0.680 ;
      RECT 17.915 0.350 18.085 0.680 ;
      RECT 22.715 0.350 22.885 0.680 ;
      POLYGON 24.960 0.085 24.350 0.085 24.350 0.680 24.180 0.680 24.180 0.085 23.365 0.085 23.365 0.680 23.195 0.680 23.195 0.085 20.485 0.085 20.485 0.680 20.315 0.680 20.315 0.085 19.525 0.085 19.525 0.680 19.355 0.680 19.355 0.085 18.565 0.085 18.565 0.680 18.395 0.680 18.395 0.085 16.800 0.085 16.800 -0.085 24.960 -0.085 ;
      RECT 22.235 0.350 22.405 0.680 ;
      RECT 18.875 0.350 19.045 0.680 ;
      RECT 16.980 0.350 17.150 0.680 ;
      POLYGON 25.285 3.245 25.440 3.245 25.440 3.415 24.960 3.415 24.960 3.245 25.115 3.245 25.115 2.305 25.285 2.305 ;
      POLYGON 25.440 0.085 25.285 0.085 25.285 1.025 25.115 1.025 25.115 0.085 24.960 0.085 24.960 -0.085 25.440 -0.085 ;
      POLYGON 27.205 3.245 27.995 3.245 27.995 2.745 28.165 2.745 28.165 3.245 28.955 3.245 28.955 2.745 29.125 2.745 29.125 3.245 31.835 3.245 31.835 2.745 32.005 2.745 32.005 3.245 32.820 3.245 32.820 2.745 32.990 2.745 32.990 3.245 33.600 3.245 33.600 3.415 25.440 3.415 25.440 3.245 27.035 3.245 27.035 2.745 27.205 2.745 ;
      RECT 28.475 2.690 28.645 3.075 ;
      POLYGON 33.420 1.580 33.445 1.580 33.445 1.750 33.420 1.750 33.420 3.075 33.250 3.075 33.250 0.350 33.420 0.350 ;
      POLYGON 32.585 3.075 32.290 3.075 32.290 2.745 32.415 2.745 32.415 0.680 32.290 0.680 32.290 0.350 32.585 0.350 ;
      RECT 25.620 2.690 25.790 3.075 ;
      RECT 31.355 2.745 31.525 3.075 ;
      RECT 30.875 2.745 31.045 3.075 ;
      POLYGON 30.590 0.680 30.325 0.680 30.325 0.850 32.245 0.850 32.245 1.630 32.075 1.630 32.075 1.020 30.325 1.020 30.325 2.745 30.590 2.745 30.590 3.075 29.890 3.075 29.890 2.745 30.155 2.745 30.155 0.680 29.890 0.680 29.890 0.350 30.590 0.350 ;
      RECT 29.435 2.690 29.605 3.075 ;
      POLYGON 26.245 0.680 26.145 0.680 26.145 0.850 29.845 0.850 29.845 2.490 29.675 2.490 29.675 1.020 26.145 1.020 26.145 2.745 26.245 2.745 26.245 3.075 25.975 3.075 25.975 0.350 26.245 0.350 ;
      RECT 27.515 2.690 27.685 3.075 ;
      RECT 26.555 2.745 26.725 3.075 ;
      RECT 32.795 1.300 32.965 2.490 ;
      RECT 25.595 1.300 25.765 2.490 ;
      RECT 28.235 1.210 28.405 2.490 ;
      RECT 28.715 1.300 28.885 2.120 ;
      POLYGON 26.485 1.950 26.725 1.950 26.725 2.120 26.315 2.120 26.315 1.210 26.485 1.210 ;
      POLYGON 31.285 2.120 30.875 2.120 30.875 1.950 31.115 1.950 31.115 1.300 31.285 1.300 ;
      POLYGON 27.445 2.120 27.275 2.120 27.275 1.630 26.795 1.630 26.795 1.300 27.445 1.300 ;
      RECT 31.595 1.300 31.765 1.750 ;
      RECT 29.195 1.300 29.365 1.750 ;
      RECT 27.755 1.210 27.925 1.750 ;
      RECT 30.635 1.210 30.805 1.630 ;
      RECT 28.475 0.350 28.645 0.680 ;
      RECT 29.435 0.350 29.605 0.680 ;
      RECT 26.555 0.350 26.725 0.680 ;
      RECT 31.355 0.350 31.525 0.680 ;
      POLYGON 33.600 0.085 32.990 0.085 32.990 0.680 32.820 0.680 32.820 0.085 32.005 0.085 32.005 0.680 31.835 0.680 31.835 0.085 29.125 0.085 29.125 0.680 28.955 0.680 28.955 0.085 28.165 0.085 28.165 0.680 27.995 0.680 27.995 0.085 27.205 0.085 27.205 0.680 27.035 0.680 27.035 0.085 25.440 0.085 25.440 -0.085 33.600 -0.085 ;
      RECT 30.875 0.350 31.045 0.680 ;
      RECT 27.515 0.350 27.685 0.680 ;
      RECT 25.620 0.350 25.790 0.680 ;
      POLYGON 35.365 3.245 36.155 3.245 36.155 2.745 36.325 2.745 36.325 3.245 37.115 3.245 37.115 2.745 37.285 2.745 37.285 3.245 39.995 3.245 39.995 2.745 40.165 2.745 40.165 3.245 40.980 3.245 40.980 2.745 41.150 2.745 41.150 3.245 41.760 3.245 41.760 3.415 33.600 3.415 33.600 3.245 35.195 3.245 35.195 2.745 35.365 2.745 ;
      RECT 36.635 2.690 36.805 3.075 ;
      POLYGON 41.580 1.580 41.605 1.580 41.605 1.750 41.580 1.750 41.580 3.075 41.410 3.075 41.410 0.350 41.580 0.350 ;
      POLYGON 40.745 3.075 40.450 3.075 40.450 2.745 40.575 2.745 40.575 0.680 40.450 0.680 40.450 0.350 40.745 0.350 ;
      RECT 33.780 2.690 33.950 3.075 ;
      RECT 39.515 2.745 39.685 3.075 ;
      RECT 39.035 2.745 39.205 3.075 ;
      POLYGON 38.750 0.680 38.485 0.680 38.485 0.850 40.405 0.850 40.405 1.630 40.235 1.630 40.235 1.020 38.485 1.020 38.485 2.745 38.750 2.745 38.750 3.075 38.050 3.075 38.050 2.745 38.315 2.745 38.315 0.680 38.050 0.680 38.050 0.350 38.750 0.350 ;
      RECT 37.595 2.690 37.765 3.075 ;
      POLYGON 34.405 0.680 34.305 0.680 34.305 0.850 38.005 0.850 38.005 2.490 37.835 2.490 37.835 1.020 34.305 1.020 34.305 2.745 34.405 2.745 34.405 3.075 34.135 3.075 34.135 0.350 34.405 0.350 ;
      RECT 35.675 2.690 35.845 3.075 ;
      RECT 34.715 2.745 34.885 3.075 ;
      RECT 40.955 1.300 41.125 2.490 ;
      RECT 33.755 1.300 33.925 2.490 ;
      RECT 36.395 1.210 36.565 2.490 ;
      RECT 36.875 1.300 37.045 2.120 ;
      POLYGON 34.645 1.950 34.885 1.950 34.885 2.120 34.475 2.120 34.475 1.210 34.645 1.210 ;
      POLYGON 39.445 2.120 39.035 2.120 39.035 1.950 39.275 1.950 39.275 1.300 39.445 1.300 ;
      POLYGON 35.605 2.120 35.435 2.120 35.435 1.630 34.955 1.630 34.955 1.300 35.605 1.300 ;
      RECT 39.755 1.300 39.925 1.750 ;
      RECT 37.355 1.300 37.525 1.750 ;
      RECT 35.915 1.210 36.085 1.750 ;
      RECT 38.795 1.210 38.965 1.630 ;
      RECT 36.635 0.350 36.805 0.680 ;
      RECT 37.595 0.350 37.765 0.680 ;
      RECT 34.715 0.350 34.885 0.680 ;
      RECT 39.515 0.350 39.685 0.680 ;
      POLYGON 41.760 0.085 41.150 0.085 41.150 0.680 40.980 0.680 40.980 0.085 40.165 0.085 40.165 0.680 39.995 0.680 39.995 0.085 37.285 0.085 37.285 0.680 37.115 0.680 37.115 0.085 36.325 0.085 36.325 0.680 36.155 0.680 36.155 0.085 35.365 0.085 35.365 0.680 35.195 0.680 35.195 0.085 33.600 0.085 33.600 -0.085 41.760 -0.085 ;
      RECT 39.035 0.350 39.205 0.680 ;
      RECT 35.675 0.350 35.845 0.680 ;
      RECT 33.780 0.350 33.950 0.680 ;
      POLYGON 43.525 3.245 44.315 3.245 44.315 2.745 44.485 2.745 44.485 3.245 45.275 3.245 45.275 2.745 45.445 2.745 45.445 3.245 48.155 3.245 48.155 2.745 48.325 2.745 48.325 3.245 49.140 3.245 49.140 2.745 49.310 2.745 49.310 3.245 49.920 3.245 49.920 3.415 41.760 3.415 41.760 3.245 43.355 3.245 43.355 2.745 43.525 2.745 ;
      RECT 44.795 2.690 44.965 3.075 ;
      POLYGON 49.740 1.580 49.765 1.580 49.765 1.750 49.740 1.750 49.740 3.075 49.570 3.075 49.570 0.350 49.740 0.350 ;
      POLYGON 48.905 3.075 48.610 3.075 48.610 2.745 48.735 2.745 48.735 0.680 48.610 0.680 48.610 0.350 48.905 0.350 ;
      RECT 41.940 2.690 42.110 3.075 ;
      RECT 47.675 2.745 47.845 3.075 ;
      RECT 47.195 2.745 47.365 3.075 ;
      POLYGON 46.910 0.680 46.645 0.680 46.645 0.850 48.565 0.850 48.565 1.630 48.395 1.630 48.395 1.020 46.645 1.020 46.645 2.745 46.910 2.745 46.910 3.075 46.210 3.075 46.210 2.745 46.475 2.745 46.475 0.680 46.210 0.680 46.210 0.350 46.910 0.350 ;
      RECT 45.755 2.690 45.925 3.075 ;
      POLYGON 42.565 0.680 42.465 0.680 42.465 0.850 46.165 0.850 46.165 2.490 45.995 2.490 45.995 1.020 42.465 1.020 42.465 2.745 42.565 2.745 42.565 3.075 42.295 3.075 42.295 0.350 42.565 0.350 ;
      RECT 43.835 2.690 44.005 3.075 ;
      RECT 42.875 2.745 43.045 3.075 ;
      RECT 49.115 1.300 49.285 2.490 ;
      RECT 41.915 1.300 42.085 2.490 ;
      RECT 44.555 1.210 44.725 2.490 ;
      RECT 45.035 1.300 45.205 2.120 ;
      POLYGON 42.805 1.950 43.045 1.950 43.045 2.120 42.635 2.120 42.635 1.210 42.805 1.210 ;
      POLYGON 47.605 2.120 47.195 2.120 47.195 1.950 47.435 1.950 47.435 1.300 47.605 1.300 ;
      POLYGON 43.765 2.120 43.595 2.120 43.595 1.630 43.115 1.630 43.115 1.300 43.765 1.300 ;
      RECT 47.915 1.300 48.085 1.750 ;
      RECT 45.515 1.300 45.685 1.750 ;
      RECT 44.075 1.210 44.245 1.750 ;
      RECT 46.955 1.210 47.125 1.630 ;
      RECT 44.795 0.350 44.965 0.680 ;
      RECT 45.755 0.350 45.925 0.680 ;
      RECT 42.875 0.350 43.045 0.680 ;
      RECT 47.675 0.350 47.845 0.680 ;
      POLYGON 49.920 0.085 49.310 0.085 49.310 0.680 49.140 0.680 49.140 0.085 48.325 0.085 48.325 0.680 48.155 0.680 48.155 0.085 45.445 0.085 45.445 0.680 45.275 0.680 45.275 0.085 44.485 0.085 44.485 0.680 44.315 0.680 44.315 0.085 43.525 0.085 43.525 0.680 43.355 0.680 43.355 0.085 41.760 0.085 41.760 -0.085 49.920 -0.085 ;
      RECT 47.195 0.350 47.365 0.680 ;
      RECT 43.835 0.350 44.005 0.680 ;
      RECT 41.940 0.350 42.110 0.680 ;
      POLYGON 50.245 3.245 50.400 3.245 50.400 3.415 49.920 3.415 49.920 3.245 50.075 3.245 50.075 2.305 50.245 2.305 ;
      POLYGON 50.400 0.085 50.245 0.085 50.245 1.025 50.075 1.025 50.075 0.085 49.920 0.085 49.920 -0.085 50.400 -0.085 ;
      POLYGON 52.165 3.245 52.955 3.245 52.955 2.745 53.125 2.745 53.125 3.245 53.915 3.245 53.915 2.745 54.085 2.745 54.085 3.245 56.795 3.245 56.795 2.745 56.965 2.745 56.965 3.245 57.780 3.245 57.780 2.745 57.950 2.745 57.950 3.245 58.560 3.245 58.560 3.415 50.400 3.415 50.400 3.245 51.995 3.245 51.995 2.745 52.165 2.745 ;
      RECT 53.435 2.690 53.605 3.075 ;
      POLYGON 58.380 1.580 58.405 1.580 58.405 1.750 58.380 1.750 58.380 3.075 58.210 3.075 58.210 0.350 58.380 0.350 ;
      POLYGON 57.545 3.075 57.250 3.075 57.250 2.745 57.375 2.745 57.375 0.680 57.250 0.680 57.250 0.350 57.545 0.350 ;
      RECT 50.580 2.690 50.750 3.075 ;
      RECT 56.315 2.745 56.485 3.075 ;
      RECT 55.835 2.745 56.005 3.075 ;
      POLYGON 55.550 0.680 55.285 0.680 55.285 0.850 57.205 0.850 57.205 1.630 57.035 1.630 57.035 1.020 55.285 1.020 55.285 2.745 55.550 2.745 55.550 3.075 54.850 3.075 54.850 2.745 55.115 2.745 55.115 0.680 54.850 0.680 54.850 0.350 55.550 0.350 ;
      RECT 54.395 2.690 54.565 3.075 ;
      POLYGON 51.205 0.680 51.105 0.680 51.105 0.850 54.805 0.850 54.805 2.490 54.635 2.490 54.635 1.020 51.105 1.020 51.105 2.745 51.205 2.745 51.205 3.075 50.935 3.075 50.935 0.350 51.205 0.350 ;
      RECT 52.475 2.690 52.645 3.075 ;
      RECT 51.515 2.745 51.685 3.075 ;
      RECT 57.755 1.300 57.925 2.490 ;
      RECT 50.555 1.300 50.725 2.490 ;
      RECT 53.195 1.210 53.365 2.490 ;
      RECT 53.675 1.300 53.845 2.120 ;
      POLYGON 51.445 1.950 51.685 1.950 51.685 2.120 51.275 2.120 51.275 1.210 51.445 1.210 ;
      POLYGON 56.245 2.120 55.835 2.120 55.835 1.950 56.075 1.950 56.075 1.300 56.245 1.300 ;
      POLYGON 52.405 2.120 52.235 2.120 52.235 1.630 51.755 1.630 51.755 1.300 52.405 1.300 ;
      RECT 56.555 1.300 56.725 1.750 ;
      RECT 54.155 1.300 54.325 1.750 ;
      RECT 52.715 1.210 52.885 1.750 ;
      RECT 55.595 1.210 55.765 1.630 ;
      RECT 53.435 0.350 53.605 0.680 ;
      RECT 54.395 0.350 54.565 0.680 ;
      RECT 51.515 0.350 51.685 0.680 ;
      RECT 56.315 0.350 56.485 0.680 ;
      POLYGON 58.560 0.085 57.950 0.085 57.950 0.680 57.780 0.680 57.780 0.085 56.965 0.085 56.965 0.680 56.795 0.680 56.795 0.085 54.085 0.085 54.085 0.680 53.915 0.680 53.915 0.085 53.125 0.085 53.125 0.680 52.955 0.680 52.955 0.085 52.165 0.085 52.165 0.680 51.995 0.680 51.995 0.085 50.400 0.085 50.400 -0.085 58.560 -0.085 ;
      RECT 55.835 0.350 56.005 0.680 ;
      RECT 52.475 0.350 52.645 0.680 ;
      RECT 50.580 0.350 50.750 0.680 ;
      POLYGON 60.325 3.245 61.115 3.245 61.115 2.745 61.285 2.745 61.285 3.245 62.075 3.245 62.075 2.745 62.245 2.745 62.245 3.245 64.955 3.245 64.955 2.745 65.125 2.745 65.125 3.245 65.940 3.245 65.940 2.745 66.110 2.745 66.110 3.245 66.720 3.245 66.720 3.415 58.560 3.415 58.560 3.245 60.155 3.245 60.155 2.745 60.325 2.745 ;
      RECT 61.595 2.690 61.765 3.075 ;
      POLYGON 66.540 1.580 66.565 1.580 66.565 1.750 66.540 1.750 66.540 3.075 66.370 3.075 66.370 0.350 66.540 0.350 ;
      POLYGON 65.705 3.075 65.410 3.075 65.410 2.745 65.535 2.745 65.535 0.680 65.410 0.680 65.410 0.350 65.705 0.350 ;
      RECT 58.740 2.690 58.910 3.075 ;
      RECT 64.475 2.745 64.645 3.075 ;
      RECT 63.995 2.745 64.165 3.075 ;
      POLYGON 63.710 0.680 63.445 0.680 63.445 0.850 65.365 0.850 65.365 1.630 65.195 1.630 65.195 1.020 63.445 1.020 63.445 2.745 63.710 2.745 63.710 3.075 63.010 3.075 63.010 2.745 63.275 2.745 63.275 0.680 63.010 0.680 63.010 0.350 63.710 0.350 ;
      RECT 62.555 2.690 62.725 3.075 ;
      POLYGON 59.365 0.680 59.265 0.680 59.265 0.850 62.965 0.850 62.965 2.490 62.795 2.490 62.795 1.020 59.265 1.020 59.265 2.745 59.365 2.745 59.365 3.075 59.095 3.075 59.095 0.350 59.365 0.350 ;
      RECT 60.635 2.690 60.805 3.075 ;
      RECT 59.675 2.745 59.845 3.075 ;
      RECT 65.915 1.300 66.085 2.490 ;
      RECT 58.715 1.300 58.885 2.490 ;
      RECT 61.355 1.210 61.525 2.490 ;
      RECT 61.835 1.300 62.005 2.120 ;
      POLYGON 59.605 1.950 59.845 1.950 59.845 2.120 59.435 2.120 59.435 1.210 59.605 1.210 ;
      POLYGON 64.405 2.120 63.995 2.120 63.995 1.950 64.235 1.950 64.235 1.300 64.405 1.300 ;
      POLYGON 60.565 2.120 60.395 2.120 60.395 1.630 59.915 1.630 59.915 1.300 60.565 1.300 ;
      RECT 64.715 1.300 64.885 1.750 ;
      RECT 62.315 1.300 62.485 1.750 ;
      RECT 60.875 1.210 61.045 1.750 ;
      RECT 63.755 1.210 63.925 1.630 ;
      RECT 61.595 0.350 61.765 0.680 ;
      RECT 62.555 0.350 62.725 0.680 ;
      RECT 59.675 0.350 59.845 0.680 ;
      RECT 64.475 0.350 64.645 0.680 ;
      POLYGON 66.720 0.085 66.110 0.085 66.110 0.680 65.940 0.680 65.940 0.085 65.125 0.085 65.125 0.680 64.955 0.680 64.955 0.085 62.245 0.085 62.245 0.680 62.075 0.680 62.075 0.085 61.285 0.085 61.285 0.680 61.115 0.680 61.115 0.085 60.325 0.085 60.325 0.680 60.155 0.680 60.155 0.085 58.560 0.085 58.560 -0.085 66.720 -0.085 ;
      RECT 63.995 0.350 64.165 0.680 ;
      RECT 60.635 0.350 60.805 0.680 ;
      RECT 58.740 0.350 58.910 0.680 ;
      POLYGON 67.045 3.245 67.200 3.245 67.200 3.415 66.720 3.415 66.720 3.245 66.875 3.245 66.875 2.305 67.045 2.305 ;
      POLYGON 67.200 0.085 67.045 0.085 67.045 1.025 66.875 1.025 66.875 0.085 66.720 0.085 66.720 -0.085 67.200 -0.085 ;
    LAYER met1 ;
      RECT 22.160 1.905 22.480 2.165 ;
      RECT 1.520 1.905 1.840 2.165 ;
      RECT 59.600 1.905 59.920 2.165 ;
      RECT 55.760 1.905 56.080 2.165 ;
      RECT 5.840 1.905 6.160 2.165 ;
      RECT 63.920 1.905 64.240 2.165 ;
      RECT 9.680 1.905 10.000 2.165 ;
      RECT 14.000 1.905 14.320 2.165 ;
      RECT 51.440 1.905 51.760 2.165 ;
      RECT 47.120 1.905 47.440 2.165 ;
      RECT 26.480 1.905 26.800 2.165 ;
      RECT 42.800 1.905 43.120 2.165 ;
      RECT 30.800 1.905 31.120 2.165 ;
      RECT 34.640 1.905 34.960 2.165 ;
      RECT 38.960 1.905 39.280 2.165 ;
      RECT 17.840 1.905 18.160 2.165 ;
      RECT 33.215 1.550 33.985 1.780 ;
      RECT 41.375 1.550 42.145 1.780 ;
      RECT 24.575 1.550 25.825 1.780 ;
      RECT 58.175 1.550 58.945 1.780 ;
      RECT 16.415 1.550 17.185 1.780 ;
      RECT 8.255 1.550 9.025 1.780 ;
      RECT 49.535 1.550 50.785 1.780 ;
      RECT 32.240 0.425 32.560 0.685 ;
      RECT 23.600 0.425 23.920 0.685 ;
      RECT 40.400 0.425 40.720 0.685 ;
      RECT 15.440 0.425 15.760 0.685 ;
      RECT 48.560 0.425 48.880 0.685 ;
      RECT 7.280 0.425 7.600 0.685 ;
      RECT 65.360 0.425 65.680 0.685 ;
      RECT 57.200 0.425 57.520 0.685 ;
      POLYGON 3.745 2.705 4.415 2.705 4.415 2.660 4.705 2.660 4.705 2.890 4.415 2.890 4.415 2.845 3.745 2.845 3.745 2.890 3.455 2.890 3.455 2.660 3.745 2.660 ;
      POLYGON 0.890 2.705 2.495 2.705 2.495 2.660 2.785 2.660 2.785 2.890 2.495 2.890 2.495 2.845 0.890 2.845 0.890 2.890 0.600 2.890 0.600 2.660 0.890 2.660 ;
      POLYGON 0.865 2.335 3.215 2.335 3.215 2.290 3.505 2.290 3.505 2.520 3.215 2.520 3.215 2.475 0.865 2.475 0.865 2.520 0.575 2.520 0.575 2.290 0.865 2.290 ;
      POLYGON 4.945 2.335 7.775 2.335 7.775 2.290 8.065 2.290 8.065 2.520 7.775 2.520 7.775 2.475 4.945 2.475 4.945 2.520 4.655 2.520 4.655 2.290 4.945 2.290 ;
      POLYGON 2.545 1.965 3.695 1.965 3.695 1.920 3.985 1.920 3.985 1.965 5.855 1.965 5.855 1.920 6.145 1.920 6.145 2.150 5.855 2.150 5.855 2.105 3.985 2.105 3.985 2.150 3.695 2.150 3.695 2.105 2.545 2.105 2.545 2.150 2.255 2.150 2.255 1.920 2.545 1.920 ;
      POLYGON 3.025 1.595 4.175 1.595 4.175 1.550 4.465 1.550 4.465 1.595 6.575 1.595 6.575 1.550 6.865 1.550 6.865 1.780 6.575 1.780 6.575 1.735 4.465 1.735 4.465 1.780 4.175 1.780 4.175 1.735 3.025 1.735 3.025 1.780 2.735 1.780 2.735 1.550 3.025 1.550 ;
      POLYGON 3.505 1.225 5.615 1.225 5.615 1.180 5.905 1.180 5.905 1.410 5.615 1.410 5.615 1.365 3.505 1.365 3.505 1.410 3.215 1.410 3.215 1.180 3.505 1.180 ;
      POLYGON 1.585 1.225 2.735 1.225 2.735 1.180 3.025 1.180 3.025 1.410 2.735 1.410 2.735 1.365 1.585 1.365 1.585 1.410 1.295 1.410 1.295 1.180 1.585 1.180 ;
      POLYGON 0.890 0.485 2.495 0.485 2.495 0.440 2.785 0.440 2.785 0.670 2.495 0.670 2.495 0.625 0.890 0.625 0.890 0.670 0.600 0.670 0.600 0.440 0.890 0.440 ;
      POLYGON 3.745 0.485 4.415 0.485 4.415 0.440 4.705 0.440 4.705 0.670 4.415 0.670 4.415 0.625 3.745 0.625 3.745 0.670 3.455 0.670 3.455 0.440 3.745 0.440 ;
      POLYGON 11.905 2.705 12.575 2.705 12.575 2.660 12.865 2.660 12.865 2.890 12.575 2.890 12.575 2.845 11.905 2.845 11.905 2.890 11.615 2.890 11.615 2.660 11.905 2.660 ;
      POLYGON 9.050 2.705 10.655 2.705 10.655 2.660 10.945 2.660 10.945 2.890 10.655 2.890 10.655 2.845 9.050 2.845 9.050 2.890 8.760 2.890 8.760 2.660 9.050 2.660 ;
      POLYGON 9.025 2.335 11.375 2.335 11.375 2.290 11.665 2.290 11.665 2.520 11.375 2.520 11.375 2.475 9.025 2.475 9.025 2.520 8.735 2.520 8.735 2.290 9.025 2.290 ;
      POLYGON 13.105 2.335 15.935 2.335 15.935 2.290 16.225 2.290 16.225 2.520 15.935 2.520 15.935 2.475 13.105 2.475 13.105 2.520 12.815 2.520 12.815 2.290 13.105 2.290 ;
      POLYGON 10.705 1.965 11.855 1.965 11.855 1.920 12.145 1.920 12.145 1.965 14.015 1.965 14.015 1.920 14.305 1.920 14.305 2.150 14.015 2.150 14.015 2.105 12.145 2.105 12.145 2.150 11.855 2.150 11.855 2.105 10.705 2.105 10.705 2.150 10.415 2.150 10.415 1.920 10.705 1.920 ;
      POLYGON 11.185 1.595 12.335 1.595 12.335 1.550 12.625 1.550 12.625 1.595 14.735 1.595 14.735 1.550 15.025 1.550 15.025 1.780 14.735 1.780 14.735 1.735 12.625 1.735 12.625 1.780 12.335 1.780 12.335 1.735 11.185 1.735 11.185 1.780 10.895 1.780 10.895 1.550 11.185 1.550 ;
      POLYGON 11.665 1.225 13.775 1.225 13.775 1.180 14.065 1.180 14.065 1.410 13.775 1.410 13.775 1.365 11.665 1.365 11.665 1.410 11.375 1.410 11.375 1.180 11.665 1.180 ;
      POLYGON 9.745 1.225 10.895 1.225 10.895 1.180 11.185 1.180 11.185 1.410 10.895 1.410 10.895 1.365 9.745 1.365 9.745 1.410 9.455 1.410 9.455 1.180 9.745 1.180 ;
      POLYGON 9.050 0.485 10.655 0.485 10.655 0.440 10.945 0.440 10.945 0.670 10.655 0.670 10.655 0.625 9.050 0.625 9.050 0.670 8.760 0.670 8.760 0.440 9.050 0.440 ;
      POLYGON 11.905 0.485 12.575 0.485 12.575 0.440 12.865 0.440 12.865 0.670 12.575 0.670 12.575 0.625 11.905 0.625 11.905 0.670 11.615 0.670 11.615 0.440 11.905 0.440 ;
      POLYGON 20.065 2.705 20.735 2.705 20.735 2.660 21.025 2.660 21.025 2.890 20.735 2.890 20.735 2.845 20.065 2.845 20.065 2.890 19.775 2.890 19.775 2.660 20.065 2.660 ;
      POLYGON 17.210 2.705 18.815 2.705 18.815 2.660 19.105 2.660 19.105 2.890 18.815 2.890 18.815 2.845 17.210 2.845 17.210 2.890 16.920 2.890 16.920 2.660 17.210 2.660 ;
      POLYGON 17.185 2.335 19.535 2.335 19.535 2.290 19.825 2.290 19.825 2.520 19.535 2.520 19.535 2.475 17.185 2.475 17.185 2.520 16.895 2.520 16.895 2.290 17.185 2.290 ;
      POLYGON 21.265 2.335 24.095 2.335 24.095 2.290 24.385 2.290 24.385 2.520 24.095 2.520 24.095 2.475 21.265 2.475 21.265 2.520 20.975 2.520 20.975 2.290 21.265 2.290 ;
      POLYGON 18.865 1.965 20.015 1.965 20.015 1.920 20.305 1.920 20.305 1.965 22.175 1.965 22.175 1.920 22.465 1.920 22.465 2.150 22.175 2.150 22.175 2.105 20.305 2.105 20.305 2.150 20.015 2.150 20.015 2.105 18.865 2.105 18.865 2.150 18.575 2.150 18.575 1.920 18.865 1.920 ;
      POLYGON 19.345 1.595 20.495 1.595 20.495 1.550 20.785 1.550 20.785 1.595 22.895 1.595 22.895 1.550 23.185 1.550 23.185 1.780 22.895 1.780 22.895 1.735 20.785 1.735 20.785 1.780 20.495 1.780 20.495 1.735 19.345 1.735 19.345 1.780 19.055 1.780 19.055 1.550 19.345 1.550 ;
      POLYGON 19.825 1.225 21.935 1.225 21.935 1.180 22.225 1.180 22.225 1.410 21.935 1.410 21.935 1.365 19.825 1.365 19.825 1.410 19.535 1.410 19.535 1.180 19.825 1.180 ;
      POLYGON 17.905 1.225 19.055 1.225 19.055 1.180 19.345 1.180 19.345 1.410 19.055 1.410 19.055 1.365 17.905 1.365 17.905 1.410 17.615 1.410 17.615 1.180 17.905 1.180 ;
      POLYGON 17.210 0.485 18.815 0.485 18.815 0.440 19.105 0.440 19.105 0.670 18.815 0.670 18.815 0.625 17.210 0.625 17.210 0.670 16.920 0.670 16.920 0.440 17.210 0.440 ;
      POLYGON 20.065 0.485 20.735 0.485 20.735 0.440 21.025 0.440 21.025 0.670 20.735 0.670 20.735 0.625 20.065 0.625 20.065 0.670 19.775 0.670 19.775 0.440 20.065 0.440 ;
      POLYGON 28.705 2.705 29.375 2.705 29.375 2.660 29.665 2.660 29.665 2.890 29.375 2.890 29.375 2.845 28.705 2.845 28.705 2.890 28.415 2.890 28.415 2.660 28.705 2.660 ;
      POLYGON 25.850 2.705 27.455 2.705 27.455 2.660 27.745 2.660 27.745 2.890 27.455 2.890 27.455 2.845 25.850 2.845 25.850 2.890 25.560 2.890 25.560 2.660 25.850 2.660 ;
      POLYGON 25.825 2.335 28.175 2.335 28.175 2.290 28.465 2.290 28.465 2.520 28.175 2.520 28.175 2.475 25.825 2.475 25.825 2.520 25.535 2.520 25.535 2.290 25.825 2.290 ;
      POLYGON 29.905 2.335 32.735 2.335 32.735 2.290 33.025 2.290 33.025 2.520 32.735 2.520 32.735 2.475 29.905 2.475 29.905 2.520 29.615 2.520 29.615 2.290 29.905 2.290 ;
      POLYGON 27.505 1.965 28.655 1.965 28.655 1.920 28.945 1.920 28.945 1.965 30.815 1.965 30.815 1.920 31.105 1.920 31.105 2.150 30.815 2.150 30.815 2.105 28.945 2.105 28.945 2.150 28.655 2.150 28.655 2.105 27.505 2.105 27.505 2.150 27.215 2.150 27.215 1.920 27.505 1.920 ;
      POLYGON 27.985 1.595 29.135 1.595 29.135 1.550 29.425 1.550 29.425 1.595 31.535 1.595 31.535 1.550 31.825 1.550 31.825 1.780 31.535 1.780 31.535 1.735 29.425 1.735 29.425 1.780 29.135 1.780 29.135 1.735 27.985 1.735 27.985 1.780 27.695 1.780 27.695 1.550 27.985 1.550 ;
      POLYGON 28.465 1.225 30.575 1.225 30.575 1.180 30.865 1.180 30.865 1.410 30.575 1.410 30.575 1.365 28.465 1.365 28.465 1.410 28.175 1.410 28.175 1.180 28.465 1.180 ;
      POLYGON 26.545 1.225 27.695 1.225 27.695 1.180 27.985 1.180 27.985 1.410 27.695 1.410 27.695 1.365 26.545 1.365 26.545 1.410 26.255 1.410 26.255 1.180 26.545 1.180 ;
      POLYGON 25.850 0.485 27.455 0.485 27.455 0.440 27.745 0.440 27.745 0.670 27.455 0.670 27.455 0.625 25.850 0.625 25.850 0.670 25.560 0.670 25.560 0.440 25.850 0.440 ;
      POLYGON 28.705 0.485 29.375 0.485 29.375 0.440 29.665 0.440 29.665 0.670 29.375 0.670 29.375 0.625 28.705 0.625 28.705 0.670 28.415 0.670 28.415 0.440 28.705 0.440 ;
      POLYGON 36.865 2.705 37.535 2.705 37.535 2.660 37.825 2.660 37.825 2.890 37.535 2.890 37.535 2.845 36.865 2.845 36.865 2.890 36.575 2.890 36.575 2.660 36.865 2.660 ;
      POLYGON 34.010 2.705 35.615 2.705 35.615 2.660 35.905 2.660 35.905 2.890 35.615 2.890 35.615 2.845 34.010 2.845 34.010 2.890 33.720 2.890 33.720 2.660 34.010 2.660 ;
      POLYGON 33.985 2.335 36.335 2.335 36.335 2.290 36.625 2.290 36.625 2.520 36.335 2.520 36.335 2.475 33.985 2.475 33.985 2.520 33.695 2.520 33.695 2.290 33.985 2.290 ;
      POLYGON 38.065 2.335 40.895 2.335 40.895 2.290 41.185 2.290 41.185 2.520 40.895 2.520 40.895 2.475 38.065 2.475 38.065 2.520 37.775 2.520 37.775 2.290 38.065 2.290 ;
      POLYGON 35.665 1.965 36.815 1.965 36.815 1.920 37.105 1.920 37.105 1.965 38.975 1.965 38.975 1.920 39.265 1.920 39.265 2.150 38.975 2.150 38.975 2.105 37.105 2.105 37.105 2.150 36.815 2.150 36.815 2.105 35.665 2.105 35.665 2.150 35.375 2.150 35.375 1.920 35.665 1.920 ;
      POLYGON 36.145 1.595 37.295 1.595 37.295 1.550 37.585 1.550 37.585 1.595 39.695 1.595 39.695 1.550 39.985 1.550 39.985 1.780 39.695 1.780 39.695 1.735 37.585 1.735 37.585 1.780 37.295 1.780 37.295 1.735 36.145 1.735 36.145 1.780 35.855 1.780 35.855 1.550 36.145 1.550 ;
      POLYGON 36.625 1.225 38.735 1.225 38.735 1.180 39.025 1.180 39.025 1.410 38.735 1.410 38.735 1.365 36.625 1.365 36.625 1.410 36.335 1.410 36.335 1.180 36.625 1.180 ;
      POLYGON 34.705 1.225 35.855 1.225 35.855 1.180 36.145 1.180 36.145 1.410 35.855 1.410 35.855 1.365 34.705 1.365 34.705 1.410 34.415 1.410 34.415 1.180 34.705 1.180 ;
      POLYGON 34.010 0.485 35.615 0.485 35.615 0.440 35.905 0.440 35.905 0.670 35.615 0.670 35.615 0.625 34.010 0.625 34.010 0.670 33.720 0.670 33.720 0.440 34.010 0.440 ;
      POLYGON 36.865 0.485 37.535 0.485 37.535 0.440 37.825 0.440 37.825 0.670 37.535 0.670 37.535 0.625 36.865 0.625 36.865 0.670 36.575 0.670 36.575 0.440 36.865 0.440 ;
      POLYGON 45.025 2.705 45.695 2.705 45.695 2.660 45.985 2.660 45.985 2.890 45.695 2.890 45.695 2.845 45.025 2.845 45.025 2.890 44.735 2.890 44.735 2.660 45.025 2.660 ;
      POLYGON 42.170 2.705 43.775 2.705 43.775 2.660 44.065 2.660 44.065 2.890 43.775 2.890 43.775 2.845 42.170 2.845 42.170 2.890 41.880 2.890 41.880 2.660 42.170 2.660 ;
      POLYGON 42.145 2.335 44.495 2.335 44.495 2.290 44.785 2.290 44.785 2.520 44.495 2.520 44.495 2.475 42.145 2.475 42.145 2.520 41.855 2.520 41.855 2.290 42.145 2.290 ;
      POLYGON 46.225 2.335 49.055 2.335 49.055 2.290 49.345 2.290 49.345 2.520 49.055 2.520 49.055 2.475 46.225 2.475 46.225 2.520 45.935 2.520 45.935 2.290 46.225 2.290 ;
      POLYGON 43.825 1.965 44.975 1.965 44.975 1.920 45.265 1.920 45.265 1.965 47.135 1.965 47.135 1.920 47.425 1.920 47.425 2.150 47.135 2.150 47.135 2.105 45.265 2.105 45.265 2.150 44.975 2.150 44.975 2.105 43.825 2.105 43.825 2.150 43.535 2.150 43.535 1.920 43.825 1.920 ;
      POLYGON 44.305 1.595 45.455 1.595 45.455 1.550 45.745 1.550 45.745 1.595 47.855 1.595 47.855 1.550 48.145 1.550 48.145 1.780 47.855 1.780 47.855 1.735 45.745 1.735 45.745 1.780 45.455 1.780 45.455 1.735 44.305 1.735 44.305 1.780 44.015 1.780 44.015 1.550 44.305 1.550 ;
      POLYGON 44.785 1.225 46.895 1.225 46.895 1.180 47.185 1.180 47.185 1.410 46.895 1.410 46.895 1.365 44.785 1.365 44.785 1.410 44.495 1.410 44.495 1.180 44.785 1.180 ;
      POLYGON 42.865 1.225 44.015 1.225 44.015 1.180 44.305 1.180 44.305 1.410 44.015 1.410 44.015 1.365 42.865 1.365 42.865 1.410 42.575 1.410 42.575 1.180 42.865 1.180 ;
      POLYGON 42.170 0.485 43.775 0.485 43.775 0.440 44.065 0.440 44.065 0.670 43.775 0.670 43.775 0.625 42.170 0.625 42.170 0.670 41.880 0.670 41.880 0.440 42.170 0.440 ;
      POLYGON 45.025 0.485 45.695 0.485 45.695 0.440 45.985 0.440 45.985 0.670 45.695 0.670 45.695 0.625 45.025 0.625 45.025 0.670 44.735 0.670 44.735 0.440 45.025 0.440 ;
      POLYGON 53.665 2.705 54.335 2.705 54.335 2.660 54.625 2.660 54.625 2.890 54.335 2.890 54.335 2.845 53.665 2.845 53.665 2.890 53.375 2.890 53.375 2.660 53.665 2.660 ;
      POLYGON 50.810 2.705 52.415 2.705 52.415 2.660 52.705 2.660 52.705 2.890 52.415 2.890 52.415 2.845 50.810 2.845 50.810 2.890 50.520 2.890 50.520 2.660 50.810 2.660 ;
      POLYGON 50.785 2.335 53.135 2.335 53.135 2.290 53.425 2.290 53.425 2.520 53.135 2.520 53.135 2.475 50.785 2.475 50.785 2.520 50.495 2.520 50.495 2.290 50.785 2.290 ;
      POLYGON 54.865 2.335 57.695 2.335 57.695 2.290 57.985 2.290 57.985 2.520 57.695 2.520 57.695 2.475 54.865 2.475 54.865 2.520 54.575 2.520 54.575 2.290 54.865 2.290 ;
      POLYGON 52.465 1.965 53.615 1.965 53.615 1.920 53.905 1.920 53.905 1.965 55.775 1.965 55.775 1.920 56.065 1.920 56.065 2.150 55.775 2.150 55.775 2.105 53.905 2.105 53.905 2.150 53.615 2.150 53.615 2.105 52.465 2.105 52.465 2.150 52.175 2.150 52.175 1.920 52.465 1.920 ;
      POLYGON 52.945 1.595 54.095 1.595 54.095 1.550 54.385 1.550 54.385 1.595 56.495 1.595 56.495 1.550 56.785 1.550 56.785 1.780 56.495 1.780 56.495 1.735 54.385 1.735 54.385 1.780 54.095 1.780 54.095 1.735 52.945 1.735 52.945 1.780 52.655 1.780 52.655 1.550 52.945 1.550 ;
      POLYGON 53.425 1.225 55.535 1.225 55.535 1.180 55.825 1.180 55.825 1.410 55.535 1.410 55.535 1.365 53.425 1.365 53.425 1.410 53.135 1.410 53.135 1.180 53.425 1.180 ;
      POLYGON 51.505 1.225 52.655 1.225 52.655 1.180 52.945 1.180 52.945 1.410 52.655 1.410 52.655 1.365 51.505 1.365 51.505 1.410 51.215 1.410 51.215 1.180 51.505 1.180 ;
      POLYGON 50.810 0.485 52.415 0.485 52.415 0.440 52.705 0.440 52.705 0.670 52.415 0.670 52.415 0.625 50.810 0.625 50.810 0.670 50.520 0.670 50.520 0.440 50.810 0.440 ;
      POLYGON 53.665 0.485 54.335 0.485 54.335 0.440 54.625 0.440 54.625 0.670 54.335 0.670 54.335 0.625 53.665 0.625 53.665 0.670 53.375 0.670 53.375 0.440 53.665 0.440 ;
      POLYGON 61.825 2.705 62.495 2.705 62.495 2.660 62.785 2.660 62.785 2.890 62.495 2.890 62.495 2.845 61.825 2.845 61.825 2.890 61.535 2.890 61.535 2.660 61.825 2.660 ;
      POLYGON 58.970 2.705 60.575 2.705 60.575 2.660 60.865 2.660 60.865 2.890 60.575 2.890 60.575 2.845 58.970 2.845 58.970 2.890 58.680 2.890 58.680 2.660 58.970 2.660 ;
      POLYGON 58.945 2.335 61.295 2.335 61.295 2.290 61.585 2.290 61.585 2.520 61.295 2.520 61.295 2.475 58.945 2.475 58.945 2.520 58.655 2.520 58.655 2.290 58.945 2.290 ;
      POLYGON 63.025 2.335 65.855 2.335 65.855 2.290 66.145 2.290 66.145 2.520 65.855 2.520 65.855 2.475 63.025 2.475 63.025 2.520 62.735 2.520 62.735 2.290 63.025 2.290 ;
      POLYGON 60.625 1.965 61.775 1.965 61.775 1.920 62.065 1.920 62.065 1.965 63.935 1.965 63.935 1.920 64.225 1.920 64.225 2.150 63.935 2.150 63.935 2.105 62.065 2.105 62.065 2.150 61.775 2.150 61.775 2.105 60.625 2.105 60.625 2.150 60.335 2.150 60.335 1.920 60.625 1.920 ;
      POLYGON 61.105 1.595 62.255 1.595 62.255 1.550 62.545 1.550 62.545 1.595 64.655 1.595 64.655 1.550 64.945 1.550 64.945 1.780 64.655 1.780 64.655 1.735 62.545 1.735 62.545 1.780 62.255 1.780 62.255 1.735 61.105 1.735 61.105 1.780 60.815 1.780 60.815 1.550 61.105 1.550 ;
      POLYGON 61.585 1.225 63.695 1.225 63.695 1.180 63.985 1.180 63.985 1.410 63.695 1.410 63.695 1.365 61.585 1.365 61.585 1.410 61.295 1.410 61.295 1.180 61.585 1.180 ;
      POLYGON 59.665 1.225 60.815 1.225 60.815 1.180 61.105 1.180 61.105 1.410 60.815 1.410 60.815 1.365 59.665 1.365 59.665 1.410 59.375 1.410 59.375 1.180 59.665 1.180 ;
      POLYGON 58.970 0.485 60.575 0.485 60.575 0.440 60.865 0.440 60.865 0.670 60.575 0.670 60.575 0.625 58.970 0.625 58.970 0.670 58.680 0.670 58.680 0.440 58.970 0.440 ;
      POLYGON 61.825 0.485 62.495 0.485 62.495 0.440 62.785 0.440 62.785 0.670 62.495 0.670 62.495 0.625 61.825 0.625 61.825 0.670 61.535 0.670 61.535 0.440 61.825 0.440 ;
  END
END rca8_cfa

END LIBRARY
