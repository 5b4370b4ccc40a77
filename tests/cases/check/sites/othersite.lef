# A 9-site cell that names a site other than the template's.
VERSION 5.7 ;
MACRO sites_case
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 3.330 ;
  SITE core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.080 1.160 1.250 1.490 ;
    END
  END A
END sites_case
END LIBRARY
