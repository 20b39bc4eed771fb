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
        RECT 50.330 10.340 50.730 11.340 ;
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
      RECT 48.675 0.900 48.835 1.590 ;
      RECT 52.175 0.900 52.335 1.690 ;
      RECT 48.235 1.740 48.525 2.140 ;
      RECT 50.825 4.520 50.985 5.355 ;
      RECT 50.760 5.355 51.050 5.645 ;
      RECT 50.825 5.645 50.985 6.480 ;
      RECT 51.055 1.330 51.215 3.000 ;
      RECT 51.735 2.010 51.995 3.000 ;
      RECT 51.055 3.000 51.995 3.300 ;
      RECT 51.655 3.300 51.815 6.480 ;
      RECT 52.485 4.520 52.645 5.355 ;
      RECT 52.420 5.355 52.710 5.645 ;
      RECT 52.485 5.645 52.645 6.480 ;
      RECT 53.675 4.520 53.835 5.355 ;
      RECT 53.610 5.355 53.900 5.645 ;
      RECT 53.675 5.645 53.835 6.480 ;
      RECT 55.335 4.520 55.495 5.355 ;
      RECT 55.270 5.355 55.560 5.645 ;
      RECT 55.335 5.645 55.495 6.480 ;
      RECT 56.995 4.520 57.155 5.355 ;
      RECT 56.930 5.355 57.220 5.645 ;
      RECT 56.995 5.645 57.155 6.480 ;
      RECT 58.655 4.520 58.815 5.355 ;
      RECT 58.590 5.355 58.880 5.645 ;
      RECT 58.655 5.645 58.815 6.480 ;
      RECT 53.005 1.430 53.165 3.000 ;
      RECT 53.005 3.000 59.645 3.300 ;
      RECT 54.505 3.300 54.665 6.480 ;
      RECT 56.165 3.300 56.325 6.480 ;
      RECT 57.825 3.300 57.985 6.480 ;
      RECT 59.485 3.300 59.645 6.480 ;
      RECT 60.315 4.520 60.475 5.355 ;
      RECT 60.250 5.355 60.540 5.645 ;
      RECT 60.315 5.645 60.475 6.480 ;
      RECT 50.385 6.630 50.675 7.030 ;
      RECT 53.235 6.630 53.525 7.030 ;
      RECT 50.825 7.860 50.985 9.130 ;
      RECT 51.845 7.860 52.005 9.130 ;
      RECT 50.385 9.350 50.675 9.750 ;
      RECT 51.335 8.190 51.495 8.515 ;
      RECT 51.270 8.515 51.560 8.805 ;
      RECT 51.335 8.805 51.495 10.550 ;
      RECT 50.825 9.950 50.985 10.800 ;
      RECT 51.845 9.950 52.005 10.800 ;
    LAYER Metal2 ;
      RECT 48.235 1.795 48.525 1.820 ;
      RECT 57.355 1.000 57.855 1.820 ;
      RECT 48.235 1.820 57.855 2.060 ;
      RECT 48.235 2.060 48.525 2.085 ;
      RECT 57.355 2.060 57.855 3.295 ;
      RECT 53.235 6.685 53.525 6.710 ;
      RECT 51.295 6.710 53.525 6.950 ;
      RECT 53.235 6.950 53.525 6.975 ;
      RECT 51.295 6.950 51.535 8.515 ;
      RECT 51.270 8.515 51.560 8.805 ;
      RECT 50.330 6.685 50.730 10.340 ;
      RECT 50.760 5.355 51.050 5.380 ;
      RECT 52.420 5.355 52.710 5.380 ;
      RECT 53.610 5.355 53.900 5.380 ;
      RECT 55.270 5.355 55.560 5.380 ;
      RECT 56.930 5.355 57.220 5.380 ;
      RECT 58.590 5.355 58.880 5.380 ;
      RECT 60.250 5.355 60.540 5.380 ;
      RECT 50.760 5.380 60.540 5.620 ;
      RECT 50.760 5.620 51.050 5.645 ;
      RECT 52.420 5.620 52.710 5.645 ;
      RECT 53.610 5.620 53.900 5.645 ;
      RECT 55.270 5.620 55.560 5.645 ;
      RECT 56.930 5.620 57.220 5.645 ;
      RECT 58.590 5.620 58.880 5.645 ;
      RECT 60.250 5.620 60.540 5.645 ;
      RECT 60.275 5.645 60.515 10.925 ;
      RECT 60.250 10.925 60.540 11.215 ;
  END
END imshift_std

END LIBRARY
