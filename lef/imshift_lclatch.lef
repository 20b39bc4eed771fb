VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO imshift_lclatch
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN imshift_lclatch 0 0 ;
  SIZE 80.000 BY 11.340 ;
  SYMMETRY X Y ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.450 10.340 13.850 11.340 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 36.900 10.340 37.300 11.340 ;
    END
  END G
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 57.355 0.000 57.855 1.000 ;
    END
  END Q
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
      RECT 27.805 3.000 33.955 3.300 ;
      RECT 32.135 3.300 32.295 6.480 ;
      RECT 63.295 4.345 63.505 6.130 ;
      RECT 44.855 5.530 45.015 5.855 ;
      RECT 45.685 5.540 45.845 6.470 ;
      RECT 47.715 5.530 47.875 5.855 ;
      RECT 47.650 5.855 47.940 6.145 ;
      RECT 48.545 5.540 48.705 6.470 ;
      RECT 50.575 5.530 50.735 5.855 ;
      RECT 51.405 5.540 51.565 6.470 ;
      RECT 53.435 2.045 53.595 6.470 ;
      RECT 54.265 5.540 54.425 6.470 ;
      RECT 32.965 5.645 33.125 6.480 ;
      RECT 33.795 3.300 33.955 6.480 ;
      RECT 34.625 5.645 34.785 6.480 ;
      RECT 55.965 4.520 56.125 5.855 ;
      RECT 56.795 3.300 56.955 6.480 ;
      RECT 50.510 5.855 50.800 6.145 ;
      RECT 50.575 6.145 50.735 6.470 ;
      RECT 61.215 6.120 62.675 6.380 ;
      RECT 63.345 6.130 63.505 6.380 ;
      RECT 55.900 5.855 56.190 6.145 ;
      RECT 55.965 6.145 56.125 6.480 ;
      RECT 60.320 6.105 60.710 6.395 ;
      RECT 47.715 6.145 47.875 6.470 ;
      RECT 44.855 6.145 45.015 6.470 ;
      RECT 44.790 5.855 45.080 6.145 ;
      RECT 34.965 6.700 35.225 7.260 ;
      RECT 37.425 7.860 37.585 9.130 ;
      RECT 38.445 7.860 38.605 9.130 ;
      RECT 40.255 7.860 40.415 9.130 ;
      RECT 41.275 7.860 41.435 9.130 ;
      RECT 42.295 7.860 42.455 9.130 ;
      RECT 43.315 7.860 43.475 9.130 ;
      RECT 44.335 7.860 44.495 9.130 ;
      RECT 45.355 7.860 45.515 9.130 ;
      RECT 46.375 7.860 46.535 9.130 ;
      RECT 36.955 9.350 37.245 9.750 ;
      RECT 37.935 8.190 38.095 9.420 ;
      RECT 38.955 8.190 39.115 9.420 ;
      RECT 37.935 9.420 40.075 9.680 ;
      RECT 37.935 9.680 38.095 10.550 ;
      RECT 38.955 9.680 39.115 10.550 ;
      RECT 40.765 8.190 40.925 9.405 ;
      RECT 40.700 9.405 40.990 9.420 ;
      RECT 41.785 8.190 41.945 9.420 ;
      RECT 42.805 8.190 42.965 9.420 ;
      RECT 43.825 8.190 43.985 9.420 ;
      RECT 44.845 8.190 45.005 9.420 ;
      RECT 45.865 8.190 46.025 9.420 ;
      RECT 40.700 9.420 46.025 9.680 ;
      RECT 40.700 9.680 40.990 9.695 ;
      RECT 40.765 9.695 40.925 10.550 ;
      RECT 41.785 9.680 41.945 10.550 ;
      RECT 42.805 9.680 42.965 10.550 ;
      RECT 43.825 9.680 43.985 10.550 ;
      RECT 44.845 9.680 45.005 10.550 ;
      RECT 45.865 9.680 46.025 10.550 ;
      RECT 37.425 9.950 37.585 10.800 ;
      RECT 38.445 9.950 38.605 10.800 ;
      RECT 40.255 9.950 40.415 10.800 ;
      RECT 41.275 9.950 41.435 10.800 ;
      RECT 42.295 9.950 42.455 10.800 ;
      RECT 43.315 9.950 43.475 10.800 ;
      RECT 44.335 9.950 44.495 10.800 ;
      RECT 45.355 9.950 45.515 10.800 ;
      RECT 46.375 9.950 46.535 10.800 ;
      RECT 32.965 4.520 33.125 5.355 ;
      RECT 32.900 5.355 33.190 5.645 ;
      RECT 45.635 2.045 45.795 2.270 ;
      RECT 45.635 2.270 45.845 5.540 ;
      RECT 34.625 4.520 34.785 5.355 ;
      RECT 34.560 5.355 34.850 5.645 ;
      RECT 47.230 3.555 47.535 3.845 ;
      RECT 47.275 3.845 47.535 5.300 ;
      RECT 44.855 0.900 45.015 2.280 ;
      RECT 46.415 0.900 46.575 2.280 ;
      RECT 47.715 0.900 47.875 2.280 ;
      RECT 44.415 2.510 44.675 4.055 ;
      RECT 44.370 4.055 44.675 4.345 ;
      RECT 44.415 4.345 44.675 5.300 ;
      RECT 47.275 2.510 47.535 3.555 ;
      RECT 45.635 1.340 45.795 1.755 ;
      RECT 45.570 1.755 45.860 2.045 ;
      RECT 50.575 0.900 50.735 2.280 ;
      RECT 52.135 0.900 52.295 2.280 ;
      RECT 55.965 0.900 56.125 2.280 ;
      RECT 57.525 0.900 57.685 2.280 ;
      RECT 56.745 1.340 56.905 3.000 ;
      RECT 58.305 1.340 58.465 3.000 ;
      RECT 59.945 2.010 60.205 3.000 ;
      RECT 56.745 3.000 60.205 3.300 ;
      RECT 59.945 3.300 60.205 5.800 ;
      RECT 59.085 0.900 59.245 2.280 ;
      RECT 54.620 3.555 54.910 3.700 ;
      RECT 54.605 3.700 54.910 3.845 ;
      RECT 54.605 3.845 54.865 5.300 ;
      RECT 48.495 1.340 48.655 2.270 ;
      RECT 48.495 2.270 48.705 3.000 ;
      RECT 50.135 2.510 50.395 3.000 ;
      RECT 48.495 3.000 50.395 3.300 ;
      RECT 50.135 3.300 50.395 4.555 ;
      RECT 50.090 4.555 50.395 4.845 ;
      RECT 50.135 4.845 50.395 5.300 ;
      RECT 48.495 3.300 48.705 5.540 ;
      RECT 62.030 4.555 62.320 4.700 ;
      RECT 62.030 4.700 62.335 4.845 ;
      RECT 62.075 4.845 62.335 5.800 ;
      RECT 62.075 2.010 62.335 3.555 ;
      RECT 51.355 1.340 51.515 2.270 ;
      RECT 51.355 2.270 51.565 3.555 ;
      RECT 51.315 3.555 51.605 3.845 ;
      RECT 51.355 3.845 51.565 5.540 ;
      RECT 63.295 1.430 63.455 1.680 ;
      RECT 53.435 1.340 53.595 1.755 ;
      RECT 53.370 1.755 53.660 2.045 ;
      RECT 63.295 1.680 63.505 4.055 ;
      RECT 54.215 1.340 54.375 2.270 ;
      RECT 54.215 2.270 54.425 3.000 ;
      RECT 55.525 2.510 55.785 3.000 ;
      RECT 54.215 3.000 55.785 3.300 ;
      RECT 55.525 3.300 55.785 4.055 ;
      RECT 55.480 4.055 55.785 4.300 ;
      RECT 55.480 4.300 55.770 4.345 ;
      RECT 54.215 3.300 54.425 5.540 ;
      RECT 63.255 4.055 63.545 4.345 ;
      RECT 62.030 3.555 62.335 3.700 ;
      RECT 62.030 3.700 62.320 3.845 ;
      RECT 52.995 2.510 53.255 4.555 ;
      RECT 60.385 0.900 60.545 1.690 ;
      RECT 61.165 1.430 62.675 1.690 ;
      RECT 52.950 4.555 53.255 4.700 ;
      RECT 52.950 4.700 53.240 4.845 ;
      RECT 49.275 0.900 49.435 2.280 ;
      RECT 25.325 0.900 25.485 1.590 ;
      RECT 2.405 4.520 2.565 5.855 ;
      RECT 2.340 5.855 2.630 6.145 ;
      RECT 2.405 6.145 2.565 6.480 ;
      RECT 0.895 1.330 1.055 3.000 ;
      RECT 3.135 2.510 3.395 3.000 ;
      RECT 0.895 3.000 3.395 3.300 ;
      RECT 3.235 3.300 3.395 6.480 ;
      RECT 4.535 4.520 4.695 5.355 ;
      RECT 4.470 5.355 4.760 5.645 ;
      RECT 4.535 5.645 4.695 6.480 ;
      RECT 6.195 4.520 6.355 5.355 ;
      RECT 6.130 5.355 6.420 5.645 ;
      RECT 3.575 6.630 3.865 7.030 ;
      RECT 27.025 6.630 27.315 7.030 ;
      RECT 11.515 6.700 11.775 7.260 ;
      RECT 6.195 5.645 6.355 6.480 ;
      RECT 13.975 7.860 14.135 9.130 ;
      RECT 14.995 7.860 15.155 9.130 ;
      RECT 16.805 7.860 16.965 9.130 ;
      RECT 17.825 7.860 17.985 9.130 ;
      RECT 18.845 7.860 19.005 9.130 ;
      RECT 19.865 7.860 20.025 9.130 ;
      RECT 20.885 7.860 21.045 9.130 ;
      RECT 21.905 7.860 22.065 9.130 ;
      RECT 22.925 7.860 23.085 9.130 ;
      RECT 7.855 4.520 8.015 5.355 ;
      RECT 7.790 5.355 8.080 5.645 ;
      RECT 7.855 5.645 8.015 6.480 ;
      RECT 9.515 4.520 9.675 5.355 ;
      RECT 9.450 5.355 9.740 5.645 ;
      RECT 9.515 5.645 9.675 6.480 ;
      RECT 4.355 1.340 4.515 3.000 ;
      RECT 4.355 3.000 10.505 3.300 ;
      RECT 5.365 3.300 5.525 6.480 ;
      RECT 13.505 9.350 13.795 9.750 ;
      RECT 7.025 3.300 7.185 6.480 ;
      RECT 14.485 8.190 14.645 9.420 ;
      RECT 15.505 8.190 15.665 9.420 ;
      RECT 14.485 9.420 16.625 9.680 ;
      RECT 14.485 9.680 14.645 10.550 ;
      RECT 15.505 9.680 15.665 10.550 ;
      RECT 17.315 8.190 17.475 9.405 ;
      RECT 17.250 9.405 17.540 9.420 ;
      RECT 18.335 8.190 18.495 9.420 ;
      RECT 19.355 8.190 19.515 9.420 ;
      RECT 20.375 8.190 20.535 9.420 ;
      RECT 21.395 8.190 21.555 9.420 ;
      RECT 22.415 8.190 22.575 9.420 ;
      RECT 17.250 9.420 22.575 9.680 ;
      RECT 17.250 9.680 17.540 9.695 ;
      RECT 17.315 9.695 17.475 10.550 ;
      RECT 18.335 9.680 18.495 10.550 ;
      RECT 19.355 9.680 19.515 10.550 ;
      RECT 20.375 9.680 20.535 10.550 ;
      RECT 21.395 9.680 21.555 10.550 ;
      RECT 22.415 9.680 22.575 10.550 ;
      RECT 8.685 3.300 8.845 6.480 ;
      RECT 10.345 3.300 10.505 6.480 ;
      RECT 11.175 4.520 11.335 5.355 ;
      RECT 11.110 5.355 11.400 5.645 ;
      RECT 11.175 5.645 11.335 6.480 ;
      RECT 25.855 4.520 26.015 5.855 ;
      RECT 25.790 5.855 26.080 6.145 ;
      RECT 25.855 6.145 26.015 6.480 ;
      RECT 24.345 1.330 24.505 3.000 ;
      RECT 26.585 2.510 26.845 3.000 ;
      RECT 24.345 3.000 26.845 3.300 ;
      RECT 26.685 3.300 26.845 6.480 ;
      RECT 27.985 4.520 28.145 5.355 ;
      RECT 27.920 5.355 28.210 5.645 ;
      RECT 27.985 5.645 28.145 6.480 ;
      RECT 29.645 4.520 29.805 5.355 ;
      RECT 29.580 5.355 29.870 5.645 ;
      RECT 29.645 5.645 29.805 6.480 ;
      RECT 31.305 4.520 31.465 5.355 ;
      RECT 31.240 5.355 31.530 5.645 ;
      RECT 13.975 9.950 14.135 10.800 ;
      RECT 14.995 9.950 15.155 10.800 ;
      RECT 16.805 9.950 16.965 10.800 ;
      RECT 17.825 9.950 17.985 10.800 ;
      RECT 18.845 9.950 19.005 10.800 ;
      RECT 19.865 9.950 20.025 10.800 ;
      RECT 20.885 9.950 21.045 10.800 ;
      RECT 21.905 9.950 22.065 10.800 ;
      RECT 22.925 9.950 23.085 10.800 ;
      RECT 31.305 5.645 31.465 6.480 ;
      RECT 2.215 1.740 2.505 2.140 ;
      RECT 25.665 1.740 25.955 2.140 ;
      RECT 3.575 0.900 3.735 2.280 ;
      RECT 27.805 1.340 27.965 3.000 ;
      RECT 27.025 0.900 27.185 2.280 ;
      RECT 28.815 3.300 28.975 6.480 ;
      RECT 30.475 3.300 30.635 6.480 ;
      RECT 1.875 0.900 2.035 1.590 ;
    LAYER Metal2 ;
      RECT 45.570 1.755 45.860 1.780 ;
      RECT 53.370 1.755 53.660 1.780 ;
      RECT 45.570 1.780 53.660 2.020 ;
      RECT 45.570 2.020 45.860 2.045 ;
      RECT 53.370 2.020 53.660 2.045 ;
      RECT 57.355 1.000 57.855 3.295 ;
      RECT 25.665 1.795 25.955 1.820 ;
      RECT 25.665 1.820 33.605 2.060 ;
      RECT 25.665 2.060 25.955 2.085 ;
      RECT 33.105 2.060 33.605 3.295 ;
      RECT 33.235 3.295 33.475 3.580 ;
      RECT 47.230 3.555 47.520 3.580 ;
      RECT 33.235 3.580 47.520 3.820 ;
      RECT 47.230 3.820 47.520 3.845 ;
      RECT 51.315 3.555 51.605 3.580 ;
      RECT 54.620 3.555 54.910 3.580 ;
      RECT 62.030 3.555 62.320 3.580 ;
      RECT 51.315 3.580 62.320 3.820 ;
      RECT 51.315 3.820 51.605 3.845 ;
      RECT 54.620 3.820 54.910 3.845 ;
      RECT 62.030 3.820 62.320 3.845 ;
      RECT 2.215 1.795 2.505 1.820 ;
      RECT 2.215 1.820 10.155 2.060 ;
      RECT 2.215 2.060 2.505 2.085 ;
      RECT 9.655 2.060 10.155 3.295 ;
      RECT 9.785 3.295 10.025 4.080 ;
      RECT 44.370 4.055 44.660 4.080 ;
      RECT 9.785 4.080 44.660 4.320 ;
      RECT 44.370 4.320 44.660 4.345 ;
      RECT 55.480 4.055 55.770 4.080 ;
      RECT 63.255 4.055 63.545 4.080 ;
      RECT 55.480 4.080 63.545 4.320 ;
      RECT 55.480 4.320 55.770 4.345 ;
      RECT 63.255 4.320 63.545 4.345 ;
      RECT 50.090 4.555 50.380 4.580 ;
      RECT 52.950 4.555 53.240 4.580 ;
      RECT 62.030 4.555 62.320 4.580 ;
      RECT 50.090 4.580 62.320 4.820 ;
      RECT 50.090 4.820 50.380 4.845 ;
      RECT 52.950 4.820 53.240 4.845 ;
      RECT 62.030 4.820 62.320 4.845 ;
      RECT 4.470 5.355 4.760 5.380 ;
      RECT 6.130 5.355 6.420 5.380 ;
      RECT 7.790 5.355 8.080 5.380 ;
      RECT 9.450 5.355 9.740 5.380 ;
      RECT 11.110 5.355 11.400 5.380 ;
      RECT 3.600 5.380 17.515 5.620 ;
      RECT 4.470 5.620 4.760 5.645 ;
      RECT 6.130 5.620 6.420 5.645 ;
      RECT 7.790 5.620 8.080 5.645 ;
      RECT 9.450 5.620 9.740 5.645 ;
      RECT 11.110 5.620 11.400 5.645 ;
      RECT 3.600 5.620 3.840 6.685 ;
      RECT 3.575 6.685 3.865 6.975 ;
      RECT 17.275 5.620 17.515 9.405 ;
      RECT 17.250 9.405 17.540 9.695 ;
      RECT 27.920 5.355 28.210 5.380 ;
      RECT 29.580 5.355 29.870 5.380 ;
      RECT 31.240 5.355 31.530 5.380 ;
      RECT 32.900 5.355 33.190 5.380 ;
      RECT 34.560 5.355 34.850 5.380 ;
      RECT 27.050 5.380 40.965 5.620 ;
      RECT 27.920 5.620 28.210 5.645 ;
      RECT 29.580 5.620 29.870 5.645 ;
      RECT 31.240 5.620 31.530 5.645 ;
      RECT 32.900 5.620 33.190 5.645 ;
      RECT 34.560 5.620 34.850 5.645 ;
      RECT 27.050 5.620 27.290 6.685 ;
      RECT 27.025 6.685 27.315 6.975 ;
      RECT 40.725 5.620 40.965 9.405 ;
      RECT 40.700 9.405 40.990 9.695 ;
      RECT 13.505 9.405 13.795 9.550 ;
      RECT 13.450 9.550 13.850 10.340 ;
      RECT 36.955 9.405 37.245 9.550 ;
      RECT 36.900 9.550 37.300 10.340 ;
      RECT 2.340 5.855 2.630 6.145 ;
      RECT 2.365 6.145 2.605 10.925 ;
      RECT 2.340 10.925 2.630 11.215 ;
      RECT 25.790 5.855 26.080 6.145 ;
      RECT 25.815 6.145 26.055 10.925 ;
      RECT 25.790 10.925 26.080 11.215 ;
      RECT 44.790 5.855 45.080 6.145 ;
      RECT 44.815 6.145 45.055 10.925 ;
      RECT 44.790 10.925 45.080 11.215 ;
      RECT 47.650 5.855 47.940 6.145 ;
      RECT 47.675 6.145 47.915 10.925 ;
      RECT 47.650 10.925 47.940 11.215 ;
      RECT 50.510 5.855 50.800 6.145 ;
      RECT 50.535 6.145 50.775 10.925 ;
      RECT 50.510 10.925 50.800 11.215 ;
      RECT 55.900 5.855 56.190 6.145 ;
      RECT 55.925 6.145 56.165 10.925 ;
      RECT 55.900 10.925 56.190 11.215 ;
      RECT 60.320 6.105 60.610 6.395 ;
      RECT 60.345 6.395 60.585 10.925 ;
      RECT 60.320 10.925 60.610 11.215 ;
  END
END imshift_lclatch

END LIBRARY
