VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO imshift_std
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN imshift_std 0 0 ;
  SIZE 80.000 BY 11.340 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.440 10.340 50.840 11.340 ;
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
      RECT 49.975 0.900 50.135 1.590 ;
      RECT 49.535 1.740 49.825 2.140 ;
      RECT 52.105 0.900 52.265 2.280 ;
      RECT 50.935 4.520 51.095 5.355 ;
      RECT 50.870 5.355 51.160 5.645 ;
      RECT 50.935 5.645 51.095 6.480 ;
      RECT 50.805 1.330 50.965 3.000 ;
      RECT 51.665 2.510 51.925 3.000 ;
      RECT 50.805 3.000 51.925 3.300 ;
      RECT 51.765 3.300 51.925 6.480 ;
      RECT 52.595 4.520 52.755 5.355 ;
      RECT 52.530 5.355 52.820 5.645 ;
      RECT 52.595 5.645 52.755 6.480 ;
      RECT 53.895 4.520 54.055 5.355 ;
      RECT 53.830 5.355 54.120 5.645 ;
      RECT 53.895 5.645 54.055 6.480 ;
      RECT 55.555 4.520 55.715 5.355 ;
      RECT 55.490 5.355 55.780 5.645 ;
      RECT 55.555 5.645 55.715 6.480 ;
      RECT 57.215 4.520 57.375 5.355 ;
      RECT 57.150 5.355 57.440 5.645 ;
      RECT 57.215 5.645 57.375 6.480 ;
      RECT 52.935 1.340 53.095 3.000 ;
      RECT 52.935 3.000 58.205 3.300 ;
      RECT 54.725 3.300 54.885 6.480 ;
      RECT 56.385 3.300 56.545 6.480 ;
      RECT 58.045 3.300 58.205 6.480 ;
      RECT 58.875 4.520 59.035 5.355 ;
      RECT 58.810 5.355 59.100 5.645 ;
      RECT 58.875 5.645 59.035 6.480 ;
      RECT 50.495 6.630 50.785 7.030 ;
      RECT 53.455 6.630 53.745 7.030 ;
      RECT 50.935 7.860 51.095 9.130 ;
      RECT 51.955 7.860 52.115 9.130 ;
      RECT 50.495 9.350 50.785 9.750 ;
      RECT 51.445 8.190 51.605 8.515 ;
      RECT 51.380 8.515 51.670 8.805 ;
      RECT 51.445 8.805 51.605 10.550 ;
      RECT 50.935 9.950 51.095 10.800 ;
      RECT 51.955 9.950 52.115 10.800 ;
    LAYER Metal2 ;
      RECT 49.535 1.795 49.825 1.820 ;
      RECT 57.355 1.000 57.855 1.820 ;
      RECT 49.535 1.820 57.855 2.060 ;
      RECT 49.535 2.060 49.825 2.085 ;
      RECT 57.355 2.060 57.855 3.295 ;
      RECT 53.455 6.685 53.745 6.710 ;
      RECT 51.405 6.710 53.745 6.950 ;
      RECT 53.455 6.950 53.745 6.975 ;
      RECT 51.405 6.950 51.645 8.515 ;
      RECT 51.380 8.515 51.670 8.805 ;
      RECT 50.440 6.685 50.840 10.340 ;
      RECT 50.870 5.355 51.160 5.380 ;
      RECT 52.530 5.355 52.820 5.380 ;
      RECT 53.830 5.355 54.120 5.380 ;
      RECT 55.490 5.355 55.780 5.380 ;
      RECT 57.150 5.355 57.440 5.380 ;
      RECT 58.810 5.355 59.100 5.380 ;
      RECT 50.870 5.380 59.100 5.620 ;
      RECT 50.870 5.620 51.160 5.645 ;
      RECT 52.530 5.620 52.820 5.645 ;
      RECT 53.830 5.620 54.120 5.645 ;
      RECT 55.490 5.620 55.780 5.645 ;
      RECT 57.150 5.620 57.440 5.645 ;
      RECT 58.810 5.620 59.100 5.645 ;
      RECT 58.835 5.645 59.075 10.925 ;
      RECT 58.810 10.925 59.100 11.215 ;
  END
END imshift_std

END LIBRARY
