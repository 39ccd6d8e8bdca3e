VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buf__source
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN buf__source 0.000 0.000 ;
  SIZE 2.760 BY 3.680 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.835 1.225 2.165 1.395 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.225 0.485 1.395 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.625 0.710 0.855 2.885 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.465 0.710 1.695 2.885 ;
    END
  END Y_N
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met2 ;
        RECT 1.010 0.000 1.310 3.680 ;
    END
  END PC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.200 2.760 3.680 ;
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
      RECT 0.235 0.480 0.405 1.020 ;
      RECT 1.075 0.480 1.245 1.020 ;
      RECT 1.915 0.480 2.085 1.020 ;
      RECT 0.655 0.690 0.825 1.020 ;
      RECT 1.495 0.690 1.665 1.020 ;
      RECT 0.785 1.225 1.665 1.395 ;
      RECT 0.655 1.905 1.535 2.075 ;
      RECT 0.655 2.575 0.825 2.905 ;
      RECT 1.075 2.575 1.245 2.905 ;
      RECT 1.495 2.575 1.665 2.905 ;
      RECT 0.000 3.200 2.760 3.680 ;
    LAYER met1 ;
      RECT 1.030 2.580 1.290 2.900 ;
  END
END buf__source

END LIBRARY
