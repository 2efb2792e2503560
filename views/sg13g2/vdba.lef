VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO vdba
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN vdba 0 0 ;
  SIZE 162.270 BY 57.370 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 127.700 23.500 127.990 47.710 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 124.500 3.320 124.790 53.370 ;
    END
  END vss
  PIN ibias
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 80.500 0.000 80.790 13.110 ;
    END
  END ibias
  PIN p
    DIRECTION INOUT ;
    PORT
      LAYER Metal3 ;
        RECT 125.200 46.220 157.680 46.510 ;
    END
  END p
  PIN n
    DIRECTION INOUT ;
    PORT
      LAYER Metal3 ;
        RECT 125.200 46.820 157.680 47.110 ;
    END
  END n
  PIN z
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 101.300 35.780 101.590 52.830 ;
    END
  END z
  PIN w
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 145.435 15.525 145.725 50.670 ;
    END
  END w
  PIN vcm
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 121.300 0.000 121.590 51.210 ;
    END
  END vcm
  OBS
    LAYER Metal1 ;
      RECT 0.155 54.200 0.365 55.155 ;
      RECT 20.615 54.200 20.825 55.155 ;
      RECT 0.440 55.340 20.540 55.550 ;
      RECT 0.160 53.625 20.820 53.785 ;
      RECT 0.155 53.735 0.365 54.265 ;
      RECT 21.445 54.200 21.655 55.155 ;
      RECT 41.905 54.200 42.115 55.155 ;
      RECT 21.730 55.340 41.830 55.550 ;
      RECT 21.450 53.625 42.110 53.785 ;
      RECT 21.445 53.735 21.655 54.265 ;
      RECT 42.735 54.200 42.945 55.155 ;
      RECT 63.195 54.200 63.405 55.155 ;
      RECT 43.020 55.340 63.120 55.550 ;
      RECT 42.740 53.625 63.400 53.785 ;
      RECT 42.735 53.735 42.945 54.265 ;
      RECT 64.025 54.200 64.235 55.155 ;
      RECT 84.485 54.200 84.695 55.155 ;
      RECT 64.310 55.340 84.410 55.550 ;
      RECT 64.030 53.625 84.690 53.785 ;
      RECT 64.025 53.735 64.235 54.265 ;
      RECT 85.315 54.150 85.525 54.580 ;
      RECT 105.775 54.150 105.985 54.580 ;
      RECT 85.600 54.800 105.700 55.010 ;
      RECT 85.320 53.625 105.980 53.785 ;
      RECT 85.315 53.735 85.525 54.355 ;
      RECT 1.445 38.525 1.655 43.220 ;
      RECT 41.905 38.525 42.115 43.220 ;
      RECT 1.105 43.495 41.830 43.705 ;
      RECT 1.080 37.820 42.140 37.980 ;
      RECT 1.105 37.820 1.265 43.705 ;
      RECT 45.050 38.525 45.260 43.220 ;
      RECT 85.510 38.525 85.720 43.220 ;
      RECT 44.710 43.495 85.435 43.705 ;
      RECT 44.685 37.820 85.745 37.980 ;
      RECT 44.710 37.820 44.870 43.705 ;
      RECT 88.655 38.525 88.865 43.220 ;
      RECT 99.115 38.525 99.325 43.220 ;
      RECT 88.315 43.495 99.040 43.705 ;
      RECT 88.250 37.820 99.390 37.980 ;
      RECT 88.315 37.820 88.475 43.705 ;
      RECT 101.995 38.475 102.205 48.270 ;
      RECT 104.455 38.475 104.665 48.270 ;
      RECT 106.915 38.475 107.125 48.270 ;
      RECT 102.280 48.495 106.840 48.705 ;
      RECT 101.455 37.795 107.070 38.005 ;
      RECT 109.795 38.475 110.005 48.270 ;
      RECT 112.255 38.475 112.465 48.270 ;
      RECT 114.715 38.475 114.925 48.270 ;
      RECT 110.080 48.495 114.640 48.705 ;
      RECT 109.255 37.795 114.870 38.005 ;
      RECT 117.595 38.475 117.805 48.270 ;
      RECT 120.055 38.475 120.265 48.270 ;
      RECT 122.515 38.475 122.725 48.270 ;
      RECT 117.880 48.495 122.440 48.705 ;
      RECT 117.055 37.795 122.670 38.005 ;
      RECT 125.900 40.655 126.110 45.350 ;
      RECT 128.360 40.655 128.570 45.350 ;
      RECT 125.560 45.625 128.285 45.835 ;
      RECT 125.575 39.950 128.555 40.110 ;
      RECT 125.560 39.950 125.720 45.835 ;
      RECT 131.635 40.655 131.845 45.350 ;
      RECT 134.095 40.655 134.305 45.350 ;
      RECT 131.295 45.625 134.020 45.835 ;
      RECT 131.310 39.950 134.290 40.110 ;
      RECT 131.295 39.950 131.455 45.835 ;
      RECT 137.370 40.655 137.580 45.350 ;
      RECT 139.830 40.655 140.040 45.350 ;
      RECT 137.030 45.625 139.755 45.835 ;
      RECT 137.045 39.950 140.025 40.110 ;
      RECT 137.030 39.950 137.190 45.835 ;
      RECT 143.105 40.655 143.315 45.350 ;
      RECT 145.565 40.655 145.775 45.350 ;
      RECT 142.765 45.625 145.490 45.835 ;
      RECT 142.780 39.950 145.760 40.110 ;
      RECT 142.765 39.950 142.925 45.835 ;
      RECT 148.840 40.655 149.050 45.350 ;
      RECT 151.300 40.655 151.510 45.350 ;
      RECT 148.500 45.625 151.225 45.835 ;
      RECT 148.515 39.950 151.495 40.110 ;
      RECT 148.500 39.950 148.660 45.835 ;
      RECT 154.575 40.655 154.785 45.350 ;
      RECT 157.035 40.655 157.245 45.350 ;
      RECT 154.235 45.625 156.960 45.835 ;
      RECT 154.250 39.950 157.230 40.110 ;
      RECT 154.235 39.950 154.395 45.835 ;
      RECT 124.300 36.850 158.580 37.150 ;
      RECT 124.300 48.310 158.580 48.610 ;
      RECT 124.300 37.150 124.600 48.310 ;
      RECT 158.280 37.150 158.580 48.310 ;
      RECT 1.445 29.550 1.655 30.505 ;
      RECT 11.905 29.550 12.115 30.505 ;
      RECT 22.365 29.550 22.575 30.505 ;
      RECT 32.825 29.550 33.035 30.505 ;
      RECT 43.285 29.550 43.495 30.505 ;
      RECT 53.745 29.550 53.955 30.505 ;
      RECT 64.205 29.550 64.415 30.505 ;
      RECT 74.665 29.550 74.875 30.505 ;
      RECT 85.125 29.550 85.335 30.505 ;
      RECT 1.105 29.155 85.050 29.365 ;
      RECT 1.100 30.920 85.340 31.080 ;
      RECT 1.105 29.155 1.265 31.080 ;
      RECT 88.270 29.550 88.480 30.505 ;
      RECT 98.730 29.550 98.940 30.505 ;
      RECT 109.190 29.550 109.400 30.505 ;
      RECT 119.650 29.550 119.860 30.505 ;
      RECT 130.110 29.550 130.320 30.505 ;
      RECT 140.570 29.550 140.780 30.505 ;
      RECT 151.030 29.550 151.240 30.505 ;
      RECT 87.930 29.155 150.955 29.365 ;
      RECT 87.835 30.920 151.335 31.080 ;
      RECT 87.930 29.155 88.090 31.080 ;
      RECT 1.445 25.575 1.655 26.530 ;
      RECT 11.905 25.575 12.115 26.530 ;
      RECT 22.365 25.575 22.575 26.530 ;
      RECT 32.825 25.575 33.035 26.530 ;
      RECT 43.285 25.575 43.495 26.530 ;
      RECT 53.745 25.575 53.955 26.530 ;
      RECT 64.205 25.575 64.415 26.530 ;
      RECT 1.105 26.715 64.130 26.925 ;
      RECT 1.010 25.000 64.510 25.160 ;
      RECT 1.105 25.000 1.265 26.925 ;
      RECT 67.350 25.575 67.560 26.530 ;
      RECT 77.810 25.575 78.020 26.530 ;
      RECT 88.270 25.575 88.480 26.530 ;
      RECT 98.730 25.575 98.940 26.530 ;
      RECT 109.190 25.575 109.400 26.530 ;
      RECT 119.650 25.575 119.860 26.530 ;
      RECT 130.110 25.575 130.320 26.530 ;
      RECT 140.570 25.575 140.780 26.530 ;
      RECT 151.030 25.575 151.240 26.530 ;
      RECT 67.010 26.715 150.955 26.925 ;
      RECT 67.005 25.000 151.245 25.160 ;
      RECT 67.010 25.000 67.170 26.925 ;
      RECT 1.445 18.890 1.655 19.845 ;
      RECT 11.905 18.890 12.115 19.845 ;
      RECT 22.365 18.890 22.575 19.845 ;
      RECT 32.825 18.890 33.035 19.845 ;
      RECT 43.285 18.890 43.495 19.845 ;
      RECT 1.105 18.495 43.210 18.705 ;
      RECT 1.090 20.260 43.510 20.420 ;
      RECT 1.105 18.495 1.265 20.420 ;
      RECT 46.430 18.890 46.640 19.845 ;
      RECT 56.890 18.890 57.100 19.845 ;
      RECT 67.350 18.890 67.560 19.845 ;
      RECT 77.810 18.890 78.020 19.845 ;
      RECT 46.090 18.495 77.735 18.705 ;
      RECT 46.115 20.260 77.995 20.420 ;
      RECT 46.090 18.495 46.250 20.420 ;
      RECT 0.155 15.020 0.365 15.975 ;
      RECT 80.615 15.020 80.825 15.975 ;
      RECT 0.440 16.160 80.540 16.370 ;
      RECT 0.070 14.445 80.910 14.605 ;
      RECT 0.155 14.555 0.365 15.085 ;
      RECT 81.445 15.020 81.655 15.975 ;
      RECT 161.905 15.020 162.115 15.975 ;
      RECT 81.730 16.160 161.830 16.370 ;
      RECT 81.360 14.445 162.200 14.605 ;
      RECT 81.445 14.555 81.655 15.085 ;
      RECT 0.155 11.460 0.365 11.890 ;
      RECT 80.615 11.460 80.825 11.890 ;
      RECT 161.075 11.460 161.285 11.890 ;
      RECT 0.440 11.070 161.000 11.280 ;
      RECT 0.180 12.155 161.260 12.315 ;
      RECT 0.155 11.685 0.365 12.205 ;
      RECT 161.075 11.685 161.285 12.205 ;
      RECT 0.155 9.310 0.365 9.740 ;
      RECT 80.615 9.310 80.825 9.740 ;
      RECT 161.075 9.310 161.285 9.740 ;
      RECT 0.440 9.920 161.000 10.130 ;
      RECT 0.180 8.885 161.260 9.045 ;
      RECT 0.155 8.995 0.365 9.515 ;
      RECT 161.075 8.995 161.285 9.515 ;
      RECT 0.155 6.440 0.365 6.870 ;
      RECT 80.615 6.440 80.825 6.870 ;
      RECT 0.440 6.050 80.540 6.260 ;
      RECT 0.070 7.135 80.910 7.295 ;
      RECT 0.155 6.665 0.365 7.185 ;
      RECT 81.445 6.440 81.655 6.870 ;
      RECT 161.905 6.440 162.115 6.870 ;
      RECT 81.730 6.050 161.830 6.260 ;
      RECT 81.360 7.135 162.200 7.295 ;
      RECT 81.445 6.665 81.655 7.185 ;
      RECT 0.155 4.290 0.365 4.720 ;
      RECT 80.615 4.290 80.825 4.720 ;
      RECT 161.075 4.290 161.285 4.720 ;
      RECT 0.440 4.900 161.000 5.110 ;
      RECT 0.180 3.865 161.260 4.025 ;
      RECT 0.155 3.975 0.365 4.495 ;
      RECT 161.075 3.975 161.285 4.495 ;
      RECT 0.155 0.880 0.365 1.310 ;
      RECT 80.615 0.880 80.825 1.310 ;
      RECT 0.440 0.490 80.540 0.700 ;
      RECT 0.070 1.575 80.910 1.735 ;
      RECT 0.155 1.105 0.365 1.625 ;
      RECT 81.445 0.880 81.655 1.310 ;
      RECT 161.905 0.880 162.115 1.310 ;
      RECT 81.730 0.490 161.830 0.700 ;
      RECT 81.360 1.575 162.200 1.735 ;
      RECT 81.445 1.105 81.655 1.625 ;
    LAYER Metal2 ;
      RECT 10.345 55.300 10.635 55.590 ;
      RECT 0.115 54.200 0.405 54.490 ;
      RECT 20.575 54.200 20.865 54.490 ;
      RECT 10.345 55.300 10.635 57.370 ;
      RECT 0.115 53.080 0.405 54.490 ;
      RECT 20.575 52.540 20.865 54.490 ;
      RECT 31.635 55.300 31.925 55.590 ;
      RECT 21.405 54.200 21.695 54.490 ;
      RECT 41.865 54.200 42.155 54.490 ;
      RECT 31.635 55.300 31.925 56.830 ;
      RECT 21.405 53.080 21.695 54.490 ;
      RECT 41.865 52.000 42.155 54.490 ;
      RECT 52.925 55.300 53.215 55.590 ;
      RECT 42.695 54.200 42.985 54.490 ;
      RECT 63.155 54.200 63.445 54.490 ;
      RECT 52.925 55.300 53.215 57.370 ;
      RECT 42.695 53.080 42.985 54.490 ;
      RECT 63.155 51.460 63.445 54.490 ;
      RECT 74.215 55.300 74.505 55.590 ;
      RECT 63.985 54.200 64.275 54.490 ;
      RECT 84.445 54.200 84.735 54.490 ;
      RECT 74.215 55.300 74.505 56.830 ;
      RECT 63.985 53.080 64.275 54.490 ;
      RECT 84.445 52.000 84.735 54.490 ;
      RECT 95.505 54.760 95.795 55.050 ;
      RECT 85.275 54.290 85.565 54.580 ;
      RECT 105.735 54.290 106.025 54.580 ;
      RECT 95.505 54.760 95.795 56.290 ;
      RECT 85.275 53.080 85.565 54.580 ;
      RECT 105.735 50.380 106.025 54.580 ;
      RECT 21.635 43.455 21.925 43.745 ;
      RECT 1.405 38.525 1.695 38.815 ;
      RECT 41.865 38.525 42.155 38.815 ;
      RECT 21.635 43.455 21.925 52.290 ;
      RECT 1.405 32.540 1.695 38.815 ;
      RECT 41.865 35.780 42.155 38.815 ;
      RECT 65.240 43.455 65.530 43.745 ;
      RECT 45.010 38.525 45.300 38.815 ;
      RECT 85.470 38.525 85.760 38.815 ;
      RECT 65.240 43.455 65.530 52.290 ;
      RECT 45.010 32.540 45.300 38.815 ;
      RECT 85.470 35.240 85.760 38.815 ;
      RECT 93.845 43.455 94.135 43.745 ;
      RECT 88.615 38.525 88.905 38.815 ;
      RECT 99.075 38.525 99.365 38.815 ;
      RECT 93.845 43.455 94.135 51.210 ;
      RECT 88.615 33.080 88.905 38.815 ;
      RECT 99.075 35.240 99.365 38.815 ;
      RECT 105.645 48.455 105.935 48.745 ;
      RECT 101.955 38.475 102.245 38.765 ;
      RECT 104.415 38.475 104.705 38.765 ;
      RECT 106.875 38.475 107.165 38.765 ;
      RECT 101.455 37.755 101.745 38.045 ;
      RECT 101.455 37.755 101.745 52.830 ;
      RECT 105.645 48.455 105.935 50.130 ;
      RECT 101.955 34.700 102.245 38.765 ;
      RECT 104.415 35.780 104.705 38.765 ;
      RECT 106.875 34.700 107.165 38.765 ;
      RECT 113.445 48.455 113.735 48.745 ;
      RECT 109.755 38.475 110.045 38.765 ;
      RECT 112.215 38.475 112.505 38.765 ;
      RECT 114.675 38.475 114.965 38.765 ;
      RECT 109.255 37.755 109.545 38.045 ;
      RECT 109.255 37.755 109.545 50.670 ;
      RECT 113.445 48.455 113.735 50.130 ;
      RECT 109.755 34.700 110.045 38.765 ;
      RECT 112.215 34.160 112.505 38.765 ;
      RECT 114.675 34.700 114.965 38.765 ;
      RECT 121.245 48.455 121.535 48.745 ;
      RECT 117.555 38.475 117.845 38.765 ;
      RECT 120.015 38.475 120.305 38.765 ;
      RECT 122.475 38.475 122.765 38.765 ;
      RECT 117.055 37.755 117.345 38.045 ;
      RECT 117.055 37.755 117.345 52.830 ;
      RECT 121.245 48.455 121.535 50.130 ;
      RECT 117.555 34.700 117.845 38.765 ;
      RECT 120.015 33.620 120.305 38.765 ;
      RECT 122.475 34.700 122.765 38.765 ;
      RECT 127.090 45.585 127.380 45.875 ;
      RECT 125.860 40.655 126.150 40.945 ;
      RECT 128.320 40.655 128.610 40.945 ;
      RECT 125.860 40.655 128.610 45.875 ;
      RECT 127.090 45.585 127.380 47.710 ;
      RECT 132.825 45.585 133.115 45.875 ;
      RECT 131.595 40.655 131.885 40.945 ;
      RECT 134.055 40.655 134.345 40.945 ;
      RECT 132.825 45.585 133.115 45.875 ;
      RECT 132.825 45.585 133.115 46.510 ;
      RECT 131.595 38.950 131.885 40.945 ;
      RECT 134.055 38.350 134.345 40.945 ;
      RECT 138.560 45.585 138.850 45.875 ;
      RECT 137.330 40.655 137.620 40.945 ;
      RECT 139.790 40.655 140.080 40.945 ;
      RECT 138.560 45.585 138.850 45.875 ;
      RECT 138.560 45.585 138.850 47.110 ;
      RECT 137.330 38.950 137.620 40.945 ;
      RECT 139.790 37.750 140.080 40.945 ;
      RECT 144.295 45.585 144.585 45.875 ;
      RECT 143.065 40.655 143.355 40.945 ;
      RECT 145.525 40.655 145.815 40.945 ;
      RECT 144.295 45.585 144.585 45.875 ;
      RECT 144.295 45.585 144.585 47.110 ;
      RECT 143.065 38.950 143.355 40.945 ;
      RECT 145.525 37.750 145.815 40.945 ;
      RECT 150.030 45.585 150.320 45.875 ;
      RECT 148.800 40.655 149.090 40.945 ;
      RECT 151.260 40.655 151.550 40.945 ;
      RECT 150.030 45.585 150.320 45.875 ;
      RECT 150.030 45.585 150.320 46.510 ;
      RECT 148.800 38.950 149.090 40.945 ;
      RECT 151.260 38.350 151.550 40.945 ;
      RECT 155.765 45.585 156.055 45.875 ;
      RECT 154.535 40.655 154.825 40.945 ;
      RECT 156.995 40.655 157.285 40.945 ;
      RECT 154.535 40.655 157.285 45.875 ;
      RECT 155.765 45.585 156.055 47.710 ;
      RECT 124.300 36.850 158.580 37.150 ;
      RECT 124.300 48.310 158.580 48.610 ;
      RECT 124.300 37.150 124.600 48.310 ;
      RECT 158.280 37.150 158.580 48.310 ;
      RECT 48.475 29.115 48.765 29.405 ;
      RECT 1.405 30.215 1.695 30.505 ;
      RECT 11.865 30.215 12.155 30.505 ;
      RECT 22.325 30.215 22.615 30.505 ;
      RECT 32.785 30.215 33.075 30.505 ;
      RECT 43.245 30.215 43.535 30.505 ;
      RECT 53.705 30.215 53.995 30.505 ;
      RECT 64.165 30.215 64.455 30.505 ;
      RECT 74.625 30.215 74.915 30.505 ;
      RECT 85.085 30.215 85.375 30.505 ;
      RECT 1.405 30.215 1.695 32.830 ;
      RECT 11.865 30.215 12.155 36.610 ;
      RECT 22.325 30.215 22.615 32.830 ;
      RECT 32.785 30.215 33.075 36.610 ;
      RECT 43.245 30.215 43.535 32.830 ;
      RECT 53.705 30.215 53.995 36.610 ;
      RECT 64.165 30.215 64.455 32.830 ;
      RECT 74.625 30.215 74.915 36.610 ;
      RECT 85.085 30.215 85.375 32.830 ;
      RECT 48.475 28.020 48.765 29.405 ;
      RECT 124.840 29.115 125.130 29.405 ;
      RECT 88.230 30.215 88.520 30.505 ;
      RECT 98.690 30.215 98.980 30.505 ;
      RECT 109.150 30.215 109.440 30.505 ;
      RECT 119.610 30.215 119.900 30.505 ;
      RECT 130.070 30.215 130.360 30.505 ;
      RECT 140.530 30.215 140.820 30.505 ;
      RECT 150.990 30.215 151.280 30.505 ;
      RECT 88.230 30.215 88.520 32.830 ;
      RECT 98.690 30.215 98.980 33.370 ;
      RECT 109.150 30.215 109.440 32.830 ;
      RECT 119.610 30.215 119.900 33.370 ;
      RECT 130.070 30.215 130.360 32.830 ;
      RECT 140.530 30.215 140.820 33.370 ;
      RECT 150.990 30.215 151.280 32.830 ;
      RECT 124.840 28.020 125.130 29.405 ;
      RECT 38.015 26.675 38.305 26.965 ;
      RECT 1.405 25.575 1.695 25.865 ;
      RECT 11.865 25.575 12.155 25.865 ;
      RECT 22.325 25.575 22.615 25.865 ;
      RECT 32.785 25.575 33.075 25.865 ;
      RECT 43.245 25.575 43.535 25.865 ;
      RECT 53.705 25.575 53.995 25.865 ;
      RECT 64.165 25.575 64.455 25.865 ;
      RECT 38.015 26.675 38.305 28.310 ;
      RECT 1.405 23.500 1.695 25.865 ;
      RECT 11.865 22.960 12.155 25.865 ;
      RECT 22.325 23.500 22.615 25.865 ;
      RECT 32.785 22.960 33.075 25.865 ;
      RECT 43.245 23.500 43.535 25.865 ;
      RECT 53.705 22.960 53.995 25.865 ;
      RECT 64.165 23.500 64.455 25.865 ;
      RECT 114.380 26.675 114.670 26.965 ;
      RECT 67.310 25.575 67.600 25.865 ;
      RECT 77.770 25.575 78.060 25.865 ;
      RECT 88.230 25.575 88.520 25.865 ;
      RECT 98.690 25.575 98.980 25.865 ;
      RECT 109.150 25.575 109.440 25.865 ;
      RECT 119.610 25.575 119.900 25.865 ;
      RECT 130.070 25.575 130.360 25.865 ;
      RECT 140.530 25.575 140.820 25.865 ;
      RECT 150.990 25.575 151.280 25.865 ;
      RECT 114.380 26.675 114.670 28.310 ;
      RECT 67.310 23.500 67.600 25.865 ;
      RECT 77.770 22.420 78.060 25.865 ;
      RECT 88.230 23.500 88.520 25.865 ;
      RECT 98.690 22.420 98.980 25.865 ;
      RECT 109.150 23.500 109.440 25.865 ;
      RECT 119.610 22.420 119.900 25.865 ;
      RECT 130.070 23.500 130.360 25.865 ;
      RECT 140.530 22.420 140.820 25.865 ;
      RECT 150.990 23.500 151.280 25.865 ;
      RECT 27.555 18.455 27.845 18.745 ;
      RECT 1.405 19.555 1.695 19.845 ;
      RECT 11.865 19.555 12.155 19.845 ;
      RECT 22.325 19.555 22.615 19.845 ;
      RECT 32.785 19.555 33.075 19.845 ;
      RECT 43.245 19.555 43.535 19.845 ;
      RECT 1.405 19.555 1.695 23.790 ;
      RECT 11.865 19.555 12.155 22.710 ;
      RECT 22.325 19.555 22.615 23.790 ;
      RECT 32.785 19.555 33.075 22.710 ;
      RECT 43.245 19.555 43.535 23.790 ;
      RECT 27.555 17.360 27.845 18.745 ;
      RECT 62.080 18.455 62.370 18.745 ;
      RECT 46.390 19.555 46.680 19.845 ;
      RECT 56.850 19.555 57.140 19.845 ;
      RECT 67.310 19.555 67.600 19.845 ;
      RECT 77.770 19.555 78.060 19.845 ;
      RECT 46.390 19.555 46.680 23.790 ;
      RECT 56.850 19.555 57.140 22.170 ;
      RECT 67.310 19.555 67.600 23.790 ;
      RECT 77.770 19.555 78.060 22.170 ;
      RECT 62.080 17.360 62.370 18.745 ;
      RECT 40.345 16.120 40.635 16.410 ;
      RECT 0.115 15.020 0.405 15.310 ;
      RECT 80.575 15.020 80.865 15.310 ;
      RECT 40.345 16.120 40.635 17.110 ;
      RECT 0.115 13.900 0.405 15.310 ;
      RECT 80.575 13.360 80.865 15.310 ;
      RECT 121.635 16.120 121.925 16.410 ;
      RECT 81.405 15.020 81.695 15.310 ;
      RECT 161.865 15.020 162.155 15.310 ;
      RECT 121.635 16.120 121.925 17.110 ;
      RECT 81.405 13.900 81.695 15.310 ;
      RECT 161.865 12.820 162.155 15.310 ;
      RECT 120.805 11.030 121.095 11.320 ;
      RECT 0.115 11.460 0.405 11.750 ;
      RECT 80.575 11.460 80.865 11.750 ;
      RECT 161.035 11.460 161.325 11.750 ;
      RECT 0.115 11.460 0.405 14.190 ;
      RECT 80.575 11.460 80.865 13.110 ;
      RECT 161.035 11.460 161.325 14.190 ;
      RECT 120.805 10.580 121.095 11.320 ;
      RECT 120.805 9.880 121.095 10.170 ;
      RECT 0.115 9.450 0.405 9.740 ;
      RECT 80.575 9.450 80.865 9.740 ;
      RECT 161.035 9.450 161.325 9.740 ;
      RECT 120.805 9.880 121.095 10.870 ;
      RECT 0.115 8.340 0.405 9.740 ;
      RECT 80.575 7.800 80.865 9.740 ;
      RECT 161.035 8.340 161.325 9.740 ;
      RECT 40.345 6.010 40.635 6.300 ;
      RECT 0.115 6.440 0.405 6.730 ;
      RECT 80.575 6.440 80.865 6.730 ;
      RECT 0.115 6.440 0.405 8.630 ;
      RECT 80.575 6.440 80.865 8.090 ;
      RECT 40.345 5.560 40.635 6.300 ;
      RECT 121.635 6.010 121.925 6.300 ;
      RECT 81.405 6.440 81.695 6.730 ;
      RECT 161.865 6.440 162.155 6.730 ;
      RECT 81.405 6.440 81.695 8.630 ;
      RECT 161.865 6.440 162.155 8.090 ;
      RECT 121.635 5.560 121.925 6.300 ;
      RECT 120.805 4.860 121.095 5.150 ;
      RECT 0.115 4.430 0.405 4.720 ;
      RECT 80.575 4.430 80.865 4.720 ;
      RECT 161.035 4.430 161.325 4.720 ;
      RECT 120.805 4.860 121.095 5.850 ;
      RECT 0.115 3.320 0.405 4.720 ;
      RECT 80.575 2.780 80.865 4.720 ;
      RECT 161.035 3.320 161.325 4.720 ;
      RECT 40.345 0.450 40.635 0.740 ;
      RECT 0.115 0.880 0.405 1.170 ;
      RECT 80.575 0.880 80.865 1.170 ;
      RECT 0.115 0.880 0.405 3.610 ;
      RECT 80.575 0.880 80.865 2.530 ;
      RECT 40.345 0.000 40.635 0.740 ;
      RECT 121.635 0.450 121.925 0.740 ;
      RECT 81.405 0.880 81.695 1.170 ;
      RECT 161.865 0.880 162.155 1.170 ;
      RECT 81.405 0.880 81.695 3.610 ;
      RECT 161.865 0.880 162.155 3.070 ;
      RECT 121.635 0.000 121.925 0.740 ;
    LAYER Metal3 ;
      RECT 125.200 38.950 157.680 39.240 ;
      RECT 125.200 38.350 157.680 38.640 ;
      RECT 125.200 37.750 157.680 38.040 ;
      RECT 125.200 47.420 157.680 47.710 ;
      RECT 10.345 57.080 127.190 57.370 ;
      RECT 31.635 56.540 128.790 56.830 ;
      RECT 95.505 56.000 145.210 56.290 ;
      RECT 0.115 53.080 124.790 53.370 ;
      RECT 20.575 52.540 117.345 52.830 ;
      RECT 21.635 52.000 65.590 52.290 ;
      RECT 84.445 52.000 128.790 52.290 ;
      RECT 63.155 51.460 127.190 51.750 ;
      RECT 93.845 50.920 121.590 51.210 ;
      RECT 105.735 50.380 145.725 50.670 ;
      RECT 105.645 49.840 121.535 50.130 ;
      RECT 11.865 36.320 126.390 36.610 ;
      RECT 41.865 35.780 101.590 36.070 ;
      RECT 104.415 35.780 145.210 36.070 ;
      RECT 65.300 35.240 85.760 35.530 ;
      RECT 99.075 35.240 121.590 35.530 ;
      RECT 101.955 34.700 114.965 34.990 ;
      RECT 117.300 34.700 122.765 34.990 ;
      RECT 112.215 34.160 122.390 34.450 ;
      RECT 113.300 33.620 120.305 33.910 ;
      RECT 88.615 33.080 140.820 33.370 ;
      RECT 1.405 32.540 151.280 32.830 ;
      RECT 38.015 28.020 125.130 28.310 ;
      RECT 1.405 23.500 151.280 23.790 ;
      RECT 11.865 22.960 102.390 23.250 ;
      RECT 11.865 22.420 48.790 22.710 ;
      RECT 77.770 22.420 145.725 22.710 ;
      RECT 56.850 21.880 117.590 22.170 ;
      RECT 27.555 17.360 62.370 17.650 ;
      RECT 40.345 16.820 122.390 17.110 ;
      RECT 0.115 13.900 161.325 14.190 ;
      RECT 80.575 13.360 145.210 13.650 ;
      RECT 80.425 12.820 80.940 13.110 ;
      RECT 122.100 12.820 162.155 13.110 ;
      RECT 80.500 10.580 121.095 10.870 ;
      RECT 0.115 8.340 161.325 8.630 ;
      RECT 80.425 7.800 80.940 8.090 ;
      RECT 121.300 7.800 162.155 8.090 ;
      RECT 40.345 5.560 121.925 5.850 ;
      RECT 0.115 3.320 161.325 3.610 ;
      RECT 48.500 2.780 80.865 3.070 ;
      RECT 121.300 2.780 162.155 3.070 ;
      RECT 80.575 2.240 113.590 2.530 ;
      RECT 40.345 0.000 80.790 0.290 ;
      RECT 121.300 0.000 121.925 0.290 ;
      RECT 124.395 36.855 124.895 37.145 ;
    LAYER Metal4 ;
      RECT 145.935 15.480 146.315 15.860 ;
      RECT 144.875 2.035 145.255 2.415 ;
      RECT 145.435 15.480 146.315 15.860 ;
      RECT 144.920 2.080 145.210 56.290 ;
      RECT 48.500 2.780 48.790 28.310 ;
      RECT 126.100 36.320 126.390 39.240 ;
      RECT 126.900 38.350 127.190 57.370 ;
      RECT 65.300 35.240 65.590 52.290 ;
      RECT 128.500 37.750 128.790 56.830 ;
      RECT 102.100 22.960 102.390 34.990 ;
      RECT 113.300 2.240 113.590 50.130 ;
      RECT 117.300 21.880 117.590 34.990 ;
      RECT 122.100 12.820 122.390 34.450 ;
    LAYER Metal5 ;
      RECT 146.315 0.570 161.605 15.860 ;
      RECT 145.935 15.480 146.315 15.860 ;
      RECT 144.755 1.795 145.375 2.415 ;
    LAYER TopMetal1 ;
      RECT 147.030 1.285 160.890 15.145 ;
      RECT 144.435 1.285 148.670 2.925 ;
  END
END vdba

END LIBRARY
