# Abstract of buf_5p, written by make lef (cutline lef) from build/gds/buf_5p.gds.
# make adopt copies it to designs/buf_5p/buf_5p.lef, and signoff compares that copy with a fresh one.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buf_5p
  CLASS BLOCK ;
  FOREIGN buf_5p ;
  ORIGIN 0.000 0.030 ;
  SIZE 44.590 BY 25.520 ;
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 35.810 13.035 36.070 14.325 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 35.210 7.155 35.470 8.445 ;
    END
  END inn
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 37.010 0.355 37.270 19.415 ;
    END
  END out
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 1.665 15.920 31.745 15.990 ;
        RECT 0.740 15.990 32.670 16.020 ;
        RECT 0.320 16.020 33.090 16.790 ;
        RECT 0.320 16.790 1.160 24.350 ;
        RECT 1.665 16.790 31.745 16.860 ;
        RECT 32.250 16.790 32.670 25.150 ;
        RECT 32.670 16.790 33.090 25.120 ;
        RECT 2.010 17.310 3.760 24.280 ;
        RECT 16.330 17.310 18.080 24.280 ;
        RECT 5.990 17.980 6.150 24.280 ;
        RECT 9.170 17.980 9.330 24.280 ;
        RECT 10.760 17.980 10.920 24.280 ;
        RECT 13.940 17.980 14.100 24.280 ;
        RECT 18.820 17.980 18.980 24.280 ;
        RECT 20.200 17.980 20.360 24.280 ;
        RECT 21.580 17.980 21.740 24.280 ;
        RECT 22.960 17.980 23.120 24.280 ;
        RECT 24.340 17.980 24.500 24.280 ;
        RECT 25.720 17.980 25.880 24.280 ;
        RECT 27.100 17.980 27.260 24.280 ;
        RECT 28.480 17.980 28.640 24.280 ;
        RECT 29.860 17.980 30.020 24.280 ;
        RECT 31.240 17.980 31.400 24.280 ;
        RECT 1.665 24.280 31.745 24.350 ;
        RECT 0.320 24.350 32.250 25.120 ;
        RECT 0.740 25.120 32.250 25.150 ;
        RECT 1.665 25.150 31.745 25.220 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 4.430 0.075 4.930 0.100 ;
        RECT 32.520 0.075 33.020 14.955 ;
        RECT 4.430 0.100 32.520 0.700 ;
        RECT 4.430 0.700 4.930 6.550 ;
        RECT 5.850 0.700 6.010 5.360 ;
        RECT 12.390 0.700 12.550 5.360 ;
        RECT 13.290 0.700 13.450 5.360 ;
        RECT 17.460 0.700 17.620 5.360 ;
        RECT 21.630 0.700 21.790 5.360 ;
        RECT 28.170 0.700 28.330 5.360 ;
        RECT 4.430 6.550 32.520 7.150 ;
        RECT 4.430 7.150 4.930 14.330 ;
        RECT 5.850 7.150 8.770 13.140 ;
        RECT 21.250 7.150 24.170 13.140 ;
        RECT 4.430 14.330 32.520 14.930 ;
        RECT 4.430 14.930 4.930 14.955 ;
    END
  END vss
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 34.610 5.255 34.870 6.545 ;
    END
  END ibias
  OBS
    LAYER Metal1 ;
      RECT 39.290 1.180 40.250 1.480 ;
      RECT 41.290 1.180 44.250 1.480 ;
      RECT 9.120 1.380 9.280 2.525 ;
      RECT 16.560 1.380 16.720 1.485 ;
      RECT 20.730 1.380 20.890 5.770 ;
      RECT 24.900 1.380 25.060 2.525 ;
      RECT 31.440 1.380 31.600 2.525 ;
      RECT 16.535 1.485 16.745 1.775 ;
      RECT 16.560 1.775 16.720 5.360 ;
      RECT 9.095 2.525 9.305 2.815 ;
      RECT 24.875 2.525 25.085 2.815 ;
      RECT 31.415 2.525 31.625 2.815 ;
      RECT 9.120 2.815 9.280 5.360 ;
      RECT 24.900 2.815 25.060 5.360 ;
      RECT 31.440 2.815 31.600 5.360 ;
      RECT 29.780 5.755 29.990 6.045 ;
      RECT 7.435 5.770 29.780 6.030 ;
      RECT 29.990 5.770 30.015 6.030 ;
      RECT 19.045 7.655 19.255 7.945 ;
      RECT 10.740 7.670 19.045 7.930 ;
      RECT 19.255 7.670 19.280 7.930 ;
      RECT 9.410 8.340 9.570 9.485 ;
      RECT 12.170 8.340 12.330 8.445 ;
      RECT 14.930 8.340 15.090 10.525 ;
      RECT 17.690 8.340 17.850 8.445 ;
      RECT 20.450 8.340 20.610 9.485 ;
      RECT 12.145 8.445 12.355 8.735 ;
      RECT 17.665 8.445 17.875 8.735 ;
      RECT 12.170 8.735 12.330 13.140 ;
      RECT 17.690 8.735 17.850 13.140 ;
      RECT 9.385 9.485 9.595 9.775 ;
      RECT 20.425 9.485 20.635 9.775 ;
      RECT 9.410 9.775 9.570 13.140 ;
      RECT 20.450 9.775 20.610 13.140 ;
      RECT 14.905 10.525 15.115 10.815 ;
      RECT 14.930 10.815 15.090 13.140 ;
      RECT 16.285 13.535 16.495 13.825 ;
      RECT 13.500 13.550 16.285 13.810 ;
      RECT 16.495 13.550 16.520 13.810 ;
      RECT 30.870 17.295 31.080 17.585 ;
      RECT 4.350 17.310 14.945 17.570 ;
      RECT 19.115 17.310 30.870 17.570 ;
      RECT 31.080 17.310 31.105 17.570 ;
      RECT 4.400 17.570 4.560 18.085 ;
      RECT 12.350 17.570 12.510 18.085 ;
      RECT 7.580 17.980 7.740 20.165 ;
      RECT 15.530 17.980 15.690 20.165 ;
      RECT 19.510 17.980 19.670 19.125 ;
      RECT 20.890 17.980 21.050 19.125 ;
      RECT 22.270 17.980 22.430 19.125 ;
      RECT 23.650 17.980 23.810 19.125 ;
      RECT 25.030 17.980 25.190 19.125 ;
      RECT 26.410 17.980 26.570 19.125 ;
      RECT 27.790 17.980 27.950 19.125 ;
      RECT 29.170 17.980 29.330 19.125 ;
      RECT 30.550 17.980 30.710 19.125 ;
      RECT 4.375 18.085 4.585 18.375 ;
      RECT 12.325 18.085 12.535 18.375 ;
      RECT 4.400 18.375 4.560 23.650 ;
      RECT 12.350 18.375 12.510 23.650 ;
      RECT 19.485 19.125 19.695 19.415 ;
      RECT 20.865 19.125 21.075 19.415 ;
      RECT 22.245 19.125 22.455 19.415 ;
      RECT 23.625 19.125 23.835 19.415 ;
      RECT 25.005 19.125 25.215 19.415 ;
      RECT 26.385 19.125 26.595 19.415 ;
      RECT 27.765 19.125 27.975 19.415 ;
      RECT 29.145 19.125 29.355 19.415 ;
      RECT 30.525 19.125 30.735 19.415 ;
      RECT 19.510 19.415 19.670 23.620 ;
      RECT 20.890 19.415 21.050 23.620 ;
      RECT 22.270 19.415 22.430 23.620 ;
      RECT 23.650 19.415 23.810 23.620 ;
      RECT 25.030 19.415 25.190 23.620 ;
      RECT 26.410 19.415 26.570 23.620 ;
      RECT 27.790 19.415 27.950 23.620 ;
      RECT 29.170 19.415 29.330 23.620 ;
      RECT 30.550 19.415 30.710 23.620 ;
      RECT 7.555 20.165 7.765 20.455 ;
      RECT 15.505 20.165 15.715 20.455 ;
      RECT 43.530 20.360 44.010 20.840 ;
      RECT 39.290 20.440 42.250 20.750 ;
      RECT 43.290 20.450 43.530 20.750 ;
      RECT 44.010 20.450 44.250 20.750 ;
      RECT 7.580 20.455 7.740 23.650 ;
      RECT 15.530 20.455 15.690 23.650 ;
    LAYER Metal2 ;
      RECT 32.530 0.160 33.010 0.640 ;
      RECT 37.595 1.200 39.915 1.460 ;
      RECT 16.495 1.500 34.285 1.760 ;
      RECT 9.055 2.540 37.285 2.800 ;
      RECT 29.740 5.770 34.885 6.030 ;
      RECT 19.005 7.670 35.485 7.930 ;
      RECT 12.105 8.460 34.285 8.720 ;
      RECT 9.345 9.500 36.685 9.760 ;
      RECT 14.865 10.540 37.885 10.800 ;
      RECT 16.245 13.550 36.085 13.810 ;
      RECT 30.830 17.310 37.885 17.570 ;
      RECT 4.335 18.100 36.685 18.360 ;
      RECT 19.445 19.140 37.285 19.400 ;
      RECT 7.515 20.180 37.885 20.440 ;
      RECT 43.530 20.360 44.010 20.840 ;
    LAYER Metal3 ;
      RECT 32.530 0.160 33.010 0.640 ;
      RECT 37.610 1.185 37.870 20.455 ;
      RECT 34.010 1.485 34.270 8.735 ;
      RECT 36.410 9.485 36.670 18.375 ;
      RECT 43.530 20.360 44.010 20.840 ;
    LAYER Metal4 ;
      RECT 9.510 0.000 33.170 23.660 ;
      RECT 33.460 0.100 37.285 0.900 ;
      RECT 43.530 20.360 44.010 20.840 ;
    LAYER Metal5 ;
      RECT 9.510 0.000 33.170 23.660 ;
      RECT 33.170 0.100 34.170 0.900 ;
      RECT 43.460 20.290 44.080 20.910 ;
    LAYER TopMetal1 ;
      RECT 10.630 1.120 32.050 22.540 ;
      RECT 32.050 19.780 44.590 21.420 ;
  END
END buf_5p

END LIBRARY
