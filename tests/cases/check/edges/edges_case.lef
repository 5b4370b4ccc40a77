VERSION 5.7 ;
MACRO edges_case
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SITE unit ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.160 0.805 1.490 ;
    END
  END A
END edges_case
END LIBRARY
