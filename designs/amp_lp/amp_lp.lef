# Abstract of amp_lp, written by make lef (cutline lef) from build/gds/amp_lp.gds.
# make adopt copies it to designs/amp_lp/amp_lp.lef, and signoff compares that copy with a fresh one.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO amp_lp
  CLASS BLOCK ;
  FOREIGN amp_lp ;
  ORIGIN 0.000 0.030 ;
  SIZE 70.820 BY 24.650 ;
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 46.500 12.695 46.760 13.985 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 45.900 8.425 46.160 9.715 ;
    END
  END inn
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 47.700 0.355 47.960 19.075 ;
    END
  END out
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 1.570 15.580 42.530 15.650 ;
        RECT 0.320 15.585 1.160 15.650 ;
        RECT 42.940 15.585 43.780 24.345 ;
        RECT 0.320 15.650 42.940 16.450 ;
        RECT 0.320 16.450 1.160 23.480 ;
        RECT 1.570 16.450 42.530 16.520 ;
        RECT 2.010 16.970 6.240 23.410 ;
        RECT 23.960 16.970 28.190 23.410 ;
        RECT 10.950 17.640 11.110 23.410 ;
        RECT 19.090 17.640 19.250 23.410 ;
        RECT 28.930 17.640 29.090 23.410 ;
        RECT 30.930 17.640 31.090 23.410 ;
        RECT 32.930 17.640 33.090 23.410 ;
        RECT 34.930 17.640 35.090 23.410 ;
        RECT 36.930 17.640 37.090 23.410 ;
        RECT 38.930 17.640 39.090 23.410 ;
        RECT 40.930 17.640 41.090 23.410 ;
        RECT 1.570 23.410 42.530 23.480 ;
        RECT 0.320 23.480 42.940 24.280 ;
        RECT 0.320 24.280 1.160 24.345 ;
        RECT 1.570 24.280 42.530 24.350 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.970 0.075 1.470 0.100 ;
        RECT 43.210 0.075 43.710 14.615 ;
        RECT 0.970 0.100 43.210 0.700 ;
        RECT 0.970 0.700 1.470 3.960 ;
        RECT 2.390 0.700 2.550 2.770 ;
        RECT 13.230 0.700 13.390 2.770 ;
        RECT 24.070 0.700 24.230 2.770 ;
        RECT 30.390 0.700 30.550 2.770 ;
        RECT 36.710 0.700 36.870 2.770 ;
        RECT 0.970 3.960 43.210 4.560 ;
        RECT 0.970 4.560 1.470 7.820 ;
        RECT 2.390 4.560 2.550 6.630 ;
        RECT 13.230 4.560 13.390 6.630 ;
        RECT 24.070 4.560 24.230 6.630 ;
        RECT 0.970 7.820 43.210 8.420 ;
        RECT 0.970 8.420 1.470 13.990 ;
        RECT 2.390 8.420 7.680 10.990 ;
        RECT 29.640 8.420 34.930 10.990 ;
        RECT 0.970 13.990 43.210 14.590 ;
        RECT 0.970 14.590 1.470 14.615 ;
    END
  END vss
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 45.300 3.165 45.560 7.315 ;
    END
  END ibias
  OBS
    LAYER Metal1 ;
      RECT 49.940 1.220 50.240 4.180 ;
      RECT 70.330 1.220 70.630 2.180 ;
      RECT 7.810 1.380 7.970 2.375 ;
      RECT 18.650 1.380 18.810 2.375 ;
      RECT 29.490 1.380 29.650 2.375 ;
      RECT 35.810 1.380 35.970 1.485 ;
      RECT 42.130 1.380 42.290 3.180 ;
      RECT 35.785 1.485 35.995 1.775 ;
      RECT 35.810 1.775 35.970 2.770 ;
      RECT 7.785 2.375 7.995 2.665 ;
      RECT 18.625 2.375 18.835 2.665 ;
      RECT 29.465 2.375 29.675 2.665 ;
      RECT 7.810 2.665 7.970 2.770 ;
      RECT 18.650 2.665 18.810 2.770 ;
      RECT 29.490 2.665 29.650 2.770 ;
      RECT 39.395 3.165 39.605 3.180 ;
      RECT 5.050 3.180 42.340 3.440 ;
      RECT 70.330 3.220 70.630 6.180 ;
      RECT 39.395 3.440 39.605 3.455 ;
      RECT 49.940 5.220 50.240 8.180 ;
      RECT 7.810 5.240 7.970 5.785 ;
      RECT 18.650 5.240 18.810 5.785 ;
      RECT 29.490 5.240 29.650 5.785 ;
      RECT 7.785 5.785 7.995 6.075 ;
      RECT 18.625 5.785 18.835 6.075 ;
      RECT 29.465 5.785 29.675 6.075 ;
      RECT 7.810 6.075 7.970 6.630 ;
      RECT 18.650 6.075 18.810 6.630 ;
      RECT 29.490 6.075 29.650 6.630 ;
      RECT 26.755 7.025 26.965 7.315 ;
      RECT 5.050 7.040 26.755 7.300 ;
      RECT 26.965 7.040 26.990 7.300 ;
      RECT 70.330 7.220 70.630 10.180 ;
      RECT 26.250 8.925 26.460 9.215 ;
      RECT 10.835 8.940 26.250 9.200 ;
      RECT 26.460 8.940 26.485 9.200 ;
      RECT 49.940 9.220 50.240 12.180 ;
      RECT 8.320 9.610 8.480 11.615 ;
      RECT 13.450 9.610 13.610 11.095 ;
      RECT 18.580 9.610 18.740 12.135 ;
      RECT 23.710 9.610 23.870 11.095 ;
      RECT 28.840 9.610 29.000 11.615 ;
      RECT 13.425 11.095 13.635 11.385 ;
      RECT 23.685 11.095 23.895 11.385 ;
      RECT 70.330 11.220 70.630 14.180 ;
      RECT 8.295 11.615 8.505 11.905 ;
      RECT 28.815 11.615 29.025 11.905 ;
      RECT 18.555 12.135 18.765 12.425 ;
      RECT 21.120 13.195 21.330 13.485 ;
      RECT 15.965 13.210 21.120 13.470 ;
      RECT 21.330 13.210 21.355 13.470 ;
      RECT 49.940 13.220 50.240 16.180 ;
      RECT 70.330 15.220 70.630 18.180 ;
      RECT 41.405 16.955 41.615 17.245 ;
      RECT 6.830 16.970 23.370 17.230 ;
      RECT 29.380 16.970 41.405 17.230 ;
      RECT 41.615 16.970 41.640 17.230 ;
      RECT 49.940 17.220 50.240 20.180 ;
      RECT 6.880 17.230 7.040 17.745 ;
      RECT 23.160 17.230 23.320 17.745 ;
      RECT 15.020 17.640 15.180 19.825 ;
      RECT 29.930 17.640 30.090 18.785 ;
      RECT 31.930 17.640 32.090 18.785 ;
      RECT 33.930 17.640 34.090 18.785 ;
      RECT 35.930 17.640 36.090 18.785 ;
      RECT 37.930 17.640 38.090 18.785 ;
      RECT 39.930 17.640 40.090 18.785 ;
      RECT 41.930 17.640 42.090 18.785 ;
      RECT 6.855 17.745 7.065 18.035 ;
      RECT 23.135 17.745 23.345 18.035 ;
      RECT 6.880 18.035 7.040 22.550 ;
      RECT 23.160 18.035 23.320 22.550 ;
      RECT 29.905 18.785 30.115 19.075 ;
      RECT 31.905 18.785 32.115 19.075 ;
      RECT 33.905 18.785 34.115 19.075 ;
      RECT 35.905 18.785 36.115 19.075 ;
      RECT 37.905 18.785 38.115 19.075 ;
      RECT 39.905 18.785 40.115 19.075 ;
      RECT 41.905 18.785 42.115 19.075 ;
      RECT 29.930 19.075 30.090 22.780 ;
      RECT 31.930 19.075 32.090 22.780 ;
      RECT 33.930 19.075 34.090 22.780 ;
      RECT 35.930 19.075 36.090 22.780 ;
      RECT 37.930 19.075 38.090 22.780 ;
      RECT 39.930 19.075 40.090 22.780 ;
      RECT 41.930 19.075 42.090 22.780 ;
      RECT 70.330 19.220 70.640 22.180 ;
      RECT 14.995 19.825 15.205 20.115 ;
      RECT 15.020 20.115 15.180 22.550 ;
      RECT 49.940 21.220 50.240 21.460 ;
      RECT 49.850 21.460 50.330 21.940 ;
      RECT 49.940 21.940 50.240 22.180 ;
    LAYER Metal2 ;
      RECT 43.220 0.160 43.700 0.640 ;
      RECT 35.745 1.500 44.975 1.760 ;
      RECT 48.285 1.570 70.625 1.830 ;
      RECT 7.745 2.390 47.975 2.650 ;
      RECT 39.355 3.180 45.575 3.440 ;
      RECT 7.745 5.800 47.975 6.060 ;
      RECT 26.715 7.040 45.575 7.300 ;
      RECT 26.210 8.940 46.175 9.200 ;
      RECT 13.385 11.110 44.975 11.370 ;
      RECT 8.255 11.630 47.375 11.890 ;
      RECT 18.515 12.150 48.575 12.410 ;
      RECT 21.080 13.210 46.775 13.470 ;
      RECT 41.365 16.970 48.575 17.230 ;
      RECT 6.815 17.760 47.375 18.020 ;
      RECT 29.865 18.800 47.975 19.060 ;
      RECT 14.955 19.840 48.575 20.100 ;
      RECT 49.850 21.460 50.330 21.940 ;
    LAYER Metal3 ;
      RECT 43.220 0.160 43.700 0.640 ;
      RECT 44.700 1.485 44.960 11.385 ;
      RECT 48.300 1.555 48.560 20.115 ;
      RECT 47.100 11.615 47.360 18.035 ;
      RECT 49.850 21.460 50.330 21.940 ;
    LAYER Metal4 ;
      RECT 31.460 0.000 43.860 12.400 ;
      RECT 44.150 0.100 47.975 0.900 ;
      RECT 49.850 21.460 50.330 21.940 ;
    LAYER Metal5 ;
      RECT 31.460 0.000 43.860 12.400 ;
      RECT 43.860 0.100 44.860 0.900 ;
      RECT 49.780 21.390 50.400 22.010 ;
    LAYER TopMetal1 ;
      RECT 32.620 1.160 42.700 11.240 ;
      RECT 36.840 11.240 38.480 22.520 ;
      RECT 38.480 20.880 50.910 22.520 ;
  END
END amp_lp

END LIBRARY
