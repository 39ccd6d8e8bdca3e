VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfal_and2__source
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN pfal_and2__source 0.000 0.000 ;
  SIZE 3.220 BY 4.140 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.625 1.235 1.955 1.405 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.045 1.915 2.375 2.085 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.415 1.915 1.745 2.085 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.675 1.235 3.005 1.405 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.045 0.720 1.275 3.345 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.205 0.720 0.435 3.345 ;
    END
  END Y_N
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met2 ;
        RECT 1.010 0.000 1.310 4.140 ;
        RECT 1.310 0.735 3.000 0.995 ;
        RECT 0.580 3.070 1.010 3.330 ;
    END
  END PC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.660 3.220 4.140 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 3.220 0.480 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 3.220 0.480 ;
      RECT 0.655 0.480 0.825 1.030 ;
      RECT 0.235 0.700 0.405 1.030 ;
      RECT 1.075 0.700 1.245 1.030 ;
      RECT 1.915 0.700 2.085 1.030 ;
      RECT 2.335 0.700 2.505 1.745 ;
      RECT 2.755 0.700 2.925 1.030 ;
      RECT 0.235 1.235 0.405 1.575 ;
      RECT 0.405 1.235 1.115 1.405 ;
      RECT 0.235 1.575 2.335 1.745 ;
      RECT 0.365 1.915 1.245 2.085 ;
      RECT 0.235 3.035 0.405 3.365 ;
      RECT 0.655 3.035 0.825 3.365 ;
      RECT 1.075 3.035 1.245 3.365 ;
      RECT 0.000 3.660 3.220 4.140 ;
    LAYER met1 ;
      RECT 1.870 0.705 2.130 1.025 ;
      RECT 2.710 0.705 2.970 1.025 ;
      RECT 0.610 3.040 0.870 3.360 ;
  END
END pfal_and2__source

END LIBRARY
