VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO imshift_dvf4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN imshift_dvf4 0 0 ;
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
      RECT 49.575 0.900 49.735 1.590 ;
      RECT 49.915 1.740 50.205 2.140 ;
      RECT 51.275 0.900 51.435 2.280 ;
      RECT 50.105 4.520 50.265 5.855 ;
      RECT 50.040 5.855 50.330 6.145 ;
      RECT 50.105 6.145 50.265 6.480 ;
      RECT 48.595 1.330 48.755 3.000 ;
      RECT 50.835 2.510 51.095 3.000 ;
      RECT 48.595 3.000 51.095 3.300 ;
      RECT 50.935 3.300 51.095 6.480 ;
      RECT 52.235 4.520 52.395 5.355 ;
      RECT 52.170 5.355 52.460 5.645 ;
      RECT 52.235 5.645 52.395 6.480 ;
      RECT 53.895 4.520 54.055 5.355 ;
      RECT 53.830 5.355 54.120 5.645 ;
      RECT 53.895 5.645 54.055 6.480 ;
      RECT 55.555 4.520 55.715 5.355 ;
      RECT 55.490 5.355 55.780 5.645 ;
      RECT 55.555 5.645 55.715 6.480 ;
      RECT 57.215 4.520 57.375 5.355 ;
      RECT 57.150 5.355 57.440 5.645 ;
      RECT 57.215 5.645 57.375 6.480 ;
      RECT 52.055 1.340 52.215 3.000 ;
      RECT 52.055 3.000 58.205 3.300 ;
      RECT 53.065 3.300 53.225 6.480 ;
      RECT 54.725 3.300 54.885 6.480 ;
      RECT 56.385 3.300 56.545 6.480 ;
      RECT 58.045 3.300 58.205 6.480 ;
      RECT 58.875 4.520 59.035 5.355 ;
      RECT 58.810 5.355 59.100 5.645 ;
      RECT 58.875 5.645 59.035 6.480 ;
      RECT 51.275 6.630 51.565 7.030 ;
      RECT 59.215 6.700 59.475 7.260 ;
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
    LAYER Metal2 ;
      RECT 49.915 1.795 50.205 1.820 ;
      RECT 57.355 1.000 57.855 1.820 ;
      RECT 49.915 1.820 57.855 2.060 ;
      RECT 49.915 2.060 50.205 2.085 ;
      RECT 57.355 2.060 57.855 3.295 ;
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
      RECT 61.205 9.405 61.495 9.550 ;
      RECT 61.150 9.550 61.550 10.340 ;
      RECT 50.040 5.855 50.330 6.145 ;
      RECT 50.065 6.145 50.305 10.925 ;
      RECT 50.040 10.925 50.330 11.215 ;
  END
END imshift_dvf4

END LIBRARY
