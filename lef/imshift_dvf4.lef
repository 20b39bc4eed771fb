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
        RECT 43.545 10.340 43.945 11.340 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 38.145 0.000 41.855 1.000 ;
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
      RECT 27.950 0.900 28.110 1.590 ;
      RECT 30.070 0.900 30.230 1.640 ;
      RECT 28.290 1.740 28.580 2.140 ;
      RECT 28.070 4.520 28.230 5.855 ;
      RECT 28.005 5.855 28.295 6.145 ;
      RECT 28.070 6.145 28.230 6.480 ;
      RECT 26.070 1.330 26.230 3.000 ;
      RECT 29.630 1.910 29.890 3.000 ;
      RECT 26.070 3.000 29.890 3.300 ;
      RECT 28.900 3.300 29.060 6.480 ;
      RECT 36.270 4.520 36.430 5.355 ;
      RECT 36.205 5.355 36.495 5.645 ;
      RECT 36.270 5.645 36.430 6.480 ;
      RECT 37.930 4.520 38.090 5.355 ;
      RECT 37.865 5.355 38.155 5.645 ;
      RECT 37.930 5.645 38.090 6.480 ;
      RECT 39.590 4.520 39.750 5.355 ;
      RECT 39.525 5.355 39.815 5.645 ;
      RECT 39.590 5.645 39.750 6.480 ;
      RECT 31.050 1.380 31.210 3.000 ;
      RECT 31.050 3.000 40.580 3.300 ;
      RECT 37.100 3.300 37.260 6.480 ;
      RECT 38.760 3.300 38.920 6.480 ;
      RECT 40.420 3.300 40.580 6.480 ;
      RECT 41.250 4.520 41.410 5.355 ;
      RECT 41.185 5.355 41.475 5.645 ;
      RECT 41.250 5.645 41.410 6.480 ;
      RECT 29.240 6.630 29.530 7.030 ;
      RECT 41.590 6.700 41.850 7.260 ;
      RECT 44.070 7.860 44.230 9.130 ;
      RECT 46.070 7.860 46.230 9.130 ;
      RECT 47.090 7.860 47.250 9.130 ;
      RECT 48.110 7.860 48.270 9.130 ;
      RECT 43.600 9.350 43.890 9.750 ;
      RECT 44.580 8.190 44.740 9.420 ;
      RECT 44.580 9.420 45.890 9.680 ;
      RECT 44.580 9.680 44.740 10.550 ;
      RECT 46.580 8.190 46.740 9.405 ;
      RECT 46.515 9.405 46.805 9.420 ;
      RECT 47.600 8.190 47.760 9.420 ;
      RECT 46.515 9.420 47.760 9.680 ;
      RECT 46.515 9.680 46.805 9.695 ;
      RECT 46.580 9.695 46.740 10.550 ;
      RECT 47.600 9.680 47.760 10.550 ;
      RECT 44.070 9.950 44.230 10.800 ;
      RECT 46.070 9.950 46.230 10.800 ;
      RECT 47.090 9.950 47.250 10.800 ;
      RECT 48.110 9.950 48.270 10.800 ;
    LAYER Metal2 ;
      RECT 28.290 1.795 28.580 1.820 ;
      RECT 38.145 1.000 41.855 1.820 ;
      RECT 28.290 1.820 41.855 2.060 ;
      RECT 28.290 2.060 28.580 2.085 ;
      RECT 38.145 2.060 41.855 3.295 ;
      RECT 36.205 5.355 36.495 5.380 ;
      RECT 37.865 5.355 38.155 5.380 ;
      RECT 39.525 5.355 39.815 5.380 ;
      RECT 41.185 5.355 41.475 5.380 ;
      RECT 29.265 5.380 46.780 5.620 ;
      RECT 36.205 5.620 36.495 5.645 ;
      RECT 37.865 5.620 38.155 5.645 ;
      RECT 39.525 5.620 39.815 5.645 ;
      RECT 41.185 5.620 41.475 5.645 ;
      RECT 29.265 5.620 29.505 6.685 ;
      RECT 29.240 6.685 29.530 6.975 ;
      RECT 46.540 5.620 46.780 9.405 ;
      RECT 46.515 9.405 46.805 9.695 ;
      RECT 43.600 9.405 43.890 9.550 ;
      RECT 43.545 9.550 43.945 10.340 ;
      RECT 28.005 5.855 28.295 6.145 ;
      RECT 28.030 6.145 28.270 10.925 ;
      RECT 28.005 10.925 28.295 11.215 ;
  END
END imshift_dvf4

END LIBRARY
