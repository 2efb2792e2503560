VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO vdba
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN vdba 0 0 ;
  SIZE 132.330 BY 198.390 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 106.440 89.990 106.760 197.255 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 108.840 21.180 109.160 192.210 ;
    END
  END vss
  PIN ibias
    DIRECTION INOUT ;
    PORT
      LAYER met1 ;
        RECT 96.840 160.475 97.160 184.210 ;
    END
  END ibias
  PIN p
    DIRECTION INOUT ;
    PORT
      LAYER met1 ;
        RECT 99.240 195.735 99.560 196.055 ;
    END
  END p
  PIN n
    DIRECTION INOUT ;
    PORT
      LAYER met1 ;
        RECT 98.040 196.335 98.360 196.655 ;
    END
  END n
  PIN z
    DIRECTION INOUT ;
    PORT
      LAYER met1 ;
        RECT 111.240 16.380 111.560 92.710 ;
    END
  END z
  PIN w
    DIRECTION INOUT ;
    PORT
      LAYER met1 ;
        RECT 110.040 0.025 110.360 124.670 ;
    END
  END w
  PIN vcm
    DIRECTION INOUT ;
    PORT
      LAYER met1 ;
        RECT 105.240 73.010 105.560 162.615 ;
    END
  END vcm
  OBS
    LAYER li1 ;
      RECT 1.375 189.070 1.705 193.820 ;
      RECT 3.825 189.070 4.155 193.820 ;
      RECT 1.765 194.165 3.765 195.115 ;
      RECT 6.035 189.070 6.365 193.820 ;
      RECT 8.485 189.070 8.815 193.820 ;
      RECT 6.425 194.165 8.425 195.115 ;
      RECT 10.695 189.070 11.025 193.820 ;
      RECT 13.145 189.070 13.475 193.820 ;
      RECT 11.085 194.165 13.085 195.115 ;
      RECT 15.355 189.070 15.685 193.820 ;
      RECT 17.805 189.070 18.135 193.820 ;
      RECT 15.745 194.165 17.745 195.115 ;
      RECT 20.015 189.070 20.345 193.820 ;
      RECT 22.465 189.070 22.795 193.820 ;
      RECT 20.405 194.165 22.405 195.115 ;
      RECT 24.675 189.070 25.005 193.820 ;
      RECT 27.125 189.070 27.455 193.820 ;
      RECT 25.065 194.165 27.065 195.115 ;
      RECT 29.335 189.070 29.665 193.820 ;
      RECT 31.785 189.070 32.115 193.820 ;
      RECT 29.725 194.165 31.725 195.115 ;
      RECT 33.995 189.070 34.325 193.820 ;
      RECT 36.445 189.070 36.775 193.820 ;
      RECT 34.385 194.165 36.385 195.115 ;
      RECT 38.655 189.070 38.985 193.820 ;
      RECT 41.105 189.070 41.435 193.820 ;
      RECT 39.045 194.165 41.045 195.115 ;
      RECT 43.315 189.070 43.645 193.820 ;
      RECT 45.765 189.070 46.095 193.820 ;
      RECT 43.705 194.165 45.705 195.115 ;
      RECT 0.125 185.835 47.345 186.245 ;
      RECT 0.125 197.855 47.345 198.265 ;
      RECT 0.125 186.245 0.535 197.855 ;
      RECT 46.935 186.245 47.345 197.855 ;
      RECT 0.315 181.185 0.645 182.875 ;
      RECT 16.915 181.185 17.245 182.875 ;
      RECT 0.780 183.140 16.780 183.470 ;
      RECT 0.455 180.390 17.105 180.720 ;
      RECT 17.875 181.185 18.205 182.875 ;
      RECT 34.475 181.185 34.805 182.875 ;
      RECT 18.340 183.140 34.340 183.470 ;
      RECT 18.015 180.390 34.665 180.720 ;
      RECT 35.435 181.185 35.765 182.875 ;
      RECT 52.035 181.185 52.365 182.875 ;
      RECT 35.900 183.140 51.900 183.470 ;
      RECT 35.575 180.390 52.225 180.720 ;
      RECT 52.995 181.185 53.325 182.875 ;
      RECT 69.595 181.185 69.925 182.875 ;
      RECT 53.460 183.140 69.460 183.470 ;
      RECT 53.135 180.390 69.785 180.720 ;
      RECT 70.555 181.185 70.885 182.875 ;
      RECT 87.155 181.185 87.485 182.875 ;
      RECT 71.020 183.140 87.020 183.470 ;
      RECT 70.695 180.390 87.345 180.720 ;
      RECT 0.315 173.780 0.645 175.470 ;
      RECT 16.915 173.780 17.245 175.470 ;
      RECT 0.780 175.735 16.780 176.065 ;
      RECT 0.455 172.985 17.105 173.315 ;
      RECT 17.875 173.780 18.205 175.470 ;
      RECT 34.475 173.780 34.805 175.470 ;
      RECT 18.340 175.735 34.340 176.065 ;
      RECT 18.015 172.985 34.665 173.315 ;
      RECT 35.435 173.780 35.765 175.470 ;
      RECT 52.035 173.780 52.365 175.470 ;
      RECT 35.900 175.735 51.900 176.065 ;
      RECT 35.575 172.985 52.225 173.315 ;
      RECT 52.995 173.780 53.325 175.470 ;
      RECT 69.595 173.780 69.925 175.470 ;
      RECT 53.460 175.735 69.460 176.065 ;
      RECT 53.135 172.985 69.785 173.315 ;
      RECT 70.555 173.780 70.885 175.470 ;
      RECT 87.155 173.780 87.485 175.470 ;
      RECT 71.020 175.735 87.020 176.065 ;
      RECT 70.695 172.985 87.345 173.315 ;
      RECT 0.315 166.375 0.645 168.065 ;
      RECT 16.915 166.375 17.245 168.065 ;
      RECT 0.780 168.330 16.780 168.660 ;
      RECT 0.455 165.580 17.105 165.910 ;
      RECT 17.875 166.375 18.205 168.065 ;
      RECT 34.475 166.375 34.805 168.065 ;
      RECT 18.340 168.330 34.340 168.660 ;
      RECT 18.015 165.580 34.665 165.910 ;
      RECT 35.435 166.375 35.765 168.065 ;
      RECT 52.035 166.375 52.365 168.065 ;
      RECT 35.900 168.330 51.900 168.660 ;
      RECT 35.575 165.580 52.225 165.910 ;
      RECT 52.995 166.375 53.325 168.065 ;
      RECT 69.595 166.375 69.925 168.065 ;
      RECT 53.460 168.330 69.460 168.660 ;
      RECT 53.135 165.580 69.785 165.910 ;
      RECT 70.555 166.375 70.885 168.065 ;
      RECT 87.155 166.375 87.485 168.065 ;
      RECT 71.020 168.330 87.020 168.660 ;
      RECT 70.695 165.580 87.345 165.910 ;
      RECT 0.315 157.770 0.645 159.460 ;
      RECT 16.915 157.770 17.245 159.460 ;
      RECT 0.780 159.725 16.780 160.055 ;
      RECT 0.455 156.975 17.105 157.305 ;
      RECT 0.875 148.800 1.205 150.490 ;
      RECT 9.325 148.800 9.655 150.490 ;
      RECT 1.265 150.865 9.265 151.815 ;
      RECT 11.405 148.800 11.735 150.490 ;
      RECT 19.855 148.800 20.185 150.490 ;
      RECT 11.795 150.865 19.795 151.815 ;
      RECT 21.935 148.800 22.265 150.490 ;
      RECT 30.385 148.800 30.715 150.490 ;
      RECT 22.325 150.865 30.325 151.815 ;
      RECT 32.465 148.800 32.795 150.490 ;
      RECT 40.915 148.800 41.245 150.490 ;
      RECT 32.855 150.865 40.855 151.815 ;
      RECT 42.995 148.800 43.325 150.490 ;
      RECT 51.445 148.800 51.775 150.490 ;
      RECT 43.385 150.865 51.385 151.815 ;
      RECT 53.525 148.800 53.855 150.490 ;
      RECT 61.975 148.800 62.305 150.490 ;
      RECT 53.915 150.865 61.915 151.815 ;
      RECT 64.055 148.800 64.385 150.490 ;
      RECT 72.505 148.800 72.835 150.490 ;
      RECT 64.445 150.865 72.445 151.815 ;
      RECT 74.585 148.800 74.915 150.490 ;
      RECT 83.035 148.800 83.365 150.490 ;
      RECT 74.975 150.865 82.975 151.815 ;
      RECT 0.875 138.620 1.205 140.310 ;
      RECT 9.325 138.620 9.655 140.310 ;
      RECT 1.265 140.685 9.265 141.635 ;
      RECT 11.405 138.620 11.735 140.310 ;
      RECT 19.855 138.620 20.185 140.310 ;
      RECT 11.795 140.685 19.795 141.635 ;
      RECT 21.935 138.620 22.265 140.310 ;
      RECT 30.385 138.620 30.715 140.310 ;
      RECT 22.325 140.685 30.325 141.635 ;
      RECT 32.465 138.620 32.795 140.310 ;
      RECT 40.915 138.620 41.245 140.310 ;
      RECT 32.855 140.685 40.855 141.635 ;
      RECT 42.995 138.620 43.325 140.310 ;
      RECT 51.445 138.620 51.775 140.310 ;
      RECT 43.385 140.685 51.385 141.635 ;
      RECT 53.525 138.620 53.855 140.310 ;
      RECT 61.975 138.620 62.305 140.310 ;
      RECT 53.915 140.685 61.915 141.635 ;
      RECT 64.055 138.620 64.385 140.310 ;
      RECT 72.505 138.620 72.835 140.310 ;
      RECT 64.445 140.685 72.445 141.635 ;
      RECT 74.585 138.620 74.915 140.310 ;
      RECT 83.035 138.620 83.365 140.310 ;
      RECT 74.975 140.685 82.975 141.635 ;
      RECT 0.875 128.440 1.205 130.130 ;
      RECT 9.325 128.440 9.655 130.130 ;
      RECT 1.265 130.505 9.265 131.455 ;
      RECT 11.405 128.440 11.735 130.130 ;
      RECT 19.855 128.440 20.185 130.130 ;
      RECT 11.795 130.505 19.795 131.455 ;
      RECT 21.935 128.440 22.265 130.130 ;
      RECT 30.385 128.440 30.715 130.130 ;
      RECT 22.325 130.505 30.325 131.455 ;
      RECT 32.465 128.440 32.795 130.130 ;
      RECT 40.915 128.440 41.245 130.130 ;
      RECT 32.855 130.505 40.855 131.455 ;
      RECT 42.995 128.440 43.325 130.130 ;
      RECT 51.445 128.440 51.775 130.130 ;
      RECT 43.385 130.505 51.385 131.455 ;
      RECT 53.525 128.440 53.855 130.130 ;
      RECT 61.975 128.440 62.305 130.130 ;
      RECT 53.915 130.505 61.915 131.455 ;
      RECT 64.055 128.440 64.385 130.130 ;
      RECT 72.505 128.440 72.835 130.130 ;
      RECT 64.445 130.505 72.445 131.455 ;
      RECT 74.585 128.440 74.915 130.130 ;
      RECT 83.035 128.440 83.365 130.130 ;
      RECT 74.975 130.505 82.975 131.455 ;
      RECT 0.875 118.260 1.205 119.950 ;
      RECT 9.325 118.260 9.655 119.950 ;
      RECT 1.265 120.325 9.265 121.275 ;
      RECT 11.405 118.260 11.735 119.950 ;
      RECT 19.855 118.260 20.185 119.950 ;
      RECT 11.795 120.325 19.795 121.275 ;
      RECT 21.935 118.260 22.265 119.950 ;
      RECT 30.385 118.260 30.715 119.950 ;
      RECT 22.325 120.325 30.325 121.275 ;
      RECT 32.465 118.260 32.795 119.950 ;
      RECT 40.915 118.260 41.245 119.950 ;
      RECT 32.855 120.325 40.855 121.275 ;
      RECT 42.995 118.260 43.325 119.950 ;
      RECT 51.445 118.260 51.775 119.950 ;
      RECT 43.385 120.325 51.385 121.275 ;
      RECT 53.525 118.260 53.855 119.950 ;
      RECT 61.975 118.260 62.305 119.950 ;
      RECT 53.915 120.325 61.915 121.275 ;
      RECT 64.055 118.260 64.385 119.950 ;
      RECT 72.505 118.260 72.835 119.950 ;
      RECT 64.445 120.325 72.445 121.275 ;
      RECT 74.585 118.260 74.915 119.950 ;
      RECT 83.035 118.260 83.365 119.950 ;
      RECT 74.975 120.325 82.975 121.275 ;
      RECT 0.315 97.600 0.645 107.450 ;
      RECT 4.915 97.600 5.245 107.450 ;
      RECT 0.780 107.635 4.780 107.965 ;
      RECT 0.405 96.885 5.155 97.215 ;
      RECT 5.875 97.600 6.205 107.450 ;
      RECT 10.475 97.600 10.805 107.450 ;
      RECT 6.340 107.635 10.340 107.965 ;
      RECT 5.965 96.885 10.715 97.215 ;
      RECT 11.435 97.600 11.765 107.450 ;
      RECT 16.035 97.600 16.365 107.450 ;
      RECT 11.900 107.635 15.900 107.965 ;
      RECT 11.525 96.885 16.275 97.215 ;
      RECT 16.995 97.600 17.325 107.450 ;
      RECT 21.595 97.600 21.925 107.450 ;
      RECT 17.460 107.635 21.460 107.965 ;
      RECT 17.085 96.885 21.835 97.215 ;
      RECT 22.555 97.600 22.885 107.450 ;
      RECT 27.155 97.600 27.485 107.450 ;
      RECT 23.020 107.635 27.020 107.965 ;
      RECT 22.645 96.885 27.395 97.215 ;
      RECT 28.115 97.600 28.445 107.450 ;
      RECT 32.715 97.600 33.045 107.450 ;
      RECT 28.580 107.635 32.580 107.965 ;
      RECT 28.205 96.885 32.955 97.215 ;
      RECT 33.675 97.600 34.005 107.450 ;
      RECT 38.275 97.600 38.605 107.450 ;
      RECT 34.140 107.635 38.140 107.965 ;
      RECT 33.765 96.885 38.515 97.215 ;
      RECT 39.235 97.600 39.565 107.450 ;
      RECT 43.835 97.600 44.165 107.450 ;
      RECT 39.700 107.635 43.700 107.965 ;
      RECT 39.325 96.885 44.075 97.215 ;
      RECT 44.795 97.600 45.125 107.450 ;
      RECT 49.395 97.600 49.725 107.450 ;
      RECT 45.260 107.635 49.260 107.965 ;
      RECT 44.885 96.885 49.635 97.215 ;
      RECT 50.355 97.600 50.685 107.450 ;
      RECT 54.955 97.600 55.285 107.450 ;
      RECT 50.820 107.635 54.820 107.965 ;
      RECT 50.445 96.885 55.195 97.215 ;
      RECT 55.915 97.600 56.245 107.450 ;
      RECT 60.515 97.600 60.845 107.450 ;
      RECT 56.380 107.635 60.380 107.965 ;
      RECT 56.005 96.885 60.755 97.215 ;
      RECT 61.475 97.600 61.805 107.450 ;
      RECT 66.075 97.600 66.405 107.450 ;
      RECT 61.940 107.635 65.940 107.965 ;
      RECT 61.565 96.885 66.315 97.215 ;
      RECT 67.595 97.600 67.925 107.450 ;
      RECT 76.045 97.600 76.375 107.450 ;
      RECT 67.985 107.745 75.985 108.695 ;
      RECT 78.125 97.600 78.455 107.450 ;
      RECT 86.575 97.600 86.905 107.450 ;
      RECT 78.515 107.745 86.515 108.695 ;
      RECT 0.875 75.820 1.205 85.670 ;
      RECT 9.325 75.820 9.655 85.670 ;
      RECT 1.265 85.965 9.265 86.915 ;
      RECT 11.405 75.820 11.735 85.670 ;
      RECT 19.855 75.820 20.185 85.670 ;
      RECT 11.795 85.965 19.795 86.915 ;
      RECT 21.935 75.820 22.265 85.670 ;
      RECT 30.385 75.820 30.715 85.670 ;
      RECT 22.325 85.965 30.325 86.915 ;
      RECT 32.465 75.820 32.795 85.670 ;
      RECT 40.915 75.820 41.245 85.670 ;
      RECT 32.855 85.965 40.855 86.915 ;
      RECT 42.435 75.790 42.765 76.120 ;
      RECT 51.035 75.790 51.365 76.120 ;
      RECT 42.900 76.275 50.900 76.605 ;
      RECT 42.485 75.105 51.315 75.435 ;
      RECT 0.875 66.540 1.205 68.230 ;
      RECT 17.325 66.540 17.655 68.230 ;
      RECT 1.265 68.605 17.265 69.225 ;
      RECT 1.265 65.745 17.265 66.075 ;
      RECT 19.405 66.540 19.735 68.230 ;
      RECT 35.855 66.540 36.185 68.230 ;
      RECT 19.795 68.605 35.795 69.225 ;
      RECT 19.795 65.745 35.795 66.075 ;
      RECT 37.935 66.540 38.265 68.230 ;
      RECT 54.385 66.540 54.715 68.230 ;
      RECT 38.325 68.605 54.325 69.225 ;
      RECT 38.325 65.745 54.325 66.075 ;
      RECT 56.465 66.540 56.795 68.230 ;
      RECT 72.915 66.540 73.245 68.230 ;
      RECT 56.855 68.605 72.855 69.225 ;
      RECT 56.855 65.745 72.855 66.075 ;
      RECT 0.875 44.445 1.205 46.135 ;
      RECT 17.325 44.445 17.655 46.135 ;
      RECT 1.265 46.510 17.265 47.130 ;
      RECT 1.265 43.650 17.265 43.980 ;
      RECT 19.405 44.445 19.735 46.135 ;
      RECT 35.855 44.445 36.185 46.135 ;
      RECT 19.795 46.510 35.795 47.130 ;
      RECT 19.795 43.650 35.795 43.980 ;
      RECT 37.375 44.365 37.705 54.215 ;
      RECT 45.975 44.365 46.305 54.215 ;
      RECT 37.840 54.400 45.840 54.730 ;
      RECT 37.425 43.650 46.255 43.980 ;
      RECT 46.935 44.365 47.265 54.215 ;
      RECT 55.535 44.365 55.865 54.215 ;
      RECT 47.400 54.400 55.400 54.730 ;
      RECT 46.985 43.650 55.815 43.980 ;
      RECT 56.495 44.365 56.825 54.215 ;
      RECT 65.095 44.365 65.425 54.215 ;
      RECT 56.960 54.400 64.960 54.730 ;
      RECT 56.545 43.650 65.375 43.980 ;
      RECT 66.055 44.365 66.385 54.215 ;
      RECT 74.655 44.365 74.985 54.215 ;
      RECT 66.520 54.400 74.520 54.730 ;
      RECT 66.105 43.650 74.935 43.980 ;
      RECT 75.615 44.365 75.945 54.215 ;
      RECT 80.215 44.365 80.545 54.215 ;
      RECT 76.080 54.400 80.080 54.730 ;
      RECT 75.705 43.650 80.455 43.980 ;
      RECT 81.175 44.365 81.505 54.215 ;
      RECT 85.775 44.365 86.105 54.215 ;
      RECT 81.640 54.400 85.640 54.730 ;
      RECT 81.265 43.650 86.015 43.980 ;
      RECT 0.315 23.470 0.645 33.320 ;
      RECT 4.915 23.470 5.245 33.320 ;
      RECT 0.780 33.505 4.780 33.835 ;
      RECT 0.405 22.755 5.155 23.085 ;
      RECT 5.875 23.470 6.205 33.320 ;
      RECT 10.475 23.470 10.805 33.320 ;
      RECT 6.340 33.505 10.340 33.835 ;
      RECT 5.965 22.755 10.715 23.085 ;
      RECT 11.995 23.550 12.325 25.240 ;
      RECT 28.445 23.550 28.775 25.240 ;
      RECT 12.385 25.615 28.385 26.235 ;
      RECT 12.385 22.755 28.385 23.085 ;
      RECT 30.525 23.550 30.855 25.240 ;
      RECT 46.975 23.550 47.305 25.240 ;
      RECT 30.915 25.615 46.915 26.235 ;
      RECT 30.915 22.755 46.915 23.085 ;
    LAYER met1 ;
      RECT 1.380 189.140 4.150 194.785 ;
      RECT 2.605 194.495 2.925 197.255 ;
      RECT 6.425 194.495 8.425 194.785 ;
      RECT 7.265 194.495 7.585 196.055 ;
      RECT 6.040 188.045 6.360 193.750 ;
      RECT 8.490 187.445 8.810 193.750 ;
      RECT 11.085 194.495 13.085 194.785 ;
      RECT 11.925 194.495 12.245 196.655 ;
      RECT 10.700 188.045 11.020 193.750 ;
      RECT 13.150 186.845 13.470 193.750 ;
      RECT 15.745 194.495 17.745 194.785 ;
      RECT 16.585 194.495 16.905 196.655 ;
      RECT 15.360 188.045 15.680 193.750 ;
      RECT 17.810 186.845 18.130 193.750 ;
      RECT 20.405 194.495 22.405 194.785 ;
      RECT 21.245 194.495 21.565 196.055 ;
      RECT 20.020 188.045 20.340 193.750 ;
      RECT 22.470 187.445 22.790 193.750 ;
      RECT 25.065 194.495 27.065 194.785 ;
      RECT 25.905 194.495 26.225 196.055 ;
      RECT 24.680 188.045 25.000 193.750 ;
      RECT 27.130 187.445 27.450 193.750 ;
      RECT 29.725 194.495 31.725 194.785 ;
      RECT 30.565 194.495 30.885 196.655 ;
      RECT 29.340 188.045 29.660 193.750 ;
      RECT 31.790 186.845 32.110 193.750 ;
      RECT 34.385 194.495 36.385 194.785 ;
      RECT 35.225 194.495 35.545 196.655 ;
      RECT 34.000 188.045 34.320 193.750 ;
      RECT 36.450 186.845 36.770 193.750 ;
      RECT 39.045 194.495 41.045 194.785 ;
      RECT 39.885 194.495 40.205 196.055 ;
      RECT 38.660 188.045 38.980 193.750 ;
      RECT 41.110 187.445 41.430 193.750 ;
      RECT 43.320 189.140 46.090 194.785 ;
      RECT 44.545 194.495 44.865 197.255 ;
      RECT 0.125 185.835 47.345 186.245 ;
      RECT 0.125 197.855 47.345 198.265 ;
      RECT 0.125 186.245 0.535 197.855 ;
      RECT 46.935 186.245 47.345 197.855 ;
      RECT 0.780 183.160 16.780 183.450 ;
      RECT 8.620 180.410 8.940 180.700 ;
      RECT 8.620 183.160 8.940 184.210 ;
      RECT 0.320 179.505 0.640 182.895 ;
      RECT 16.920 178.305 17.240 182.895 ;
      RECT 8.620 179.505 8.940 180.700 ;
      RECT 18.340 183.160 34.340 183.450 ;
      RECT 26.180 180.410 26.500 180.700 ;
      RECT 26.180 183.160 26.500 184.210 ;
      RECT 17.880 179.505 18.200 182.895 ;
      RECT 34.480 178.305 34.800 182.895 ;
      RECT 26.180 179.505 26.500 180.700 ;
      RECT 35.900 183.160 51.900 183.450 ;
      RECT 43.740 180.410 44.060 180.700 ;
      RECT 43.740 183.160 44.060 184.210 ;
      RECT 35.440 179.505 35.760 182.895 ;
      RECT 52.040 178.305 52.360 182.895 ;
      RECT 43.740 179.505 44.060 180.700 ;
      RECT 53.460 183.160 69.460 183.450 ;
      RECT 61.300 180.410 61.620 180.700 ;
      RECT 61.300 183.160 61.620 184.210 ;
      RECT 53.000 179.505 53.320 182.895 ;
      RECT 69.600 178.305 69.920 182.895 ;
      RECT 61.300 179.505 61.620 180.700 ;
      RECT 71.020 183.160 87.020 183.450 ;
      RECT 78.860 180.410 79.180 180.700 ;
      RECT 78.860 183.160 79.180 184.210 ;
      RECT 70.560 179.505 70.880 182.895 ;
      RECT 87.160 178.305 87.480 182.895 ;
      RECT 78.860 179.505 79.180 180.700 ;
      RECT 0.780 175.755 16.780 176.045 ;
      RECT 8.620 173.005 8.940 173.295 ;
      RECT 8.620 175.755 8.940 176.805 ;
      RECT 0.320 172.100 0.640 175.490 ;
      RECT 16.920 170.900 17.240 175.490 ;
      RECT 8.620 172.100 8.940 173.295 ;
      RECT 18.340 175.755 34.340 176.045 ;
      RECT 26.180 173.005 26.500 173.295 ;
      RECT 26.180 175.755 26.500 176.805 ;
      RECT 17.880 172.100 18.200 175.490 ;
      RECT 34.480 170.900 34.800 175.490 ;
      RECT 26.180 172.100 26.500 173.295 ;
      RECT 35.900 175.755 51.900 176.045 ;
      RECT 43.740 173.005 44.060 173.295 ;
      RECT 43.740 175.755 44.060 176.805 ;
      RECT 35.440 172.100 35.760 175.490 ;
      RECT 52.040 170.900 52.360 175.490 ;
      RECT 43.740 172.100 44.060 173.295 ;
      RECT 53.460 175.755 69.460 176.045 ;
      RECT 61.300 173.005 61.620 173.295 ;
      RECT 61.300 175.755 61.620 176.805 ;
      RECT 53.000 172.100 53.320 175.490 ;
      RECT 69.600 170.900 69.920 175.490 ;
      RECT 61.300 172.100 61.620 173.295 ;
      RECT 71.020 175.755 87.020 176.045 ;
      RECT 78.860 173.005 79.180 173.295 ;
      RECT 78.860 175.755 79.180 176.805 ;
      RECT 70.560 172.100 70.880 175.490 ;
      RECT 87.160 170.900 87.480 175.490 ;
      RECT 78.860 172.100 79.180 173.295 ;
      RECT 0.780 168.350 16.780 168.640 ;
      RECT 8.620 165.600 8.940 165.890 ;
      RECT 8.620 168.350 8.940 169.400 ;
      RECT 0.320 164.695 0.640 168.085 ;
      RECT 16.920 163.495 17.240 168.085 ;
      RECT 8.620 164.695 8.940 165.890 ;
      RECT 18.340 168.350 34.340 168.640 ;
      RECT 26.180 165.600 26.500 165.890 ;
      RECT 26.180 168.350 26.500 169.400 ;
      RECT 17.880 164.695 18.200 168.085 ;
      RECT 34.480 163.495 34.800 168.085 ;
      RECT 26.180 164.695 26.500 165.890 ;
      RECT 35.900 168.350 51.900 168.640 ;
      RECT 43.740 165.600 44.060 165.890 ;
      RECT 43.740 168.350 44.060 169.400 ;
      RECT 35.440 164.695 35.760 168.085 ;
      RECT 52.040 163.495 52.360 168.085 ;
      RECT 43.740 164.695 44.060 165.890 ;
      RECT 53.460 168.350 69.460 168.640 ;
      RECT 61.300 165.600 61.620 165.890 ;
      RECT 61.300 168.350 61.620 169.400 ;
      RECT 53.000 164.695 53.320 168.085 ;
      RECT 69.600 163.495 69.920 168.085 ;
      RECT 61.300 164.695 61.620 165.890 ;
      RECT 71.020 168.350 87.020 168.640 ;
      RECT 78.860 165.600 79.180 165.890 ;
      RECT 78.860 168.350 79.180 169.400 ;
      RECT 70.560 164.695 70.880 168.085 ;
      RECT 87.160 162.295 87.480 168.085 ;
      RECT 78.860 164.695 79.180 165.890 ;
      RECT 0.780 159.745 16.780 160.035 ;
      RECT 8.620 156.995 8.940 157.285 ;
      RECT 8.620 159.745 8.940 160.795 ;
      RECT 0.320 156.090 0.640 159.480 ;
      RECT 16.920 154.890 17.240 159.480 ;
      RECT 8.620 156.090 8.940 157.285 ;
      RECT 1.265 151.195 9.265 151.485 ;
      RECT 5.105 151.195 5.425 153.390 ;
      RECT 0.880 147.110 1.200 150.510 ;
      RECT 9.330 145.910 9.650 150.510 ;
      RECT 11.795 151.195 19.795 151.485 ;
      RECT 15.635 151.195 15.955 153.390 ;
      RECT 11.410 147.110 11.730 150.510 ;
      RECT 19.860 145.910 20.180 150.510 ;
      RECT 22.325 151.195 30.325 151.485 ;
      RECT 26.165 151.195 26.485 153.390 ;
      RECT 21.940 147.110 22.260 150.510 ;
      RECT 30.390 145.910 30.710 150.510 ;
      RECT 32.855 151.195 40.855 151.485 ;
      RECT 36.695 151.195 37.015 153.390 ;
      RECT 32.470 147.110 32.790 150.510 ;
      RECT 40.920 145.910 41.240 150.510 ;
      RECT 43.385 151.195 51.385 151.485 ;
      RECT 47.225 151.195 47.545 153.390 ;
      RECT 43.000 147.110 43.320 150.510 ;
      RECT 51.450 144.710 51.770 150.510 ;
      RECT 53.915 151.195 61.915 151.485 ;
      RECT 57.755 151.195 58.075 153.390 ;
      RECT 53.530 147.110 53.850 150.510 ;
      RECT 61.980 144.710 62.300 150.510 ;
      RECT 64.445 151.195 72.445 151.485 ;
      RECT 68.285 151.195 68.605 153.390 ;
      RECT 64.060 147.110 64.380 150.510 ;
      RECT 72.510 144.710 72.830 150.510 ;
      RECT 74.975 151.195 82.975 151.485 ;
      RECT 78.815 151.195 79.135 153.390 ;
      RECT 74.590 147.110 74.910 150.510 ;
      RECT 83.040 144.710 83.360 150.510 ;
      RECT 1.265 141.015 9.265 141.305 ;
      RECT 5.105 141.015 5.425 143.210 ;
      RECT 0.880 136.930 1.200 140.330 ;
      RECT 9.330 135.730 9.650 140.330 ;
      RECT 11.795 141.015 19.795 141.305 ;
      RECT 15.635 141.015 15.955 143.210 ;
      RECT 11.410 136.930 11.730 140.330 ;
      RECT 19.860 135.730 20.180 140.330 ;
      RECT 22.325 141.015 30.325 141.305 ;
      RECT 26.165 141.015 26.485 143.210 ;
      RECT 21.940 136.930 22.260 140.330 ;
      RECT 30.390 135.730 30.710 140.330 ;
      RECT 32.855 141.015 40.855 141.305 ;
      RECT 36.695 141.015 37.015 143.210 ;
      RECT 32.470 136.930 32.790 140.330 ;
      RECT 40.920 135.730 41.240 140.330 ;
      RECT 43.385 141.015 51.385 141.305 ;
      RECT 47.225 141.015 47.545 143.210 ;
      RECT 43.000 136.930 43.320 140.330 ;
      RECT 51.450 135.730 51.770 140.330 ;
      RECT 53.915 141.015 61.915 141.305 ;
      RECT 57.755 141.015 58.075 143.210 ;
      RECT 53.530 136.930 53.850 140.330 ;
      RECT 61.980 135.730 62.300 140.330 ;
      RECT 64.445 141.015 72.445 141.305 ;
      RECT 68.285 141.015 68.605 143.210 ;
      RECT 64.060 136.930 64.380 140.330 ;
      RECT 72.510 134.530 72.830 140.330 ;
      RECT 74.975 141.015 82.975 141.305 ;
      RECT 78.815 141.015 79.135 143.210 ;
      RECT 74.590 136.930 74.910 140.330 ;
      RECT 83.040 134.530 83.360 140.330 ;
      RECT 1.265 130.835 9.265 131.125 ;
      RECT 5.105 130.835 5.425 133.030 ;
      RECT 0.880 126.750 1.200 130.150 ;
      RECT 9.330 125.550 9.650 130.150 ;
      RECT 11.795 130.835 19.795 131.125 ;
      RECT 15.635 130.835 15.955 133.030 ;
      RECT 11.410 126.750 11.730 130.150 ;
      RECT 19.860 125.550 20.180 130.150 ;
      RECT 22.325 130.835 30.325 131.125 ;
      RECT 26.165 130.835 26.485 133.030 ;
      RECT 21.940 126.750 22.260 130.150 ;
      RECT 30.390 125.550 30.710 130.150 ;
      RECT 32.855 130.835 40.855 131.125 ;
      RECT 36.695 130.835 37.015 133.030 ;
      RECT 32.470 126.750 32.790 130.150 ;
      RECT 40.920 125.550 41.240 130.150 ;
      RECT 43.385 130.835 51.385 131.125 ;
      RECT 47.225 130.835 47.545 133.030 ;
      RECT 43.000 126.750 43.320 130.150 ;
      RECT 51.450 125.550 51.770 130.150 ;
      RECT 53.915 130.835 61.915 131.125 ;
      RECT 57.755 130.835 58.075 133.030 ;
      RECT 53.530 126.750 53.850 130.150 ;
      RECT 61.980 125.550 62.300 130.150 ;
      RECT 64.445 130.835 72.445 131.125 ;
      RECT 68.285 130.835 68.605 133.030 ;
      RECT 64.060 126.750 64.380 130.150 ;
      RECT 72.510 124.350 72.830 130.150 ;
      RECT 74.975 130.835 82.975 131.125 ;
      RECT 78.815 130.835 79.135 133.030 ;
      RECT 74.590 126.750 74.910 130.150 ;
      RECT 83.040 124.350 83.360 130.150 ;
      RECT 1.265 120.655 9.265 120.945 ;
      RECT 5.105 120.655 5.425 122.850 ;
      RECT 0.880 116.570 1.200 119.970 ;
      RECT 9.330 115.370 9.650 119.970 ;
      RECT 11.795 120.655 19.795 120.945 ;
      RECT 15.635 120.655 15.955 122.850 ;
      RECT 11.410 116.570 11.730 119.970 ;
      RECT 19.860 115.370 20.180 119.970 ;
      RECT 22.325 120.655 30.325 120.945 ;
      RECT 26.165 120.655 26.485 122.850 ;
      RECT 21.940 116.570 22.260 119.970 ;
      RECT 30.390 115.370 30.710 119.970 ;
      RECT 32.855 120.655 40.855 120.945 ;
      RECT 36.695 120.655 37.015 122.850 ;
      RECT 32.470 116.570 32.790 119.970 ;
      RECT 40.920 115.370 41.240 119.970 ;
      RECT 43.385 120.655 51.385 120.945 ;
      RECT 47.225 120.655 47.545 122.850 ;
      RECT 43.000 116.570 43.320 119.970 ;
      RECT 51.450 115.370 51.770 119.970 ;
      RECT 53.915 120.655 61.915 120.945 ;
      RECT 57.755 120.655 58.075 122.850 ;
      RECT 53.530 116.570 53.850 119.970 ;
      RECT 61.980 115.370 62.300 119.970 ;
      RECT 64.445 120.655 72.445 120.945 ;
      RECT 68.285 120.655 68.605 122.850 ;
      RECT 64.060 116.570 64.380 119.970 ;
      RECT 72.510 114.170 72.830 119.970 ;
      RECT 74.975 120.655 82.975 120.945 ;
      RECT 78.815 120.655 79.135 122.850 ;
      RECT 74.590 116.570 74.910 119.970 ;
      RECT 83.040 114.170 83.360 119.970 ;
      RECT 0.780 107.655 4.780 107.945 ;
      RECT 2.620 96.905 2.940 97.195 ;
      RECT 2.620 107.655 2.940 110.270 ;
      RECT 0.320 95.990 0.640 107.350 ;
      RECT 4.920 94.790 5.240 107.350 ;
      RECT 2.620 95.990 2.940 97.195 ;
      RECT 6.340 107.655 10.340 107.945 ;
      RECT 8.180 96.905 8.500 97.195 ;
      RECT 8.180 107.655 8.500 110.270 ;
      RECT 5.880 95.990 6.200 107.350 ;
      RECT 10.480 94.790 10.800 107.350 ;
      RECT 8.180 95.990 8.500 97.195 ;
      RECT 11.900 107.655 15.900 107.945 ;
      RECT 13.740 96.905 14.060 97.195 ;
      RECT 13.740 107.655 14.060 110.270 ;
      RECT 11.440 95.990 11.760 107.350 ;
      RECT 16.040 94.790 16.360 107.350 ;
      RECT 13.740 95.990 14.060 97.195 ;
      RECT 17.460 107.655 21.460 107.945 ;
      RECT 19.300 96.905 19.620 97.195 ;
      RECT 19.300 107.655 19.620 111.470 ;
      RECT 17.000 95.990 17.320 107.350 ;
      RECT 21.600 93.590 21.920 107.350 ;
      RECT 19.300 95.990 19.620 97.195 ;
      RECT 23.020 107.655 27.020 107.945 ;
      RECT 24.860 96.905 25.180 97.195 ;
      RECT 24.860 107.655 25.180 111.470 ;
      RECT 22.560 95.990 22.880 107.350 ;
      RECT 27.160 93.590 27.480 107.350 ;
      RECT 24.860 95.990 25.180 97.195 ;
      RECT 28.580 107.655 32.580 107.945 ;
      RECT 30.420 96.905 30.740 97.195 ;
      RECT 30.420 107.655 30.740 111.470 ;
      RECT 28.120 95.990 28.440 107.350 ;
      RECT 32.720 93.590 33.040 107.350 ;
      RECT 30.420 95.990 30.740 97.195 ;
      RECT 34.140 107.655 38.140 107.945 ;
      RECT 35.980 96.905 36.300 97.195 ;
      RECT 35.980 107.655 36.300 110.270 ;
      RECT 33.680 95.990 34.000 107.350 ;
      RECT 38.280 92.390 38.600 107.350 ;
      RECT 35.980 95.990 36.300 97.195 ;
      RECT 39.700 107.655 43.700 107.945 ;
      RECT 41.540 96.905 41.860 97.195 ;
      RECT 41.540 107.655 41.860 110.270 ;
      RECT 39.240 95.990 39.560 107.350 ;
      RECT 43.840 92.390 44.160 107.350 ;
      RECT 41.540 95.990 41.860 97.195 ;
      RECT 45.260 107.655 49.260 107.945 ;
      RECT 47.100 96.905 47.420 97.195 ;
      RECT 47.100 107.655 47.420 110.270 ;
      RECT 44.800 95.990 45.120 107.350 ;
      RECT 49.400 92.390 49.720 107.350 ;
      RECT 47.100 95.990 47.420 97.195 ;
      RECT 50.820 107.655 54.820 107.945 ;
      RECT 52.660 96.905 52.980 97.195 ;
      RECT 52.660 107.655 52.980 111.470 ;
      RECT 50.360 95.990 50.680 107.350 ;
      RECT 54.960 91.190 55.280 107.350 ;
      RECT 52.660 95.990 52.980 97.195 ;
      RECT 56.380 107.655 60.380 107.945 ;
      RECT 58.220 96.905 58.540 97.195 ;
      RECT 58.220 107.655 58.540 111.470 ;
      RECT 55.920 95.990 56.240 107.350 ;
      RECT 60.520 91.190 60.840 107.350 ;
      RECT 58.220 95.990 58.540 97.195 ;
      RECT 61.940 107.655 65.940 107.945 ;
      RECT 63.780 96.905 64.100 97.195 ;
      RECT 63.780 107.655 64.100 111.470 ;
      RECT 61.480 95.990 61.800 107.350 ;
      RECT 66.080 91.190 66.400 107.350 ;
      RECT 63.780 95.990 64.100 97.195 ;
      RECT 67.985 108.075 75.985 108.365 ;
      RECT 71.825 108.075 72.145 112.670 ;
      RECT 67.600 89.990 67.920 107.350 ;
      RECT 76.050 91.190 76.370 107.350 ;
      RECT 78.515 108.075 86.515 108.365 ;
      RECT 82.355 108.075 82.675 112.670 ;
      RECT 78.130 89.990 78.450 107.350 ;
      RECT 86.580 92.390 86.900 107.350 ;
      RECT 1.265 86.295 9.265 86.585 ;
      RECT 5.105 86.295 5.425 88.490 ;
      RECT 0.880 74.210 1.200 85.570 ;
      RECT 9.330 73.010 9.650 85.570 ;
      RECT 11.795 86.295 19.795 86.585 ;
      RECT 15.635 86.295 15.955 88.490 ;
      RECT 11.410 74.210 11.730 85.570 ;
      RECT 19.860 73.010 20.180 85.570 ;
      RECT 22.325 86.295 30.325 86.585 ;
      RECT 26.165 86.295 26.485 88.490 ;
      RECT 21.940 74.210 22.260 85.570 ;
      RECT 30.390 73.010 30.710 85.570 ;
      RECT 32.855 86.295 40.855 86.585 ;
      RECT 36.695 86.295 37.015 88.490 ;
      RECT 32.470 74.210 32.790 85.570 ;
      RECT 40.920 73.010 41.240 85.570 ;
      RECT 42.900 76.295 50.900 76.585 ;
      RECT 46.740 75.125 47.060 75.415 ;
      RECT 46.740 76.295 47.060 88.490 ;
      RECT 42.440 71.810 42.760 76.100 ;
      RECT 51.040 73.010 51.360 76.100 ;
      RECT 46.740 71.810 47.060 75.415 ;
      RECT 1.265 68.935 17.265 69.225 ;
      RECT 1.340 65.765 17.190 66.055 ;
      RECT 9.105 68.935 9.425 70.310 ;
      RECT 0.880 64.170 1.200 68.250 ;
      RECT 17.330 62.970 17.650 68.250 ;
      RECT 9.105 61.770 9.425 66.055 ;
      RECT 19.795 68.935 35.795 69.225 ;
      RECT 19.870 65.765 35.720 66.055 ;
      RECT 27.635 68.935 27.955 70.310 ;
      RECT 19.410 64.170 19.730 68.250 ;
      RECT 35.860 62.970 36.180 68.250 ;
      RECT 27.635 61.770 27.955 66.055 ;
      RECT 38.325 68.935 54.325 69.225 ;
      RECT 38.400 65.765 54.250 66.055 ;
      RECT 46.165 68.935 46.485 70.310 ;
      RECT 37.940 64.170 38.260 68.250 ;
      RECT 54.390 62.970 54.710 68.250 ;
      RECT 46.165 61.770 46.485 66.055 ;
      RECT 56.855 68.935 72.855 69.225 ;
      RECT 56.930 65.765 72.780 66.055 ;
      RECT 64.695 68.935 65.015 70.310 ;
      RECT 56.470 64.170 56.790 68.250 ;
      RECT 72.920 60.570 73.240 68.250 ;
      RECT 64.695 59.370 65.015 66.055 ;
      RECT 1.265 46.840 17.265 47.130 ;
      RECT 1.340 43.670 17.190 43.960 ;
      RECT 9.105 46.840 9.425 55.470 ;
      RECT 0.880 42.075 1.200 46.155 ;
      RECT 17.330 40.875 17.650 46.155 ;
      RECT 9.105 39.675 9.425 43.960 ;
      RECT 19.795 46.840 35.795 47.130 ;
      RECT 19.870 43.670 35.720 43.960 ;
      RECT 27.635 46.840 27.955 55.470 ;
      RECT 19.410 42.075 19.730 46.155 ;
      RECT 35.860 40.875 36.180 46.155 ;
      RECT 27.635 39.675 27.955 43.960 ;
      RECT 37.840 54.420 45.840 54.710 ;
      RECT 41.680 43.670 42.000 43.960 ;
      RECT 41.680 54.420 42.000 56.670 ;
      RECT 37.380 38.475 37.700 54.115 ;
      RECT 45.980 40.875 46.300 54.115 ;
      RECT 41.680 38.475 42.000 43.960 ;
      RECT 47.400 54.420 55.400 54.710 ;
      RECT 51.240 43.670 51.560 43.960 ;
      RECT 51.240 54.420 51.560 56.670 ;
      RECT 46.940 38.475 47.260 54.115 ;
      RECT 55.540 40.875 55.860 54.115 ;
      RECT 51.240 38.475 51.560 43.960 ;
      RECT 56.960 54.420 64.960 54.710 ;
      RECT 60.800 43.670 61.120 43.960 ;
      RECT 60.800 54.420 61.120 56.670 ;
      RECT 56.500 38.475 56.820 54.115 ;
      RECT 65.100 37.275 65.420 54.115 ;
      RECT 60.800 38.475 61.120 43.960 ;
      RECT 66.520 54.420 74.520 54.710 ;
      RECT 70.360 43.670 70.680 43.960 ;
      RECT 70.360 54.420 70.680 56.670 ;
      RECT 66.060 38.475 66.380 54.115 ;
      RECT 74.660 37.275 74.980 54.115 ;
      RECT 70.360 38.475 70.680 43.960 ;
      RECT 76.080 54.420 80.080 54.710 ;
      RECT 77.920 43.670 78.240 43.960 ;
      RECT 77.920 54.420 78.240 57.870 ;
      RECT 75.620 38.475 75.940 54.115 ;
      RECT 80.220 39.675 80.540 54.115 ;
      RECT 77.920 38.475 78.240 43.960 ;
      RECT 81.640 54.420 85.640 54.710 ;
      RECT 83.480 43.670 83.800 43.960 ;
      RECT 83.480 54.420 83.800 57.870 ;
      RECT 81.180 38.475 81.500 54.115 ;
      RECT 85.780 39.675 86.100 54.115 ;
      RECT 83.480 38.475 83.800 43.960 ;
      RECT 0.780 33.525 4.780 33.815 ;
      RECT 2.620 22.775 2.940 23.065 ;
      RECT 2.620 33.525 2.940 34.575 ;
      RECT 0.320 21.180 0.640 33.220 ;
      RECT 4.920 19.980 5.240 33.220 ;
      RECT 2.620 21.180 2.940 23.065 ;
      RECT 6.340 33.525 10.340 33.815 ;
      RECT 8.180 22.775 8.500 23.065 ;
      RECT 8.180 33.525 8.500 34.575 ;
      RECT 5.880 21.180 6.200 33.220 ;
      RECT 10.480 19.980 10.800 33.220 ;
      RECT 8.180 21.180 8.500 23.065 ;
      RECT 12.385 25.945 28.385 26.235 ;
      RECT 12.460 22.775 28.310 23.065 ;
      RECT 20.225 25.945 20.545 35.775 ;
      RECT 12.000 18.780 12.320 25.260 ;
      RECT 28.450 17.580 28.770 25.260 ;
      RECT 20.225 16.380 20.545 23.065 ;
      RECT 30.915 25.945 46.915 26.235 ;
      RECT 30.990 22.775 46.840 23.065 ;
      RECT 38.755 25.945 39.075 35.775 ;
      RECT 30.530 18.780 30.850 25.260 ;
      RECT 46.980 17.580 47.300 25.260 ;
      RECT 38.755 16.380 39.075 23.065 ;
      RECT 89.640 12.230 89.960 63.290 ;
      RECT 90.840 40.875 91.160 60.890 ;
      RECT 92.040 122.530 92.360 163.815 ;
      RECT 93.240 42.075 93.560 125.870 ;
      RECT 94.440 94.790 94.760 187.765 ;
      RECT 95.640 93.590 95.960 187.165 ;
      RECT 100.440 91.190 100.760 112.670 ;
      RECT 101.640 74.210 101.960 134.850 ;
      RECT 102.840 18.780 103.160 114.490 ;
      RECT 104.040 135.730 104.360 188.365 ;
      RECT 107.640 17.580 107.960 155.210 ;
    LAYER met2 ;
      RECT 1.135 188.045 46.335 188.365 ;
      RECT 1.135 187.445 46.335 187.765 ;
      RECT 1.135 186.845 46.335 187.165 ;
      RECT 1.135 195.735 46.335 196.055 ;
      RECT 1.135 196.335 46.335 196.655 ;
      RECT 1.135 196.935 46.335 197.255 ;
      RECT 119.180 0.000 119.550 0.370 ;
      RECT 117.600 12.205 117.970 12.575 ;
      RECT 117.600 12.205 117.970 12.575 ;
      RECT 119.180 0.000 119.550 0.370 ;
      RECT 17.170 62.970 89.960 63.290 ;
      RECT 77.760 57.550 89.960 57.870 ;
      RECT 64.940 37.275 89.960 37.595 ;
      RECT 2.460 34.255 89.960 34.575 ;
      RECT 89.640 12.205 117.970 12.575 ;
      RECT 72.760 60.570 91.160 60.890 ;
      RECT 41.520 56.350 91.160 56.670 ;
      RECT 17.170 40.875 91.160 41.195 ;
      RECT 16.760 163.495 92.360 163.815 ;
      RECT 4.945 153.070 92.360 153.390 ;
      RECT 9.170 145.910 92.360 146.230 ;
      RECT 4.945 142.890 92.360 143.210 ;
      RECT 4.945 132.710 92.360 133.030 ;
      RECT 4.945 122.530 92.360 122.850 ;
      RECT 9.170 125.550 93.560 125.870 ;
      RECT 0.720 64.170 93.560 64.490 ;
      RECT 0.720 42.075 93.560 42.395 ;
      RECT 1.135 187.445 94.760 187.765 ;
      RECT 2.460 109.950 94.760 110.270 ;
      RECT 4.760 94.790 94.760 95.110 ;
      RECT 1.135 186.845 95.960 187.165 ;
      RECT 19.140 111.150 95.960 111.470 ;
      RECT 21.440 93.590 95.960 93.910 ;
      RECT 8.460 183.890 97.160 184.210 ;
      RECT 16.760 178.305 97.160 178.625 ;
      RECT 8.460 176.485 97.160 176.805 ;
      RECT 16.760 170.900 97.160 171.220 ;
      RECT 8.460 169.080 97.160 169.400 ;
      RECT 8.460 160.475 97.160 160.795 ;
      RECT 1.135 196.335 98.360 196.655 ;
      RECT 1.135 195.735 99.560 196.055 ;
      RECT 71.665 112.350 100.760 112.670 ;
      RECT 54.800 91.190 100.760 91.510 ;
      RECT 72.350 134.530 101.960 134.850 ;
      RECT 0.720 74.210 101.960 74.530 ;
      RECT 72.350 114.170 103.160 114.490 ;
      RECT 11.840 18.780 103.160 19.100 ;
      RECT 1.135 188.045 104.360 188.365 ;
      RECT 51.290 144.710 104.360 145.030 ;
      RECT 9.170 135.730 104.360 136.050 ;
      RECT 87.000 162.295 105.560 162.615 ;
      RECT 4.945 88.170 105.560 88.490 ;
      RECT 9.170 73.010 105.560 73.330 ;
      RECT 1.135 196.935 106.760 197.255 ;
      RECT 0.720 147.110 106.760 147.430 ;
      RECT 0.720 136.930 106.760 137.250 ;
      RECT 0.720 126.750 106.760 127.070 ;
      RECT 0.720 116.570 106.760 116.890 ;
      RECT 67.440 89.990 106.760 90.310 ;
      RECT 16.760 154.890 107.960 155.210 ;
      RECT 8.945 69.990 107.960 70.310 ;
      RECT 8.945 55.150 107.960 55.470 ;
      RECT 20.065 35.455 107.960 35.775 ;
      RECT 28.290 17.580 107.960 17.900 ;
      RECT 0.160 179.505 109.160 179.825 ;
      RECT 0.160 172.100 109.160 172.420 ;
      RECT 0.160 164.695 109.160 165.015 ;
      RECT 0.160 156.090 109.160 156.410 ;
      RECT 0.160 95.990 109.160 96.310 ;
      RECT 42.280 71.810 109.160 72.130 ;
      RECT 37.220 38.475 109.160 38.795 ;
      RECT 0.160 21.180 109.160 21.500 ;
      RECT 46.980 191.890 109.160 192.210 ;
      RECT 72.350 124.350 110.360 124.670 ;
      RECT 9.170 115.370 110.360 115.690 ;
      RECT 64.535 59.370 110.360 59.690 ;
      RECT 8.945 39.675 110.360 39.995 ;
      RECT 4.760 19.980 110.360 20.300 ;
      RECT 110.040 0.000 119.550 0.370 ;
      RECT 38.120 92.390 111.560 92.710 ;
      RECT 8.945 61.770 111.560 62.090 ;
      RECT 20.065 16.380 111.560 16.700 ;
    LAYER met3 ;
      RECT 119.550 0.000 132.330 12.780 ;
      RECT 119.180 0.000 119.550 0.370 ;
      RECT 117.600 12.200 118.350 12.580 ;
    LAYER met4 ;
      RECT 119.775 0.225 132.105 12.555 ;
      RECT 117.995 12.225 120.105 12.555 ;
  END
END vdba

END LIBRARY
