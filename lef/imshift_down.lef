VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO imshift_down
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN imshift_down 0 0 ;
  SIZE 80.000 BY 11.340 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 57.355 0.000 57.855 1.000 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 61.875 10.340 62.275 11.340 ;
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
      RECT 57.460 4.970 57.750 5.370 ;
      RECT 57.900 5.530 58.060 5.855 ;
      RECT 57.835 5.855 58.125 6.145 ;
      RECT 57.900 6.145 58.060 6.470 ;
      RECT 58.730 5.530 58.890 5.855 ;
      RECT 58.665 5.855 58.955 6.145 ;
      RECT 58.730 6.145 58.890 6.470 ;
      RECT 61.110 5.530 61.270 5.855 ;
      RECT 61.045 5.855 61.335 6.145 ;
      RECT 61.110 6.145 61.270 6.470 ;
      RECT 62.670 5.530 62.830 5.855 ;
      RECT 62.605 5.855 62.895 6.145 ;
      RECT 62.670 6.145 62.830 6.470 ;
      RECT 60.330 5.530 60.490 7.260 ;
      RECT 61.890 5.530 62.050 7.260 ;
      RECT 63.450 5.530 63.610 7.260 ;
      RECT 61.485 7.860 61.645 9.130 ;
      RECT 62.505 7.860 62.665 9.130 ;
      RECT 61.045 9.350 61.335 9.750 ;
      RECT 61.995 8.190 62.155 8.515 ;
      RECT 61.930 8.515 62.220 8.805 ;
      RECT 61.995 8.805 62.155 10.550 ;
      RECT 61.485 9.950 61.645 10.800 ;
      RECT 62.505 9.950 62.665 10.800 ;
    LAYER Metal2 ;
      RECT 57.355 1.000 57.855 5.315 ;
      RECT 58.665 5.855 58.955 5.880 ;
      RECT 61.045 5.855 61.335 5.880 ;
      RECT 62.605 5.855 62.895 5.880 ;
      RECT 58.665 5.880 62.895 6.120 ;
      RECT 58.665 6.120 58.955 6.145 ;
      RECT 61.045 6.120 61.335 6.145 ;
      RECT 62.605 6.120 62.895 6.145 ;
      RECT 61.070 6.145 61.310 9.405 ;
      RECT 61.045 9.405 61.335 9.695 ;
      RECT 61.875 8.515 62.275 10.340 ;
      RECT 57.835 5.855 58.125 6.145 ;
      RECT 57.860 6.145 58.100 10.925 ;
      RECT 57.835 10.925 58.125 11.215 ;
  END
END imshift_down

END LIBRARY
