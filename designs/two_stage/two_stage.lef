# Abstract of two_stage, written by make lef (cutline lef) from build/gds/two_stage.gds.
# make adopt copies it to designs/two_stage/two_stage.lef, and signoff compares that copy with a fresh one.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO two_stage
  CLASS BLOCK ;
  FOREIGN two_stage ;
  ORIGIN 0.490 0.030 ;
  SIZE 58.885 BY 23.260 ;
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 56.320 5.705 56.580 11.195 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.720 1.205 55.980 6.695 ;
    END
  END inn
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 57.520 0.355 57.780 16.785 ;
        RECT 35.730 2.525 35.990 2.815 ;
        RECT 35.990 2.540 53.965 2.800 ;
    END
  END out
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 13.380 13.290 51.280 13.360 ;
        RECT 12.480 13.360 52.180 13.405 ;
        RECT 12.060 13.405 52.600 14.160 ;
        RECT 12.060 14.160 12.900 22.090 ;
        RECT 13.380 14.160 51.280 14.230 ;
        RECT 51.760 14.160 52.180 22.890 ;
        RECT 52.180 14.160 52.600 22.845 ;
        RECT 13.750 14.680 15.020 22.020 ;
        RECT 25.340 14.680 26.610 22.020 ;
        RECT 16.770 15.350 16.930 22.020 ;
        RECT 18.990 15.350 19.150 22.020 ;
        RECT 21.210 15.350 21.370 22.020 ;
        RECT 23.430 15.350 23.590 22.020 ;
        RECT 27.350 15.350 27.510 22.020 ;
        RECT 28.910 15.350 29.070 22.020 ;
        RECT 30.470 15.350 30.630 22.020 ;
        RECT 32.030 15.350 32.190 22.020 ;
        RECT 33.590 15.350 33.750 22.020 ;
        RECT 35.150 15.350 35.310 22.020 ;
        RECT 36.710 15.350 36.870 22.020 ;
        RECT 38.270 15.350 38.430 22.020 ;
        RECT 39.830 15.350 39.990 22.020 ;
        RECT 41.390 15.350 41.550 22.020 ;
        RECT 42.950 15.350 43.110 22.020 ;
        RECT 44.510 15.350 44.670 22.020 ;
        RECT 46.070 15.350 46.230 22.020 ;
        RECT 47.630 15.350 47.790 22.020 ;
        RECT 49.190 15.350 49.350 22.020 ;
        RECT 50.750 15.350 50.910 22.020 ;
        RECT 13.380 22.020 51.280 22.090 ;
        RECT 12.060 22.090 51.760 22.845 ;
        RECT 12.480 22.845 51.760 22.890 ;
        RECT 13.380 22.890 51.280 22.960 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.100 52.380 0.120 ;
        RECT 0.150 0.120 52.530 0.700 ;
        RECT 0.150 0.700 0.650 11.700 ;
        RECT 1.570 0.700 1.730 8.840 ;
        RECT 10.330 0.700 10.490 8.840 ;
        RECT 11.230 0.700 11.390 8.840 ;
        RECT 16.510 0.700 16.670 8.840 ;
        RECT 21.790 0.700 21.950 8.840 ;
        RECT 30.550 0.700 30.710 8.840 ;
        RECT 36.630 0.700 38.910 5.310 ;
        RECT 48.830 0.700 51.110 5.310 ;
        RECT 52.030 0.700 52.380 12.300 ;
        RECT 52.380 0.700 52.530 12.280 ;
        RECT 36.630 7.090 38.910 11.700 ;
        RECT 48.830 7.090 51.110 11.700 ;
        RECT 0.150 11.700 52.030 12.280 ;
        RECT 0.300 12.280 52.030 12.300 ;
    END
  END vss
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.120 8.735 55.380 10.025 ;
        RECT 35.730 9.235 35.990 9.525 ;
        RECT 35.990 9.250 53.965 9.510 ;
    END
  END ibias
  OBS
    LAYER Metal1 ;
      RECT 46.945 1.205 47.155 1.495 ;
      RECT 40.560 1.220 46.945 1.480 ;
      RECT 47.155 1.220 47.180 1.480 ;
      RECT 5.950 1.380 6.110 2.525 ;
      RECT 15.610 1.380 15.770 1.485 ;
      RECT 20.890 1.380 21.050 9.250 ;
      RECT 26.170 1.380 26.330 2.525 ;
      RECT 34.930 1.380 35.090 2.525 ;
      RECT 15.585 1.485 15.795 1.775 ;
      RECT 15.610 1.775 15.770 8.840 ;
      RECT 39.550 1.890 39.710 3.035 ;
      RECT 41.670 1.890 41.830 1.995 ;
      RECT 43.790 1.890 43.950 4.075 ;
      RECT 45.910 1.890 46.070 1.995 ;
      RECT 48.030 1.890 48.190 3.035 ;
      RECT 41.645 1.995 41.855 2.285 ;
      RECT 45.885 1.995 46.095 2.285 ;
      RECT 41.670 2.285 41.830 5.310 ;
      RECT 45.910 2.285 46.070 5.310 ;
      RECT 5.925 2.525 6.135 2.815 ;
      RECT 26.145 2.525 26.355 2.815 ;
      RECT 34.905 2.525 35.115 2.815 ;
      RECT 5.950 2.815 6.110 8.840 ;
      RECT 26.170 2.815 26.330 8.840 ;
      RECT 34.930 2.815 35.090 8.840 ;
      RECT 39.525 3.035 39.735 3.325 ;
      RECT 48.005 3.035 48.215 3.325 ;
      RECT 39.550 3.325 39.710 5.310 ;
      RECT 48.030 3.325 48.190 5.310 ;
      RECT 43.765 4.075 43.975 4.365 ;
      RECT 43.790 4.365 43.950 5.310 ;
      RECT 44.825 5.705 45.035 5.995 ;
      RECT 42.680 5.720 44.825 5.980 ;
      RECT 45.035 5.720 45.060 5.980 ;
      RECT 44.825 6.405 45.035 6.695 ;
      RECT 42.680 6.420 44.825 6.680 ;
      RECT 45.035 6.420 45.060 6.680 ;
      RECT 39.550 7.090 39.710 9.275 ;
      RECT 41.670 7.090 41.830 7.195 ;
      RECT 43.790 7.090 43.950 8.235 ;
      RECT 45.910 7.090 46.070 7.195 ;
      RECT 48.030 7.090 48.190 9.275 ;
      RECT 41.645 7.195 41.855 7.485 ;
      RECT 45.885 7.195 46.095 7.485 ;
      RECT 41.670 7.485 41.830 10.510 ;
      RECT 45.910 7.485 46.070 10.510 ;
      RECT 43.765 8.235 43.975 8.525 ;
      RECT 43.790 8.525 43.950 10.510 ;
      RECT 32.715 9.235 32.925 9.525 ;
      RECT 3.710 9.250 32.715 9.510 ;
      RECT 32.925 9.250 32.950 9.510 ;
      RECT 39.525 9.275 39.735 9.565 ;
      RECT 48.005 9.275 48.215 9.565 ;
      RECT 39.550 9.565 39.710 10.510 ;
      RECT 48.030 9.565 48.190 10.510 ;
      RECT 46.945 10.905 47.155 11.195 ;
      RECT 40.560 10.920 46.945 11.180 ;
      RECT 47.155 10.920 47.180 11.180 ;
      RECT 0.180 13.740 0.480 16.700 ;
      RECT 9.460 13.740 9.760 14.700 ;
      RECT 50.335 14.665 50.545 14.955 ;
      RECT 15.610 14.680 24.750 14.940 ;
      RECT 27.690 14.680 50.335 14.940 ;
      RECT 50.545 14.680 50.570 14.940 ;
      RECT 15.660 14.940 15.820 15.455 ;
      RECT 20.100 14.940 20.260 15.455 ;
      RECT 24.540 14.940 24.700 15.455 ;
      RECT 17.880 15.350 18.040 17.535 ;
      RECT 22.320 15.350 22.480 17.535 ;
      RECT 28.130 15.350 28.290 16.495 ;
      RECT 29.690 15.350 29.850 16.495 ;
      RECT 31.250 15.350 31.410 16.495 ;
      RECT 32.810 15.350 32.970 16.495 ;
      RECT 34.370 15.350 34.530 16.495 ;
      RECT 35.930 15.350 36.090 16.495 ;
      RECT 37.490 15.350 37.650 16.495 ;
      RECT 39.050 15.350 39.210 16.495 ;
      RECT 40.610 15.350 40.770 16.495 ;
      RECT 42.170 15.350 42.330 16.495 ;
      RECT 43.730 15.350 43.890 16.495 ;
      RECT 45.290 15.350 45.450 16.495 ;
      RECT 46.850 15.350 47.010 16.495 ;
      RECT 48.410 15.350 48.570 16.495 ;
      RECT 49.970 15.350 50.130 16.495 ;
      RECT 15.635 15.455 15.845 15.745 ;
      RECT 20.075 15.455 20.285 15.745 ;
      RECT 24.515 15.455 24.725 15.745 ;
      RECT 9.460 15.740 9.770 18.700 ;
      RECT 15.660 15.745 15.820 21.390 ;
      RECT 20.100 15.745 20.260 21.390 ;
      RECT 24.540 15.745 24.700 21.390 ;
      RECT 28.105 16.495 28.315 16.785 ;
      RECT 29.665 16.495 29.875 16.785 ;
      RECT 31.225 16.495 31.435 16.785 ;
      RECT 32.785 16.495 32.995 16.785 ;
      RECT 34.345 16.495 34.555 16.785 ;
      RECT 35.905 16.495 36.115 16.785 ;
      RECT 37.465 16.495 37.675 16.785 ;
      RECT 39.025 16.495 39.235 16.785 ;
      RECT 40.585 16.495 40.795 16.785 ;
      RECT 42.145 16.495 42.355 16.785 ;
      RECT 43.705 16.495 43.915 16.785 ;
      RECT 45.265 16.495 45.475 16.785 ;
      RECT 46.825 16.495 47.035 16.785 ;
      RECT 48.385 16.495 48.595 16.785 ;
      RECT 49.945 16.495 50.155 16.785 ;
      RECT 28.130 16.785 28.290 19.820 ;
      RECT 29.690 16.785 29.850 19.820 ;
      RECT 31.250 16.785 31.410 19.820 ;
      RECT 32.810 16.785 32.970 19.820 ;
      RECT 34.370 16.785 34.530 19.820 ;
      RECT 35.930 16.785 36.090 19.820 ;
      RECT 37.490 16.785 37.650 19.820 ;
      RECT 39.050 16.785 39.210 19.820 ;
      RECT 40.610 16.785 40.770 19.820 ;
      RECT 42.170 16.785 42.330 19.820 ;
      RECT 43.730 16.785 43.890 19.820 ;
      RECT 45.290 16.785 45.450 19.820 ;
      RECT 46.850 16.785 47.010 19.820 ;
      RECT 48.410 16.785 48.570 19.820 ;
      RECT 49.970 16.785 50.130 19.820 ;
      RECT 17.855 17.535 18.065 17.825 ;
      RECT 22.295 17.535 22.505 17.825 ;
      RECT 0.180 17.740 0.480 17.980 ;
      RECT 17.880 17.825 18.040 21.390 ;
      RECT 22.320 17.825 22.480 21.390 ;
      RECT 0.090 17.980 0.570 18.460 ;
      RECT 0.180 18.460 0.480 18.700 ;
    LAYER Metal2 ;
      RECT 52.040 0.160 52.520 0.640 ;
      RECT 46.905 1.220 55.995 1.480 ;
      RECT 15.545 1.500 36.005 1.760 ;
      RECT 41.605 2.010 54.795 2.270 ;
      RECT 5.885 2.540 36.005 2.800 ;
      RECT 39.485 3.050 57.195 3.310 ;
      RECT 43.725 4.090 58.395 4.350 ;
      RECT 44.785 5.720 56.595 5.980 ;
      RECT 44.785 6.420 55.995 6.680 ;
      RECT 41.605 7.210 54.795 7.470 ;
      RECT 43.725 8.250 57.195 8.510 ;
      RECT 32.675 9.250 36.005 9.510 ;
      RECT 39.485 9.290 58.395 9.550 ;
      RECT 46.905 10.920 56.595 11.180 ;
      RECT 9.465 11.870 58.395 12.130 ;
      RECT 9.480 12.130 9.740 14.090 ;
      RECT 9.465 14.090 9.755 14.350 ;
      RECT 50.295 14.680 58.395 14.940 ;
      RECT 15.595 15.470 57.195 15.730 ;
      RECT 28.065 16.510 57.795 16.770 ;
      RECT 17.815 17.550 58.395 17.810 ;
      RECT 0.090 17.980 0.570 18.460 ;
    LAYER Metal3 ;
      RECT 52.040 0.160 52.520 0.640 ;
      RECT 35.730 1.485 35.990 1.775 ;
      RECT 54.520 1.485 54.780 7.485 ;
      RECT 35.990 1.500 53.965 1.760 ;
      RECT 56.920 3.035 57.180 15.745 ;
      RECT 58.120 4.075 58.380 17.825 ;
      RECT 0.090 17.980 0.570 18.460 ;
    LAYER Metal4 ;
      RECT 33.280 0.000 52.680 19.400 ;
      RECT 52.970 0.100 57.795 0.900 ;
      RECT 53.675 1.500 54.795 1.760 ;
      RECT 53.675 2.540 57.795 2.800 ;
      RECT 53.675 9.250 55.395 9.510 ;
      RECT 0.090 17.980 0.570 18.460 ;
    LAYER Metal5 ;
      RECT 33.280 0.000 52.680 19.400 ;
      RECT 52.680 0.100 53.680 0.900 ;
      RECT 0.020 17.910 0.640 18.530 ;
    LAYER TopMetal1 ;
      RECT 34.160 0.880 51.800 17.400 ;
      RECT -0.490 17.400 51.800 18.520 ;
      RECT -0.490 18.520 43.800 19.040 ;
  END
END two_stage

END LIBRARY
