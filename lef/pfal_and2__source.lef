VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfal_and2__source
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN pfal_and2__source 0.000 0.000 ;
  SIZE 3.220 BY 3.680 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.625 1.225 1.955 1.395 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.045 1.905 2.375 2.075 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.415 1.905 1.745 2.075 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.675 1.225 3.005 1.395 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.045 0.710 1.275 2.885 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.205 0.710 0.435 2.885 ;
    END
  END Y_N
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met2 ;
        RECT 1.010 0.000 1.310 3.680 ;
        RECT 1.310 0.725 3.000 0.985 ;
        RECT 0.580 2.610 1.010 2.870 ;
    END
  END PC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.200 3.220 3.680 ;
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
      RECT 0.655 0.480 0.825 1.020 ;
      RECT 0.235 0.690 0.405 1.020 ;
      RECT 1.075 0.690 1.245 1.020 ;
      RECT 1.915 0.690 2.085 1.020 ;
      RECT 2.335 0.690 2.505 1.735 ;
      RECT 2.755 0.690 2.925 1.020 ;
      RECT 0.235 1.225 0.405 1.565 ;
      RECT 0.405 1.225 1.115 1.395 ;
      RECT 0.235 1.565 2.335 1.735 ;
      RECT 0.365 1.905 1.245 2.075 ;
      RECT 0.235 2.575 0.405 2.905 ;
      RECT 0.655 2.575 0.825 2.905 ;
      RECT 1.075 2.575 1.245 2.905 ;
      RECT 0.000 3.200 3.220 3.680 ;
    LAYER met1 ;
      RECT 1.870 0.695 2.130 1.015 ;
      RECT 2.710 0.695 2.970 1.015 ;
      RECT 0.610 2.580 0.870 2.900 ;
  END
END pfal_and2__source

END LIBRARY
