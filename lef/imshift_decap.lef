VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO imshift_decap
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN imshift_decap 0 0 ;
  SIZE 80.000 BY 11.340 ;
  SYMMETRY X Y ;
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
      RECT 1.680 0.900 1.840 1.665 ;
      RECT 1.615 1.665 1.905 1.955 ;
      RECT 1.680 1.955 1.840 2.280 ;
      RECT 6.460 0.900 6.620 2.280 ;
      RECT 11.240 0.900 11.400 1.665 ;
      RECT 11.175 1.665 11.465 1.955 ;
      RECT 11.240 1.955 11.400 2.280 ;
      RECT 16.020 0.900 16.180 2.280 ;
      RECT 20.800 0.900 20.960 1.665 ;
      RECT 20.735 1.665 21.025 1.955 ;
      RECT 20.800 1.955 20.960 2.280 ;
      RECT 25.580 0.900 25.740 2.280 ;
      RECT 30.360 0.900 30.520 1.665 ;
      RECT 30.295 1.665 30.585 1.955 ;
      RECT 30.360 1.955 30.520 2.280 ;
      RECT 35.140 0.900 35.300 2.280 ;
      RECT 39.920 0.900 40.080 1.665 ;
      RECT 39.855 1.665 40.145 1.955 ;
      RECT 39.920 1.955 40.080 2.280 ;
      RECT 44.700 0.900 44.860 2.280 ;
      RECT 49.480 0.900 49.640 1.665 ;
      RECT 49.415 1.665 49.705 1.955 ;
      RECT 49.480 1.955 49.640 2.280 ;
      RECT 54.260 0.900 54.420 2.280 ;
      RECT 59.040 0.900 59.200 1.665 ;
      RECT 58.975 1.665 59.265 1.955 ;
      RECT 59.040 1.955 59.200 2.280 ;
      RECT 63.820 0.900 63.980 2.280 ;
      RECT 68.600 0.900 68.760 1.665 ;
      RECT 68.535 1.665 68.825 1.955 ;
      RECT 68.600 1.955 68.760 2.280 ;
      RECT 73.380 0.900 73.540 2.280 ;
      RECT 78.160 0.900 78.320 1.665 ;
      RECT 78.095 1.665 78.385 1.955 ;
      RECT 78.160 1.955 78.320 2.280 ;
      RECT 1.610 2.495 78.390 3.300 ;
      RECT 1.680 3.300 1.840 6.380 ;
      RECT 6.460 3.300 6.620 6.380 ;
      RECT 11.240 3.300 11.400 6.380 ;
      RECT 16.020 3.300 16.180 6.380 ;
      RECT 20.800 3.300 20.960 6.380 ;
      RECT 25.580 3.300 25.740 6.380 ;
      RECT 30.360 3.300 30.520 6.380 ;
      RECT 35.140 3.300 35.300 6.380 ;
      RECT 39.920 3.300 40.080 6.380 ;
      RECT 44.700 3.300 44.860 6.380 ;
      RECT 49.480 3.300 49.640 6.380 ;
      RECT 54.260 3.300 54.420 6.380 ;
      RECT 59.040 3.300 59.200 6.380 ;
      RECT 63.820 3.300 63.980 6.380 ;
      RECT 68.600 3.300 68.760 6.380 ;
      RECT 73.380 3.300 73.540 6.380 ;
      RECT 78.160 3.300 78.320 6.380 ;
      RECT 1.610 6.685 78.390 6.975 ;
      RECT 1.680 8.060 1.840 10.800 ;
      RECT 6.460 8.060 6.620 10.800 ;
      RECT 11.240 8.060 11.400 10.800 ;
      RECT 16.020 8.060 16.180 10.800 ;
      RECT 20.800 8.060 20.960 10.800 ;
      RECT 25.580 8.060 25.740 10.800 ;
      RECT 30.360 8.060 30.520 10.800 ;
      RECT 35.140 8.060 35.300 10.800 ;
      RECT 39.920 8.060 40.080 10.800 ;
      RECT 44.700 8.060 44.860 10.800 ;
      RECT 49.480 8.060 49.640 10.800 ;
      RECT 54.260 8.060 54.420 10.800 ;
      RECT 59.040 8.060 59.200 10.800 ;
      RECT 63.820 8.060 63.980 10.800 ;
      RECT 68.600 8.060 68.760 10.800 ;
      RECT 73.380 8.060 73.540 10.800 ;
      RECT 78.160 8.060 78.320 10.800 ;
    LAYER Metal2 ;
      RECT 1.615 1.665 1.905 1.955 ;
      RECT 1.640 1.955 1.880 6.685 ;
      RECT 1.615 6.685 1.905 6.975 ;
      RECT 11.175 1.665 11.465 1.955 ;
      RECT 11.200 1.955 11.440 6.685 ;
      RECT 11.175 6.685 11.465 6.975 ;
      RECT 20.735 1.665 21.025 1.955 ;
      RECT 20.760 1.955 21.000 6.685 ;
      RECT 20.735 6.685 21.025 6.975 ;
      RECT 30.295 1.665 30.585 1.955 ;
      RECT 30.320 1.955 30.560 6.685 ;
      RECT 30.295 6.685 30.585 6.975 ;
      RECT 39.855 1.665 40.145 1.955 ;
      RECT 39.880 1.955 40.120 6.685 ;
      RECT 39.855 6.685 40.145 6.975 ;
      RECT 49.415 1.665 49.705 1.955 ;
      RECT 49.440 1.955 49.680 6.685 ;
      RECT 49.415 6.685 49.705 6.975 ;
      RECT 58.975 1.665 59.265 1.955 ;
      RECT 59.000 1.955 59.240 6.685 ;
      RECT 58.975 6.685 59.265 6.975 ;
      RECT 68.535 1.665 68.825 1.955 ;
      RECT 68.560 1.955 68.800 6.685 ;
      RECT 68.535 6.685 68.825 6.975 ;
      RECT 78.095 1.665 78.385 1.955 ;
      RECT 78.120 1.955 78.360 6.685 ;
      RECT 78.095 6.685 78.385 6.975 ;
      RECT 6.395 2.755 6.685 3.045 ;
      RECT 6.420 3.045 6.660 10.925 ;
      RECT 6.395 10.925 6.685 11.215 ;
      RECT 15.955 2.755 16.245 3.045 ;
      RECT 15.980 3.045 16.220 10.925 ;
      RECT 15.955 10.925 16.245 11.215 ;
      RECT 25.515 2.755 25.805 3.045 ;
      RECT 25.540 3.045 25.780 10.925 ;
      RECT 25.515 10.925 25.805 11.215 ;
      RECT 35.075 2.755 35.365 3.045 ;
      RECT 35.100 3.045 35.340 10.925 ;
      RECT 35.075 10.925 35.365 11.215 ;
      RECT 44.635 2.755 44.925 3.045 ;
      RECT 44.660 3.045 44.900 10.925 ;
      RECT 44.635 10.925 44.925 11.215 ;
      RECT 54.195 2.755 54.485 3.045 ;
      RECT 54.220 3.045 54.460 10.925 ;
      RECT 54.195 10.925 54.485 11.215 ;
      RECT 63.755 2.755 64.045 3.045 ;
      RECT 63.780 3.045 64.020 10.925 ;
      RECT 63.755 10.925 64.045 11.215 ;
      RECT 73.315 2.755 73.605 3.045 ;
      RECT 73.340 3.045 73.580 10.925 ;
      RECT 73.315 10.925 73.605 11.215 ;
  END
END imshift_decap

END LIBRARY
