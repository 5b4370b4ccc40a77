# A 9-site cell whose pin A has one corner at 1.2475, half a grid step off.
VERSION 5.7 ;
MACRO grid_case
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 3.330 ;
  SITE unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.080 1.160 1.2475 1.490 ;
    END
  END A
  OBS
    LAYER met1 ;
      RECT 0.000 3.085 4.320 3.575 ;
  END
END grid_case
END LIBRARY
