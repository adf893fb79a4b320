# Abstract of two_stage, written by make lef (cutline lef) from build/gds/two_stage.gds.
# make adopt copies it to designs/two_stage/two_stage.lef, and signoff compares that copy with a fresh one.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO two_stage
  CLASS BLOCK ;
  FOREIGN two_stage ;
  ORIGIN 0.120 0.030 ;
  SIZE 55.735 BY 35.930 ;
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 53.540 16.205 53.800 17.495 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 52.940 11.025 53.200 12.315 ;
    END
  END inn
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 54.740 0.355 55.000 31.935 ;
    END
  END out
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 1.520 19.090 49.620 19.160 ;
        RECT 0.740 19.160 50.400 19.240 ;
        RECT 0.320 19.240 50.820 19.960 ;
        RECT 0.320 19.960 1.160 27.540 ;
        RECT 1.520 19.960 49.620 20.030 ;
        RECT 49.980 19.960 50.400 35.560 ;
        RECT 50.400 19.960 50.820 35.480 ;
        RECT 2.010 20.480 3.280 27.470 ;
        RECT 31.360 20.480 32.630 27.470 ;
        RECT 5.030 21.150 5.190 27.470 ;
        RECT 7.250 21.150 7.410 27.470 ;
        RECT 9.470 21.150 9.630 27.470 ;
        RECT 11.690 21.150 11.850 27.470 ;
        RECT 13.910 21.150 14.070 27.470 ;
        RECT 16.130 21.150 16.290 27.470 ;
        RECT 18.350 21.150 18.510 27.470 ;
        RECT 20.570 21.150 20.730 27.470 ;
        RECT 22.790 21.150 22.950 27.470 ;
        RECT 25.010 21.150 25.170 27.470 ;
        RECT 27.230 21.150 27.390 27.470 ;
        RECT 29.450 21.150 29.610 27.470 ;
        RECT 33.370 21.150 33.530 27.470 ;
        RECT 34.930 21.150 35.090 27.470 ;
        RECT 36.490 21.150 36.650 27.470 ;
        RECT 38.050 21.150 38.210 27.470 ;
        RECT 39.610 21.150 39.770 27.470 ;
        RECT 41.170 21.150 41.330 27.470 ;
        RECT 42.730 21.150 42.890 27.470 ;
        RECT 44.290 21.150 44.450 27.470 ;
        RECT 45.850 21.150 46.010 27.470 ;
        RECT 47.410 21.150 47.570 27.470 ;
        RECT 48.970 21.150 49.130 27.470 ;
        RECT 1.520 27.470 49.620 27.540 ;
        RECT 0.320 27.540 49.980 28.340 ;
        RECT 0.320 28.340 1.160 34.760 ;
        RECT 1.520 28.340 49.620 28.410 ;
        RECT 2.010 29.530 2.170 34.690 ;
        RECT 3.570 29.530 3.730 34.690 ;
        RECT 5.130 29.530 5.290 34.690 ;
        RECT 6.690 29.530 6.850 34.690 ;
        RECT 8.250 29.530 8.410 34.690 ;
        RECT 9.810 29.530 9.970 34.690 ;
        RECT 11.370 29.530 11.530 34.690 ;
        RECT 12.930 29.530 13.090 34.690 ;
        RECT 14.490 29.530 14.650 34.690 ;
        RECT 16.050 29.530 16.210 34.690 ;
        RECT 17.610 29.530 17.770 34.690 ;
        RECT 19.170 29.530 19.330 34.690 ;
        RECT 20.730 29.530 20.890 34.690 ;
        RECT 22.290 29.530 22.450 34.690 ;
        RECT 23.850 29.530 24.010 34.690 ;
        RECT 25.410 29.530 25.570 34.690 ;
        RECT 26.970 29.530 27.130 34.690 ;
        RECT 28.530 29.530 28.690 34.690 ;
        RECT 30.090 29.530 30.250 34.690 ;
        RECT 31.650 29.530 31.810 34.690 ;
        RECT 33.210 29.530 33.370 34.690 ;
        RECT 34.770 29.530 34.930 34.690 ;
        RECT 36.330 29.530 36.490 34.690 ;
        RECT 37.890 29.530 38.050 34.690 ;
        RECT 39.450 29.530 39.610 34.690 ;
        RECT 41.010 29.530 41.170 34.690 ;
        RECT 42.570 29.530 42.730 34.690 ;
        RECT 44.130 29.530 44.290 34.690 ;
        RECT 45.690 29.530 45.850 34.690 ;
        RECT 1.520 34.690 49.620 34.760 ;
        RECT 0.320 34.760 49.980 35.480 ;
        RECT 0.740 35.480 49.980 35.560 ;
        RECT 1.520 35.560 49.620 35.630 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 3.460 0.100 50.600 0.130 ;
        RECT 3.310 0.130 50.750 0.700 ;
        RECT 3.310 0.700 3.810 10.420 ;
        RECT 4.730 0.700 4.890 9.230 ;
        RECT 13.490 0.700 13.650 9.230 ;
        RECT 18.770 0.700 18.930 9.230 ;
        RECT 24.050 0.700 24.210 9.230 ;
        RECT 29.330 0.700 29.490 9.230 ;
        RECT 34.610 0.700 34.770 9.230 ;
        RECT 43.370 0.700 43.530 9.230 ;
        RECT 50.250 0.700 50.600 18.100 ;
        RECT 50.600 0.700 50.750 18.070 ;
        RECT 3.310 10.420 50.250 11.020 ;
        RECT 3.310 11.020 3.810 17.500 ;
        RECT 4.730 11.020 7.270 16.310 ;
        RECT 46.790 11.020 49.330 16.310 ;
        RECT 3.310 17.500 50.250 18.070 ;
        RECT 3.460 18.070 50.250 18.100 ;
    END
  END vss
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 52.340 9.125 52.600 10.415 ;
    END
  END ibias
  OBS
    LAYER Metal1 ;
      RECT 0.460 1.090 0.940 1.570 ;
      RECT 0.220 1.180 0.460 1.480 ;
      RECT 0.940 1.180 1.180 1.480 ;
      RECT 9.110 1.380 9.270 2.525 ;
      RECT 17.870 1.380 18.030 2.525 ;
      RECT 23.150 1.380 23.310 1.485 ;
      RECT 28.430 1.380 28.590 9.640 ;
      RECT 33.710 1.380 33.870 1.485 ;
      RECT 38.990 1.380 39.150 2.525 ;
      RECT 47.750 1.380 47.910 2.525 ;
      RECT 23.125 1.485 23.335 1.775 ;
      RECT 33.685 1.485 33.895 1.775 ;
      RECT 23.150 1.775 23.310 9.230 ;
      RECT 33.710 1.775 33.870 9.230 ;
      RECT 9.085 2.525 9.295 2.815 ;
      RECT 17.845 2.525 18.055 2.815 ;
      RECT 38.965 2.525 39.175 2.815 ;
      RECT 47.725 2.525 47.935 2.815 ;
      RECT 9.110 2.815 9.270 9.230 ;
      RECT 17.870 2.815 18.030 9.230 ;
      RECT 38.990 2.815 39.150 9.230 ;
      RECT 47.750 2.815 47.910 9.230 ;
      RECT 45.535 9.625 45.745 9.915 ;
      RECT 6.870 9.640 45.535 9.900 ;
      RECT 45.745 9.640 45.770 9.900 ;
      RECT 44.775 11.525 44.985 11.815 ;
      RECT 9.050 11.540 44.775 11.800 ;
      RECT 44.985 11.540 45.010 11.800 ;
      RECT 7.910 12.210 8.070 13.355 ;
      RECT 10.290 12.210 10.450 12.315 ;
      RECT 12.670 12.210 12.830 14.395 ;
      RECT 15.050 12.210 15.210 12.315 ;
      RECT 17.430 12.210 17.590 13.355 ;
      RECT 19.810 12.210 19.970 12.315 ;
      RECT 22.190 12.210 22.350 14.395 ;
      RECT 24.570 12.210 24.730 12.315 ;
      RECT 26.950 12.210 27.110 13.355 ;
      RECT 29.330 12.210 29.490 12.315 ;
      RECT 31.710 12.210 31.870 14.395 ;
      RECT 34.090 12.210 34.250 12.315 ;
      RECT 36.470 12.210 36.630 13.355 ;
      RECT 38.850 12.210 39.010 12.315 ;
      RECT 41.230 12.210 41.390 14.395 ;
      RECT 43.610 12.210 43.770 12.315 ;
      RECT 45.990 12.210 46.150 13.355 ;
      RECT 10.265 12.315 10.475 12.605 ;
      RECT 15.025 12.315 15.235 12.605 ;
      RECT 19.785 12.315 19.995 12.605 ;
      RECT 24.545 12.315 24.755 12.605 ;
      RECT 29.305 12.315 29.515 12.605 ;
      RECT 34.065 12.315 34.275 12.605 ;
      RECT 38.825 12.315 39.035 12.605 ;
      RECT 43.585 12.315 43.795 12.605 ;
      RECT 10.290 12.605 10.450 16.310 ;
      RECT 15.050 12.605 15.210 16.310 ;
      RECT 19.810 12.605 19.970 16.310 ;
      RECT 24.570 12.605 24.730 16.310 ;
      RECT 29.330 12.605 29.490 16.310 ;
      RECT 34.090 12.605 34.250 16.310 ;
      RECT 38.850 12.605 39.010 16.310 ;
      RECT 43.610 12.605 43.770 16.310 ;
      RECT 0.220 13.210 1.180 13.510 ;
      RECT 7.885 13.355 8.095 13.645 ;
      RECT 17.405 13.355 17.615 13.645 ;
      RECT 26.925 13.355 27.135 13.645 ;
      RECT 36.445 13.355 36.655 13.645 ;
      RECT 45.965 13.355 46.175 13.645 ;
      RECT 7.910 13.645 8.070 16.310 ;
      RECT 17.430 13.645 17.590 16.310 ;
      RECT 26.950 13.645 27.110 16.310 ;
      RECT 36.470 13.645 36.630 16.310 ;
      RECT 45.990 13.645 46.150 16.310 ;
      RECT 12.645 14.395 12.855 14.685 ;
      RECT 22.165 14.395 22.375 14.685 ;
      RECT 31.685 14.395 31.895 14.685 ;
      RECT 41.205 14.395 41.415 14.685 ;
      RECT 12.670 14.685 12.830 16.310 ;
      RECT 22.190 14.685 22.350 16.310 ;
      RECT 31.710 14.685 31.870 16.310 ;
      RECT 41.230 14.685 41.390 16.310 ;
      RECT 42.395 16.705 42.605 16.995 ;
      RECT 11.430 16.720 42.395 16.980 ;
      RECT 42.605 16.720 42.630 16.980 ;
      RECT 48.555 20.465 48.765 20.755 ;
      RECT 3.870 20.480 30.770 20.740 ;
      RECT 33.710 20.480 48.555 20.740 ;
      RECT 48.765 20.480 48.790 20.740 ;
      RECT 3.920 20.740 4.080 21.255 ;
      RECT 8.360 20.740 8.520 21.255 ;
      RECT 12.800 20.740 12.960 21.255 ;
      RECT 17.240 20.740 17.400 21.255 ;
      RECT 21.680 20.740 21.840 21.255 ;
      RECT 26.120 20.740 26.280 21.255 ;
      RECT 30.560 20.740 30.720 21.255 ;
      RECT 6.140 21.150 6.300 23.335 ;
      RECT 10.580 21.150 10.740 23.335 ;
      RECT 15.020 21.150 15.180 23.335 ;
      RECT 19.460 21.150 19.620 23.335 ;
      RECT 23.900 21.150 24.060 23.335 ;
      RECT 28.340 21.150 28.500 23.335 ;
      RECT 34.150 21.150 34.310 22.295 ;
      RECT 35.710 21.150 35.870 22.295 ;
      RECT 37.270 21.150 37.430 22.295 ;
      RECT 38.830 21.150 38.990 22.295 ;
      RECT 40.390 21.150 40.550 22.295 ;
      RECT 41.950 21.150 42.110 22.295 ;
      RECT 43.510 21.150 43.670 22.295 ;
      RECT 45.070 21.150 45.230 22.295 ;
      RECT 46.630 21.150 46.790 22.295 ;
      RECT 48.190 21.150 48.350 22.295 ;
      RECT 3.895 21.255 4.105 21.545 ;
      RECT 8.335 21.255 8.545 21.545 ;
      RECT 12.775 21.255 12.985 21.545 ;
      RECT 17.215 21.255 17.425 21.545 ;
      RECT 21.655 21.255 21.865 21.545 ;
      RECT 26.095 21.255 26.305 21.545 ;
      RECT 30.535 21.255 30.745 21.545 ;
      RECT 3.920 21.545 4.080 26.840 ;
      RECT 8.360 21.545 8.520 26.840 ;
      RECT 12.800 21.545 12.960 26.840 ;
      RECT 17.240 21.545 17.400 26.840 ;
      RECT 21.680 21.545 21.840 26.840 ;
      RECT 26.120 21.545 26.280 26.840 ;
      RECT 30.560 21.545 30.720 26.840 ;
      RECT 34.125 22.295 34.335 22.585 ;
      RECT 35.685 22.295 35.895 22.585 ;
      RECT 37.245 22.295 37.455 22.585 ;
      RECT 38.805 22.295 39.015 22.585 ;
      RECT 40.365 22.295 40.575 22.585 ;
      RECT 41.925 22.295 42.135 22.585 ;
      RECT 43.485 22.295 43.695 22.585 ;
      RECT 45.045 22.295 45.255 22.585 ;
      RECT 46.605 22.295 46.815 22.585 ;
      RECT 48.165 22.295 48.375 22.585 ;
      RECT 34.150 22.585 34.310 25.680 ;
      RECT 35.710 22.585 35.870 25.680 ;
      RECT 37.270 22.585 37.430 25.680 ;
      RECT 38.830 22.585 38.990 25.680 ;
      RECT 40.390 22.585 40.550 25.680 ;
      RECT 41.950 22.585 42.110 25.680 ;
      RECT 43.510 22.585 43.670 25.680 ;
      RECT 45.070 22.585 45.230 25.680 ;
      RECT 46.630 22.585 46.790 25.680 ;
      RECT 48.190 22.585 48.350 25.680 ;
      RECT 6.115 23.335 6.325 23.625 ;
      RECT 10.555 23.335 10.765 23.625 ;
      RECT 14.995 23.335 15.205 23.625 ;
      RECT 19.435 23.335 19.645 23.625 ;
      RECT 23.875 23.335 24.085 23.625 ;
      RECT 28.315 23.335 28.525 23.625 ;
      RECT 6.140 23.625 6.300 26.840 ;
      RECT 10.580 23.625 10.740 26.840 ;
      RECT 15.020 23.625 15.180 26.840 ;
      RECT 19.460 23.625 19.620 26.840 ;
      RECT 23.900 23.625 24.060 26.840 ;
      RECT 28.340 23.625 28.500 26.840 ;
      RECT 45.275 28.845 45.485 29.135 ;
      RECT 2.350 28.860 45.275 29.120 ;
      RECT 45.485 28.860 45.510 29.120 ;
      RECT 2.790 29.530 2.950 31.645 ;
      RECT 4.350 29.530 4.510 31.645 ;
      RECT 5.910 29.530 6.070 31.645 ;
      RECT 7.470 29.530 7.630 31.645 ;
      RECT 9.030 29.530 9.190 31.645 ;
      RECT 10.590 29.530 10.750 31.645 ;
      RECT 12.150 29.530 12.310 31.645 ;
      RECT 13.710 29.530 13.870 31.645 ;
      RECT 15.270 29.530 15.430 31.645 ;
      RECT 16.830 29.530 16.990 31.645 ;
      RECT 18.390 29.530 18.550 31.645 ;
      RECT 19.950 29.530 20.110 31.645 ;
      RECT 21.510 29.530 21.670 31.645 ;
      RECT 23.070 29.530 23.230 31.645 ;
      RECT 24.630 29.530 24.790 31.645 ;
      RECT 26.190 29.530 26.350 31.645 ;
      RECT 27.750 29.530 27.910 31.645 ;
      RECT 29.310 29.530 29.470 31.645 ;
      RECT 30.870 29.530 31.030 31.645 ;
      RECT 32.430 29.530 32.590 31.645 ;
      RECT 33.990 29.530 34.150 31.645 ;
      RECT 35.550 29.530 35.710 31.645 ;
      RECT 37.110 29.530 37.270 31.645 ;
      RECT 38.670 29.530 38.830 31.645 ;
      RECT 40.230 29.530 40.390 31.645 ;
      RECT 41.790 29.530 41.950 31.645 ;
      RECT 43.350 29.530 43.510 31.645 ;
      RECT 44.910 29.530 45.070 31.645 ;
      RECT 2.765 31.645 2.975 31.935 ;
      RECT 4.325 31.645 4.535 31.935 ;
      RECT 5.885 31.645 6.095 31.935 ;
      RECT 7.445 31.645 7.655 31.935 ;
      RECT 9.005 31.645 9.215 31.935 ;
      RECT 10.565 31.645 10.775 31.935 ;
      RECT 12.125 31.645 12.335 31.935 ;
      RECT 13.685 31.645 13.895 31.935 ;
      RECT 15.245 31.645 15.455 31.935 ;
      RECT 16.805 31.645 17.015 31.935 ;
      RECT 18.365 31.645 18.575 31.935 ;
      RECT 19.925 31.645 20.135 31.935 ;
      RECT 21.485 31.645 21.695 31.935 ;
      RECT 23.045 31.645 23.255 31.935 ;
      RECT 24.605 31.645 24.815 31.935 ;
      RECT 26.165 31.645 26.375 31.935 ;
      RECT 27.725 31.645 27.935 31.935 ;
      RECT 29.285 31.645 29.495 31.935 ;
      RECT 30.845 31.645 31.055 31.935 ;
      RECT 32.405 31.645 32.615 31.935 ;
      RECT 33.965 31.645 34.175 31.935 ;
      RECT 35.525 31.645 35.735 31.935 ;
      RECT 37.085 31.645 37.295 31.935 ;
      RECT 38.645 31.645 38.855 31.935 ;
      RECT 40.205 31.645 40.415 31.935 ;
      RECT 41.765 31.645 41.975 31.935 ;
      RECT 43.325 31.645 43.535 31.935 ;
      RECT 44.885 31.645 45.095 31.935 ;
      RECT 2.790 31.935 2.950 34.060 ;
      RECT 4.350 31.935 4.510 34.060 ;
      RECT 5.910 31.935 6.070 34.060 ;
      RECT 7.470 31.935 7.630 34.060 ;
      RECT 9.030 31.935 9.190 34.060 ;
      RECT 10.590 31.935 10.750 34.060 ;
      RECT 12.150 31.935 12.310 34.060 ;
      RECT 13.710 31.935 13.870 34.060 ;
      RECT 15.270 31.935 15.430 34.060 ;
      RECT 16.830 31.935 16.990 34.060 ;
      RECT 18.390 31.935 18.550 34.060 ;
      RECT 19.950 31.935 20.110 34.060 ;
      RECT 21.510 31.935 21.670 34.060 ;
      RECT 23.070 31.935 23.230 34.060 ;
      RECT 24.630 31.935 24.790 34.060 ;
      RECT 26.190 31.935 26.350 34.060 ;
      RECT 27.750 31.935 27.910 34.060 ;
      RECT 29.310 31.935 29.470 34.060 ;
      RECT 30.870 31.935 31.030 34.060 ;
      RECT 32.430 31.935 32.590 34.060 ;
      RECT 33.990 31.935 34.150 34.060 ;
      RECT 35.550 31.935 35.710 34.060 ;
      RECT 37.110 31.935 37.270 34.060 ;
      RECT 38.670 31.935 38.830 34.060 ;
      RECT 40.230 31.935 40.390 34.060 ;
      RECT 41.790 31.935 41.950 34.060 ;
      RECT 43.350 31.935 43.510 34.060 ;
      RECT 44.910 31.935 45.070 34.060 ;
    LAYER Metal2 ;
      RECT 50.260 0.160 50.740 0.640 ;
      RECT 0.460 1.090 0.940 1.570 ;
      RECT 23.085 1.500 52.015 1.760 ;
      RECT 9.045 2.540 55.015 2.800 ;
      RECT 45.495 9.640 52.615 9.900 ;
      RECT 44.735 11.540 53.215 11.800 ;
      RECT 10.225 12.330 52.015 12.590 ;
      RECT 0.555 13.230 0.845 13.490 ;
      RECT 7.845 13.370 54.415 13.630 ;
      RECT 0.570 13.490 0.830 17.670 ;
      RECT 12.605 14.410 55.615 14.670 ;
      RECT 42.355 16.720 53.815 16.980 ;
      RECT 0.555 17.670 55.615 17.930 ;
      RECT 48.515 20.480 55.615 20.740 ;
      RECT 3.855 21.270 54.415 21.530 ;
      RECT 34.085 22.310 55.015 22.570 ;
      RECT 6.075 23.350 55.615 23.610 ;
      RECT 45.235 28.860 55.615 29.120 ;
      RECT 2.725 31.660 55.015 31.920 ;
    LAYER Metal3 ;
      RECT 50.260 0.160 50.740 0.640 ;
      RECT 0.460 1.090 0.940 1.570 ;
      RECT 51.740 1.485 52.000 12.605 ;
      RECT 54.140 13.355 54.400 21.545 ;
      RECT 55.340 14.395 55.600 29.135 ;
    LAYER Metal4 ;
      RECT 23.930 0.000 50.900 26.970 ;
      RECT 51.190 0.100 55.015 0.900 ;
      RECT 0.460 1.090 0.940 1.570 ;
    LAYER Metal5 ;
      RECT 23.930 0.000 50.900 26.970 ;
      RECT 50.900 0.100 51.900 0.900 ;
      RECT 0.390 1.020 1.010 1.640 ;
    LAYER TopMetal1 ;
      RECT -0.120 0.510 38.235 2.150 ;
      RECT 38.235 0.885 50.015 2.150 ;
      RECT 24.815 2.150 50.015 26.085 ;
  END
END two_stage

END LIBRARY
