VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dtpair
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN dtpair 0 0 ;
  SIZE 34.340 BY 11.820 ;
  PIN tail
    DIRECTION INOUT ;
    PORT
      LAYER Metal3 ;
        RECT 0.930 2.130 33.410 2.420 ;
    END
  END tail
  PIN da
    DIRECTION INOUT ;
    PORT
      LAYER Metal3 ;
        RECT 0.930 1.530 33.410 1.820 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    PORT
      LAYER Metal3 ;
        RECT 0.930 0.930 33.410 1.220 ;
    END
  END db
  PIN p
    DIRECTION INOUT ;
    PORT
      LAYER Metal3 ;
        RECT 0.930 9.400 33.410 9.690 ;
    END
  END p
  PIN n
    DIRECTION INOUT ;
    PORT
      LAYER Metal3 ;
        RECT 0.930 10.000 33.410 10.290 ;
    END
  END n
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.930 10.600 33.410 10.890 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.030 0.030 34.310 0.330 ;
      LAYER Metal2 ;
        RECT 0.030 11.490 34.310 11.790 ;
      LAYER Metal2 ;
        RECT 0.030 0.330 0.330 11.490 ;
      LAYER Metal2 ;
        RECT 34.010 0.330 34.310 11.490 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 1.630 3.835 1.840 8.530 ;
      RECT 4.090 3.835 4.300 8.530 ;
      RECT 1.290 8.805 4.015 9.015 ;
      RECT 1.305 3.130 4.285 3.290 ;
      RECT 1.290 3.130 1.450 9.015 ;
      RECT 7.365 3.835 7.575 8.530 ;
      RECT 9.825 3.835 10.035 8.530 ;
      RECT 7.025 8.805 9.750 9.015 ;
      RECT 7.040 3.130 10.020 3.290 ;
      RECT 7.025 3.130 7.185 9.015 ;
      RECT 13.100 3.835 13.310 8.530 ;
      RECT 15.560 3.835 15.770 8.530 ;
      RECT 12.760 8.805 15.485 9.015 ;
      RECT 12.775 3.130 15.755 3.290 ;
      RECT 12.760 3.130 12.920 9.015 ;
      RECT 18.835 3.835 19.045 8.530 ;
      RECT 21.295 3.835 21.505 8.530 ;
      RECT 18.495 8.805 21.220 9.015 ;
      RECT 18.510 3.130 21.490 3.290 ;
      RECT 18.495 3.130 18.655 9.015 ;
      RECT 24.570 3.835 24.780 8.530 ;
      RECT 27.030 3.835 27.240 8.530 ;
      RECT 24.230 8.805 26.955 9.015 ;
      RECT 24.245 3.130 27.225 3.290 ;
      RECT 24.230 3.130 24.390 9.015 ;
      RECT 30.305 3.835 30.515 8.530 ;
      RECT 32.765 3.835 32.975 8.530 ;
      RECT 29.965 8.805 32.690 9.015 ;
      RECT 29.980 3.130 32.960 3.290 ;
      RECT 29.965 3.130 30.125 9.015 ;
      RECT 0.030 0.030 34.310 0.330 ;
      RECT 0.030 11.490 34.310 11.790 ;
      RECT 0.030 0.330 0.330 11.490 ;
      RECT 34.010 0.330 34.310 11.490 ;
    LAYER Metal2 ;
      RECT 2.820 8.765 3.110 9.055 ;
      RECT 1.590 3.835 1.880 4.125 ;
      RECT 4.050 3.835 4.340 4.125 ;
      RECT 1.590 3.835 4.340 9.055 ;
      RECT 2.820 8.765 3.110 10.890 ;
      RECT 8.555 8.765 8.845 9.055 ;
      RECT 7.325 3.835 7.615 4.125 ;
      RECT 9.785 3.835 10.075 4.125 ;
      RECT 8.555 8.765 8.845 9.055 ;
      RECT 8.555 8.765 8.845 9.690 ;
      RECT 7.325 2.130 7.615 4.125 ;
      RECT 9.785 1.530 10.075 4.125 ;
      RECT 14.290 8.765 14.580 9.055 ;
      RECT 13.060 3.835 13.350 4.125 ;
      RECT 15.520 3.835 15.810 4.125 ;
      RECT 14.290 8.765 14.580 9.055 ;
      RECT 14.290 8.765 14.580 10.290 ;
      RECT 13.060 2.130 13.350 4.125 ;
      RECT 15.520 0.930 15.810 4.125 ;
      RECT 20.025 8.765 20.315 9.055 ;
      RECT 18.795 3.835 19.085 4.125 ;
      RECT 21.255 3.835 21.545 4.125 ;
      RECT 20.025 8.765 20.315 9.055 ;
      RECT 20.025 8.765 20.315 10.290 ;
      RECT 18.795 2.130 19.085 4.125 ;
      RECT 21.255 0.930 21.545 4.125 ;
      RECT 25.760 8.765 26.050 9.055 ;
      RECT 24.530 3.835 24.820 4.125 ;
      RECT 26.990 3.835 27.280 4.125 ;
      RECT 25.760 8.765 26.050 9.055 ;
      RECT 25.760 8.765 26.050 9.690 ;
      RECT 24.530 2.130 24.820 4.125 ;
      RECT 26.990 1.530 27.280 4.125 ;
      RECT 31.495 8.765 31.785 9.055 ;
      RECT 30.265 3.835 30.555 4.125 ;
      RECT 32.725 3.835 33.015 4.125 ;
      RECT 30.265 3.835 33.015 9.055 ;
      RECT 31.495 8.765 31.785 10.890 ;
  END
END dtpair

END LIBRARY
