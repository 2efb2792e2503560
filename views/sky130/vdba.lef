VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO vdba
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN vdba 0 0 ;
  SIZE 305.440 BY 142.720 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 278.060 46.710 278.380 141.585 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 280.460 20.270 280.780 136.540 ;
    END
  END vss
  PIN ibias
    DIRECTION INOUT ;
    PORT
      LAYER met1 ;
        RECT 268.460 119.615 268.780 128.540 ;
    END
  END ibias
  PIN p
    DIRECTION INOUT ;
    PORT
      LAYER met1 ;
        RECT 270.860 140.065 271.180 140.385 ;
    END
  END p
  PIN n
    DIRECTION INOUT ;
    PORT
      LAYER met1 ;
        RECT 269.660 140.665 269.980 140.985 ;
    END
  END n
  PIN z
    DIRECTION INOUT ;
    PORT
      LAYER met1 ;
        RECT 282.860 23.870 283.180 49.430 ;
    END
  END z
  PIN w
    DIRECTION INOUT ;
    PORT
      LAYER met1 ;
        RECT 281.660 0.025 281.980 85.590 ;
    END
  END w
  PIN vcm
    DIRECTION INOUT ;
    PORT
      LAYER met1 ;
        RECT 276.860 44.310 277.180 114.350 ;
    END
  END vcm
  OBS
    LAYER li1 ;
      RECT 1.375 133.400 1.705 138.150 ;
      RECT 2.825 133.400 3.155 138.150 ;
      RECT 1.765 138.495 2.765 139.445 ;
      RECT 5.035 133.400 5.365 138.150 ;
      RECT 6.485 133.400 6.815 138.150 ;
      RECT 5.425 138.495 6.425 139.445 ;
      RECT 8.695 133.400 9.025 138.150 ;
      RECT 10.145 133.400 10.475 138.150 ;
      RECT 9.085 138.495 10.085 139.445 ;
      RECT 12.355 133.400 12.685 138.150 ;
      RECT 13.805 133.400 14.135 138.150 ;
      RECT 12.745 138.495 13.745 139.445 ;
      RECT 16.015 133.400 16.345 138.150 ;
      RECT 17.465 133.400 17.795 138.150 ;
      RECT 16.405 138.495 17.405 139.445 ;
      RECT 19.675 133.400 20.005 138.150 ;
      RECT 21.125 133.400 21.455 138.150 ;
      RECT 20.065 138.495 21.065 139.445 ;
      RECT 23.335 133.400 23.665 138.150 ;
      RECT 24.785 133.400 25.115 138.150 ;
      RECT 23.725 138.495 24.725 139.445 ;
      RECT 26.995 133.400 27.325 138.150 ;
      RECT 28.445 133.400 28.775 138.150 ;
      RECT 27.385 138.495 28.385 139.445 ;
      RECT 30.655 133.400 30.985 138.150 ;
      RECT 32.105 133.400 32.435 138.150 ;
      RECT 31.045 138.495 32.045 139.445 ;
      RECT 34.315 133.400 34.645 138.150 ;
      RECT 35.765 133.400 36.095 138.150 ;
      RECT 34.705 138.495 35.705 139.445 ;
      RECT 0.125 130.165 37.345 130.575 ;
      RECT 0.125 142.185 37.345 142.595 ;
      RECT 0.125 130.575 0.535 142.185 ;
      RECT 36.935 130.575 37.345 142.185 ;
      RECT 0.315 125.515 0.645 127.205 ;
      RECT 16.915 125.515 17.245 127.205 ;
      RECT 0.780 127.470 16.780 127.800 ;
      RECT 0.455 124.720 17.105 125.050 ;
      RECT 17.875 125.515 18.205 127.205 ;
      RECT 34.475 125.515 34.805 127.205 ;
      RECT 18.340 127.470 34.340 127.800 ;
      RECT 18.015 124.720 34.665 125.050 ;
      RECT 35.435 125.515 35.765 127.205 ;
      RECT 52.035 125.515 52.365 127.205 ;
      RECT 35.900 127.470 51.900 127.800 ;
      RECT 35.575 124.720 52.225 125.050 ;
      RECT 52.995 125.515 53.325 127.205 ;
      RECT 69.595 125.515 69.925 127.205 ;
      RECT 53.460 127.470 69.460 127.800 ;
      RECT 53.135 124.720 69.785 125.050 ;
      RECT 70.555 125.515 70.885 127.205 ;
      RECT 87.155 125.515 87.485 127.205 ;
      RECT 71.020 127.470 87.020 127.800 ;
      RECT 70.695 124.720 87.345 125.050 ;
      RECT 88.115 125.515 88.445 127.205 ;
      RECT 104.715 125.515 105.045 127.205 ;
      RECT 88.580 127.470 104.580 127.800 ;
      RECT 88.255 124.720 104.905 125.050 ;
      RECT 105.675 125.515 106.005 127.205 ;
      RECT 122.275 125.515 122.605 127.205 ;
      RECT 106.140 127.470 122.140 127.800 ;
      RECT 105.815 124.720 122.465 125.050 ;
      RECT 123.235 125.515 123.565 127.205 ;
      RECT 139.835 125.515 140.165 127.205 ;
      RECT 123.700 127.470 139.700 127.800 ;
      RECT 123.375 124.720 140.025 125.050 ;
      RECT 140.795 125.515 141.125 127.205 ;
      RECT 157.395 125.515 157.725 127.205 ;
      RECT 141.260 127.470 157.260 127.800 ;
      RECT 140.935 124.720 157.585 125.050 ;
      RECT 158.355 125.515 158.685 127.205 ;
      RECT 174.955 125.515 175.285 127.205 ;
      RECT 158.820 127.470 174.820 127.800 ;
      RECT 158.495 124.720 175.145 125.050 ;
      RECT 175.915 125.515 176.245 127.205 ;
      RECT 192.515 125.515 192.845 127.205 ;
      RECT 176.380 127.470 192.380 127.800 ;
      RECT 176.055 124.720 192.705 125.050 ;
      RECT 193.475 125.515 193.805 127.205 ;
      RECT 210.075 125.515 210.405 127.205 ;
      RECT 193.940 127.470 209.940 127.800 ;
      RECT 193.615 124.720 210.265 125.050 ;
      RECT 211.035 125.515 211.365 127.205 ;
      RECT 227.635 125.515 227.965 127.205 ;
      RECT 211.500 127.470 227.500 127.800 ;
      RECT 211.175 124.720 227.825 125.050 ;
      RECT 228.595 125.515 228.925 127.205 ;
      RECT 245.195 125.515 245.525 127.205 ;
      RECT 229.060 127.470 245.060 127.800 ;
      RECT 228.735 124.720 245.385 125.050 ;
      RECT 0.315 116.910 0.645 118.600 ;
      RECT 16.915 116.910 17.245 118.600 ;
      RECT 0.780 118.865 16.780 119.195 ;
      RECT 0.455 116.115 17.105 116.445 ;
      RECT 17.875 116.910 18.205 118.600 ;
      RECT 34.475 116.910 34.805 118.600 ;
      RECT 18.340 118.865 34.340 119.195 ;
      RECT 18.015 116.115 34.665 116.445 ;
      RECT 35.435 116.910 35.765 118.600 ;
      RECT 52.035 116.910 52.365 118.600 ;
      RECT 35.900 118.865 51.900 119.195 ;
      RECT 35.575 116.115 52.225 116.445 ;
      RECT 52.995 116.910 53.325 118.600 ;
      RECT 69.595 116.910 69.925 118.600 ;
      RECT 53.460 118.865 69.460 119.195 ;
      RECT 53.135 116.115 69.785 116.445 ;
      RECT 0.875 103.710 1.205 108.460 ;
      RECT 17.325 103.710 17.655 108.460 ;
      RECT 1.265 108.805 17.265 109.755 ;
      RECT 19.405 103.710 19.735 108.460 ;
      RECT 35.855 103.710 36.185 108.460 ;
      RECT 19.795 108.805 35.795 109.755 ;
      RECT 37.935 103.710 38.265 108.460 ;
      RECT 54.385 103.710 54.715 108.460 ;
      RECT 38.325 108.805 54.325 109.755 ;
      RECT 56.465 103.710 56.795 108.460 ;
      RECT 72.915 103.710 73.245 108.460 ;
      RECT 56.855 108.805 72.855 109.755 ;
      RECT 74.995 103.710 75.325 108.460 ;
      RECT 91.445 103.710 91.775 108.460 ;
      RECT 75.385 108.805 91.385 109.755 ;
      RECT 93.525 103.710 93.855 108.460 ;
      RECT 109.975 103.710 110.305 108.460 ;
      RECT 93.915 108.805 109.915 109.755 ;
      RECT 112.055 103.710 112.385 108.460 ;
      RECT 128.505 103.710 128.835 108.460 ;
      RECT 112.445 108.805 128.445 109.755 ;
      RECT 130.585 103.710 130.915 108.460 ;
      RECT 147.035 103.710 147.365 108.460 ;
      RECT 130.975 108.805 146.975 109.755 ;
      RECT 149.115 103.710 149.445 108.460 ;
      RECT 165.565 103.710 165.895 108.460 ;
      RECT 149.505 108.805 165.505 109.755 ;
      RECT 167.645 103.710 167.975 108.460 ;
      RECT 184.095 103.710 184.425 108.460 ;
      RECT 168.035 108.805 184.035 109.755 ;
      RECT 186.175 103.710 186.505 108.460 ;
      RECT 202.625 103.710 202.955 108.460 ;
      RECT 186.565 108.805 202.565 109.755 ;
      RECT 204.705 103.710 205.035 108.460 ;
      RECT 221.155 103.710 221.485 108.460 ;
      RECT 205.095 108.805 221.095 109.755 ;
      RECT 223.235 103.710 223.565 108.460 ;
      RECT 239.685 103.710 240.015 108.460 ;
      RECT 223.625 108.805 239.625 109.755 ;
      RECT 241.765 103.710 242.095 108.460 ;
      RECT 258.215 103.710 258.545 108.460 ;
      RECT 242.155 108.805 258.155 109.755 ;
      RECT 0.875 90.530 1.205 95.280 ;
      RECT 17.325 90.530 17.655 95.280 ;
      RECT 1.265 95.625 17.265 96.575 ;
      RECT 19.405 90.530 19.735 95.280 ;
      RECT 35.855 90.530 36.185 95.280 ;
      RECT 19.795 95.625 35.795 96.575 ;
      RECT 37.935 90.530 38.265 95.280 ;
      RECT 54.385 90.530 54.715 95.280 ;
      RECT 38.325 95.625 54.325 96.575 ;
      RECT 56.465 90.530 56.795 95.280 ;
      RECT 72.915 90.530 73.245 95.280 ;
      RECT 56.855 95.625 72.855 96.575 ;
      RECT 74.995 90.530 75.325 95.280 ;
      RECT 91.445 90.530 91.775 95.280 ;
      RECT 75.385 95.625 91.385 96.575 ;
      RECT 93.525 90.530 93.855 95.280 ;
      RECT 109.975 90.530 110.305 95.280 ;
      RECT 93.915 95.625 109.915 96.575 ;
      RECT 112.055 90.530 112.385 95.280 ;
      RECT 128.505 90.530 128.835 95.280 ;
      RECT 112.445 95.625 128.445 96.575 ;
      RECT 130.585 90.530 130.915 95.280 ;
      RECT 147.035 90.530 147.365 95.280 ;
      RECT 130.975 95.625 146.975 96.575 ;
      RECT 149.115 90.530 149.445 95.280 ;
      RECT 165.565 90.530 165.895 95.280 ;
      RECT 149.505 95.625 165.505 96.575 ;
      RECT 167.645 90.530 167.975 95.280 ;
      RECT 184.095 90.530 184.425 95.280 ;
      RECT 168.035 95.625 184.035 96.575 ;
      RECT 186.175 90.530 186.505 95.280 ;
      RECT 202.625 90.530 202.955 95.280 ;
      RECT 186.565 95.625 202.565 96.575 ;
      RECT 204.705 90.530 205.035 95.280 ;
      RECT 221.155 90.530 221.485 95.280 ;
      RECT 205.095 95.625 221.095 96.575 ;
      RECT 223.235 90.530 223.565 95.280 ;
      RECT 239.685 90.530 240.015 95.280 ;
      RECT 223.625 95.625 239.625 96.575 ;
      RECT 241.765 90.530 242.095 95.280 ;
      RECT 258.215 90.530 258.545 95.280 ;
      RECT 242.155 95.625 258.155 96.575 ;
      RECT 0.875 76.150 1.205 80.900 ;
      RECT 17.325 76.150 17.655 80.900 ;
      RECT 1.265 81.245 17.265 82.195 ;
      RECT 19.405 76.150 19.735 80.900 ;
      RECT 35.855 76.150 36.185 80.900 ;
      RECT 19.795 81.245 35.795 82.195 ;
      RECT 37.935 76.150 38.265 80.900 ;
      RECT 54.385 76.150 54.715 80.900 ;
      RECT 38.325 81.245 54.325 82.195 ;
      RECT 56.465 76.150 56.795 80.900 ;
      RECT 72.915 76.150 73.245 80.900 ;
      RECT 56.855 81.245 72.855 82.195 ;
      RECT 74.995 76.150 75.325 80.900 ;
      RECT 91.445 76.150 91.775 80.900 ;
      RECT 75.385 81.245 91.385 82.195 ;
      RECT 93.525 76.150 93.855 80.900 ;
      RECT 109.975 76.150 110.305 80.900 ;
      RECT 93.915 81.245 109.915 82.195 ;
      RECT 0.315 54.320 0.645 64.170 ;
      RECT 4.915 54.320 5.245 64.170 ;
      RECT 0.780 64.355 4.780 64.685 ;
      RECT 0.405 53.605 5.155 53.935 ;
      RECT 5.875 54.320 6.205 64.170 ;
      RECT 10.475 54.320 10.805 64.170 ;
      RECT 6.340 64.355 10.340 64.685 ;
      RECT 5.965 53.605 10.715 53.935 ;
      RECT 11.435 54.320 11.765 64.170 ;
      RECT 16.035 54.320 16.365 64.170 ;
      RECT 11.900 64.355 15.900 64.685 ;
      RECT 11.525 53.605 16.275 53.935 ;
      RECT 16.995 54.320 17.325 64.170 ;
      RECT 21.595 54.320 21.925 64.170 ;
      RECT 17.460 64.355 21.460 64.685 ;
      RECT 17.085 53.605 21.835 53.935 ;
      RECT 22.555 54.320 22.885 64.170 ;
      RECT 27.155 54.320 27.485 64.170 ;
      RECT 23.020 64.355 27.020 64.685 ;
      RECT 22.645 53.605 27.395 53.935 ;
      RECT 28.115 54.320 28.445 64.170 ;
      RECT 32.715 54.320 33.045 64.170 ;
      RECT 28.580 64.355 32.580 64.685 ;
      RECT 28.205 53.605 32.955 53.935 ;
      RECT 33.675 54.320 34.005 64.170 ;
      RECT 38.275 54.320 38.605 64.170 ;
      RECT 34.140 64.355 38.140 64.685 ;
      RECT 33.765 53.605 38.515 53.935 ;
      RECT 39.235 54.320 39.565 64.170 ;
      RECT 43.835 54.320 44.165 64.170 ;
      RECT 39.700 64.355 43.700 64.685 ;
      RECT 39.325 53.605 44.075 53.935 ;
      RECT 44.795 54.320 45.125 64.170 ;
      RECT 49.395 54.320 49.725 64.170 ;
      RECT 45.260 64.355 49.260 64.685 ;
      RECT 44.885 53.605 49.635 53.935 ;
      RECT 50.355 54.320 50.685 64.170 ;
      RECT 54.955 54.320 55.285 64.170 ;
      RECT 50.820 64.355 54.820 64.685 ;
      RECT 50.445 53.605 55.195 53.935 ;
      RECT 55.915 54.320 56.245 64.170 ;
      RECT 60.515 54.320 60.845 64.170 ;
      RECT 56.380 64.355 60.380 64.685 ;
      RECT 56.005 53.605 60.755 53.935 ;
      RECT 61.475 54.320 61.805 64.170 ;
      RECT 66.075 54.320 66.405 64.170 ;
      RECT 61.940 64.355 65.940 64.685 ;
      RECT 61.565 53.605 66.315 53.935 ;
      RECT 67.595 54.320 67.925 64.170 ;
      RECT 72.045 54.320 72.375 64.170 ;
      RECT 67.985 64.465 71.985 65.415 ;
      RECT 74.125 54.320 74.455 64.170 ;
      RECT 78.575 54.320 78.905 64.170 ;
      RECT 74.515 64.465 78.515 65.415 ;
      RECT 80.655 54.320 80.985 64.170 ;
      RECT 89.105 54.320 89.435 64.170 ;
      RECT 81.045 64.465 89.045 65.415 ;
      RECT 91.185 54.320 91.515 64.170 ;
      RECT 99.635 54.320 99.965 64.170 ;
      RECT 91.575 64.465 99.575 65.415 ;
      RECT 101.715 54.320 102.045 64.170 ;
      RECT 110.165 54.320 110.495 64.170 ;
      RECT 102.105 64.465 110.105 65.415 ;
      RECT 112.245 54.320 112.575 64.170 ;
      RECT 120.695 54.320 121.025 64.170 ;
      RECT 112.635 64.465 120.635 65.415 ;
      RECT 122.215 54.410 122.545 55.080 ;
      RECT 130.815 54.410 131.145 55.080 ;
      RECT 122.680 55.355 130.680 55.685 ;
      RECT 122.265 53.605 131.095 53.935 ;
      RECT 0.875 28.560 1.205 38.410 ;
      RECT 9.325 28.560 9.655 38.410 ;
      RECT 1.265 38.705 9.265 39.325 ;
      RECT 1.265 27.845 9.265 28.175 ;
      RECT 11.405 28.560 11.735 38.410 ;
      RECT 19.855 28.560 20.185 38.410 ;
      RECT 11.795 38.705 19.795 39.325 ;
      RECT 11.795 27.845 19.795 28.175 ;
      RECT 21.935 28.560 22.265 38.410 ;
      RECT 30.385 28.560 30.715 38.410 ;
      RECT 22.325 38.705 30.325 39.325 ;
      RECT 22.325 27.845 30.325 28.175 ;
      RECT 32.465 28.560 32.795 38.410 ;
      RECT 40.915 28.560 41.245 38.410 ;
      RECT 32.855 38.705 40.855 39.325 ;
      RECT 32.855 27.845 40.855 28.175 ;
      RECT 42.995 28.560 43.325 38.410 ;
      RECT 51.445 28.560 51.775 38.410 ;
      RECT 43.385 38.705 51.385 39.325 ;
      RECT 43.385 27.845 51.385 28.175 ;
      RECT 53.525 28.560 53.855 38.410 ;
      RECT 61.975 28.560 62.305 38.410 ;
      RECT 53.915 38.705 61.915 39.325 ;
      RECT 53.915 27.845 61.915 28.175 ;
      RECT 64.055 28.560 64.385 38.410 ;
      RECT 72.505 28.560 72.835 38.410 ;
      RECT 64.445 38.705 72.445 39.325 ;
      RECT 64.445 27.845 72.445 28.175 ;
      RECT 74.585 28.560 74.915 38.410 ;
      RECT 83.035 28.560 83.365 38.410 ;
      RECT 74.975 38.705 82.975 39.325 ;
      RECT 74.975 27.845 82.975 28.175 ;
      RECT 85.115 28.560 85.445 38.410 ;
      RECT 93.565 28.560 93.895 38.410 ;
      RECT 85.505 38.705 93.505 39.325 ;
      RECT 85.505 27.845 93.505 28.175 ;
      RECT 95.645 28.560 95.975 38.410 ;
      RECT 104.095 28.560 104.425 38.410 ;
      RECT 96.035 38.705 104.035 39.325 ;
      RECT 96.035 27.845 104.035 28.175 ;
      RECT 105.615 28.560 105.945 38.410 ;
      RECT 114.215 28.560 114.545 38.410 ;
      RECT 106.080 38.595 114.080 38.925 ;
      RECT 105.665 27.845 114.495 28.175 ;
      RECT 115.175 28.560 115.505 38.410 ;
      RECT 123.775 28.560 124.105 38.410 ;
      RECT 115.640 38.595 123.640 38.925 ;
      RECT 115.225 27.845 124.055 28.175 ;
      RECT 124.735 28.560 125.065 38.410 ;
      RECT 133.335 28.560 133.665 38.410 ;
      RECT 125.200 38.595 133.200 38.925 ;
      RECT 124.785 27.845 133.615 28.175 ;
      RECT 134.295 28.560 134.625 38.410 ;
      RECT 142.895 28.560 143.225 38.410 ;
      RECT 134.760 38.595 142.760 38.925 ;
      RECT 134.345 27.845 143.175 28.175 ;
      RECT 143.855 28.560 144.185 38.410 ;
      RECT 148.455 28.560 148.785 38.410 ;
      RECT 144.320 38.595 148.320 38.925 ;
      RECT 143.945 27.845 148.695 28.175 ;
      RECT 149.415 28.560 149.745 38.410 ;
      RECT 154.015 28.560 154.345 38.410 ;
      RECT 149.880 38.595 153.880 38.925 ;
      RECT 149.505 27.845 154.255 28.175 ;
      RECT 154.975 28.560 155.305 38.410 ;
      RECT 159.575 28.560 159.905 38.410 ;
      RECT 155.440 38.595 159.440 38.925 ;
      RECT 155.065 27.845 159.815 28.175 ;
      RECT 160.535 28.560 160.865 38.410 ;
      RECT 165.135 28.560 165.465 38.410 ;
      RECT 161.000 38.595 165.000 38.925 ;
      RECT 160.625 27.845 165.375 28.175 ;
      RECT 166.655 28.560 166.985 38.410 ;
      RECT 175.105 28.560 175.435 38.410 ;
      RECT 167.045 38.705 175.045 39.325 ;
      RECT 167.045 27.845 175.045 28.175 ;
      RECT 177.185 28.560 177.515 38.410 ;
      RECT 185.635 28.560 185.965 38.410 ;
      RECT 177.575 38.705 185.575 39.325 ;
      RECT 177.575 27.845 185.575 28.175 ;
      RECT 187.715 28.560 188.045 38.410 ;
      RECT 196.165 28.560 196.495 38.410 ;
      RECT 188.105 38.705 196.105 39.325 ;
      RECT 188.105 27.845 196.105 28.175 ;
      RECT 198.245 28.560 198.575 38.410 ;
      RECT 206.695 28.560 207.025 38.410 ;
      RECT 198.635 38.705 206.635 39.325 ;
      RECT 198.635 27.845 206.635 28.175 ;
      RECT 208.775 28.560 209.105 38.410 ;
      RECT 217.225 28.560 217.555 38.410 ;
      RECT 209.165 38.705 217.165 39.325 ;
      RECT 209.165 27.845 217.165 28.175 ;
    LAYER met1 ;
      RECT 1.380 133.470 3.150 139.115 ;
      RECT 2.105 138.825 2.425 141.585 ;
      RECT 5.425 138.825 6.425 139.115 ;
      RECT 5.765 138.825 6.085 140.385 ;
      RECT 5.040 132.375 5.360 138.080 ;
      RECT 6.490 131.775 6.810 138.080 ;
      RECT 9.085 138.825 10.085 139.115 ;
      RECT 9.425 138.825 9.745 140.985 ;
      RECT 8.700 132.375 9.020 138.080 ;
      RECT 10.150 131.175 10.470 138.080 ;
      RECT 12.745 138.825 13.745 139.115 ;
      RECT 13.085 138.825 13.405 140.985 ;
      RECT 12.360 132.375 12.680 138.080 ;
      RECT 13.810 131.175 14.130 138.080 ;
      RECT 16.405 138.825 17.405 139.115 ;
      RECT 16.745 138.825 17.065 140.385 ;
      RECT 16.020 132.375 16.340 138.080 ;
      RECT 17.470 131.775 17.790 138.080 ;
      RECT 20.065 138.825 21.065 139.115 ;
      RECT 20.405 138.825 20.725 140.385 ;
      RECT 19.680 132.375 20.000 138.080 ;
      RECT 21.130 131.775 21.450 138.080 ;
      RECT 23.725 138.825 24.725 139.115 ;
      RECT 24.065 138.825 24.385 140.985 ;
      RECT 23.340 132.375 23.660 138.080 ;
      RECT 24.790 131.175 25.110 138.080 ;
      RECT 27.385 138.825 28.385 139.115 ;
      RECT 27.725 138.825 28.045 140.985 ;
      RECT 27.000 132.375 27.320 138.080 ;
      RECT 28.450 131.175 28.770 138.080 ;
      RECT 31.045 138.825 32.045 139.115 ;
      RECT 31.385 138.825 31.705 140.385 ;
      RECT 30.660 132.375 30.980 138.080 ;
      RECT 32.110 131.775 32.430 138.080 ;
      RECT 34.320 133.470 36.090 139.115 ;
      RECT 35.045 138.825 35.365 141.585 ;
      RECT 0.125 130.165 37.345 130.575 ;
      RECT 0.125 142.185 37.345 142.595 ;
      RECT 0.125 130.575 0.535 142.185 ;
      RECT 36.935 130.575 37.345 142.185 ;
      RECT 0.780 127.490 16.780 127.780 ;
      RECT 8.620 124.740 8.940 125.030 ;
      RECT 8.620 127.490 8.940 128.540 ;
      RECT 0.320 123.835 0.640 127.225 ;
      RECT 16.920 122.635 17.240 127.225 ;
      RECT 8.620 123.835 8.940 125.030 ;
      RECT 18.340 127.490 34.340 127.780 ;
      RECT 26.180 124.740 26.500 125.030 ;
      RECT 26.180 127.490 26.500 128.540 ;
      RECT 17.880 123.835 18.200 127.225 ;
      RECT 34.480 122.635 34.800 127.225 ;
      RECT 26.180 123.835 26.500 125.030 ;
      RECT 35.900 127.490 51.900 127.780 ;
      RECT 43.740 124.740 44.060 125.030 ;
      RECT 43.740 127.490 44.060 128.540 ;
      RECT 35.440 123.835 35.760 127.225 ;
      RECT 52.040 122.635 52.360 127.225 ;
      RECT 43.740 123.835 44.060 125.030 ;
      RECT 53.460 127.490 69.460 127.780 ;
      RECT 61.300 124.740 61.620 125.030 ;
      RECT 61.300 127.490 61.620 128.540 ;
      RECT 53.000 123.835 53.320 127.225 ;
      RECT 69.600 122.635 69.920 127.225 ;
      RECT 61.300 123.835 61.620 125.030 ;
      RECT 71.020 127.490 87.020 127.780 ;
      RECT 78.860 124.740 79.180 125.030 ;
      RECT 78.860 127.490 79.180 128.540 ;
      RECT 70.560 123.835 70.880 127.225 ;
      RECT 87.160 122.635 87.480 127.225 ;
      RECT 78.860 123.835 79.180 125.030 ;
      RECT 88.580 127.490 104.580 127.780 ;
      RECT 96.420 124.740 96.740 125.030 ;
      RECT 96.420 127.490 96.740 128.540 ;
      RECT 88.120 123.835 88.440 127.225 ;
      RECT 104.720 122.635 105.040 127.225 ;
      RECT 96.420 123.835 96.740 125.030 ;
      RECT 106.140 127.490 122.140 127.780 ;
      RECT 113.980 124.740 114.300 125.030 ;
      RECT 113.980 127.490 114.300 128.540 ;
      RECT 105.680 123.835 106.000 127.225 ;
      RECT 122.280 122.635 122.600 127.225 ;
      RECT 113.980 123.835 114.300 125.030 ;
      RECT 123.700 127.490 139.700 127.780 ;
      RECT 131.540 124.740 131.860 125.030 ;
      RECT 131.540 127.490 131.860 128.540 ;
      RECT 123.240 123.835 123.560 127.225 ;
      RECT 139.840 122.635 140.160 127.225 ;
      RECT 131.540 123.835 131.860 125.030 ;
      RECT 141.260 127.490 157.260 127.780 ;
      RECT 149.100 124.740 149.420 125.030 ;
      RECT 149.100 127.490 149.420 128.540 ;
      RECT 140.800 123.835 141.120 127.225 ;
      RECT 157.400 122.635 157.720 127.225 ;
      RECT 149.100 123.835 149.420 125.030 ;
      RECT 158.820 127.490 174.820 127.780 ;
      RECT 166.660 124.740 166.980 125.030 ;
      RECT 166.660 127.490 166.980 128.540 ;
      RECT 158.360 123.835 158.680 127.225 ;
      RECT 174.960 122.635 175.280 127.225 ;
      RECT 166.660 123.835 166.980 125.030 ;
      RECT 176.380 127.490 192.380 127.780 ;
      RECT 184.220 124.740 184.540 125.030 ;
      RECT 184.220 127.490 184.540 128.540 ;
      RECT 175.920 123.835 176.240 127.225 ;
      RECT 192.520 121.435 192.840 127.225 ;
      RECT 184.220 123.835 184.540 125.030 ;
      RECT 193.940 127.490 209.940 127.780 ;
      RECT 201.780 124.740 202.100 125.030 ;
      RECT 201.780 127.490 202.100 128.540 ;
      RECT 193.480 123.835 193.800 127.225 ;
      RECT 210.080 121.435 210.400 127.225 ;
      RECT 201.780 123.835 202.100 125.030 ;
      RECT 211.500 127.490 227.500 127.780 ;
      RECT 219.340 124.740 219.660 125.030 ;
      RECT 219.340 127.490 219.660 128.540 ;
      RECT 211.040 123.835 211.360 127.225 ;
      RECT 227.640 121.435 227.960 127.225 ;
      RECT 219.340 123.835 219.660 125.030 ;
      RECT 229.060 127.490 245.060 127.780 ;
      RECT 236.900 124.740 237.220 125.030 ;
      RECT 236.900 127.490 237.220 128.540 ;
      RECT 228.600 123.835 228.920 127.225 ;
      RECT 245.200 121.435 245.520 127.225 ;
      RECT 236.900 123.835 237.220 125.030 ;
      RECT 0.780 118.885 16.780 119.175 ;
      RECT 8.620 116.135 8.940 116.425 ;
      RECT 8.620 118.885 8.940 119.935 ;
      RECT 0.320 115.230 0.640 118.620 ;
      RECT 16.920 114.030 17.240 118.620 ;
      RECT 8.620 115.230 8.940 116.425 ;
      RECT 18.340 118.885 34.340 119.175 ;
      RECT 26.180 116.135 26.500 116.425 ;
      RECT 26.180 118.885 26.500 119.935 ;
      RECT 17.880 115.230 18.200 118.620 ;
      RECT 34.480 112.830 34.800 118.620 ;
      RECT 26.180 115.230 26.500 116.425 ;
      RECT 35.900 118.885 51.900 119.175 ;
      RECT 43.740 116.135 44.060 116.425 ;
      RECT 43.740 118.885 44.060 119.935 ;
      RECT 35.440 115.230 35.760 118.620 ;
      RECT 52.040 112.830 52.360 118.620 ;
      RECT 43.740 115.230 44.060 116.425 ;
      RECT 53.460 118.885 69.460 119.175 ;
      RECT 61.300 116.135 61.620 116.425 ;
      RECT 61.300 118.885 61.620 119.935 ;
      RECT 53.000 115.230 53.320 118.620 ;
      RECT 69.600 112.830 69.920 118.620 ;
      RECT 61.300 115.230 61.620 116.425 ;
      RECT 1.265 109.135 17.265 109.425 ;
      RECT 9.105 109.135 9.425 111.330 ;
      RECT 0.880 102.050 1.200 108.390 ;
      RECT 17.330 100.850 17.650 108.390 ;
      RECT 19.795 109.135 35.795 109.425 ;
      RECT 27.635 109.135 27.955 111.330 ;
      RECT 19.410 102.050 19.730 108.390 ;
      RECT 35.860 100.850 36.180 108.390 ;
      RECT 38.325 109.135 54.325 109.425 ;
      RECT 46.165 109.135 46.485 111.330 ;
      RECT 37.940 102.050 38.260 108.390 ;
      RECT 54.390 100.850 54.710 108.390 ;
      RECT 56.855 109.135 72.855 109.425 ;
      RECT 64.695 109.135 65.015 111.330 ;
      RECT 56.470 102.050 56.790 108.390 ;
      RECT 72.920 100.850 73.240 108.390 ;
      RECT 75.385 109.135 91.385 109.425 ;
      RECT 83.225 109.135 83.545 111.330 ;
      RECT 75.000 102.050 75.320 108.390 ;
      RECT 91.450 99.650 91.770 108.390 ;
      RECT 93.915 109.135 109.915 109.425 ;
      RECT 101.755 109.135 102.075 111.330 ;
      RECT 93.530 102.050 93.850 108.390 ;
      RECT 109.980 99.650 110.300 108.390 ;
      RECT 112.445 109.135 128.445 109.425 ;
      RECT 120.285 109.135 120.605 111.330 ;
      RECT 112.060 102.050 112.380 108.390 ;
      RECT 128.510 99.650 128.830 108.390 ;
      RECT 130.975 109.135 146.975 109.425 ;
      RECT 138.815 109.135 139.135 111.330 ;
      RECT 130.590 102.050 130.910 108.390 ;
      RECT 147.040 99.650 147.360 108.390 ;
      RECT 149.505 109.135 165.505 109.425 ;
      RECT 157.345 109.135 157.665 111.330 ;
      RECT 149.120 102.050 149.440 108.390 ;
      RECT 165.570 99.650 165.890 108.390 ;
      RECT 168.035 109.135 184.035 109.425 ;
      RECT 175.875 109.135 176.195 111.330 ;
      RECT 167.650 102.050 167.970 108.390 ;
      RECT 184.100 99.650 184.420 108.390 ;
      RECT 186.565 109.135 202.565 109.425 ;
      RECT 194.405 109.135 194.725 111.330 ;
      RECT 186.180 102.050 186.500 108.390 ;
      RECT 202.630 99.650 202.950 108.390 ;
      RECT 205.095 109.135 221.095 109.425 ;
      RECT 212.935 109.135 213.255 111.330 ;
      RECT 204.710 102.050 205.030 108.390 ;
      RECT 221.160 99.650 221.480 108.390 ;
      RECT 223.625 109.135 239.625 109.425 ;
      RECT 231.465 109.135 231.785 111.330 ;
      RECT 223.240 102.050 223.560 108.390 ;
      RECT 239.690 99.650 240.010 108.390 ;
      RECT 242.155 109.135 258.155 109.425 ;
      RECT 249.995 109.135 250.315 111.330 ;
      RECT 241.770 102.050 242.090 108.390 ;
      RECT 258.220 99.650 258.540 108.390 ;
      RECT 1.265 95.955 17.265 96.245 ;
      RECT 9.105 95.955 9.425 98.150 ;
      RECT 0.880 88.870 1.200 95.210 ;
      RECT 17.330 87.670 17.650 95.210 ;
      RECT 19.795 95.955 35.795 96.245 ;
      RECT 27.635 95.955 27.955 98.150 ;
      RECT 19.410 88.870 19.730 95.210 ;
      RECT 35.860 87.670 36.180 95.210 ;
      RECT 38.325 95.955 54.325 96.245 ;
      RECT 46.165 95.955 46.485 98.150 ;
      RECT 37.940 88.870 38.260 95.210 ;
      RECT 54.390 86.470 54.710 95.210 ;
      RECT 56.855 95.955 72.855 96.245 ;
      RECT 64.695 95.955 65.015 98.150 ;
      RECT 56.470 88.870 56.790 95.210 ;
      RECT 72.920 86.470 73.240 95.210 ;
      RECT 75.385 95.955 91.385 96.245 ;
      RECT 83.225 95.955 83.545 98.150 ;
      RECT 75.000 88.870 75.320 95.210 ;
      RECT 91.450 86.470 91.770 95.210 ;
      RECT 93.915 95.955 109.915 96.245 ;
      RECT 101.755 95.955 102.075 98.150 ;
      RECT 93.530 88.870 93.850 95.210 ;
      RECT 109.980 86.470 110.300 95.210 ;
      RECT 112.445 95.955 128.445 96.245 ;
      RECT 120.285 95.955 120.605 98.150 ;
      RECT 112.060 88.870 112.380 95.210 ;
      RECT 128.510 86.470 128.830 95.210 ;
      RECT 130.975 95.955 146.975 96.245 ;
      RECT 138.815 95.955 139.135 98.150 ;
      RECT 130.590 88.870 130.910 95.210 ;
      RECT 147.040 86.470 147.360 95.210 ;
      RECT 149.505 95.955 165.505 96.245 ;
      RECT 157.345 95.955 157.665 98.150 ;
      RECT 149.120 88.870 149.440 95.210 ;
      RECT 165.570 85.270 165.890 95.210 ;
      RECT 168.035 95.955 184.035 96.245 ;
      RECT 175.875 95.955 176.195 98.150 ;
      RECT 167.650 88.870 167.970 95.210 ;
      RECT 184.100 85.270 184.420 95.210 ;
      RECT 186.565 95.955 202.565 96.245 ;
      RECT 194.405 95.955 194.725 98.150 ;
      RECT 186.180 88.870 186.500 95.210 ;
      RECT 202.630 85.270 202.950 95.210 ;
      RECT 205.095 95.955 221.095 96.245 ;
      RECT 212.935 95.955 213.255 98.150 ;
      RECT 204.710 88.870 205.030 95.210 ;
      RECT 221.160 85.270 221.480 95.210 ;
      RECT 223.625 95.955 239.625 96.245 ;
      RECT 231.465 95.955 231.785 98.150 ;
      RECT 223.240 88.870 223.560 95.210 ;
      RECT 239.690 85.270 240.010 95.210 ;
      RECT 242.155 95.955 258.155 96.245 ;
      RECT 249.995 95.955 250.315 98.150 ;
      RECT 241.770 88.870 242.090 95.210 ;
      RECT 258.220 85.270 258.540 95.210 ;
      RECT 1.265 81.575 17.265 81.865 ;
      RECT 9.105 81.575 9.425 83.770 ;
      RECT 0.880 74.490 1.200 80.830 ;
      RECT 17.330 73.290 17.650 80.830 ;
      RECT 19.795 81.575 35.795 81.865 ;
      RECT 27.635 81.575 27.955 83.770 ;
      RECT 19.410 74.490 19.730 80.830 ;
      RECT 35.860 73.290 36.180 80.830 ;
      RECT 38.325 81.575 54.325 81.865 ;
      RECT 46.165 81.575 46.485 83.770 ;
      RECT 37.940 74.490 38.260 80.830 ;
      RECT 54.390 72.090 54.710 80.830 ;
      RECT 56.855 81.575 72.855 81.865 ;
      RECT 64.695 81.575 65.015 83.770 ;
      RECT 56.470 74.490 56.790 80.830 ;
      RECT 72.920 72.090 73.240 80.830 ;
      RECT 75.385 81.575 91.385 81.865 ;
      RECT 83.225 81.575 83.545 83.770 ;
      RECT 75.000 74.490 75.320 80.830 ;
      RECT 91.450 72.090 91.770 80.830 ;
      RECT 93.915 81.575 109.915 81.865 ;
      RECT 101.755 81.575 102.075 83.770 ;
      RECT 93.530 74.490 93.850 80.830 ;
      RECT 109.980 72.090 110.300 80.830 ;
      RECT 0.780 64.375 4.780 64.665 ;
      RECT 2.620 53.625 2.940 53.915 ;
      RECT 2.620 64.375 2.940 66.990 ;
      RECT 0.320 52.710 0.640 64.070 ;
      RECT 4.920 51.510 5.240 64.070 ;
      RECT 2.620 52.710 2.940 53.915 ;
      RECT 6.340 64.375 10.340 64.665 ;
      RECT 8.180 53.625 8.500 53.915 ;
      RECT 8.180 64.375 8.500 66.990 ;
      RECT 5.880 52.710 6.200 64.070 ;
      RECT 10.480 51.510 10.800 64.070 ;
      RECT 8.180 52.710 8.500 53.915 ;
      RECT 11.900 64.375 15.900 64.665 ;
      RECT 13.740 53.625 14.060 53.915 ;
      RECT 13.740 64.375 14.060 66.990 ;
      RECT 11.440 52.710 11.760 64.070 ;
      RECT 16.040 51.510 16.360 64.070 ;
      RECT 13.740 52.710 14.060 53.915 ;
      RECT 17.460 64.375 21.460 64.665 ;
      RECT 19.300 53.625 19.620 53.915 ;
      RECT 19.300 64.375 19.620 68.190 ;
      RECT 17.000 52.710 17.320 64.070 ;
      RECT 21.600 50.310 21.920 64.070 ;
      RECT 19.300 52.710 19.620 53.915 ;
      RECT 23.020 64.375 27.020 64.665 ;
      RECT 24.860 53.625 25.180 53.915 ;
      RECT 24.860 64.375 25.180 68.190 ;
      RECT 22.560 52.710 22.880 64.070 ;
      RECT 27.160 50.310 27.480 64.070 ;
      RECT 24.860 52.710 25.180 53.915 ;
      RECT 28.580 64.375 32.580 64.665 ;
      RECT 30.420 53.625 30.740 53.915 ;
      RECT 30.420 64.375 30.740 68.190 ;
      RECT 28.120 52.710 28.440 64.070 ;
      RECT 32.720 50.310 33.040 64.070 ;
      RECT 30.420 52.710 30.740 53.915 ;
      RECT 34.140 64.375 38.140 64.665 ;
      RECT 35.980 53.625 36.300 53.915 ;
      RECT 35.980 64.375 36.300 66.990 ;
      RECT 33.680 52.710 34.000 64.070 ;
      RECT 38.280 49.110 38.600 64.070 ;
      RECT 35.980 52.710 36.300 53.915 ;
      RECT 39.700 64.375 43.700 64.665 ;
      RECT 41.540 53.625 41.860 53.915 ;
      RECT 41.540 64.375 41.860 66.990 ;
      RECT 39.240 52.710 39.560 64.070 ;
      RECT 43.840 49.110 44.160 64.070 ;
      RECT 41.540 52.710 41.860 53.915 ;
      RECT 45.260 64.375 49.260 64.665 ;
      RECT 47.100 53.625 47.420 53.915 ;
      RECT 47.100 64.375 47.420 66.990 ;
      RECT 44.800 52.710 45.120 64.070 ;
      RECT 49.400 49.110 49.720 64.070 ;
      RECT 47.100 52.710 47.420 53.915 ;
      RECT 50.820 64.375 54.820 64.665 ;
      RECT 52.660 53.625 52.980 53.915 ;
      RECT 52.660 64.375 52.980 68.190 ;
      RECT 50.360 52.710 50.680 64.070 ;
      RECT 54.960 47.910 55.280 64.070 ;
      RECT 52.660 52.710 52.980 53.915 ;
      RECT 56.380 64.375 60.380 64.665 ;
      RECT 58.220 53.625 58.540 53.915 ;
      RECT 58.220 64.375 58.540 68.190 ;
      RECT 55.920 52.710 56.240 64.070 ;
      RECT 60.520 47.910 60.840 64.070 ;
      RECT 58.220 52.710 58.540 53.915 ;
      RECT 61.940 64.375 65.940 64.665 ;
      RECT 63.780 53.625 64.100 53.915 ;
      RECT 63.780 64.375 64.100 68.190 ;
      RECT 61.480 52.710 61.800 64.070 ;
      RECT 66.080 47.910 66.400 64.070 ;
      RECT 63.780 52.710 64.100 53.915 ;
      RECT 67.985 64.795 71.985 65.085 ;
      RECT 69.825 64.795 70.145 69.390 ;
      RECT 67.600 46.710 67.920 64.070 ;
      RECT 72.050 47.910 72.370 64.070 ;
      RECT 74.515 64.795 78.515 65.085 ;
      RECT 76.355 64.795 76.675 69.390 ;
      RECT 74.130 46.710 74.450 64.070 ;
      RECT 78.580 49.110 78.900 64.070 ;
      RECT 81.045 64.795 89.045 65.085 ;
      RECT 84.885 64.795 85.205 70.590 ;
      RECT 80.660 45.510 80.980 64.070 ;
      RECT 89.110 44.310 89.430 64.070 ;
      RECT 91.575 64.795 99.575 65.085 ;
      RECT 95.415 64.795 95.735 70.590 ;
      RECT 91.190 45.510 91.510 64.070 ;
      RECT 99.640 44.310 99.960 64.070 ;
      RECT 102.105 64.795 110.105 65.085 ;
      RECT 105.945 64.795 106.265 70.590 ;
      RECT 101.720 45.510 102.040 64.070 ;
      RECT 110.170 44.310 110.490 64.070 ;
      RECT 112.635 64.795 120.635 65.085 ;
      RECT 116.475 64.795 116.795 70.590 ;
      RECT 112.250 45.510 112.570 64.070 ;
      RECT 120.700 44.310 121.020 64.070 ;
      RECT 122.680 55.375 130.680 55.665 ;
      RECT 126.520 53.625 126.840 53.915 ;
      RECT 126.520 55.375 126.840 70.590 ;
      RECT 122.220 52.710 122.540 55.070 ;
      RECT 130.820 44.310 131.140 55.070 ;
      RECT 126.520 52.710 126.840 53.915 ;
      RECT 1.265 39.035 9.265 39.325 ;
      RECT 1.340 27.865 9.190 28.155 ;
      RECT 5.105 39.035 5.425 40.410 ;
      RECT 0.880 26.270 1.200 38.310 ;
      RECT 9.330 25.070 9.650 38.310 ;
      RECT 5.105 23.870 5.425 28.155 ;
      RECT 11.795 39.035 19.795 39.325 ;
      RECT 11.870 27.865 19.720 28.155 ;
      RECT 15.635 39.035 15.955 40.410 ;
      RECT 11.410 26.270 11.730 38.310 ;
      RECT 19.860 25.070 20.180 38.310 ;
      RECT 15.635 23.870 15.955 28.155 ;
      RECT 22.325 39.035 30.325 39.325 ;
      RECT 22.400 27.865 30.250 28.155 ;
      RECT 26.165 39.035 26.485 40.410 ;
      RECT 21.940 26.270 22.260 38.310 ;
      RECT 30.390 25.070 30.710 38.310 ;
      RECT 26.165 23.870 26.485 28.155 ;
      RECT 32.855 39.035 40.855 39.325 ;
      RECT 32.930 27.865 40.780 28.155 ;
      RECT 36.695 39.035 37.015 40.410 ;
      RECT 32.470 26.270 32.790 38.310 ;
      RECT 40.920 25.070 41.240 38.310 ;
      RECT 36.695 23.870 37.015 28.155 ;
      RECT 43.385 39.035 51.385 39.325 ;
      RECT 43.460 27.865 51.310 28.155 ;
      RECT 47.225 39.035 47.545 40.410 ;
      RECT 43.000 26.270 43.320 38.310 ;
      RECT 51.450 25.070 51.770 38.310 ;
      RECT 47.225 23.870 47.545 28.155 ;
      RECT 53.915 39.035 61.915 39.325 ;
      RECT 53.990 27.865 61.840 28.155 ;
      RECT 57.755 39.035 58.075 40.410 ;
      RECT 53.530 26.270 53.850 38.310 ;
      RECT 61.980 22.670 62.300 38.310 ;
      RECT 57.755 21.470 58.075 28.155 ;
      RECT 64.445 39.035 72.445 39.325 ;
      RECT 64.520 27.865 72.370 28.155 ;
      RECT 68.285 39.035 68.605 40.410 ;
      RECT 64.060 26.270 64.380 38.310 ;
      RECT 72.510 22.670 72.830 38.310 ;
      RECT 68.285 21.470 68.605 28.155 ;
      RECT 74.975 39.035 82.975 39.325 ;
      RECT 75.050 27.865 82.900 28.155 ;
      RECT 78.815 39.035 79.135 40.410 ;
      RECT 74.590 26.270 74.910 38.310 ;
      RECT 83.040 22.670 83.360 38.310 ;
      RECT 78.815 21.470 79.135 28.155 ;
      RECT 85.505 39.035 93.505 39.325 ;
      RECT 85.580 27.865 93.430 28.155 ;
      RECT 89.345 39.035 89.665 40.410 ;
      RECT 85.120 26.270 85.440 38.310 ;
      RECT 93.570 22.670 93.890 38.310 ;
      RECT 89.345 21.470 89.665 28.155 ;
      RECT 96.035 39.035 104.035 39.325 ;
      RECT 96.110 27.865 103.960 28.155 ;
      RECT 99.875 39.035 100.195 40.410 ;
      RECT 95.650 26.270 95.970 38.310 ;
      RECT 104.100 22.670 104.420 38.310 ;
      RECT 99.875 21.470 100.195 28.155 ;
      RECT 106.080 38.615 114.080 38.905 ;
      RECT 109.920 27.865 110.240 28.155 ;
      RECT 109.920 38.615 110.240 41.610 ;
      RECT 105.620 20.270 105.940 38.310 ;
      RECT 114.220 22.670 114.540 38.310 ;
      RECT 109.920 20.270 110.240 28.155 ;
      RECT 115.640 38.615 123.640 38.905 ;
      RECT 119.480 27.865 119.800 28.155 ;
      RECT 119.480 38.615 119.800 41.610 ;
      RECT 115.180 20.270 115.500 38.310 ;
      RECT 123.780 22.670 124.100 38.310 ;
      RECT 119.480 20.270 119.800 28.155 ;
      RECT 125.200 38.615 133.200 38.905 ;
      RECT 129.040 27.865 129.360 28.155 ;
      RECT 129.040 38.615 129.360 41.610 ;
      RECT 124.740 20.270 125.060 38.310 ;
      RECT 133.340 25.070 133.660 38.310 ;
      RECT 129.040 20.270 129.360 28.155 ;
      RECT 134.760 38.615 142.760 38.905 ;
      RECT 138.600 27.865 138.920 28.155 ;
      RECT 138.600 38.615 138.920 41.610 ;
      RECT 134.300 20.270 134.620 38.310 ;
      RECT 142.900 25.070 143.220 38.310 ;
      RECT 138.600 20.270 138.920 28.155 ;
      RECT 144.320 38.615 148.320 38.905 ;
      RECT 146.160 27.865 146.480 28.155 ;
      RECT 146.160 38.615 146.480 42.810 ;
      RECT 143.860 20.270 144.180 38.310 ;
      RECT 148.460 21.470 148.780 38.310 ;
      RECT 146.160 20.270 146.480 28.155 ;
      RECT 149.880 38.615 153.880 38.905 ;
      RECT 151.720 27.865 152.040 28.155 ;
      RECT 151.720 38.615 152.040 42.810 ;
      RECT 149.420 20.270 149.740 38.310 ;
      RECT 154.020 21.470 154.340 38.310 ;
      RECT 151.720 20.270 152.040 28.155 ;
      RECT 155.440 38.615 159.440 38.905 ;
      RECT 157.280 27.865 157.600 28.155 ;
      RECT 157.280 38.615 157.600 42.810 ;
      RECT 154.980 20.270 155.300 38.310 ;
      RECT 159.580 21.470 159.900 38.310 ;
      RECT 157.280 20.270 157.600 28.155 ;
      RECT 161.000 38.615 165.000 38.905 ;
      RECT 162.840 27.865 163.160 28.155 ;
      RECT 162.840 38.615 163.160 42.810 ;
      RECT 160.540 20.270 160.860 38.310 ;
      RECT 165.140 21.470 165.460 38.310 ;
      RECT 162.840 20.270 163.160 28.155 ;
      RECT 167.045 39.035 175.045 39.325 ;
      RECT 167.120 27.865 174.970 28.155 ;
      RECT 170.885 39.035 171.205 40.410 ;
      RECT 166.660 19.070 166.980 38.310 ;
      RECT 175.110 17.870 175.430 38.310 ;
      RECT 170.885 23.870 171.205 28.155 ;
      RECT 177.575 39.035 185.575 39.325 ;
      RECT 177.650 27.865 185.500 28.155 ;
      RECT 181.415 39.035 181.735 40.410 ;
      RECT 177.190 19.070 177.510 38.310 ;
      RECT 185.640 17.870 185.960 38.310 ;
      RECT 181.415 23.870 181.735 28.155 ;
      RECT 188.105 39.035 196.105 39.325 ;
      RECT 188.180 27.865 196.030 28.155 ;
      RECT 191.945 39.035 192.265 40.410 ;
      RECT 187.720 19.070 188.040 38.310 ;
      RECT 196.170 17.870 196.490 38.310 ;
      RECT 191.945 23.870 192.265 28.155 ;
      RECT 198.635 39.035 206.635 39.325 ;
      RECT 198.710 27.865 206.560 28.155 ;
      RECT 202.475 39.035 202.795 40.410 ;
      RECT 198.250 19.070 198.570 38.310 ;
      RECT 206.700 17.870 207.020 38.310 ;
      RECT 202.475 23.870 202.795 28.155 ;
      RECT 209.165 39.035 217.165 39.325 ;
      RECT 209.240 27.865 217.090 28.155 ;
      RECT 213.005 39.035 213.325 40.410 ;
      RECT 208.780 19.070 209.100 38.310 ;
      RECT 217.230 17.870 217.550 38.310 ;
      RECT 213.005 23.870 213.325 28.155 ;
      RECT 261.260 13.575 261.580 42.810 ;
      RECT 262.460 22.670 262.780 41.610 ;
      RECT 263.660 83.450 263.980 121.755 ;
      RECT 264.860 26.270 265.180 86.790 ;
      RECT 266.060 51.510 266.380 132.095 ;
      RECT 267.260 50.310 267.580 131.495 ;
      RECT 272.060 47.910 272.380 69.390 ;
      RECT 273.260 45.510 273.580 87.990 ;
      RECT 274.460 19.070 274.780 72.410 ;
      RECT 275.660 99.650 275.980 132.695 ;
      RECT 279.260 17.870 279.580 113.150 ;
    LAYER met2 ;
      RECT 1.135 132.375 36.335 132.695 ;
      RECT 1.135 131.775 36.335 132.095 ;
      RECT 1.135 131.175 36.335 131.495 ;
      RECT 1.135 140.065 36.335 140.385 ;
      RECT 1.135 140.665 36.335 140.985 ;
      RECT 1.135 141.265 36.335 141.585 ;
      RECT 290.800 0.000 291.170 0.370 ;
      RECT 289.220 13.550 289.590 13.920 ;
      RECT 289.220 13.550 289.590 13.920 ;
      RECT 290.800 0.000 291.170 0.370 ;
      RECT 146.000 42.490 261.580 42.810 ;
      RECT 9.170 25.070 261.580 25.390 ;
      RECT 261.260 13.550 289.590 13.920 ;
      RECT 109.760 41.290 262.780 41.610 ;
      RECT 61.820 22.670 262.780 22.990 ;
      RECT 192.360 121.435 263.980 121.755 ;
      RECT 8.945 111.010 263.980 111.330 ;
      RECT 17.170 100.850 263.980 101.170 ;
      RECT 8.945 97.830 263.980 98.150 ;
      RECT 8.945 83.450 263.980 83.770 ;
      RECT 54.230 86.470 265.180 86.790 ;
      RECT 0.720 26.270 265.180 26.590 ;
      RECT 1.135 131.775 266.380 132.095 ;
      RECT 2.460 66.670 266.380 66.990 ;
      RECT 4.760 51.510 266.380 51.830 ;
      RECT 1.135 131.175 267.580 131.495 ;
      RECT 19.140 67.870 267.580 68.190 ;
      RECT 21.440 50.310 267.580 50.630 ;
      RECT 8.460 128.220 268.780 128.540 ;
      RECT 16.760 122.635 268.780 122.955 ;
      RECT 8.460 119.615 268.780 119.935 ;
      RECT 1.135 140.665 269.980 140.985 ;
      RECT 1.135 140.065 271.180 140.385 ;
      RECT 69.665 69.070 272.380 69.390 ;
      RECT 54.800 47.910 272.380 48.230 ;
      RECT 17.170 87.670 273.580 87.990 ;
      RECT 80.500 45.510 273.580 45.830 ;
      RECT 54.230 72.090 274.780 72.410 ;
      RECT 166.500 19.070 274.780 19.390 ;
      RECT 1.135 132.375 275.980 132.695 ;
      RECT 91.290 99.650 275.980 99.970 ;
      RECT 16.760 114.030 277.180 114.350 ;
      RECT 84.725 70.270 277.180 70.590 ;
      RECT 88.950 44.310 277.180 44.630 ;
      RECT 1.135 141.265 278.380 141.585 ;
      RECT 0.720 102.050 278.380 102.370 ;
      RECT 0.720 88.870 278.380 89.190 ;
      RECT 0.720 74.490 278.380 74.810 ;
      RECT 67.440 46.710 278.380 47.030 ;
      RECT 34.320 112.830 279.580 113.150 ;
      RECT 4.945 40.090 279.580 40.410 ;
      RECT 174.950 17.870 279.580 18.190 ;
      RECT 0.160 123.835 280.780 124.155 ;
      RECT 0.160 115.230 280.780 115.550 ;
      RECT 0.160 52.710 280.780 53.030 ;
      RECT 105.460 20.270 280.780 20.590 ;
      RECT 36.980 136.220 280.780 136.540 ;
      RECT 165.410 85.270 281.980 85.590 ;
      RECT 17.170 73.290 281.980 73.610 ;
      RECT 57.595 21.470 281.980 21.790 ;
      RECT 281.660 0.000 291.170 0.370 ;
      RECT 38.120 49.110 283.180 49.430 ;
      RECT 4.945 23.870 283.180 24.190 ;
    LAYER met3 ;
      RECT 291.170 0.000 305.440 14.270 ;
      RECT 290.800 0.000 291.170 0.370 ;
      RECT 289.220 13.545 289.970 13.925 ;
    LAYER met4 ;
      RECT 291.540 0.370 305.070 13.900 ;
      RECT 289.615 13.570 291.870 13.900 ;
  END
END vdba

END LIBRARY
