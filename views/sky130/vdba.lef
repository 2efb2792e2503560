VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO vdba
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN vdba 0 0 ;
  SIZE 133.820 BY 276.470 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 106.440 97.370 106.760 275.335 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 108.840 37.110 109.160 270.290 ;
    END
  END vss
  PIN ibias
    DIRECTION INOUT ;
    PORT
      LAYER met1 ;
        RECT 96.840 238.555 97.160 262.290 ;
    END
  END ibias
  PIN p
    DIRECTION INOUT ;
    PORT
      LAYER met1 ;
        RECT 99.240 273.815 99.560 274.135 ;
    END
  END p
  PIN n
    DIRECTION INOUT ;
    PORT
      LAYER met1 ;
        RECT 98.040 274.415 98.360 274.735 ;
    END
  END n
  PIN z
    DIRECTION INOUT ;
    PORT
      LAYER met1 ;
        RECT 111.240 17.870 111.560 100.090 ;
    END
  END z
  PIN w
    DIRECTION INOUT ;
    PORT
      LAYER met1 ;
        RECT 110.040 0.025 110.360 159.010 ;
    END
  END w
  PIN vcm
    DIRECTION INOUT ;
    PORT
      LAYER met1 ;
        RECT 105.240 80.390 105.560 240.695 ;
    END
  END vcm
  OBS
    LAYER li1 ;
      RECT 1.375 267.150 1.705 271.900 ;
      RECT 2.825 267.150 3.155 271.900 ;
      RECT 1.765 272.245 2.765 273.195 ;
      RECT 5.035 267.150 5.365 271.900 ;
      RECT 6.485 267.150 6.815 271.900 ;
      RECT 5.425 272.245 6.425 273.195 ;
      RECT 8.695 267.150 9.025 271.900 ;
      RECT 10.145 267.150 10.475 271.900 ;
      RECT 9.085 272.245 10.085 273.195 ;
      RECT 12.355 267.150 12.685 271.900 ;
      RECT 13.805 267.150 14.135 271.900 ;
      RECT 12.745 272.245 13.745 273.195 ;
      RECT 16.015 267.150 16.345 271.900 ;
      RECT 17.465 267.150 17.795 271.900 ;
      RECT 16.405 272.245 17.405 273.195 ;
      RECT 19.675 267.150 20.005 271.900 ;
      RECT 21.125 267.150 21.455 271.900 ;
      RECT 20.065 272.245 21.065 273.195 ;
      RECT 23.335 267.150 23.665 271.900 ;
      RECT 24.785 267.150 25.115 271.900 ;
      RECT 23.725 272.245 24.725 273.195 ;
      RECT 26.995 267.150 27.325 271.900 ;
      RECT 28.445 267.150 28.775 271.900 ;
      RECT 27.385 272.245 28.385 273.195 ;
      RECT 30.655 267.150 30.985 271.900 ;
      RECT 32.105 267.150 32.435 271.900 ;
      RECT 31.045 272.245 32.045 273.195 ;
      RECT 34.315 267.150 34.645 271.900 ;
      RECT 35.765 267.150 36.095 271.900 ;
      RECT 34.705 272.245 35.705 273.195 ;
      RECT 0.125 263.915 37.345 264.325 ;
      RECT 0.125 275.935 37.345 276.345 ;
      RECT 0.125 264.325 0.535 275.935 ;
      RECT 36.935 264.325 37.345 275.935 ;
      RECT 0.315 259.265 0.645 260.955 ;
      RECT 16.915 259.265 17.245 260.955 ;
      RECT 0.780 261.220 16.780 261.550 ;
      RECT 0.455 258.470 17.105 258.800 ;
      RECT 17.875 259.265 18.205 260.955 ;
      RECT 34.475 259.265 34.805 260.955 ;
      RECT 18.340 261.220 34.340 261.550 ;
      RECT 18.015 258.470 34.665 258.800 ;
      RECT 35.435 259.265 35.765 260.955 ;
      RECT 52.035 259.265 52.365 260.955 ;
      RECT 35.900 261.220 51.900 261.550 ;
      RECT 35.575 258.470 52.225 258.800 ;
      RECT 52.995 259.265 53.325 260.955 ;
      RECT 69.595 259.265 69.925 260.955 ;
      RECT 53.460 261.220 69.460 261.550 ;
      RECT 53.135 258.470 69.785 258.800 ;
      RECT 70.555 259.265 70.885 260.955 ;
      RECT 87.155 259.265 87.485 260.955 ;
      RECT 71.020 261.220 87.020 261.550 ;
      RECT 70.695 258.470 87.345 258.800 ;
      RECT 0.315 251.860 0.645 253.550 ;
      RECT 16.915 251.860 17.245 253.550 ;
      RECT 0.780 253.815 16.780 254.145 ;
      RECT 0.455 251.065 17.105 251.395 ;
      RECT 17.875 251.860 18.205 253.550 ;
      RECT 34.475 251.860 34.805 253.550 ;
      RECT 18.340 253.815 34.340 254.145 ;
      RECT 18.015 251.065 34.665 251.395 ;
      RECT 35.435 251.860 35.765 253.550 ;
      RECT 52.035 251.860 52.365 253.550 ;
      RECT 35.900 253.815 51.900 254.145 ;
      RECT 35.575 251.065 52.225 251.395 ;
      RECT 52.995 251.860 53.325 253.550 ;
      RECT 69.595 251.860 69.925 253.550 ;
      RECT 53.460 253.815 69.460 254.145 ;
      RECT 53.135 251.065 69.785 251.395 ;
      RECT 70.555 251.860 70.885 253.550 ;
      RECT 87.155 251.860 87.485 253.550 ;
      RECT 71.020 253.815 87.020 254.145 ;
      RECT 70.695 251.065 87.345 251.395 ;
      RECT 0.315 244.455 0.645 246.145 ;
      RECT 16.915 244.455 17.245 246.145 ;
      RECT 0.780 246.410 16.780 246.740 ;
      RECT 0.455 243.660 17.105 243.990 ;
      RECT 17.875 244.455 18.205 246.145 ;
      RECT 34.475 244.455 34.805 246.145 ;
      RECT 18.340 246.410 34.340 246.740 ;
      RECT 18.015 243.660 34.665 243.990 ;
      RECT 35.435 244.455 35.765 246.145 ;
      RECT 52.035 244.455 52.365 246.145 ;
      RECT 35.900 246.410 51.900 246.740 ;
      RECT 35.575 243.660 52.225 243.990 ;
      RECT 52.995 244.455 53.325 246.145 ;
      RECT 69.595 244.455 69.925 246.145 ;
      RECT 53.460 246.410 69.460 246.740 ;
      RECT 53.135 243.660 69.785 243.990 ;
      RECT 70.555 244.455 70.885 246.145 ;
      RECT 87.155 244.455 87.485 246.145 ;
      RECT 71.020 246.410 87.020 246.740 ;
      RECT 70.695 243.660 87.345 243.990 ;
      RECT 0.315 235.850 0.645 237.540 ;
      RECT 16.915 235.850 17.245 237.540 ;
      RECT 0.780 237.805 16.780 238.135 ;
      RECT 0.455 235.055 17.105 235.385 ;
      RECT 17.875 235.850 18.205 237.540 ;
      RECT 34.475 235.850 34.805 237.540 ;
      RECT 18.340 237.805 34.340 238.135 ;
      RECT 18.015 235.055 34.665 235.385 ;
      RECT 35.435 235.850 35.765 237.540 ;
      RECT 52.035 235.850 52.365 237.540 ;
      RECT 35.900 237.805 51.900 238.135 ;
      RECT 35.575 235.055 52.225 235.385 ;
      RECT 0.875 223.850 1.205 228.600 ;
      RECT 17.325 223.850 17.655 228.600 ;
      RECT 1.265 228.945 17.265 229.895 ;
      RECT 19.405 223.850 19.735 228.600 ;
      RECT 35.855 223.850 36.185 228.600 ;
      RECT 19.795 228.945 35.795 229.895 ;
      RECT 37.935 223.850 38.265 228.600 ;
      RECT 54.385 223.850 54.715 228.600 ;
      RECT 38.325 228.945 54.325 229.895 ;
      RECT 56.465 223.850 56.795 228.600 ;
      RECT 72.915 223.850 73.245 228.600 ;
      RECT 56.855 228.945 72.855 229.895 ;
      RECT 0.875 211.870 1.205 216.620 ;
      RECT 17.325 211.870 17.655 216.620 ;
      RECT 1.265 216.965 17.265 217.915 ;
      RECT 19.405 211.870 19.735 216.620 ;
      RECT 35.855 211.870 36.185 216.620 ;
      RECT 19.795 216.965 35.795 217.915 ;
      RECT 37.935 211.870 38.265 216.620 ;
      RECT 54.385 211.870 54.715 216.620 ;
      RECT 38.325 216.965 54.325 217.915 ;
      RECT 56.465 211.870 56.795 216.620 ;
      RECT 72.915 211.870 73.245 216.620 ;
      RECT 56.855 216.965 72.855 217.915 ;
      RECT 0.875 199.890 1.205 204.640 ;
      RECT 17.325 199.890 17.655 204.640 ;
      RECT 1.265 204.985 17.265 205.935 ;
      RECT 19.405 199.890 19.735 204.640 ;
      RECT 35.855 199.890 36.185 204.640 ;
      RECT 19.795 204.985 35.795 205.935 ;
      RECT 37.935 199.890 38.265 204.640 ;
      RECT 54.385 199.890 54.715 204.640 ;
      RECT 38.325 204.985 54.325 205.935 ;
      RECT 56.465 199.890 56.795 204.640 ;
      RECT 72.915 199.890 73.245 204.640 ;
      RECT 56.855 204.985 72.855 205.935 ;
      RECT 0.875 187.910 1.205 192.660 ;
      RECT 17.325 187.910 17.655 192.660 ;
      RECT 1.265 193.005 17.265 193.955 ;
      RECT 19.405 187.910 19.735 192.660 ;
      RECT 35.855 187.910 36.185 192.660 ;
      RECT 19.795 193.005 35.795 193.955 ;
      RECT 37.935 187.910 38.265 192.660 ;
      RECT 54.385 187.910 54.715 192.660 ;
      RECT 38.325 193.005 54.325 193.955 ;
      RECT 56.465 187.910 56.795 192.660 ;
      RECT 72.915 187.910 73.245 192.660 ;
      RECT 56.855 193.005 72.855 193.955 ;
      RECT 0.875 174.730 1.205 179.480 ;
      RECT 17.325 174.730 17.655 179.480 ;
      RECT 1.265 179.825 17.265 180.775 ;
      RECT 19.405 174.730 19.735 179.480 ;
      RECT 35.855 174.730 36.185 179.480 ;
      RECT 19.795 179.825 35.795 180.775 ;
      RECT 37.935 174.730 38.265 179.480 ;
      RECT 54.385 174.730 54.715 179.480 ;
      RECT 38.325 179.825 54.325 180.775 ;
      RECT 56.465 174.730 56.795 179.480 ;
      RECT 72.915 174.730 73.245 179.480 ;
      RECT 56.855 179.825 72.855 180.775 ;
      RECT 0.875 162.750 1.205 167.500 ;
      RECT 17.325 162.750 17.655 167.500 ;
      RECT 1.265 167.845 17.265 168.795 ;
      RECT 19.405 162.750 19.735 167.500 ;
      RECT 35.855 162.750 36.185 167.500 ;
      RECT 19.795 167.845 35.795 168.795 ;
      RECT 37.935 162.750 38.265 167.500 ;
      RECT 54.385 162.750 54.715 167.500 ;
      RECT 38.325 167.845 54.325 168.795 ;
      RECT 56.465 162.750 56.795 167.500 ;
      RECT 72.915 162.750 73.245 167.500 ;
      RECT 56.855 167.845 72.855 168.795 ;
      RECT 0.875 149.570 1.205 154.320 ;
      RECT 17.325 149.570 17.655 154.320 ;
      RECT 1.265 154.665 17.265 155.615 ;
      RECT 19.405 149.570 19.735 154.320 ;
      RECT 35.855 149.570 36.185 154.320 ;
      RECT 19.795 154.665 35.795 155.615 ;
      RECT 37.935 149.570 38.265 154.320 ;
      RECT 54.385 149.570 54.715 154.320 ;
      RECT 38.325 154.665 54.325 155.615 ;
      RECT 56.465 149.570 56.795 154.320 ;
      RECT 72.915 149.570 73.245 154.320 ;
      RECT 56.855 154.665 72.855 155.615 ;
      RECT 0.875 137.590 1.205 142.340 ;
      RECT 17.325 137.590 17.655 142.340 ;
      RECT 1.265 142.685 17.265 143.635 ;
      RECT 19.405 137.590 19.735 142.340 ;
      RECT 35.855 137.590 36.185 142.340 ;
      RECT 19.795 142.685 35.795 143.635 ;
      RECT 37.935 137.590 38.265 142.340 ;
      RECT 54.385 137.590 54.715 142.340 ;
      RECT 38.325 142.685 54.325 143.635 ;
      RECT 56.465 137.590 56.795 142.340 ;
      RECT 72.915 137.590 73.245 142.340 ;
      RECT 56.855 142.685 72.855 143.635 ;
      RECT 0.875 124.410 1.205 129.160 ;
      RECT 17.325 124.410 17.655 129.160 ;
      RECT 1.265 129.505 17.265 130.455 ;
      RECT 19.405 124.410 19.735 129.160 ;
      RECT 35.855 124.410 36.185 129.160 ;
      RECT 19.795 129.505 35.795 130.455 ;
      RECT 0.315 104.980 0.645 114.830 ;
      RECT 4.915 104.980 5.245 114.830 ;
      RECT 0.780 115.015 4.780 115.345 ;
      RECT 0.405 104.265 5.155 104.595 ;
      RECT 5.875 104.980 6.205 114.830 ;
      RECT 10.475 104.980 10.805 114.830 ;
      RECT 6.340 115.015 10.340 115.345 ;
      RECT 5.965 104.265 10.715 104.595 ;
      RECT 11.435 104.980 11.765 114.830 ;
      RECT 16.035 104.980 16.365 114.830 ;
      RECT 11.900 115.015 15.900 115.345 ;
      RECT 11.525 104.265 16.275 104.595 ;
      RECT 16.995 104.980 17.325 114.830 ;
      RECT 21.595 104.980 21.925 114.830 ;
      RECT 17.460 115.015 21.460 115.345 ;
      RECT 17.085 104.265 21.835 104.595 ;
      RECT 22.555 104.980 22.885 114.830 ;
      RECT 27.155 104.980 27.485 114.830 ;
      RECT 23.020 115.015 27.020 115.345 ;
      RECT 22.645 104.265 27.395 104.595 ;
      RECT 28.115 104.980 28.445 114.830 ;
      RECT 32.715 104.980 33.045 114.830 ;
      RECT 28.580 115.015 32.580 115.345 ;
      RECT 28.205 104.265 32.955 104.595 ;
      RECT 33.675 104.980 34.005 114.830 ;
      RECT 38.275 104.980 38.605 114.830 ;
      RECT 34.140 115.015 38.140 115.345 ;
      RECT 33.765 104.265 38.515 104.595 ;
      RECT 39.235 104.980 39.565 114.830 ;
      RECT 43.835 104.980 44.165 114.830 ;
      RECT 39.700 115.015 43.700 115.345 ;
      RECT 39.325 104.265 44.075 104.595 ;
      RECT 44.795 104.980 45.125 114.830 ;
      RECT 49.395 104.980 49.725 114.830 ;
      RECT 45.260 115.015 49.260 115.345 ;
      RECT 44.885 104.265 49.635 104.595 ;
      RECT 50.355 104.980 50.685 114.830 ;
      RECT 54.955 104.980 55.285 114.830 ;
      RECT 50.820 115.015 54.820 115.345 ;
      RECT 50.445 104.265 55.195 104.595 ;
      RECT 55.915 104.980 56.245 114.830 ;
      RECT 60.515 104.980 60.845 114.830 ;
      RECT 56.380 115.015 60.380 115.345 ;
      RECT 56.005 104.265 60.755 104.595 ;
      RECT 61.475 104.980 61.805 114.830 ;
      RECT 66.075 104.980 66.405 114.830 ;
      RECT 61.940 115.015 65.940 115.345 ;
      RECT 61.565 104.265 66.315 104.595 ;
      RECT 67.595 104.980 67.925 114.830 ;
      RECT 72.045 104.980 72.375 114.830 ;
      RECT 67.985 115.125 71.985 116.075 ;
      RECT 74.125 104.980 74.455 114.830 ;
      RECT 78.575 104.980 78.905 114.830 ;
      RECT 74.515 115.125 78.515 116.075 ;
      RECT 0.875 83.200 1.205 93.050 ;
      RECT 9.325 83.200 9.655 93.050 ;
      RECT 1.265 93.345 9.265 94.295 ;
      RECT 11.405 83.200 11.735 93.050 ;
      RECT 19.855 83.200 20.185 93.050 ;
      RECT 11.795 93.345 19.795 94.295 ;
      RECT 21.935 83.200 22.265 93.050 ;
      RECT 30.385 83.200 30.715 93.050 ;
      RECT 22.325 93.345 30.325 94.295 ;
      RECT 32.465 83.200 32.795 93.050 ;
      RECT 40.915 83.200 41.245 93.050 ;
      RECT 32.855 93.345 40.855 94.295 ;
      RECT 42.435 83.290 42.765 83.960 ;
      RECT 51.035 83.290 51.365 83.960 ;
      RECT 42.900 84.235 50.900 84.565 ;
      RECT 42.485 82.485 51.315 82.815 ;
      RECT 0.875 65.840 1.205 75.690 ;
      RECT 9.325 65.840 9.655 75.690 ;
      RECT 1.265 75.985 9.265 76.605 ;
      RECT 1.265 65.125 9.265 65.455 ;
      RECT 11.405 65.840 11.735 75.690 ;
      RECT 19.855 65.840 20.185 75.690 ;
      RECT 11.795 75.985 19.795 76.605 ;
      RECT 11.795 65.125 19.795 65.455 ;
      RECT 21.935 65.840 22.265 75.690 ;
      RECT 30.385 65.840 30.715 75.690 ;
      RECT 22.325 75.985 30.325 76.605 ;
      RECT 22.325 65.125 30.325 65.455 ;
      RECT 32.465 65.840 32.795 75.690 ;
      RECT 40.915 65.840 41.245 75.690 ;
      RECT 32.855 75.985 40.855 76.605 ;
      RECT 32.855 65.125 40.855 65.455 ;
      RECT 42.995 65.840 43.325 75.690 ;
      RECT 51.445 65.840 51.775 75.690 ;
      RECT 43.385 75.985 51.385 76.605 ;
      RECT 43.385 65.125 51.385 65.455 ;
      RECT 53.525 65.840 53.855 75.690 ;
      RECT 61.975 65.840 62.305 75.690 ;
      RECT 53.915 75.985 61.915 76.605 ;
      RECT 53.915 65.125 61.915 65.455 ;
      RECT 64.055 65.840 64.385 75.690 ;
      RECT 72.505 65.840 72.835 75.690 ;
      RECT 64.445 75.985 72.445 76.605 ;
      RECT 64.445 65.125 72.445 65.455 ;
      RECT 74.585 65.840 74.915 75.690 ;
      RECT 83.035 65.840 83.365 75.690 ;
      RECT 74.975 75.985 82.975 76.605 ;
      RECT 74.975 65.125 82.975 65.455 ;
      RECT 0.875 43.000 1.205 52.850 ;
      RECT 9.325 43.000 9.655 52.850 ;
      RECT 1.265 53.145 9.265 53.765 ;
      RECT 1.265 42.285 9.265 42.615 ;
      RECT 11.405 43.000 11.735 52.850 ;
      RECT 19.855 43.000 20.185 52.850 ;
      RECT 11.795 53.145 19.795 53.765 ;
      RECT 11.795 42.285 19.795 42.615 ;
      RECT 21.375 43.000 21.705 52.850 ;
      RECT 29.975 43.000 30.305 52.850 ;
      RECT 21.840 53.035 29.840 53.365 ;
      RECT 21.425 42.285 30.255 42.615 ;
      RECT 30.935 43.000 31.265 52.850 ;
      RECT 39.535 43.000 39.865 52.850 ;
      RECT 31.400 53.035 39.400 53.365 ;
      RECT 30.985 42.285 39.815 42.615 ;
      RECT 40.495 43.000 40.825 52.850 ;
      RECT 49.095 43.000 49.425 52.850 ;
      RECT 40.960 53.035 48.960 53.365 ;
      RECT 40.545 42.285 49.375 42.615 ;
      RECT 50.055 43.000 50.385 52.850 ;
      RECT 58.655 43.000 58.985 52.850 ;
      RECT 50.520 53.035 58.520 53.365 ;
      RECT 50.105 42.285 58.935 42.615 ;
      RECT 59.615 43.000 59.945 52.850 ;
      RECT 64.215 43.000 64.545 52.850 ;
      RECT 60.080 53.035 64.080 53.365 ;
      RECT 59.705 42.285 64.455 42.615 ;
      RECT 65.175 43.000 65.505 52.850 ;
      RECT 69.775 43.000 70.105 52.850 ;
      RECT 65.640 53.035 69.640 53.365 ;
      RECT 65.265 42.285 70.015 42.615 ;
      RECT 70.735 43.000 71.065 52.850 ;
      RECT 75.335 43.000 75.665 52.850 ;
      RECT 71.200 53.035 75.200 53.365 ;
      RECT 70.825 42.285 75.575 42.615 ;
      RECT 76.295 43.000 76.625 52.850 ;
      RECT 80.895 43.000 81.225 52.850 ;
      RECT 76.760 53.035 80.760 53.365 ;
      RECT 76.385 42.285 81.135 42.615 ;
      RECT 0.875 22.560 1.205 32.410 ;
      RECT 9.325 22.560 9.655 32.410 ;
      RECT 1.265 32.705 9.265 33.325 ;
      RECT 1.265 21.845 9.265 22.175 ;
      RECT 11.405 22.560 11.735 32.410 ;
      RECT 19.855 22.560 20.185 32.410 ;
      RECT 11.795 32.705 19.795 33.325 ;
      RECT 11.795 21.845 19.795 22.175 ;
      RECT 21.935 22.560 22.265 32.410 ;
      RECT 30.385 22.560 30.715 32.410 ;
      RECT 22.325 32.705 30.325 33.325 ;
      RECT 22.325 21.845 30.325 22.175 ;
      RECT 32.465 22.560 32.795 32.410 ;
      RECT 40.915 22.560 41.245 32.410 ;
      RECT 32.855 32.705 40.855 33.325 ;
      RECT 32.855 21.845 40.855 22.175 ;
      RECT 42.995 22.560 43.325 32.410 ;
      RECT 51.445 22.560 51.775 32.410 ;
      RECT 43.385 32.705 51.385 33.325 ;
      RECT 43.385 21.845 51.385 22.175 ;
    LAYER met1 ;
      RECT 1.380 267.220 3.150 272.865 ;
      RECT 2.105 272.575 2.425 275.335 ;
      RECT 5.425 272.575 6.425 272.865 ;
      RECT 5.765 272.575 6.085 274.135 ;
      RECT 5.040 266.125 5.360 271.830 ;
      RECT 6.490 265.525 6.810 271.830 ;
      RECT 9.085 272.575 10.085 272.865 ;
      RECT 9.425 272.575 9.745 274.735 ;
      RECT 8.700 266.125 9.020 271.830 ;
      RECT 10.150 264.925 10.470 271.830 ;
      RECT 12.745 272.575 13.745 272.865 ;
      RECT 13.085 272.575 13.405 274.735 ;
      RECT 12.360 266.125 12.680 271.830 ;
      RECT 13.810 264.925 14.130 271.830 ;
      RECT 16.405 272.575 17.405 272.865 ;
      RECT 16.745 272.575 17.065 274.135 ;
      RECT 16.020 266.125 16.340 271.830 ;
      RECT 17.470 265.525 17.790 271.830 ;
      RECT 20.065 272.575 21.065 272.865 ;
      RECT 20.405 272.575 20.725 274.135 ;
      RECT 19.680 266.125 20.000 271.830 ;
      RECT 21.130 265.525 21.450 271.830 ;
      RECT 23.725 272.575 24.725 272.865 ;
      RECT 24.065 272.575 24.385 274.735 ;
      RECT 23.340 266.125 23.660 271.830 ;
      RECT 24.790 264.925 25.110 271.830 ;
      RECT 27.385 272.575 28.385 272.865 ;
      RECT 27.725 272.575 28.045 274.735 ;
      RECT 27.000 266.125 27.320 271.830 ;
      RECT 28.450 264.925 28.770 271.830 ;
      RECT 31.045 272.575 32.045 272.865 ;
      RECT 31.385 272.575 31.705 274.135 ;
      RECT 30.660 266.125 30.980 271.830 ;
      RECT 32.110 265.525 32.430 271.830 ;
      RECT 34.320 267.220 36.090 272.865 ;
      RECT 35.045 272.575 35.365 275.335 ;
      RECT 0.125 263.915 37.345 264.325 ;
      RECT 0.125 275.935 37.345 276.345 ;
      RECT 0.125 264.325 0.535 275.935 ;
      RECT 36.935 264.325 37.345 275.935 ;
      RECT 0.780 261.240 16.780 261.530 ;
      RECT 8.620 258.490 8.940 258.780 ;
      RECT 8.620 261.240 8.940 262.290 ;
      RECT 0.320 257.585 0.640 260.975 ;
      RECT 16.920 256.385 17.240 260.975 ;
      RECT 8.620 257.585 8.940 258.780 ;
      RECT 18.340 261.240 34.340 261.530 ;
      RECT 26.180 258.490 26.500 258.780 ;
      RECT 26.180 261.240 26.500 262.290 ;
      RECT 17.880 257.585 18.200 260.975 ;
      RECT 34.480 256.385 34.800 260.975 ;
      RECT 26.180 257.585 26.500 258.780 ;
      RECT 35.900 261.240 51.900 261.530 ;
      RECT 43.740 258.490 44.060 258.780 ;
      RECT 43.740 261.240 44.060 262.290 ;
      RECT 35.440 257.585 35.760 260.975 ;
      RECT 52.040 256.385 52.360 260.975 ;
      RECT 43.740 257.585 44.060 258.780 ;
      RECT 53.460 261.240 69.460 261.530 ;
      RECT 61.300 258.490 61.620 258.780 ;
      RECT 61.300 261.240 61.620 262.290 ;
      RECT 53.000 257.585 53.320 260.975 ;
      RECT 69.600 256.385 69.920 260.975 ;
      RECT 61.300 257.585 61.620 258.780 ;
      RECT 71.020 261.240 87.020 261.530 ;
      RECT 78.860 258.490 79.180 258.780 ;
      RECT 78.860 261.240 79.180 262.290 ;
      RECT 70.560 257.585 70.880 260.975 ;
      RECT 87.160 256.385 87.480 260.975 ;
      RECT 78.860 257.585 79.180 258.780 ;
      RECT 0.780 253.835 16.780 254.125 ;
      RECT 8.620 251.085 8.940 251.375 ;
      RECT 8.620 253.835 8.940 254.885 ;
      RECT 0.320 250.180 0.640 253.570 ;
      RECT 16.920 248.980 17.240 253.570 ;
      RECT 8.620 250.180 8.940 251.375 ;
      RECT 18.340 253.835 34.340 254.125 ;
      RECT 26.180 251.085 26.500 251.375 ;
      RECT 26.180 253.835 26.500 254.885 ;
      RECT 17.880 250.180 18.200 253.570 ;
      RECT 34.480 248.980 34.800 253.570 ;
      RECT 26.180 250.180 26.500 251.375 ;
      RECT 35.900 253.835 51.900 254.125 ;
      RECT 43.740 251.085 44.060 251.375 ;
      RECT 43.740 253.835 44.060 254.885 ;
      RECT 35.440 250.180 35.760 253.570 ;
      RECT 52.040 248.980 52.360 253.570 ;
      RECT 43.740 250.180 44.060 251.375 ;
      RECT 53.460 253.835 69.460 254.125 ;
      RECT 61.300 251.085 61.620 251.375 ;
      RECT 61.300 253.835 61.620 254.885 ;
      RECT 53.000 250.180 53.320 253.570 ;
      RECT 69.600 248.980 69.920 253.570 ;
      RECT 61.300 250.180 61.620 251.375 ;
      RECT 71.020 253.835 87.020 254.125 ;
      RECT 78.860 251.085 79.180 251.375 ;
      RECT 78.860 253.835 79.180 254.885 ;
      RECT 70.560 250.180 70.880 253.570 ;
      RECT 87.160 248.980 87.480 253.570 ;
      RECT 78.860 250.180 79.180 251.375 ;
      RECT 0.780 246.430 16.780 246.720 ;
      RECT 8.620 243.680 8.940 243.970 ;
      RECT 8.620 246.430 8.940 247.480 ;
      RECT 0.320 242.775 0.640 246.165 ;
      RECT 16.920 241.575 17.240 246.165 ;
      RECT 8.620 242.775 8.940 243.970 ;
      RECT 18.340 246.430 34.340 246.720 ;
      RECT 26.180 243.680 26.500 243.970 ;
      RECT 26.180 246.430 26.500 247.480 ;
      RECT 17.880 242.775 18.200 246.165 ;
      RECT 34.480 241.575 34.800 246.165 ;
      RECT 26.180 242.775 26.500 243.970 ;
      RECT 35.900 246.430 51.900 246.720 ;
      RECT 43.740 243.680 44.060 243.970 ;
      RECT 43.740 246.430 44.060 247.480 ;
      RECT 35.440 242.775 35.760 246.165 ;
      RECT 52.040 241.575 52.360 246.165 ;
      RECT 43.740 242.775 44.060 243.970 ;
      RECT 53.460 246.430 69.460 246.720 ;
      RECT 61.300 243.680 61.620 243.970 ;
      RECT 61.300 246.430 61.620 247.480 ;
      RECT 53.000 242.775 53.320 246.165 ;
      RECT 69.600 241.575 69.920 246.165 ;
      RECT 61.300 242.775 61.620 243.970 ;
      RECT 71.020 246.430 87.020 246.720 ;
      RECT 78.860 243.680 79.180 243.970 ;
      RECT 78.860 246.430 79.180 247.480 ;
      RECT 70.560 242.775 70.880 246.165 ;
      RECT 87.160 240.375 87.480 246.165 ;
      RECT 78.860 242.775 79.180 243.970 ;
      RECT 0.780 237.825 16.780 238.115 ;
      RECT 8.620 235.075 8.940 235.365 ;
      RECT 8.620 237.825 8.940 238.875 ;
      RECT 0.320 234.170 0.640 237.560 ;
      RECT 16.920 232.970 17.240 237.560 ;
      RECT 8.620 234.170 8.940 235.365 ;
      RECT 18.340 237.825 34.340 238.115 ;
      RECT 26.180 235.075 26.500 235.365 ;
      RECT 26.180 237.825 26.500 238.875 ;
      RECT 17.880 234.170 18.200 237.560 ;
      RECT 34.480 232.970 34.800 237.560 ;
      RECT 26.180 234.170 26.500 235.365 ;
      RECT 35.900 237.825 51.900 238.115 ;
      RECT 43.740 235.075 44.060 235.365 ;
      RECT 43.740 237.825 44.060 238.875 ;
      RECT 35.440 234.170 35.760 237.560 ;
      RECT 52.040 232.970 52.360 237.560 ;
      RECT 43.740 234.170 44.060 235.365 ;
      RECT 1.265 229.275 17.265 229.565 ;
      RECT 9.105 229.275 9.425 231.470 ;
      RECT 0.880 222.190 1.200 228.530 ;
      RECT 17.330 220.990 17.650 228.530 ;
      RECT 19.795 229.275 35.795 229.565 ;
      RECT 27.635 229.275 27.955 231.470 ;
      RECT 19.410 222.190 19.730 228.530 ;
      RECT 35.860 220.990 36.180 228.530 ;
      RECT 38.325 229.275 54.325 229.565 ;
      RECT 46.165 229.275 46.485 231.470 ;
      RECT 37.940 222.190 38.260 228.530 ;
      RECT 54.390 220.990 54.710 228.530 ;
      RECT 56.855 229.275 72.855 229.565 ;
      RECT 64.695 229.275 65.015 231.470 ;
      RECT 56.470 222.190 56.790 228.530 ;
      RECT 72.920 220.990 73.240 228.530 ;
      RECT 1.265 217.295 17.265 217.585 ;
      RECT 9.105 217.295 9.425 219.490 ;
      RECT 0.880 210.210 1.200 216.550 ;
      RECT 17.330 209.010 17.650 216.550 ;
      RECT 19.795 217.295 35.795 217.585 ;
      RECT 27.635 217.295 27.955 219.490 ;
      RECT 19.410 210.210 19.730 216.550 ;
      RECT 35.860 209.010 36.180 216.550 ;
      RECT 38.325 217.295 54.325 217.585 ;
      RECT 46.165 217.295 46.485 219.490 ;
      RECT 37.940 210.210 38.260 216.550 ;
      RECT 54.390 209.010 54.710 216.550 ;
      RECT 56.855 217.295 72.855 217.585 ;
      RECT 64.695 217.295 65.015 219.490 ;
      RECT 56.470 210.210 56.790 216.550 ;
      RECT 72.920 209.010 73.240 216.550 ;
      RECT 1.265 205.315 17.265 205.605 ;
      RECT 9.105 205.315 9.425 207.510 ;
      RECT 0.880 198.230 1.200 204.570 ;
      RECT 17.330 197.030 17.650 204.570 ;
      RECT 19.795 205.315 35.795 205.605 ;
      RECT 27.635 205.315 27.955 207.510 ;
      RECT 19.410 198.230 19.730 204.570 ;
      RECT 35.860 197.030 36.180 204.570 ;
      RECT 38.325 205.315 54.325 205.605 ;
      RECT 46.165 205.315 46.485 207.510 ;
      RECT 37.940 198.230 38.260 204.570 ;
      RECT 54.390 197.030 54.710 204.570 ;
      RECT 56.855 205.315 72.855 205.605 ;
      RECT 64.695 205.315 65.015 207.510 ;
      RECT 56.470 198.230 56.790 204.570 ;
      RECT 72.920 197.030 73.240 204.570 ;
      RECT 1.265 193.335 17.265 193.625 ;
      RECT 9.105 193.335 9.425 195.530 ;
      RECT 0.880 186.250 1.200 192.590 ;
      RECT 17.330 185.050 17.650 192.590 ;
      RECT 19.795 193.335 35.795 193.625 ;
      RECT 27.635 193.335 27.955 195.530 ;
      RECT 19.410 186.250 19.730 192.590 ;
      RECT 35.860 185.050 36.180 192.590 ;
      RECT 38.325 193.335 54.325 193.625 ;
      RECT 46.165 193.335 46.485 195.530 ;
      RECT 37.940 186.250 38.260 192.590 ;
      RECT 54.390 183.850 54.710 192.590 ;
      RECT 56.855 193.335 72.855 193.625 ;
      RECT 64.695 193.335 65.015 195.530 ;
      RECT 56.470 186.250 56.790 192.590 ;
      RECT 72.920 183.850 73.240 192.590 ;
      RECT 1.265 180.155 17.265 180.445 ;
      RECT 9.105 180.155 9.425 182.350 ;
      RECT 0.880 173.070 1.200 179.410 ;
      RECT 17.330 171.870 17.650 179.410 ;
      RECT 19.795 180.155 35.795 180.445 ;
      RECT 27.635 180.155 27.955 182.350 ;
      RECT 19.410 173.070 19.730 179.410 ;
      RECT 35.860 171.870 36.180 179.410 ;
      RECT 38.325 180.155 54.325 180.445 ;
      RECT 46.165 180.155 46.485 182.350 ;
      RECT 37.940 173.070 38.260 179.410 ;
      RECT 54.390 171.870 54.710 179.410 ;
      RECT 56.855 180.155 72.855 180.445 ;
      RECT 64.695 180.155 65.015 182.350 ;
      RECT 56.470 173.070 56.790 179.410 ;
      RECT 72.920 171.870 73.240 179.410 ;
      RECT 1.265 168.175 17.265 168.465 ;
      RECT 9.105 168.175 9.425 170.370 ;
      RECT 0.880 161.090 1.200 167.430 ;
      RECT 17.330 159.890 17.650 167.430 ;
      RECT 19.795 168.175 35.795 168.465 ;
      RECT 27.635 168.175 27.955 170.370 ;
      RECT 19.410 161.090 19.730 167.430 ;
      RECT 35.860 159.890 36.180 167.430 ;
      RECT 38.325 168.175 54.325 168.465 ;
      RECT 46.165 168.175 46.485 170.370 ;
      RECT 37.940 161.090 38.260 167.430 ;
      RECT 54.390 158.690 54.710 167.430 ;
      RECT 56.855 168.175 72.855 168.465 ;
      RECT 64.695 168.175 65.015 170.370 ;
      RECT 56.470 161.090 56.790 167.430 ;
      RECT 72.920 158.690 73.240 167.430 ;
      RECT 1.265 154.995 17.265 155.285 ;
      RECT 9.105 154.995 9.425 157.190 ;
      RECT 0.880 147.910 1.200 154.250 ;
      RECT 17.330 146.710 17.650 154.250 ;
      RECT 19.795 154.995 35.795 155.285 ;
      RECT 27.635 154.995 27.955 157.190 ;
      RECT 19.410 147.910 19.730 154.250 ;
      RECT 35.860 146.710 36.180 154.250 ;
      RECT 38.325 154.995 54.325 155.285 ;
      RECT 46.165 154.995 46.485 157.190 ;
      RECT 37.940 147.910 38.260 154.250 ;
      RECT 54.390 146.710 54.710 154.250 ;
      RECT 56.855 154.995 72.855 155.285 ;
      RECT 64.695 154.995 65.015 157.190 ;
      RECT 56.470 147.910 56.790 154.250 ;
      RECT 72.920 146.710 73.240 154.250 ;
      RECT 1.265 143.015 17.265 143.305 ;
      RECT 9.105 143.015 9.425 145.210 ;
      RECT 0.880 135.930 1.200 142.270 ;
      RECT 17.330 134.730 17.650 142.270 ;
      RECT 19.795 143.015 35.795 143.305 ;
      RECT 27.635 143.015 27.955 145.210 ;
      RECT 19.410 135.930 19.730 142.270 ;
      RECT 35.860 134.730 36.180 142.270 ;
      RECT 38.325 143.015 54.325 143.305 ;
      RECT 46.165 143.015 46.485 145.210 ;
      RECT 37.940 135.930 38.260 142.270 ;
      RECT 54.390 133.530 54.710 142.270 ;
      RECT 56.855 143.015 72.855 143.305 ;
      RECT 64.695 143.015 65.015 145.210 ;
      RECT 56.470 135.930 56.790 142.270 ;
      RECT 72.920 133.530 73.240 142.270 ;
      RECT 1.265 129.835 17.265 130.125 ;
      RECT 9.105 129.835 9.425 132.030 ;
      RECT 0.880 122.750 1.200 129.090 ;
      RECT 17.330 121.550 17.650 129.090 ;
      RECT 19.795 129.835 35.795 130.125 ;
      RECT 27.635 129.835 27.955 132.030 ;
      RECT 19.410 122.750 19.730 129.090 ;
      RECT 35.860 121.550 36.180 129.090 ;
      RECT 0.780 115.035 4.780 115.325 ;
      RECT 2.620 104.285 2.940 104.575 ;
      RECT 2.620 115.035 2.940 117.650 ;
      RECT 0.320 103.370 0.640 114.730 ;
      RECT 4.920 102.170 5.240 114.730 ;
      RECT 2.620 103.370 2.940 104.575 ;
      RECT 6.340 115.035 10.340 115.325 ;
      RECT 8.180 104.285 8.500 104.575 ;
      RECT 8.180 115.035 8.500 117.650 ;
      RECT 5.880 103.370 6.200 114.730 ;
      RECT 10.480 102.170 10.800 114.730 ;
      RECT 8.180 103.370 8.500 104.575 ;
      RECT 11.900 115.035 15.900 115.325 ;
      RECT 13.740 104.285 14.060 104.575 ;
      RECT 13.740 115.035 14.060 117.650 ;
      RECT 11.440 103.370 11.760 114.730 ;
      RECT 16.040 102.170 16.360 114.730 ;
      RECT 13.740 103.370 14.060 104.575 ;
      RECT 17.460 115.035 21.460 115.325 ;
      RECT 19.300 104.285 19.620 104.575 ;
      RECT 19.300 115.035 19.620 118.850 ;
      RECT 17.000 103.370 17.320 114.730 ;
      RECT 21.600 100.970 21.920 114.730 ;
      RECT 19.300 103.370 19.620 104.575 ;
      RECT 23.020 115.035 27.020 115.325 ;
      RECT 24.860 104.285 25.180 104.575 ;
      RECT 24.860 115.035 25.180 118.850 ;
      RECT 22.560 103.370 22.880 114.730 ;
      RECT 27.160 100.970 27.480 114.730 ;
      RECT 24.860 103.370 25.180 104.575 ;
      RECT 28.580 115.035 32.580 115.325 ;
      RECT 30.420 104.285 30.740 104.575 ;
      RECT 30.420 115.035 30.740 118.850 ;
      RECT 28.120 103.370 28.440 114.730 ;
      RECT 32.720 100.970 33.040 114.730 ;
      RECT 30.420 103.370 30.740 104.575 ;
      RECT 34.140 115.035 38.140 115.325 ;
      RECT 35.980 104.285 36.300 104.575 ;
      RECT 35.980 115.035 36.300 117.650 ;
      RECT 33.680 103.370 34.000 114.730 ;
      RECT 38.280 99.770 38.600 114.730 ;
      RECT 35.980 103.370 36.300 104.575 ;
      RECT 39.700 115.035 43.700 115.325 ;
      RECT 41.540 104.285 41.860 104.575 ;
      RECT 41.540 115.035 41.860 117.650 ;
      RECT 39.240 103.370 39.560 114.730 ;
      RECT 43.840 99.770 44.160 114.730 ;
      RECT 41.540 103.370 41.860 104.575 ;
      RECT 45.260 115.035 49.260 115.325 ;
      RECT 47.100 104.285 47.420 104.575 ;
      RECT 47.100 115.035 47.420 117.650 ;
      RECT 44.800 103.370 45.120 114.730 ;
      RECT 49.400 99.770 49.720 114.730 ;
      RECT 47.100 103.370 47.420 104.575 ;
      RECT 50.820 115.035 54.820 115.325 ;
      RECT 52.660 104.285 52.980 104.575 ;
      RECT 52.660 115.035 52.980 118.850 ;
      RECT 50.360 103.370 50.680 114.730 ;
      RECT 54.960 98.570 55.280 114.730 ;
      RECT 52.660 103.370 52.980 104.575 ;
      RECT 56.380 115.035 60.380 115.325 ;
      RECT 58.220 104.285 58.540 104.575 ;
      RECT 58.220 115.035 58.540 118.850 ;
      RECT 55.920 103.370 56.240 114.730 ;
      RECT 60.520 98.570 60.840 114.730 ;
      RECT 58.220 103.370 58.540 104.575 ;
      RECT 61.940 115.035 65.940 115.325 ;
      RECT 63.780 104.285 64.100 104.575 ;
      RECT 63.780 115.035 64.100 118.850 ;
      RECT 61.480 103.370 61.800 114.730 ;
      RECT 66.080 98.570 66.400 114.730 ;
      RECT 63.780 103.370 64.100 104.575 ;
      RECT 67.985 115.455 71.985 115.745 ;
      RECT 69.825 115.455 70.145 120.050 ;
      RECT 67.600 97.370 67.920 114.730 ;
      RECT 72.050 98.570 72.370 114.730 ;
      RECT 74.515 115.455 78.515 115.745 ;
      RECT 76.355 115.455 76.675 120.050 ;
      RECT 74.130 97.370 74.450 114.730 ;
      RECT 78.580 99.770 78.900 114.730 ;
      RECT 1.265 93.675 9.265 93.965 ;
      RECT 5.105 93.675 5.425 95.870 ;
      RECT 0.880 81.590 1.200 92.950 ;
      RECT 9.330 80.390 9.650 92.950 ;
      RECT 11.795 93.675 19.795 93.965 ;
      RECT 15.635 93.675 15.955 95.870 ;
      RECT 11.410 81.590 11.730 92.950 ;
      RECT 19.860 80.390 20.180 92.950 ;
      RECT 22.325 93.675 30.325 93.965 ;
      RECT 26.165 93.675 26.485 95.870 ;
      RECT 21.940 81.590 22.260 92.950 ;
      RECT 30.390 80.390 30.710 92.950 ;
      RECT 32.855 93.675 40.855 93.965 ;
      RECT 36.695 93.675 37.015 95.870 ;
      RECT 32.470 81.590 32.790 92.950 ;
      RECT 40.920 80.390 41.240 92.950 ;
      RECT 42.900 84.255 50.900 84.545 ;
      RECT 46.740 82.505 47.060 82.795 ;
      RECT 46.740 84.255 47.060 95.870 ;
      RECT 42.440 79.190 42.760 83.950 ;
      RECT 51.040 80.390 51.360 83.950 ;
      RECT 46.740 79.190 47.060 82.795 ;
      RECT 1.265 76.315 9.265 76.605 ;
      RECT 1.340 65.145 9.190 65.435 ;
      RECT 5.105 76.315 5.425 77.690 ;
      RECT 0.880 63.550 1.200 75.590 ;
      RECT 9.330 62.350 9.650 75.590 ;
      RECT 5.105 61.150 5.425 65.435 ;
      RECT 11.795 76.315 19.795 76.605 ;
      RECT 11.870 65.145 19.720 65.435 ;
      RECT 15.635 76.315 15.955 77.690 ;
      RECT 11.410 63.550 11.730 75.590 ;
      RECT 19.860 62.350 20.180 75.590 ;
      RECT 15.635 61.150 15.955 65.435 ;
      RECT 22.325 76.315 30.325 76.605 ;
      RECT 22.400 65.145 30.250 65.435 ;
      RECT 26.165 76.315 26.485 77.690 ;
      RECT 21.940 63.550 22.260 75.590 ;
      RECT 30.390 62.350 30.710 75.590 ;
      RECT 26.165 61.150 26.485 65.435 ;
      RECT 32.855 76.315 40.855 76.605 ;
      RECT 32.930 65.145 40.780 65.435 ;
      RECT 36.695 76.315 37.015 77.690 ;
      RECT 32.470 63.550 32.790 75.590 ;
      RECT 40.920 62.350 41.240 75.590 ;
      RECT 36.695 61.150 37.015 65.435 ;
      RECT 43.385 76.315 51.385 76.605 ;
      RECT 43.460 65.145 51.310 65.435 ;
      RECT 47.225 76.315 47.545 77.690 ;
      RECT 43.000 63.550 43.320 75.590 ;
      RECT 51.450 62.350 51.770 75.590 ;
      RECT 47.225 61.150 47.545 65.435 ;
      RECT 53.915 76.315 61.915 76.605 ;
      RECT 53.990 65.145 61.840 65.435 ;
      RECT 57.755 76.315 58.075 77.690 ;
      RECT 53.530 63.550 53.850 75.590 ;
      RECT 61.980 59.950 62.300 75.590 ;
      RECT 57.755 58.750 58.075 65.435 ;
      RECT 64.445 76.315 72.445 76.605 ;
      RECT 64.520 65.145 72.370 65.435 ;
      RECT 68.285 76.315 68.605 77.690 ;
      RECT 64.060 63.550 64.380 75.590 ;
      RECT 72.510 59.950 72.830 75.590 ;
      RECT 68.285 58.750 68.605 65.435 ;
      RECT 74.975 76.315 82.975 76.605 ;
      RECT 75.050 65.145 82.900 65.435 ;
      RECT 78.815 76.315 79.135 77.690 ;
      RECT 74.590 63.550 74.910 75.590 ;
      RECT 83.040 59.950 83.360 75.590 ;
      RECT 78.815 58.750 79.135 65.435 ;
      RECT 1.265 53.475 9.265 53.765 ;
      RECT 1.340 42.305 9.190 42.595 ;
      RECT 5.105 53.475 5.425 54.850 ;
      RECT 0.880 40.710 1.200 52.750 ;
      RECT 9.330 39.510 9.650 52.750 ;
      RECT 5.105 38.310 5.425 42.595 ;
      RECT 11.795 53.475 19.795 53.765 ;
      RECT 11.870 42.305 19.720 42.595 ;
      RECT 15.635 53.475 15.955 54.850 ;
      RECT 11.410 40.710 11.730 52.750 ;
      RECT 19.860 39.510 20.180 52.750 ;
      RECT 15.635 38.310 15.955 42.595 ;
      RECT 21.840 53.055 29.840 53.345 ;
      RECT 25.680 42.305 26.000 42.595 ;
      RECT 25.680 53.055 26.000 56.050 ;
      RECT 21.380 37.110 21.700 52.750 ;
      RECT 29.980 39.510 30.300 52.750 ;
      RECT 25.680 37.110 26.000 42.595 ;
      RECT 31.400 53.055 39.400 53.345 ;
      RECT 35.240 42.305 35.560 42.595 ;
      RECT 35.240 53.055 35.560 56.050 ;
      RECT 30.940 37.110 31.260 52.750 ;
      RECT 39.540 39.510 39.860 52.750 ;
      RECT 35.240 37.110 35.560 42.595 ;
      RECT 40.960 53.055 48.960 53.345 ;
      RECT 44.800 42.305 45.120 42.595 ;
      RECT 44.800 53.055 45.120 56.050 ;
      RECT 40.500 37.110 40.820 52.750 ;
      RECT 49.100 35.910 49.420 52.750 ;
      RECT 44.800 37.110 45.120 42.595 ;
      RECT 50.520 53.055 58.520 53.345 ;
      RECT 54.360 42.305 54.680 42.595 ;
      RECT 54.360 53.055 54.680 56.050 ;
      RECT 50.060 37.110 50.380 52.750 ;
      RECT 58.660 35.910 58.980 52.750 ;
      RECT 54.360 37.110 54.680 42.595 ;
      RECT 60.080 53.055 64.080 53.345 ;
      RECT 61.920 42.305 62.240 42.595 ;
      RECT 61.920 53.055 62.240 57.250 ;
      RECT 59.620 37.110 59.940 52.750 ;
      RECT 64.220 38.310 64.540 52.750 ;
      RECT 61.920 37.110 62.240 42.595 ;
      RECT 65.640 53.055 69.640 53.345 ;
      RECT 67.480 42.305 67.800 42.595 ;
      RECT 67.480 53.055 67.800 57.250 ;
      RECT 65.180 37.110 65.500 52.750 ;
      RECT 69.780 38.310 70.100 52.750 ;
      RECT 67.480 37.110 67.800 42.595 ;
      RECT 71.200 53.055 75.200 53.345 ;
      RECT 73.040 42.305 73.360 42.595 ;
      RECT 73.040 53.055 73.360 57.250 ;
      RECT 70.740 37.110 71.060 52.750 ;
      RECT 75.340 38.310 75.660 52.750 ;
      RECT 73.040 37.110 73.360 42.595 ;
      RECT 76.760 53.055 80.760 53.345 ;
      RECT 78.600 42.305 78.920 42.595 ;
      RECT 78.600 53.055 78.920 57.250 ;
      RECT 76.300 37.110 76.620 52.750 ;
      RECT 80.900 38.310 81.220 52.750 ;
      RECT 78.600 37.110 78.920 42.595 ;
      RECT 1.265 33.035 9.265 33.325 ;
      RECT 1.340 21.865 9.190 22.155 ;
      RECT 5.105 33.035 5.425 34.410 ;
      RECT 0.880 20.270 1.200 32.310 ;
      RECT 9.330 19.070 9.650 32.310 ;
      RECT 5.105 17.870 5.425 22.155 ;
      RECT 11.795 33.035 19.795 33.325 ;
      RECT 11.870 21.865 19.720 22.155 ;
      RECT 15.635 33.035 15.955 34.410 ;
      RECT 11.410 20.270 11.730 32.310 ;
      RECT 19.860 19.070 20.180 32.310 ;
      RECT 15.635 17.870 15.955 22.155 ;
      RECT 22.325 33.035 30.325 33.325 ;
      RECT 22.400 21.865 30.250 22.155 ;
      RECT 26.165 33.035 26.485 34.410 ;
      RECT 21.940 20.270 22.260 32.310 ;
      RECT 30.390 19.070 30.710 32.310 ;
      RECT 26.165 17.870 26.485 22.155 ;
      RECT 32.855 33.035 40.855 33.325 ;
      RECT 32.930 21.865 40.780 22.155 ;
      RECT 36.695 33.035 37.015 34.410 ;
      RECT 32.470 20.270 32.790 32.310 ;
      RECT 40.920 19.070 41.240 32.310 ;
      RECT 36.695 17.870 37.015 22.155 ;
      RECT 43.385 33.035 51.385 33.325 ;
      RECT 43.460 21.865 51.310 22.155 ;
      RECT 47.225 33.035 47.545 34.410 ;
      RECT 43.000 20.270 43.320 32.310 ;
      RECT 51.450 19.070 51.770 32.310 ;
      RECT 47.225 17.870 47.545 22.155 ;
      RECT 89.640 13.575 89.960 62.670 ;
      RECT 90.840 39.510 91.160 60.270 ;
      RECT 92.040 131.710 92.360 241.895 ;
      RECT 93.240 40.710 93.560 172.190 ;
      RECT 94.440 102.170 94.760 265.845 ;
      RECT 95.640 100.970 95.960 265.245 ;
      RECT 100.440 98.570 100.760 120.050 ;
      RECT 101.640 81.590 101.960 184.170 ;
      RECT 102.840 20.270 103.160 133.850 ;
      RECT 104.040 185.050 104.360 266.445 ;
      RECT 107.640 19.070 107.960 233.290 ;
    LAYER met2 ;
      RECT 1.135 266.125 36.335 266.445 ;
      RECT 1.135 265.525 36.335 265.845 ;
      RECT 1.135 264.925 36.335 265.245 ;
      RECT 1.135 273.815 36.335 274.135 ;
      RECT 1.135 274.415 36.335 274.735 ;
      RECT 1.135 275.015 36.335 275.335 ;
      RECT 119.180 0.000 119.550 0.370 ;
      RECT 117.600 13.550 117.970 13.920 ;
      RECT 117.600 13.550 117.970 13.920 ;
      RECT 119.180 0.000 119.550 0.370 ;
      RECT 9.170 62.350 89.960 62.670 ;
      RECT 61.760 56.930 89.960 57.250 ;
      RECT 48.940 35.910 89.960 36.230 ;
      RECT 89.640 13.550 117.970 13.920 ;
      RECT 61.820 59.950 91.160 60.270 ;
      RECT 25.520 55.730 91.160 56.050 ;
      RECT 9.170 39.510 91.160 39.830 ;
      RECT 16.760 241.575 92.360 241.895 ;
      RECT 8.945 231.150 92.360 231.470 ;
      RECT 17.170 220.990 92.360 221.310 ;
      RECT 8.945 219.170 92.360 219.490 ;
      RECT 8.945 207.190 92.360 207.510 ;
      RECT 8.945 195.210 92.360 195.530 ;
      RECT 8.945 182.030 92.360 182.350 ;
      RECT 8.945 170.050 92.360 170.370 ;
      RECT 8.945 156.870 92.360 157.190 ;
      RECT 8.945 144.890 92.360 145.210 ;
      RECT 8.945 131.710 92.360 132.030 ;
      RECT 17.170 171.870 93.560 172.190 ;
      RECT 17.170 159.890 93.560 160.210 ;
      RECT 0.720 63.550 93.560 63.870 ;
      RECT 0.720 40.710 93.560 41.030 ;
      RECT 1.135 265.525 94.760 265.845 ;
      RECT 2.460 117.330 94.760 117.650 ;
      RECT 4.760 102.170 94.760 102.490 ;
      RECT 1.135 264.925 95.960 265.245 ;
      RECT 19.140 118.530 95.960 118.850 ;
      RECT 21.440 100.970 95.960 101.290 ;
      RECT 8.460 261.970 97.160 262.290 ;
      RECT 16.760 256.385 97.160 256.705 ;
      RECT 8.460 254.565 97.160 254.885 ;
      RECT 16.760 248.980 97.160 249.300 ;
      RECT 8.460 247.160 97.160 247.480 ;
      RECT 8.460 238.555 97.160 238.875 ;
      RECT 1.135 274.415 98.360 274.735 ;
      RECT 1.135 273.815 99.560 274.135 ;
      RECT 69.665 119.730 100.760 120.050 ;
      RECT 54.800 98.570 100.760 98.890 ;
      RECT 54.230 183.850 101.960 184.170 ;
      RECT 0.720 81.590 101.960 81.910 ;
      RECT 54.230 133.530 103.160 133.850 ;
      RECT 17.170 121.550 103.160 121.870 ;
      RECT 0.720 20.270 103.160 20.590 ;
      RECT 1.135 266.125 104.360 266.445 ;
      RECT 17.170 209.010 104.360 209.330 ;
      RECT 17.170 197.030 104.360 197.350 ;
      RECT 17.170 185.050 104.360 185.370 ;
      RECT 87.000 240.375 105.560 240.695 ;
      RECT 4.945 95.550 105.560 95.870 ;
      RECT 9.170 80.390 105.560 80.710 ;
      RECT 1.135 275.015 106.760 275.335 ;
      RECT 0.720 222.190 106.760 222.510 ;
      RECT 0.720 210.210 106.760 210.530 ;
      RECT 0.720 198.230 106.760 198.550 ;
      RECT 0.720 186.250 106.760 186.570 ;
      RECT 0.720 173.070 106.760 173.390 ;
      RECT 0.720 161.090 106.760 161.410 ;
      RECT 0.720 147.910 106.760 148.230 ;
      RECT 0.720 135.930 106.760 136.250 ;
      RECT 0.720 122.750 106.760 123.070 ;
      RECT 67.440 97.370 106.760 97.690 ;
      RECT 16.760 232.970 107.960 233.290 ;
      RECT 4.945 77.370 107.960 77.690 ;
      RECT 4.945 54.530 107.960 54.850 ;
      RECT 4.945 34.090 107.960 34.410 ;
      RECT 9.170 19.070 107.960 19.390 ;
      RECT 0.160 257.585 109.160 257.905 ;
      RECT 0.160 250.180 109.160 250.500 ;
      RECT 0.160 242.775 109.160 243.095 ;
      RECT 0.160 234.170 109.160 234.490 ;
      RECT 0.160 103.370 109.160 103.690 ;
      RECT 42.280 79.190 109.160 79.510 ;
      RECT 21.220 37.110 109.160 37.430 ;
      RECT 36.980 269.970 109.160 270.290 ;
      RECT 54.230 158.690 110.360 159.010 ;
      RECT 17.170 146.710 110.360 147.030 ;
      RECT 17.170 134.730 110.360 135.050 ;
      RECT 57.595 58.750 110.360 59.070 ;
      RECT 4.945 38.310 110.360 38.630 ;
      RECT 110.040 0.000 119.550 0.370 ;
      RECT 38.120 99.770 111.560 100.090 ;
      RECT 4.945 61.150 111.560 61.470 ;
      RECT 4.945 17.870 111.560 18.190 ;
    LAYER met3 ;
      RECT 119.550 0.000 133.820 14.270 ;
      RECT 119.180 0.000 119.550 0.370 ;
      RECT 117.600 13.545 118.350 13.925 ;
    LAYER met4 ;
      RECT 119.920 0.370 133.450 13.900 ;
      RECT 117.995 13.570 120.250 13.900 ;
  END
END vdba

END LIBRARY
