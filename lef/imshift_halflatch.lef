VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO imshift_halflatch
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN imshift_halflatch 0 0 ;
  SIZE 80.000 BY 11.340 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 48.780 10.340 49.180 11.340 ;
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
      RECT 48.365 0.900 48.525 1.590 ;
      RECT 50.445 0.900 50.605 1.690 ;
      RECT 52.005 0.900 52.165 1.690 ;
      RECT 47.925 1.740 48.215 2.140 ;
      RECT 49.275 4.520 49.435 5.355 ;
      RECT 49.210 5.355 49.500 5.645 ;
      RECT 49.275 5.645 49.435 6.480 ;
      RECT 49.145 1.330 49.305 3.000 ;
      RECT 50.005 2.010 50.265 3.000 ;
      RECT 49.145 3.000 50.265 3.300 ;
      RECT 50.105 3.300 50.265 6.480 ;
      RECT 50.935 4.520 51.095 5.355 ;
      RECT 50.870 5.355 51.160 5.645 ;
      RECT 50.935 5.645 51.095 6.480 ;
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
      RECT 51.225 1.430 51.385 3.000 ;
      RECT 52.785 1.430 52.945 3.000 ;
      RECT 51.225 3.000 58.205 3.300 ;
      RECT 53.065 3.300 53.225 6.480 ;
      RECT 54.725 3.300 54.885 6.480 ;
      RECT 56.385 3.300 56.545 6.480 ;
      RECT 58.045 3.300 58.205 6.480 ;
      RECT 58.875 4.520 59.035 5.355 ;
      RECT 58.810 5.355 59.100 5.645 ;
      RECT 58.875 5.645 59.035 6.480 ;
      RECT 51.795 6.630 52.085 7.030 ;
      RECT 48.835 6.700 49.095 7.260 ;
      RECT 49.275 7.860 49.435 9.130 ;
      RECT 50.295 7.860 50.455 9.130 ;
      RECT 51.315 7.860 51.475 9.130 ;
      RECT 52.335 7.860 52.495 9.130 ;
      RECT 53.355 7.860 53.515 9.130 ;
      RECT 48.835 9.350 49.125 9.750 ;
      RECT 49.785 8.190 49.945 8.515 ;
      RECT 49.720 8.515 50.010 8.805 ;
      RECT 49.785 8.805 49.945 9.420 ;
      RECT 50.805 8.190 50.965 9.420 ;
      RECT 51.825 8.190 51.985 9.420 ;
      RECT 52.845 8.190 53.005 9.420 ;
      RECT 49.785 9.420 53.005 9.680 ;
      RECT 49.785 9.680 49.945 10.550 ;
      RECT 50.805 9.680 50.965 10.550 ;
      RECT 51.825 9.680 51.985 10.550 ;
      RECT 52.845 9.680 53.005 10.550 ;
      RECT 49.275 9.950 49.435 10.800 ;
      RECT 50.295 9.950 50.455 10.800 ;
      RECT 51.315 9.950 51.475 10.800 ;
      RECT 52.335 9.950 52.495 10.800 ;
      RECT 53.355 9.950 53.515 10.800 ;
    LAYER Metal2 ;
      RECT 47.925 1.795 48.215 1.820 ;
      RECT 57.355 1.000 57.855 1.820 ;
      RECT 47.925 1.820 57.855 2.060 ;
      RECT 47.925 2.060 48.215 2.085 ;
      RECT 57.355 2.060 57.855 3.295 ;
      RECT 49.210 5.355 49.500 5.380 ;
      RECT 50.870 5.355 51.160 5.380 ;
      RECT 49.210 5.380 51.160 5.620 ;
      RECT 49.210 5.620 49.500 5.645 ;
      RECT 50.870 5.620 51.160 5.645 ;
      RECT 49.745 5.620 49.985 6.710 ;
      RECT 51.795 6.685 52.085 6.710 ;
      RECT 49.745 6.710 52.085 6.950 ;
      RECT 51.795 6.950 52.085 6.975 ;
      RECT 49.745 6.950 49.985 8.515 ;
      RECT 49.720 8.515 50.010 8.805 ;
      RECT 48.780 9.405 49.180 10.340 ;
      RECT 52.170 5.355 52.460 5.380 ;
      RECT 53.830 5.355 54.120 5.380 ;
      RECT 55.490 5.355 55.780 5.380 ;
      RECT 57.150 5.355 57.440 5.380 ;
      RECT 58.810 5.355 59.100 5.380 ;
      RECT 52.170 5.380 59.100 5.620 ;
      RECT 52.170 5.620 52.460 5.645 ;
      RECT 53.830 5.620 54.120 5.645 ;
      RECT 55.490 5.620 55.780 5.645 ;
      RECT 57.150 5.620 57.440 5.645 ;
      RECT 58.810 5.620 59.100 5.645 ;
      RECT 58.835 5.645 59.075 10.925 ;
      RECT 58.810 10.925 59.100 11.215 ;
  END
END imshift_halflatch

END LIBRARY
