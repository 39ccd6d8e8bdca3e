VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buf__source
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN buf__source 0.000 0.000 ;
  SIZE 2.760 BY 4.140 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.835 1.235 2.165 1.405 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.235 0.485 1.405 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.625 0.720 0.855 3.345 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.465 0.720 1.695 3.345 ;
    END
  END Y_N
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met2 ;
        RECT 1.010 0.000 1.310 4.140 ;
    END
  END PC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.660 2.760 4.140 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 2.760 0.480 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 2.760 0.480 ;
      RECT 0.235 0.480 0.405 1.030 ;
      RECT 1.075 0.480 1.245 1.030 ;
      RECT 1.915 0.480 2.085 1.030 ;
      RECT 0.655 0.700 0.825 1.030 ;
      RECT 1.495 0.700 1.665 1.030 ;
      RECT 0.785 1.235 1.665 1.405 ;
      RECT 0.655 1.915 1.535 2.085 ;
      RECT 0.655 3.035 0.825 3.365 ;
      RECT 1.075 3.035 1.245 3.365 ;
      RECT 1.495 3.035 1.665 3.365 ;
      RECT 0.000 3.660 2.760 4.140 ;
    LAYER met1 ;
      RECT 1.030 3.040 1.290 3.360 ;
  END
END buf__source

END LIBRARY
