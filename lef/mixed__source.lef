VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mixed__source
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN mixed__source 0.000 0.000 ;
  SIZE 3.220 BY 16.560 ;
  SYMMETRY X Y ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.625 1.235 1.955 1.405 ;
    END
  END A0
  PIN A_N0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.045 1.915 2.375 2.085 ;
    END
  END A_N0
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.415 1.915 1.745 2.085 ;
    END
  END B0
  PIN B_N0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.675 1.235 3.005 1.405 ;
    END
  END B_N0
  PIN Y0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.045 0.720 1.275 3.345 ;
    END
  END Y0
  PIN Y_N0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.205 0.720 0.435 3.345 ;
    END
  END Y_N0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.835 6.875 2.165 7.045 ;
    END
  END A1
  PIN A_N1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 6.875 0.485 7.045 ;
    END
  END A_N1
  PIN Y1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.625 4.935 0.855 7.560 ;
    END
  END Y1
  PIN Y_N1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.465 4.935 1.695 7.560 ;
    END
  END Y_N1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.625 9.515 1.955 9.685 ;
    END
  END A2
  PIN A_N2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.045 10.195 2.375 10.365 ;
    END
  END A_N2
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.415 10.195 1.745 10.365 ;
    END
  END B2
  PIN B_N2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.675 9.515 3.005 9.685 ;
    END
  END B_N2
  PIN Y2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.045 9.000 1.275 11.625 ;
    END
  END Y2
  PIN Y_N2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.205 9.000 0.435 11.625 ;
    END
  END Y_N2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.835 15.155 2.165 15.325 ;
    END
  END A3
  PIN A_N3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 15.155 0.485 15.325 ;
    END
  END A_N3
  PIN Y3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.625 13.215 0.855 15.840 ;
    END
  END Y3
  PIN Y_N3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.465 13.215 1.695 15.840 ;
    END
  END Y_N3
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met2 ;
        RECT 1.010 0.000 1.310 16.560 ;
        RECT 1.310 0.735 3.000 0.995 ;
        RECT 0.580 3.070 1.010 3.330 ;
        RECT 1.310 9.015 3.000 9.275 ;
        RECT 0.580 11.350 1.010 11.610 ;
    END
  END PC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.660 3.220 4.140 ;
        RECT 0.000 4.140 2.760 4.620 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 11.940 3.220 12.420 ;
        RECT 0.000 12.420 2.760 12.900 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 3.220 0.480 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 7.800 2.760 8.280 ;
        RECT 0.000 8.280 3.220 8.760 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 16.080 2.760 16.560 ;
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
      RECT 0.000 4.140 2.760 4.620 ;
      RECT 0.655 4.915 0.825 5.245 ;
      RECT 1.075 4.915 1.245 5.245 ;
      RECT 1.495 4.915 1.665 5.245 ;
      RECT 0.655 6.195 1.535 6.365 ;
      RECT 0.785 6.875 1.665 7.045 ;
      RECT 0.235 7.250 0.405 7.800 ;
      RECT 0.655 7.250 0.825 7.580 ;
      RECT 1.075 7.250 1.245 7.800 ;
      RECT 1.495 7.250 1.665 7.580 ;
      RECT 1.915 7.250 2.085 7.800 ;
      RECT 0.000 7.800 2.760 8.280 ;
      RECT 0.000 8.280 3.220 8.760 ;
      RECT 0.655 8.760 0.825 9.310 ;
      RECT 0.235 8.980 0.405 9.310 ;
      RECT 1.075 8.980 1.245 9.310 ;
      RECT 1.915 8.980 2.085 9.310 ;
      RECT 2.335 8.980 2.505 10.025 ;
      RECT 2.755 8.980 2.925 9.310 ;
      RECT 0.235 9.515 0.405 9.855 ;
      RECT 0.405 9.515 1.115 9.685 ;
      RECT 0.235 9.855 2.335 10.025 ;
      RECT 0.365 10.195 1.245 10.365 ;
      RECT 0.235 11.315 0.405 11.645 ;
      RECT 0.655 11.315 0.825 11.645 ;
      RECT 1.075 11.315 1.245 11.645 ;
      RECT 0.000 11.940 3.220 12.420 ;
      RECT 0.000 12.420 2.760 12.900 ;
      RECT 0.655 13.195 0.825 13.525 ;
      RECT 1.075 13.195 1.245 13.525 ;
      RECT 1.495 13.195 1.665 13.525 ;
      RECT 0.655 14.475 1.535 14.645 ;
      RECT 0.785 15.155 1.665 15.325 ;
      RECT 0.235 15.530 0.405 16.080 ;
      RECT 0.655 15.530 0.825 15.860 ;
      RECT 1.075 15.530 1.245 16.080 ;
      RECT 1.495 15.530 1.665 15.860 ;
      RECT 1.915 15.530 2.085 16.080 ;
      RECT 0.000 16.080 2.760 16.560 ;
    LAYER met1 ;
      RECT 1.870 0.705 2.130 1.025 ;
      RECT 2.710 0.705 2.970 1.025 ;
      RECT 0.610 3.040 0.870 3.360 ;
      RECT 1.030 4.920 1.290 5.240 ;
      RECT 1.870 8.985 2.130 9.305 ;
      RECT 2.710 8.985 2.970 9.305 ;
      RECT 0.610 11.320 0.870 11.640 ;
      RECT 1.030 13.200 1.290 13.520 ;
  END
END mixed__source

END LIBRARY
