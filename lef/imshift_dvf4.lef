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
      RECT 45.555 0.900 45.715 1.590 ;
      RECT 47.675 0.900 47.835 1.640 ;
      RECT 45.895 1.740 46.185 2.140 ;
      RECT 45.675 4.520 45.835 5.855 ;
      RECT 45.610 5.855 45.900 6.145 ;
      RECT 45.675 6.145 45.835 6.480 ;
      RECT 43.675 1.330 43.835 3.000 ;
      RECT 47.235 1.910 47.495 3.000 ;
      RECT 43.675 3.000 47.495 3.300 ;
      RECT 46.505 3.300 46.665 6.480 ;
      RECT 53.875 4.520 54.035 5.355 ;
      RECT 53.810 5.355 54.100 5.645 ;
      RECT 53.875 5.645 54.035 6.480 ;
      RECT 55.535 4.520 55.695 5.355 ;
      RECT 55.470 5.355 55.760 5.645 ;
      RECT 55.535 5.645 55.695 6.480 ;
      RECT 57.195 4.520 57.355 5.355 ;
      RECT 57.130 5.355 57.420 5.645 ;
      RECT 57.195 5.645 57.355 6.480 ;
      RECT 48.655 1.380 48.815 3.000 ;
      RECT 48.655 3.000 58.185 3.300 ;
      RECT 54.705 3.300 54.865 6.480 ;
      RECT 56.365 3.300 56.525 6.480 ;
      RECT 58.025 3.300 58.185 6.480 ;
      RECT 58.855 4.520 59.015 5.355 ;
      RECT 58.790 5.355 59.080 5.645 ;
      RECT 58.855 5.645 59.015 6.480 ;
      RECT 46.845 6.630 47.135 7.030 ;
      RECT 59.195 6.700 59.455 7.260 ;
      RECT 61.675 7.860 61.835 9.130 ;
      RECT 63.675 7.860 63.835 9.130 ;
      RECT 64.695 7.860 64.855 9.130 ;
      RECT 65.715 7.860 65.875 9.130 ;
      RECT 61.205 9.350 61.495 9.750 ;
      RECT 62.185 8.190 62.345 9.420 ;
      RECT 62.185 9.420 63.495 9.680 ;
      RECT 62.185 9.680 62.345 10.550 ;
      RECT 64.185 8.190 64.345 9.405 ;
      RECT 64.120 9.405 64.410 9.420 ;
      RECT 65.205 8.190 65.365 9.420 ;
      RECT 64.120 9.420 65.365 9.680 ;
      RECT 64.120 9.680 64.410 9.695 ;
      RECT 64.185 9.695 64.345 10.550 ;
      RECT 65.205 9.680 65.365 10.550 ;
      RECT 61.675 9.950 61.835 10.800 ;
      RECT 63.675 9.950 63.835 10.800 ;
      RECT 64.695 9.950 64.855 10.800 ;
      RECT 65.715 9.950 65.875 10.800 ;
    LAYER Metal2 ;
      RECT 45.895 1.795 46.185 1.820 ;
      RECT 57.355 1.000 57.855 1.820 ;
      RECT 45.895 1.820 57.855 2.060 ;
      RECT 45.895 2.060 46.185 2.085 ;
      RECT 57.355 2.060 57.855 3.295 ;
      RECT 53.810 5.355 54.100 5.380 ;
      RECT 55.470 5.355 55.760 5.380 ;
      RECT 57.130 5.355 57.420 5.380 ;
      RECT 58.790 5.355 59.080 5.380 ;
      RECT 46.870 5.380 64.385 5.620 ;
      RECT 53.810 5.620 54.100 5.645 ;
      RECT 55.470 5.620 55.760 5.645 ;
      RECT 57.130 5.620 57.420 5.645 ;
      RECT 58.790 5.620 59.080 5.645 ;
      RECT 46.870 5.620 47.110 6.685 ;
      RECT 46.845 6.685 47.135 6.975 ;
      RECT 64.145 5.620 64.385 9.405 ;
      RECT 64.120 9.405 64.410 9.695 ;
      RECT 61.205 9.405 61.495 9.550 ;
      RECT 61.150 9.550 61.550 10.340 ;
      RECT 45.610 5.855 45.900 6.145 ;
      RECT 45.635 6.145 45.875 10.925 ;
      RECT 45.610 10.925 45.900 11.215 ;
  END
END imshift_dvf4

END LIBRARY
