VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO vdba
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN vdba 0 0 ;
  SIZE 105.650 BY 70.385 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 61.245 16.065 61.575 67.980 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 58.045 6.075 58.375 56.925 ;
    END
  END vss
  PIN ibias
    DIRECTION INOUT ;
    PORT
      LAYER met3 ;
        RECT 49.245 0.000 49.575 15.355 ;
    END
  END ibias
  PIN p
    DIRECTION INOUT ;
    PORT
      LAYER met2 ;
        RECT 58.855 66.435 104.055 66.755 ;
    END
  END p
  PIN n
    DIRECTION INOUT ;
    PORT
      LAYER met2 ;
        RECT 58.855 67.035 104.055 67.355 ;
    END
  END n
  PIN z
    DIRECTION INOUT ;
    PORT
      LAYER met3 ;
        RECT 4.445 33.855 4.775 55.705 ;
    END
  END z
  PIN w
    DIRECTION INOUT ;
    PORT
      LAYER met3 ;
        RECT 91.770 12.815 92.100 41.775 ;
    END
  END w
  PIN vcm
    DIRECTION INOUT ;
    PORT
      LAYER met3 ;
        RECT 71.645 0.000 71.975 55.165 ;
    END
  END vcm
  OBS
    LAYER li1 ;
      RECT 0.185 57.100 0.515 66.950 ;
      RECT 4.635 57.100 4.965 66.950 ;
      RECT 9.085 57.100 9.415 66.950 ;
      RECT 13.535 57.100 13.865 66.950 ;
      RECT 0.575 67.245 13.475 67.575 ;
      RECT 0.230 56.385 13.820 56.715 ;
      RECT 0.185 56.635 0.515 57.275 ;
      RECT 9.085 56.635 9.415 57.275 ;
      RECT 14.615 57.100 14.945 66.950 ;
      RECT 19.065 57.100 19.395 66.950 ;
      RECT 23.515 57.100 23.845 66.950 ;
      RECT 27.965 57.100 28.295 66.950 ;
      RECT 15.005 67.245 27.905 67.575 ;
      RECT 14.660 56.385 28.250 56.715 ;
      RECT 14.615 56.635 14.945 57.275 ;
      RECT 23.515 56.635 23.845 57.275 ;
      RECT 29.045 57.100 29.375 66.950 ;
      RECT 33.495 57.100 33.825 66.950 ;
      RECT 37.945 57.100 38.275 66.950 ;
      RECT 42.395 57.100 42.725 66.950 ;
      RECT 29.435 67.245 42.335 67.575 ;
      RECT 29.090 56.385 42.680 56.715 ;
      RECT 29.045 56.635 29.375 57.275 ;
      RECT 37.945 56.635 38.275 57.275 ;
      RECT 43.475 57.100 43.805 66.950 ;
      RECT 47.925 57.100 48.255 66.950 ;
      RECT 52.375 57.100 52.705 66.950 ;
      RECT 56.825 57.100 57.155 66.950 ;
      RECT 43.865 67.245 56.765 67.575 ;
      RECT 43.520 56.385 57.110 56.715 ;
      RECT 43.475 56.635 43.805 57.275 ;
      RECT 52.375 56.635 52.705 57.275 ;
      RECT 59.095 59.770 59.425 64.520 ;
      RECT 61.545 59.770 61.875 64.520 ;
      RECT 59.485 64.865 61.485 65.815 ;
      RECT 63.755 59.770 64.085 64.520 ;
      RECT 66.205 59.770 66.535 64.520 ;
      RECT 64.145 64.865 66.145 65.815 ;
      RECT 68.415 59.770 68.745 64.520 ;
      RECT 70.865 59.770 71.195 64.520 ;
      RECT 68.805 64.865 70.805 65.815 ;
      RECT 73.075 59.770 73.405 64.520 ;
      RECT 75.525 59.770 75.855 64.520 ;
      RECT 73.465 64.865 75.465 65.815 ;
      RECT 77.735 59.770 78.065 64.520 ;
      RECT 80.185 59.770 80.515 64.520 ;
      RECT 78.125 64.865 80.125 65.815 ;
      RECT 82.395 59.770 82.725 64.520 ;
      RECT 84.845 59.770 85.175 64.520 ;
      RECT 82.785 64.865 84.785 65.815 ;
      RECT 87.055 59.770 87.385 64.520 ;
      RECT 89.505 59.770 89.835 64.520 ;
      RECT 87.445 64.865 89.445 65.815 ;
      RECT 91.715 59.770 92.045 64.520 ;
      RECT 94.165 59.770 94.495 64.520 ;
      RECT 92.105 64.865 94.105 65.815 ;
      RECT 96.375 59.770 96.705 64.520 ;
      RECT 98.825 59.770 99.155 64.520 ;
      RECT 96.765 64.865 98.765 65.815 ;
      RECT 101.035 59.770 101.365 64.520 ;
      RECT 103.485 59.770 103.815 64.520 ;
      RECT 101.425 64.865 103.425 65.815 ;
      RECT 57.845 56.535 105.065 56.945 ;
      RECT 57.845 68.555 105.065 68.965 ;
      RECT 57.845 56.945 58.255 68.555 ;
      RECT 104.655 56.945 105.065 68.555 ;
      RECT 1.125 43.350 1.455 50.140 ;
      RECT 9.575 43.350 9.905 50.140 ;
      RECT 0.625 42.605 9.965 42.935 ;
      RECT 0.785 42.605 0.955 50.795 ;
      RECT 0.785 50.465 9.515 50.795 ;
      RECT 12.095 43.350 12.425 50.140 ;
      RECT 20.545 43.350 20.875 50.140 ;
      RECT 11.595 42.605 20.935 42.935 ;
      RECT 11.755 42.605 11.925 50.795 ;
      RECT 11.755 50.465 20.485 50.795 ;
      RECT 23.065 43.320 23.395 53.170 ;
      RECT 31.515 43.320 31.845 53.170 ;
      RECT 39.965 43.320 40.295 53.170 ;
      RECT 48.415 43.320 48.745 53.170 ;
      RECT 56.865 43.320 57.195 53.170 ;
      RECT 22.565 42.605 57.255 42.935 ;
      RECT 22.725 42.605 22.895 53.795 ;
      RECT 22.725 53.465 56.805 53.795 ;
      RECT 58.445 42.630 58.775 52.480 ;
      RECT 66.895 42.630 67.225 52.480 ;
      RECT 75.345 42.630 75.675 52.480 ;
      RECT 58.835 52.775 75.285 53.105 ;
      RECT 58.395 41.915 75.725 42.245 ;
      RECT 58.445 42.165 58.775 42.805 ;
      RECT 75.345 42.165 75.675 42.805 ;
      RECT 76.425 42.630 76.755 52.480 ;
      RECT 84.875 42.630 85.205 52.480 ;
      RECT 93.325 42.630 93.655 52.480 ;
      RECT 76.815 52.775 93.265 53.105 ;
      RECT 76.375 41.915 93.705 42.245 ;
      RECT 76.425 42.165 76.755 42.805 ;
      RECT 93.325 42.165 93.655 42.805 ;
      RECT 94.405 42.630 94.735 52.480 ;
      RECT 98.855 42.630 99.185 52.480 ;
      RECT 103.305 42.630 103.635 52.480 ;
      RECT 94.795 52.775 103.245 53.105 ;
      RECT 94.435 41.915 103.605 42.245 ;
      RECT 94.405 42.165 94.735 42.805 ;
      RECT 103.305 42.165 103.635 42.805 ;
      RECT 1.125 35.170 1.455 36.860 ;
      RECT 9.575 35.170 9.905 36.860 ;
      RECT 18.025 35.170 18.355 36.860 ;
      RECT 26.475 35.170 26.805 36.860 ;
      RECT 0.625 37.325 26.865 37.655 ;
      RECT 1.515 34.465 26.415 34.795 ;
      RECT 28.995 35.170 29.325 36.860 ;
      RECT 37.445 35.170 37.775 36.860 ;
      RECT 45.895 35.170 46.225 36.860 ;
      RECT 54.345 35.170 54.675 36.860 ;
      RECT 28.495 37.325 54.735 37.655 ;
      RECT 29.385 34.465 54.285 34.795 ;
      RECT 1.125 29.920 1.455 31.610 ;
      RECT 9.575 29.920 9.905 31.610 ;
      RECT 0.625 29.125 9.965 29.455 ;
      RECT 1.515 31.985 9.515 32.315 ;
      RECT 12.095 29.920 12.425 31.610 ;
      RECT 20.545 29.920 20.875 31.610 ;
      RECT 28.995 29.920 29.325 31.610 ;
      RECT 37.445 29.920 37.775 31.610 ;
      RECT 45.895 29.920 46.225 31.610 ;
      RECT 54.345 29.920 54.675 31.610 ;
      RECT 62.795 29.920 63.125 31.610 ;
      RECT 11.595 29.125 63.185 29.455 ;
      RECT 11.755 29.125 11.925 32.315 ;
      RECT 11.755 31.985 62.735 32.315 ;
      RECT 65.315 29.920 65.645 31.610 ;
      RECT 73.765 29.920 74.095 31.610 ;
      RECT 82.215 29.920 82.545 31.610 ;
      RECT 64.815 29.125 82.605 29.455 ;
      RECT 64.975 29.125 65.145 32.315 ;
      RECT 64.975 31.985 82.155 32.315 ;
      RECT 1.125 22.770 1.455 24.460 ;
      RECT 9.575 22.770 9.905 24.460 ;
      RECT 18.025 22.770 18.355 24.460 ;
      RECT 26.475 22.770 26.805 24.460 ;
      RECT 34.925 22.770 35.255 24.460 ;
      RECT 43.375 22.770 43.705 24.460 ;
      RECT 51.825 22.770 52.155 24.460 ;
      RECT 60.275 22.770 60.605 24.460 ;
      RECT 68.725 22.770 69.055 24.460 ;
      RECT 77.175 22.770 77.505 24.460 ;
      RECT 85.625 22.770 85.955 24.460 ;
      RECT 0.625 24.925 86.015 25.255 ;
      RECT 0.785 22.065 0.955 25.255 ;
      RECT 0.785 22.065 85.565 22.395 ;
      RECT 88.145 22.770 88.475 24.460 ;
      RECT 96.595 22.770 96.925 24.460 ;
      RECT 105.045 22.770 105.375 24.460 ;
      RECT 87.645 24.925 105.435 25.255 ;
      RECT 87.805 22.065 87.975 25.255 ;
      RECT 87.805 22.065 104.985 22.395 ;
      RECT 1.125 18.600 1.455 20.290 ;
      RECT 9.575 18.600 9.905 20.290 ;
      RECT 18.025 18.600 18.355 20.290 ;
      RECT 26.475 18.600 26.805 20.290 ;
      RECT 34.925 18.600 35.255 20.290 ;
      RECT 43.375 18.600 43.705 20.290 ;
      RECT 51.825 18.600 52.155 20.290 ;
      RECT 60.275 18.600 60.605 20.290 ;
      RECT 68.725 18.600 69.055 20.290 ;
      RECT 0.625 17.805 69.115 18.135 ;
      RECT 0.785 17.805 0.955 20.995 ;
      RECT 0.785 20.665 68.665 20.995 ;
      RECT 71.245 18.600 71.575 20.290 ;
      RECT 79.695 18.600 80.025 20.290 ;
      RECT 88.145 18.600 88.475 20.290 ;
      RECT 96.595 18.600 96.925 20.290 ;
      RECT 105.045 18.600 105.375 20.290 ;
      RECT 70.745 17.805 105.435 18.135 ;
      RECT 70.905 17.805 71.075 20.995 ;
      RECT 70.905 20.665 104.985 20.995 ;
      RECT 0.185 11.060 0.515 12.750 ;
      RECT 16.635 11.060 16.965 12.750 ;
      RECT 33.085 11.060 33.415 12.750 ;
      RECT 49.535 11.060 49.865 12.750 ;
      RECT 65.985 11.060 66.315 12.750 ;
      RECT 82.435 11.060 82.765 12.750 ;
      RECT 0.575 10.355 82.375 10.685 ;
      RECT 0.170 13.215 82.780 13.545 ;
      RECT 0.185 12.655 0.515 13.295 ;
      RECT 33.085 12.655 33.415 13.295 ;
      RECT 65.985 12.655 66.315 13.295 ;
      RECT 83.515 11.060 83.845 12.750 ;
      RECT 99.965 11.060 100.295 12.750 ;
      RECT 83.905 10.355 99.905 10.685 ;
      RECT 83.580 13.215 100.230 13.545 ;
      RECT 83.515 12.655 83.845 13.295 ;
      RECT 0.185 7.380 0.515 9.070 ;
      RECT 16.635 7.380 16.965 9.070 ;
      RECT 33.085 7.380 33.415 9.070 ;
      RECT 49.535 7.380 49.865 9.070 ;
      RECT 65.985 7.380 66.315 9.070 ;
      RECT 82.435 7.380 82.765 9.070 ;
      RECT 0.575 9.445 82.375 9.775 ;
      RECT 0.170 6.585 82.780 6.915 ;
      RECT 0.185 6.835 0.515 7.475 ;
      RECT 33.085 6.835 33.415 7.475 ;
      RECT 65.985 6.835 66.315 7.475 ;
      RECT 83.515 7.380 83.845 9.070 ;
      RECT 99.965 7.380 100.295 9.070 ;
      RECT 83.905 9.445 99.905 9.775 ;
      RECT 83.580 6.585 100.230 6.915 ;
      RECT 83.515 6.835 83.845 7.475 ;
      RECT 0.185 1.070 0.515 2.760 ;
      RECT 16.635 1.070 16.965 2.760 ;
      RECT 33.085 1.070 33.415 2.760 ;
      RECT 49.535 1.070 49.865 2.760 ;
      RECT 65.985 1.070 66.315 2.760 ;
      RECT 0.575 0.365 65.925 0.695 ;
      RECT 0.275 3.225 66.225 3.555 ;
      RECT 0.185 2.665 0.515 3.305 ;
      RECT 33.085 2.665 33.415 3.305 ;
      RECT 65.985 2.665 66.315 3.305 ;
      RECT 67.065 0.960 67.395 1.290 ;
      RECT 75.515 0.960 75.845 1.290 ;
      RECT 67.455 0.365 75.455 0.695 ;
      RECT 67.040 1.645 75.870 1.975 ;
      RECT 67.065 1.085 67.395 1.725 ;
    LAYER met1 ;
      RECT 0.575 67.265 13.475 67.555 ;
      RECT 6.865 67.265 7.185 67.555 ;
      RECT 6.865 67.265 7.185 70.360 ;
      RECT 0.190 55.900 0.510 66.850 ;
      RECT 4.640 55.360 4.960 66.850 ;
      RECT 9.090 55.900 9.410 66.850 ;
      RECT 13.540 55.360 13.860 66.850 ;
      RECT 15.005 67.265 27.905 67.555 ;
      RECT 21.295 67.265 21.615 67.555 ;
      RECT 21.295 67.265 21.615 69.820 ;
      RECT 14.620 55.900 14.940 66.850 ;
      RECT 19.070 54.820 19.390 66.850 ;
      RECT 23.520 55.900 23.840 66.850 ;
      RECT 27.970 54.820 28.290 66.850 ;
      RECT 29.435 67.265 42.335 67.555 ;
      RECT 35.725 67.265 36.045 67.555 ;
      RECT 35.725 67.265 36.045 70.360 ;
      RECT 29.050 55.900 29.370 66.850 ;
      RECT 33.500 55.360 33.820 66.850 ;
      RECT 37.950 55.900 38.270 66.850 ;
      RECT 42.400 55.360 42.720 66.850 ;
      RECT 43.865 67.265 56.765 67.555 ;
      RECT 50.155 67.265 50.475 67.555 ;
      RECT 50.155 67.265 50.475 69.820 ;
      RECT 43.480 55.900 43.800 66.850 ;
      RECT 47.930 54.280 48.250 66.850 ;
      RECT 52.380 55.900 52.700 66.850 ;
      RECT 56.830 54.280 57.150 66.850 ;
      RECT 59.100 59.840 61.870 65.485 ;
      RECT 60.325 65.195 60.645 67.955 ;
      RECT 64.145 65.195 66.145 65.485 ;
      RECT 64.985 65.195 65.305 66.755 ;
      RECT 63.760 58.745 64.080 64.450 ;
      RECT 66.210 58.145 66.530 64.450 ;
      RECT 68.805 65.195 70.805 65.485 ;
      RECT 69.645 65.195 69.965 67.355 ;
      RECT 68.420 58.745 68.740 64.450 ;
      RECT 70.870 57.545 71.190 64.450 ;
      RECT 73.465 65.195 75.465 65.485 ;
      RECT 74.305 65.195 74.625 67.355 ;
      RECT 73.080 58.745 73.400 64.450 ;
      RECT 75.530 57.545 75.850 64.450 ;
      RECT 78.125 65.195 80.125 65.485 ;
      RECT 78.965 65.195 79.285 66.755 ;
      RECT 77.740 58.745 78.060 64.450 ;
      RECT 80.190 58.145 80.510 64.450 ;
      RECT 82.785 65.195 84.785 65.485 ;
      RECT 83.625 65.195 83.945 66.755 ;
      RECT 82.400 58.745 82.720 64.450 ;
      RECT 84.850 58.145 85.170 64.450 ;
      RECT 87.445 65.195 89.445 65.485 ;
      RECT 88.285 65.195 88.605 67.355 ;
      RECT 87.060 58.745 87.380 64.450 ;
      RECT 89.510 57.545 89.830 64.450 ;
      RECT 92.105 65.195 94.105 65.485 ;
      RECT 92.945 65.195 93.265 67.355 ;
      RECT 91.720 58.745 92.040 64.450 ;
      RECT 94.170 57.545 94.490 64.450 ;
      RECT 96.765 65.195 98.765 65.485 ;
      RECT 97.605 65.195 97.925 66.755 ;
      RECT 96.380 58.745 96.700 64.450 ;
      RECT 98.830 58.145 99.150 64.450 ;
      RECT 101.040 59.840 103.810 65.485 ;
      RECT 102.265 65.195 102.585 67.955 ;
      RECT 57.845 56.535 105.065 56.945 ;
      RECT 57.845 68.555 105.065 68.965 ;
      RECT 57.845 56.945 58.255 68.555 ;
      RECT 104.655 56.945 105.065 68.555 ;
      RECT 1.515 50.485 9.515 50.775 ;
      RECT 5.355 50.485 5.675 50.775 ;
      RECT 5.355 50.485 5.675 55.140 ;
      RECT 1.130 41.430 1.450 50.130 ;
      RECT 9.580 40.350 9.900 50.130 ;
      RECT 12.485 50.485 20.485 50.775 ;
      RECT 16.325 50.485 16.645 50.775 ;
      RECT 16.325 50.485 16.645 55.140 ;
      RECT 12.100 41.430 12.420 50.130 ;
      RECT 20.550 40.350 20.870 50.130 ;
      RECT 23.455 53.485 56.805 53.775 ;
      RECT 44.195 53.485 44.515 53.775 ;
      RECT 44.195 53.485 44.515 55.140 ;
      RECT 23.070 40.350 23.390 53.070 ;
      RECT 31.520 39.270 31.840 53.070 ;
      RECT 39.970 40.350 40.290 53.070 ;
      RECT 48.420 39.270 48.740 53.070 ;
      RECT 56.870 40.350 57.190 53.070 ;
      RECT 58.835 52.795 75.285 53.085 ;
      RECT 71.125 52.795 71.445 53.085 ;
      RECT 71.125 52.795 71.445 56.220 ;
      RECT 58.450 40.890 58.770 52.380 ;
      RECT 66.900 39.810 67.220 52.380 ;
      RECT 75.350 40.890 75.670 52.380 ;
      RECT 76.815 52.795 93.265 53.085 ;
      RECT 89.105 52.795 89.425 53.085 ;
      RECT 89.105 52.795 89.425 56.220 ;
      RECT 76.430 40.890 76.750 52.380 ;
      RECT 84.880 38.730 85.200 52.380 ;
      RECT 93.330 40.890 93.650 52.380 ;
      RECT 94.795 52.795 103.245 53.085 ;
      RECT 101.085 52.795 101.405 53.085 ;
      RECT 101.085 52.795 101.405 56.220 ;
      RECT 94.410 40.890 94.730 52.380 ;
      RECT 98.860 41.430 99.180 52.380 ;
      RECT 103.310 40.890 103.630 52.380 ;
      RECT 1.515 34.485 26.415 34.775 ;
      RECT 13.805 34.485 14.125 34.775 ;
      RECT 0.670 37.345 0.990 37.635 ;
      RECT 1.130 35.150 1.450 41.210 ;
      RECT 9.580 35.150 9.900 40.130 ;
      RECT 18.030 35.150 18.350 41.210 ;
      RECT 26.480 35.150 26.800 40.130 ;
      RECT 0.670 33.880 0.990 37.635 ;
      RECT 13.805 33.880 14.125 34.775 ;
      RECT 29.385 34.485 54.285 34.775 ;
      RECT 41.675 34.485 41.995 34.775 ;
      RECT 28.540 37.345 28.860 37.635 ;
      RECT 29.000 35.150 29.320 41.210 ;
      RECT 37.450 35.150 37.770 39.050 ;
      RECT 45.900 35.150 46.220 41.210 ;
      RECT 54.350 35.150 54.670 39.050 ;
      RECT 28.540 33.340 28.860 37.635 ;
      RECT 41.675 33.880 41.995 34.775 ;
      RECT 1.515 32.005 9.515 32.295 ;
      RECT 5.355 32.005 5.675 32.295 ;
      RECT 0.670 29.145 0.990 29.435 ;
      RECT 0.670 29.145 0.990 34.200 ;
      RECT 5.355 32.005 5.675 34.200 ;
      RECT 1.130 27.950 1.450 31.630 ;
      RECT 9.580 26.870 9.900 31.630 ;
      RECT 12.485 32.005 62.735 32.295 ;
      RECT 41.675 32.005 41.995 32.295 ;
      RECT 41.675 32.005 41.995 33.120 ;
      RECT 12.100 27.410 12.420 31.630 ;
      RECT 20.550 26.870 20.870 31.630 ;
      RECT 29.000 27.410 29.320 31.630 ;
      RECT 37.450 26.870 37.770 31.630 ;
      RECT 45.900 27.410 46.220 31.630 ;
      RECT 54.350 26.870 54.670 31.630 ;
      RECT 62.800 27.410 63.120 31.630 ;
      RECT 65.705 32.005 82.155 32.295 ;
      RECT 77.995 32.005 78.315 32.295 ;
      RECT 77.995 32.005 78.315 33.120 ;
      RECT 65.320 27.410 65.640 31.630 ;
      RECT 73.770 27.950 74.090 31.630 ;
      RECT 82.220 27.410 82.540 31.630 ;
      RECT 1.515 22.085 85.565 22.375 ;
      RECT 47.605 22.085 47.925 22.375 ;
      RECT 1.130 22.750 1.450 27.730 ;
      RECT 9.580 22.750 9.900 26.650 ;
      RECT 18.030 22.750 18.350 27.730 ;
      RECT 26.480 22.750 26.800 26.650 ;
      RECT 34.930 22.750 35.250 27.730 ;
      RECT 43.380 22.750 43.700 26.650 ;
      RECT 51.830 22.750 52.150 27.730 ;
      RECT 60.280 22.750 60.600 26.650 ;
      RECT 68.730 22.750 69.050 27.730 ;
      RECT 77.180 22.750 77.500 26.650 ;
      RECT 85.630 22.750 85.950 27.730 ;
      RECT 47.605 21.480 47.925 22.375 ;
      RECT 88.535 22.085 104.985 22.375 ;
      RECT 100.825 22.085 101.145 22.375 ;
      RECT 88.150 22.750 88.470 27.730 ;
      RECT 96.600 22.750 96.920 27.190 ;
      RECT 105.050 22.750 105.370 27.730 ;
      RECT 100.825 21.480 101.145 22.375 ;
      RECT 1.515 20.685 68.665 20.975 ;
      RECT 39.155 20.685 39.475 20.975 ;
      RECT 39.155 20.685 39.475 21.800 ;
      RECT 1.130 16.090 1.450 20.310 ;
      RECT 9.580 15.550 9.900 20.310 ;
      RECT 18.030 16.090 18.350 20.310 ;
      RECT 26.480 15.550 26.800 20.310 ;
      RECT 34.930 16.090 35.250 20.310 ;
      RECT 43.380 15.550 43.700 20.310 ;
      RECT 51.830 16.090 52.150 20.310 ;
      RECT 60.280 15.550 60.600 20.310 ;
      RECT 68.730 16.090 69.050 20.310 ;
      RECT 71.635 20.685 104.985 20.975 ;
      RECT 92.375 20.685 92.695 20.975 ;
      RECT 92.375 20.685 92.695 21.800 ;
      RECT 71.250 16.090 71.570 20.310 ;
      RECT 79.700 13.930 80.020 20.310 ;
      RECT 88.150 16.090 88.470 20.310 ;
      RECT 96.600 13.930 96.920 20.310 ;
      RECT 105.050 16.090 105.370 20.310 ;
      RECT 0.575 10.375 82.375 10.665 ;
      RECT 41.315 10.375 41.635 10.665 ;
      RECT 0.190 11.040 0.510 16.950 ;
      RECT 16.640 11.040 16.960 15.330 ;
      RECT 33.090 11.040 33.410 16.950 ;
      RECT 49.540 11.040 49.860 15.330 ;
      RECT 65.990 11.040 66.310 16.950 ;
      RECT 82.440 11.040 82.760 15.330 ;
      RECT 41.315 10.015 41.635 10.665 ;
      RECT 83.905 10.375 99.905 10.665 ;
      RECT 91.745 10.375 92.065 10.665 ;
      RECT 83.520 11.040 83.840 16.950 ;
      RECT 99.970 11.040 100.290 14.790 ;
      RECT 91.745 10.015 92.065 10.665 ;
      RECT 0.575 9.465 82.375 9.755 ;
      RECT 41.315 9.465 41.635 9.755 ;
      RECT 41.315 9.465 41.635 10.335 ;
      RECT 0.190 6.100 0.510 9.090 ;
      RECT 16.640 5.020 16.960 9.090 ;
      RECT 33.090 6.100 33.410 9.090 ;
      RECT 49.540 5.020 49.860 9.090 ;
      RECT 65.990 6.100 66.310 9.090 ;
      RECT 82.440 5.020 82.760 9.090 ;
      RECT 83.905 9.465 99.905 9.755 ;
      RECT 91.745 9.465 92.065 9.755 ;
      RECT 91.745 9.465 92.065 10.335 ;
      RECT 83.520 6.100 83.840 9.090 ;
      RECT 99.970 5.560 100.290 9.090 ;
      RECT 0.575 0.385 65.925 0.675 ;
      RECT 41.315 0.385 41.635 0.675 ;
      RECT 0.190 1.050 0.510 6.420 ;
      RECT 16.640 1.050 16.960 4.800 ;
      RECT 33.090 1.050 33.410 6.420 ;
      RECT 49.540 1.050 49.860 4.800 ;
      RECT 65.990 1.050 66.310 6.420 ;
      RECT 41.315 0.025 41.635 0.675 ;
      RECT 67.455 0.385 75.455 0.675 ;
      RECT 71.295 0.385 71.615 0.675 ;
      RECT 67.070 0.980 67.390 6.420 ;
      RECT 75.520 0.980 75.840 4.260 ;
      RECT 71.295 0.025 71.615 0.675 ;
    LAYER met2 ;
      RECT 58.855 58.745 104.055 59.065 ;
      RECT 58.855 58.145 104.055 58.465 ;
      RECT 58.855 57.545 104.055 57.865 ;
      RECT 58.855 67.635 104.055 67.955 ;
      RECT 6.865 70.040 59.995 70.360 ;
      RECT 21.295 69.500 60.795 69.820 ;
      RECT 0.190 55.900 58.395 56.220 ;
      RECT 70.825 55.900 89.425 56.220 ;
      RECT 90.920 55.900 101.405 56.220 ;
      RECT 4.425 55.360 13.860 55.680 ;
      RECT 33.500 55.360 59.995 55.680 ;
      RECT 5.355 54.820 28.290 55.140 ;
      RECT 44.195 54.820 71.995 55.140 ;
      RECT 47.930 54.280 60.795 54.600 ;
      RECT 1.130 41.430 61.595 41.750 ;
      RECT 91.750 41.430 99.180 41.750 ;
      RECT 1.130 40.890 46.220 41.210 ;
      RECT 58.025 40.890 103.630 41.210 ;
      RECT 4.425 40.350 9.900 40.670 ;
      RECT 18.825 40.350 20.870 40.670 ;
      RECT 23.070 40.350 57.595 40.670 ;
      RECT 9.580 39.810 91.290 40.130 ;
      RECT 31.520 39.270 71.995 39.590 ;
      RECT 37.450 38.730 85.200 39.050 ;
      RECT 0.670 33.880 4.795 34.200 ;
      RECT 5.355 33.880 41.995 34.200 ;
      RECT 28.540 33.340 92.120 33.660 ;
      RECT 41.675 32.800 78.395 33.120 ;
      RECT 1.130 27.950 74.090 28.270 ;
      RECT 1.130 27.410 105.370 27.730 ;
      RECT 9.580 26.870 14.395 27.190 ;
      RECT 20.550 26.870 54.670 27.190 ;
      RECT 57.225 26.870 96.920 27.190 ;
      RECT 9.580 26.330 77.500 26.650 ;
      RECT 39.155 21.480 101.145 21.800 ;
      RECT 0.190 16.630 83.840 16.950 ;
      RECT 1.130 16.090 105.370 16.410 ;
      RECT 9.580 15.550 92.120 15.870 ;
      RECT 16.640 15.010 82.760 15.330 ;
      RECT 71.625 14.470 100.290 14.790 ;
      RECT 78.025 13.930 96.920 14.250 ;
      RECT 41.315 10.015 92.065 10.335 ;
      RECT 0.190 6.100 83.840 6.420 ;
      RECT 14.025 5.560 100.290 5.880 ;
      RECT 16.640 5.020 82.760 5.340 ;
      RECT 16.640 4.480 78.395 4.800 ;
      RECT 71.625 3.940 75.840 4.260 ;
      RECT 41.315 0.025 49.595 0.345 ;
      RECT 71.295 0.025 71.995 0.345 ;
      RECT 58.025 56.555 58.395 56.925 ;
    LAYER met3 ;
      RECT 92.870 0.405 105.650 13.185 ;
      RECT 92.500 12.815 92.870 13.185 ;
      RECT 90.920 0.605 91.670 0.985 ;
      RECT 91.770 12.815 92.870 13.185 ;
      RECT 90.940 0.610 91.270 56.245 ;
      RECT 14.045 5.535 14.375 34.225 ;
      RECT 18.845 40.325 19.175 55.165 ;
      RECT 29.245 26.845 29.575 41.235 ;
      RECT 59.645 55.335 59.975 70.385 ;
      RECT 60.445 54.255 60.775 69.845 ;
      RECT 57.245 26.845 57.575 40.695 ;
      RECT 62.045 26.305 62.375 59.090 ;
      RECT 70.845 38.705 71.175 56.245 ;
      RECT 78.045 4.455 78.375 33.145 ;
    LAYER met4 ;
      RECT 93.095 0.630 105.425 12.960 ;
      RECT 91.315 0.630 93.425 0.960 ;
  END
END vdba

END LIBRARY
