# A small cell LEF for the input readers: an inverter with a pin on li1, one on met1 and an obstruction.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
PROPERTYDEFINITIONS
  MACRO maskLayoutSubType STRING ;
END PROPERTYDEFINITIONS
SITE unit
  CLASS CORE ;
  SIZE 0.480 BY 3.330 ;
END unit
MACRO cases__inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN cases__inv_1 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252 ;
    PORT
      LAYER li1 ;
        RECT 0.125 1.300 0.815 1.780 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.075 0.350 1.2475 2.980 ;
        POLYGON 0.985 1.820 1.355 1.820 1.355 2.980 0.985 2.980 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 1.440 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 1.440 3.575 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.440 0.085 ;
      RECT 0.000 3.245 1.440 3.415 ;
  END
END cases__inv_1
END LIBRARY
