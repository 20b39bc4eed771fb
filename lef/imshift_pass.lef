VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO imshift_pass
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN imshift_pass 0 0 ;
  SIZE 80.000 BY 11.340 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 31.150 10.340 31.550 11.340 ;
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
      RECT 53.545 0.900 53.705 1.740 ;
      RECT 55.905 0.900 56.065 1.740 ;
      RECT 53.105 2.040 53.395 2.440 ;
      RECT 53.895 4.520 54.055 5.355 ;
      RECT 53.830 5.355 54.120 5.645 ;
      RECT 53.895 5.645 54.055 6.480 ;
      RECT 55.555 4.520 55.715 5.355 ;
      RECT 55.490 5.355 55.780 5.645 ;
      RECT 55.555 5.645 55.715 6.480 ;
      RECT 57.215 4.520 57.375 5.355 ;
      RECT 57.150 5.355 57.440 5.645 ;
      RECT 57.215 5.645 57.375 6.480 ;
      RECT 54.725 1.480 54.885 3.000 ;
      RECT 54.725 3.000 58.205 3.300 ;
      RECT 54.725 3.300 54.885 6.480 ;
      RECT 56.385 3.300 56.545 6.480 ;
      RECT 58.045 3.300 58.205 6.480 ;
      RECT 58.875 4.520 59.035 5.355 ;
      RECT 58.810 5.355 59.100 5.645 ;
      RECT 58.875 5.645 59.035 6.480 ;
      RECT 59.215 6.700 59.475 7.260 ;
      RECT 31.675 7.860 31.835 9.130 ;
      RECT 32.695 7.860 32.855 9.130 ;
      RECT 34.505 7.860 34.665 9.130 ;
      RECT 35.525 7.860 35.685 9.130 ;
      RECT 36.545 7.860 36.705 9.130 ;
      RECT 37.565 7.860 37.725 9.130 ;
      RECT 38.585 7.860 38.745 9.130 ;
      RECT 39.605 7.860 39.765 9.130 ;
      RECT 40.625 7.860 40.785 9.130 ;
      RECT 31.205 9.350 31.495 9.750 ;
      RECT 32.185 8.190 32.345 8.515 ;
      RECT 32.120 8.515 32.410 8.805 ;
      RECT 32.185 8.805 32.345 9.420 ;
      RECT 33.205 8.190 33.365 9.420 ;
      RECT 32.185 9.420 34.325 9.680 ;
      RECT 32.185 9.680 32.345 10.550 ;
      RECT 33.205 9.680 33.365 10.550 ;
      RECT 35.015 8.190 35.175 9.405 ;
      RECT 34.950 9.405 35.240 9.420 ;
      RECT 36.035 8.190 36.195 9.420 ;
      RECT 37.055 8.190 37.215 9.420 ;
      RECT 38.075 8.190 38.235 9.420 ;
      RECT 39.095 8.190 39.255 9.420 ;
      RECT 40.115 8.190 40.275 9.420 ;
      RECT 34.950 9.420 40.275 9.680 ;
      RECT 34.950 9.680 35.240 9.695 ;
      RECT 35.015 9.695 35.175 10.550 ;
      RECT 36.035 9.680 36.195 10.550 ;
      RECT 37.055 9.680 37.215 10.550 ;
      RECT 38.075 9.680 38.235 10.550 ;
      RECT 39.095 9.680 39.255 10.550 ;
      RECT 40.115 9.680 40.275 10.550 ;
      RECT 31.675 9.950 31.835 10.800 ;
      RECT 32.695 9.950 32.855 10.800 ;
      RECT 34.505 9.950 34.665 10.800 ;
      RECT 35.525 9.950 35.685 10.800 ;
      RECT 36.545 9.950 36.705 10.800 ;
      RECT 37.565 9.950 37.725 10.800 ;
      RECT 38.585 9.950 38.745 10.800 ;
      RECT 39.605 9.950 39.765 10.800 ;
      RECT 40.625 9.950 40.785 10.800 ;
    LAYER Metal2 ;
      RECT 57.355 1.000 57.855 3.295 ;
      RECT 53.105 2.095 53.395 2.385 ;
      RECT 53.130 2.385 53.370 3.780 ;
      RECT 32.145 3.780 53.370 4.020 ;
      RECT 32.145 4.020 32.385 8.515 ;
      RECT 32.120 8.515 32.410 8.805 ;
      RECT 53.830 5.355 54.120 5.380 ;
      RECT 55.490 5.355 55.780 5.380 ;
      RECT 57.150 5.355 57.440 5.380 ;
      RECT 58.810 5.355 59.100 5.380 ;
      RECT 34.975 5.380 59.100 5.620 ;
      RECT 53.830 5.620 54.120 5.645 ;
      RECT 55.490 5.620 55.780 5.645 ;
      RECT 57.150 5.620 57.440 5.645 ;
      RECT 58.810 5.620 59.100 5.645 ;
      RECT 34.975 5.620 35.215 9.405 ;
      RECT 34.950 9.405 35.240 9.695 ;
      RECT 31.205 9.405 31.495 9.550 ;
      RECT 31.150 9.550 31.550 10.340 ;
  END
END imshift_pass

END LIBRARY
