# Written by hushqa draw from the layout of hushqa_hs__slpinv_1; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO hushqa_hs__slpinv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN hushqa_hs__slpinv_1 ;
  SIZE 6.720 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.205 1.160 4.375 1.490 ;
    END
  END A
  PIN SLP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.035 1.160 6.205 1.490 ;
    END
  END SLP
  PIN SLPB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.375 1.160 1.545 1.490 ;
    END
  END SLPB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 6.720 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 6.720 3.575 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.545 0.675 4.715 2.285 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 6.720 0.085 ;
      RECT 5.695 0.085 5.865 2.920 ;
      RECT 0.175 0.375 0.345 1.045 ;
      RECT 0.605 0.375 0.775 3.245 ;
      RECT 1.035 0.375 1.205 1.045 ;
      RECT 1.715 0.375 1.885 3.245 ;
      RECT 2.145 0.375 2.315 1.045 ;
      RECT 2.575 0.375 2.745 3.245 ;
      RECT 3.005 0.375 3.175 1.045 ;
      RECT 3.435 0.375 3.605 3.245 ;
      RECT 3.865 0.375 4.035 2.285 ;
      RECT 5.065 0.675 5.235 2.920 ;
      RECT 6.375 1.910 6.545 2.920 ;
      RECT 0.000 3.245 6.720 3.415 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.595 -0.085 1.765 0.085 ;
      RECT 2.075 -0.085 2.245 0.085 ;
      RECT 2.555 -0.085 2.725 0.085 ;
      RECT 3.035 -0.085 3.205 0.085 ;
      RECT 3.515 -0.085 3.685 0.085 ;
      RECT 3.995 -0.085 4.165 0.085 ;
      RECT 4.475 -0.085 4.645 0.085 ;
      RECT 4.955 -0.085 5.125 0.085 ;
      RECT 5.435 -0.085 5.605 0.085 ;
      RECT 5.915 -0.085 6.085 0.085 ;
      RECT 6.395 -0.085 6.565 0.085 ;
      RECT 0.175 0.470 0.345 0.640 ;
      RECT 1.035 0.470 1.205 0.640 ;
      RECT 2.145 0.470 2.315 0.640 ;
      RECT 3.005 0.470 3.175 0.640 ;
      RECT 3.865 0.470 4.035 0.640 ;
      RECT 5.065 2.690 5.235 2.860 ;
      RECT 6.375 2.690 6.545 2.860 ;
      RECT 0.155 3.245 0.325 3.415 ;
      RECT 0.635 3.245 0.805 3.415 ;
      RECT 1.115 3.245 1.285 3.415 ;
      RECT 1.595 3.245 1.765 3.415 ;
      RECT 2.075 3.245 2.245 3.415 ;
      RECT 2.555 3.245 2.725 3.415 ;
      RECT 3.035 3.245 3.205 3.415 ;
      RECT 3.515 3.245 3.685 3.415 ;
      RECT 3.995 3.245 4.165 3.415 ;
      RECT 4.475 3.245 4.645 3.415 ;
      RECT 4.955 3.245 5.125 3.415 ;
      RECT 5.435 3.245 5.605 3.415 ;
      RECT 5.915 3.245 6.085 3.415 ;
      RECT 6.395 3.245 6.565 3.415 ;
    LAYER met1 ;
      RECT 0.115 0.440 4.095 0.670 ;
      RECT 5.005 2.660 6.605 2.890 ;
  END
END hushqa_hs__slpinv_1
END LIBRARY
