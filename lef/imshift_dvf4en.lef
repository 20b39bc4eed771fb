VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO imshift_dvf4en
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN imshift_dvf4en 0 0 ;
  SIZE 80.000 BY 11.340 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 61.150 10.340 61.550 11.340 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 44.765 10.340 45.165 11.340 ;
    END
  END EN
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 57.355 0.000 57.855 1.000 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.260 80.000 7.860 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 80.000 0.900 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 10.800 80.000 11.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 73.720 4.395 73.880 6.380 ;
      RECT 70.695 5.530 71.085 6.470 ;
      RECT 45.885 4.520 46.045 5.855 ;
      RECT 46.715 5.245 46.875 6.480 ;
      RECT 47.545 4.520 47.705 5.855 ;
      RECT 48.375 5.245 48.535 6.480 ;
      RECT 49.205 4.520 49.365 5.855 ;
      RECT 50.105 5.245 50.265 6.480 ;
      RECT 50.935 3.300 51.095 6.480 ;
      RECT 52.235 5.645 52.395 6.480 ;
      RECT 53.895 5.645 54.055 6.480 ;
      RECT 55.555 5.645 55.715 6.480 ;
      RECT 57.215 5.645 57.375 6.480 ;
      RECT 52.055 3.000 71.750 3.300 ;
      RECT 71.590 3.300 71.750 6.470 ;
      RECT 53.065 3.300 53.225 6.480 ;
      RECT 54.725 3.300 54.885 6.480 ;
      RECT 56.385 3.300 56.545 6.480 ;
      RECT 58.045 3.300 58.205 6.480 ;
      RECT 58.875 5.645 59.035 6.480 ;
      RECT 60.690 4.520 60.850 6.140 ;
      RECT 62.350 4.520 62.510 6.140 ;
      RECT 64.010 4.520 64.170 6.140 ;
      RECT 65.670 4.520 65.830 6.140 ;
      RECT 67.330 4.520 67.490 6.140 ;
      RECT 61.520 4.520 61.680 6.700 ;
      RECT 63.180 4.520 63.340 6.700 ;
      RECT 64.840 4.520 65.000 6.700 ;
      RECT 66.500 4.520 66.660 6.700 ;
      RECT 59.215 6.700 69.620 6.960 ;
      RECT 72.825 6.090 73.115 6.120 ;
      RECT 63.945 6.140 64.235 6.430 ;
      RECT 64.010 6.430 64.170 6.480 ;
      RECT 72.825 6.120 73.215 6.380 ;
      RECT 65.605 6.140 65.895 6.430 ;
      RECT 65.670 6.430 65.830 6.480 ;
      RECT 68.565 6.090 68.855 6.120 ;
      RECT 67.265 6.140 67.555 6.430 ;
      RECT 67.330 6.430 67.490 6.480 ;
      RECT 60.625 6.140 60.915 6.430 ;
      RECT 60.690 6.430 60.850 6.480 ;
      RECT 68.565 6.120 68.955 6.380 ;
      RECT 62.285 6.140 62.575 6.430 ;
      RECT 69.460 6.120 69.620 6.700 ;
      RECT 62.350 6.430 62.510 6.480 ;
      RECT 61.675 7.860 61.835 9.130 ;
      RECT 62.695 7.860 62.855 9.130 ;
      RECT 64.505 7.860 64.665 9.130 ;
      RECT 65.525 7.860 65.685 9.130 ;
      RECT 66.545 7.860 66.705 9.130 ;
      RECT 67.565 7.860 67.725 9.130 ;
      RECT 68.585 7.860 68.745 9.130 ;
      RECT 69.605 7.860 69.765 9.130 ;
      RECT 70.625 7.860 70.785 9.130 ;
      RECT 61.205 9.350 61.495 9.750 ;
      RECT 62.185 8.190 62.345 9.420 ;
      RECT 63.205 8.190 63.365 9.420 ;
      RECT 62.185 9.420 64.325 9.680 ;
      RECT 62.185 9.680 62.345 10.550 ;
      RECT 63.205 9.680 63.365 10.550 ;
      RECT 65.015 8.190 65.175 9.405 ;
      RECT 64.950 9.405 65.240 9.420 ;
      RECT 66.035 8.190 66.195 9.420 ;
      RECT 67.055 8.190 67.215 9.420 ;
      RECT 68.075 8.190 68.235 9.420 ;
      RECT 69.095 8.190 69.255 9.420 ;
      RECT 70.115 8.190 70.275 9.420 ;
      RECT 64.950 9.420 70.275 9.680 ;
      RECT 64.950 9.680 65.240 9.695 ;
      RECT 65.015 9.695 65.175 10.550 ;
      RECT 66.035 9.680 66.195 10.550 ;
      RECT 67.055 9.680 67.215 10.550 ;
      RECT 68.075 9.680 68.235 10.550 ;
      RECT 69.095 9.680 69.255 10.550 ;
      RECT 70.115 9.680 70.275 10.550 ;
      RECT 61.675 9.950 61.835 10.800 ;
      RECT 62.695 9.950 62.855 10.800 ;
      RECT 64.505 9.950 64.665 10.800 ;
      RECT 65.525 9.950 65.685 10.800 ;
      RECT 66.545 9.950 66.705 10.800 ;
      RECT 67.565 9.950 67.725 10.800 ;
      RECT 68.585 9.950 68.745 10.800 ;
      RECT 69.605 9.950 69.765 10.800 ;
      RECT 70.625 9.950 70.785 10.800 ;
      RECT 45.820 5.855 46.110 6.145 ;
      RECT 45.885 6.145 46.045 6.480 ;
      RECT 51.275 6.630 51.565 7.030 ;
      RECT 49.140 5.855 49.430 6.145 ;
      RECT 49.205 6.145 49.365 6.480 ;
      RECT 47.480 5.855 47.770 6.145 ;
      RECT 47.545 6.145 47.705 6.480 ;
      RECT 49.575 0.900 49.735 1.590 ;
      RECT 55.555 4.520 55.715 5.355 ;
      RECT 55.490 5.355 55.780 5.645 ;
      RECT 48.375 4.520 48.535 4.955 ;
      RECT 57.215 4.520 57.375 5.355 ;
      RECT 57.150 5.355 57.440 5.645 ;
      RECT 48.310 4.955 48.600 5.245 ;
      RECT 52.055 1.340 52.215 3.000 ;
      RECT 49.915 1.740 50.205 2.140 ;
      RECT 51.275 0.900 51.435 2.280 ;
      RECT 46.715 4.520 46.875 4.955 ;
      RECT 46.650 4.955 46.940 5.245 ;
      RECT 50.105 4.520 50.265 4.955 ;
      RECT 50.040 4.955 50.330 5.245 ;
      RECT 58.875 4.520 59.035 5.355 ;
      RECT 58.810 5.355 59.100 5.645 ;
      RECT 44.820 4.025 45.110 4.040 ;
      RECT 48.595 1.330 48.755 3.000 ;
      RECT 50.835 2.510 51.095 3.000 ;
      RECT 48.595 3.000 51.095 3.300 ;
      RECT 44.820 4.040 45.705 4.300 ;
      RECT 52.235 4.520 52.395 5.355 ;
      RECT 52.170 5.355 52.460 5.645 ;
      RECT 44.820 4.300 45.110 4.315 ;
      RECT 53.895 4.520 54.055 5.355 ;
      RECT 53.830 5.355 54.120 5.645 ;
      RECT 73.655 4.105 73.945 4.395 ;
      RECT 70.320 4.395 70.580 5.300 ;
      RECT 68.175 4.105 68.465 4.395 ;
      RECT 68.190 4.395 68.450 5.800 ;
      RECT 72.450 2.510 72.710 3.555 ;
      RECT 72.435 3.555 72.725 3.845 ;
      RECT 72.450 3.845 72.710 5.800 ;
      RECT 72.890 0.900 73.050 2.280 ;
      RECT 60.235 3.555 60.525 3.845 ;
      RECT 60.250 3.845 60.510 4.300 ;
      RECT 70.305 4.105 70.595 4.395 ;
      RECT 73.720 1.340 73.880 4.105 ;
    LAYER Metal2 ;
      RECT 49.915 1.795 50.205 1.820 ;
      RECT 57.355 1.000 57.855 1.820 ;
      RECT 49.915 1.820 57.855 2.060 ;
      RECT 49.915 2.060 50.205 2.085 ;
      RECT 57.355 2.060 57.855 3.295 ;
      RECT 68.175 4.105 68.465 4.130 ;
      RECT 70.305 4.105 70.595 4.130 ;
      RECT 73.655 4.105 73.945 4.130 ;
      RECT 68.175 4.130 73.945 4.370 ;
      RECT 68.175 4.370 68.465 4.395 ;
      RECT 70.305 4.370 70.595 4.395 ;
      RECT 73.655 4.370 73.945 4.395 ;
      RECT 46.650 4.955 46.940 4.980 ;
      RECT 48.310 4.955 48.600 4.980 ;
      RECT 50.040 4.955 50.330 4.980 ;
      RECT 46.650 4.980 50.330 5.220 ;
      RECT 46.650 5.220 46.940 5.245 ;
      RECT 48.310 5.220 48.600 5.245 ;
      RECT 50.040 5.220 50.330 5.245 ;
      RECT 60.625 6.140 60.915 6.430 ;
      RECT 60.650 6.430 60.890 7.415 ;
      RECT 60.625 7.415 60.915 7.705 ;
      RECT 62.285 6.140 62.575 6.430 ;
      RECT 62.310 6.430 62.550 7.415 ;
      RECT 62.285 7.415 62.575 7.705 ;
      RECT 63.945 6.140 64.235 6.430 ;
      RECT 63.970 6.430 64.210 7.415 ;
      RECT 63.945 7.415 64.235 7.705 ;
      RECT 65.605 6.140 65.895 6.430 ;
      RECT 65.630 6.430 65.870 7.415 ;
      RECT 65.605 7.415 65.895 7.705 ;
      RECT 67.265 6.140 67.555 6.430 ;
      RECT 67.290 6.430 67.530 7.415 ;
      RECT 67.265 7.415 67.555 7.705 ;
      RECT 52.170 5.355 52.460 5.380 ;
      RECT 53.830 5.355 54.120 5.380 ;
      RECT 55.490 5.355 55.780 5.380 ;
      RECT 57.150 5.355 57.440 5.380 ;
      RECT 58.810 5.355 59.100 5.380 ;
      RECT 51.300 5.380 65.215 5.620 ;
      RECT 52.170 5.620 52.460 5.645 ;
      RECT 53.830 5.620 54.120 5.645 ;
      RECT 55.490 5.620 55.780 5.645 ;
      RECT 57.150 5.620 57.440 5.645 ;
      RECT 58.810 5.620 59.100 5.645 ;
      RECT 51.300 5.620 51.540 6.685 ;
      RECT 51.275 6.685 51.565 6.975 ;
      RECT 64.975 5.620 65.215 9.405 ;
      RECT 64.950 9.405 65.240 9.695 ;
      RECT 60.235 3.555 60.525 3.580 ;
      RECT 72.435 3.555 72.725 3.580 ;
      RECT 44.765 3.580 72.725 3.820 ;
      RECT 60.235 3.820 60.525 3.845 ;
      RECT 72.435 3.820 72.725 3.845 ;
      RECT 44.765 3.820 45.165 10.340 ;
      RECT 61.205 9.405 61.495 9.550 ;
      RECT 61.150 9.550 61.550 10.340 ;
      RECT 45.820 5.855 46.110 6.145 ;
      RECT 45.845 6.145 46.085 10.925 ;
      RECT 45.820 10.925 46.110 11.215 ;
      RECT 47.480 5.855 47.770 6.145 ;
      RECT 47.505 6.145 47.745 10.925 ;
      RECT 47.480 10.925 47.770 11.215 ;
      RECT 49.140 5.855 49.430 6.145 ;
      RECT 49.165 6.145 49.405 10.925 ;
      RECT 49.140 10.925 49.430 11.215 ;
      RECT 68.565 6.090 68.855 6.380 ;
      RECT 68.590 6.380 68.830 10.925 ;
      RECT 68.565 10.925 68.855 11.215 ;
      RECT 70.695 6.180 70.985 6.470 ;
      RECT 70.720 6.470 70.960 10.925 ;
      RECT 70.695 10.925 70.985 11.215 ;
      RECT 72.825 6.090 73.115 6.380 ;
      RECT 72.850 6.380 73.090 10.925 ;
      RECT 72.825 10.925 73.115 11.215 ;
  END
END imshift_dvf4en

END LIBRARY
