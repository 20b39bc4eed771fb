VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO imshift_iso
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN imshift_iso 0 0 ;
  SIZE 80.000 BY 11.340 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.035 10.340 50.435 11.340 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 52.635 10.340 53.035 11.340 ;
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
      RECT 51.075 0.900 51.235 2.280 ;
      RECT 51.905 1.340 52.065 1.665 ;
      RECT 51.840 1.665 52.130 1.955 ;
      RECT 51.905 1.955 52.065 2.280 ;
      RECT 53.675 0.900 53.835 2.280 ;
      RECT 55.875 0.900 56.035 2.280 ;
      RECT 57.535 0.900 57.695 2.280 ;
      RECT 59.195 0.900 59.355 2.280 ;
      RECT 50.090 3.970 50.380 4.040 ;
      RECT 50.635 2.510 50.895 4.040 ;
      RECT 50.090 4.040 50.895 4.300 ;
      RECT 50.090 4.300 50.380 4.370 ;
      RECT 52.690 3.970 52.980 4.040 ;
      RECT 53.235 2.510 53.495 4.040 ;
      RECT 52.690 4.040 53.495 4.300 ;
      RECT 52.690 4.300 52.980 4.370 ;
      RECT 51.075 4.520 51.235 5.355 ;
      RECT 51.010 5.355 51.300 5.645 ;
      RECT 51.075 5.645 51.235 6.480 ;
      RECT 51.905 4.520 52.065 5.980 ;
      RECT 53.675 4.520 53.835 5.980 ;
      RECT 51.905 5.980 53.835 6.480 ;
      RECT 54.505 1.340 54.665 1.665 ;
      RECT 54.440 1.665 54.730 1.955 ;
      RECT 54.505 1.955 54.665 3.000 ;
      RECT 55.435 2.510 55.695 3.000 ;
      RECT 54.505 3.000 55.695 3.300 ;
      RECT 55.435 3.300 55.695 4.300 ;
      RECT 54.505 3.300 54.665 6.480 ;
      RECT 55.875 4.520 56.035 5.355 ;
      RECT 55.810 5.355 56.100 5.645 ;
      RECT 55.875 5.645 56.035 6.480 ;
      RECT 56.705 1.340 56.865 3.000 ;
      RECT 58.365 1.340 58.525 3.000 ;
      RECT 56.705 3.000 58.525 3.300 ;
      RECT 56.705 3.300 56.865 6.480 ;
    LAYER Metal2 ;
      RECT 51.840 1.665 52.130 1.690 ;
      RECT 54.440 1.665 54.730 1.690 ;
      RECT 51.840 1.690 54.730 1.930 ;
      RECT 51.840 1.930 52.130 1.955 ;
      RECT 54.440 1.930 54.730 1.955 ;
      RECT 57.355 1.000 57.855 3.295 ;
      RECT 50.035 4.025 50.435 10.340 ;
      RECT 52.635 4.025 53.035 10.340 ;
      RECT 51.010 5.355 51.300 5.645 ;
      RECT 51.035 5.645 51.275 10.925 ;
      RECT 51.010 10.925 51.300 11.215 ;
      RECT 55.810 5.355 56.100 5.645 ;
      RECT 55.835 5.645 56.075 10.925 ;
      RECT 55.810 10.925 56.100 11.215 ;
  END
END imshift_iso

END LIBRARY
