VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dtpair
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN dtpair 0 0 ;
  SIZE 28.830 BY 12.680 ;
  PIN tail
    DIRECTION INOUT ;
    PORT
      LAYER met2 ;
        RECT 1.135 2.335 27.695 2.655 ;
    END
  END tail
  PIN da
    DIRECTION INOUT ;
    PORT
      LAYER met2 ;
        RECT 1.135 1.735 27.695 2.055 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    PORT
      LAYER met2 ;
        RECT 1.135 1.135 27.695 1.455 ;
    END
  END db
  PIN p
    DIRECTION INOUT ;
    PORT
      LAYER met2 ;
        RECT 1.135 10.025 27.695 10.345 ;
    END
  END p
  PIN n
    DIRECTION INOUT ;
    PORT
      LAYER met2 ;
        RECT 1.135 10.625 27.695 10.945 ;
    END
  END n
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 1.135 11.225 27.695 11.545 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 28.705 0.535 ;
      LAYER met1 ;
        RECT 0.125 12.145 28.705 12.555 ;
      LAYER met1 ;
        RECT 0.125 0.535 0.535 12.145 ;
      LAYER met1 ;
        RECT 28.295 0.535 28.705 12.145 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 1.375 3.360 1.705 8.110 ;
      RECT 3.825 3.360 4.155 8.110 ;
      RECT 1.765 8.455 3.765 9.405 ;
      RECT 6.035 3.360 6.365 8.110 ;
      RECT 8.485 3.360 8.815 8.110 ;
      RECT 6.425 8.455 8.425 9.405 ;
      RECT 10.695 3.360 11.025 8.110 ;
      RECT 13.145 3.360 13.475 8.110 ;
      RECT 11.085 8.455 13.085 9.405 ;
      RECT 15.355 3.360 15.685 8.110 ;
      RECT 17.805 3.360 18.135 8.110 ;
      RECT 15.745 8.455 17.745 9.405 ;
      RECT 20.015 3.360 20.345 8.110 ;
      RECT 22.465 3.360 22.795 8.110 ;
      RECT 20.405 8.455 22.405 9.405 ;
      RECT 24.675 3.360 25.005 8.110 ;
      RECT 27.125 3.360 27.455 8.110 ;
      RECT 25.065 8.455 27.065 9.405 ;
      RECT 0.125 0.125 28.705 0.535 ;
      RECT 0.125 12.145 28.705 12.555 ;
      RECT 0.125 0.535 0.535 12.145 ;
      RECT 28.295 0.535 28.705 12.145 ;
    LAYER met1 ;
      RECT 1.380 3.430 4.150 9.075 ;
      RECT 2.605 8.785 2.925 11.545 ;
      RECT 6.425 8.785 8.425 9.075 ;
      RECT 7.265 8.785 7.585 10.345 ;
      RECT 6.040 2.335 6.360 8.040 ;
      RECT 8.490 1.735 8.810 8.040 ;
      RECT 11.085 8.785 13.085 9.075 ;
      RECT 11.925 8.785 12.245 10.945 ;
      RECT 10.700 2.335 11.020 8.040 ;
      RECT 13.150 1.135 13.470 8.040 ;
      RECT 15.745 8.785 17.745 9.075 ;
      RECT 16.585 8.785 16.905 10.945 ;
      RECT 15.360 2.335 15.680 8.040 ;
      RECT 17.810 1.135 18.130 8.040 ;
      RECT 20.405 8.785 22.405 9.075 ;
      RECT 21.245 8.785 21.565 10.345 ;
      RECT 20.020 2.335 20.340 8.040 ;
      RECT 22.470 1.735 22.790 8.040 ;
      RECT 24.680 3.430 27.450 9.075 ;
      RECT 25.905 8.785 26.225 11.545 ;
  END
END dtpair

END LIBRARY
