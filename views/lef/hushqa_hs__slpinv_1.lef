# Written by hushqa draw from the layout of hushqa_hs__slpinv_1; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO hushqa_hs__slpinv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN hushqa_hs__slpinv_1 ;
  SIZE 11.520 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.645 1.160 7.815 1.490 ;
    END
  END A
  PIN SLP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.905 1.160 10.075 1.490 ;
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
        RECT 0.000 -0.245 11.520 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 11.520 3.575 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.985 0.675 8.155 2.310 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 11.520 0.085 ;
      RECT 9.565 0.085 9.735 2.920 ;
      RECT 10.875 0.085 11.045 2.920 ;
      RECT 0.175 0.375 0.345 2.860 ;
      RECT 0.605 0.375 0.775 3.245 ;
      RECT 1.035 0.375 1.205 2.860 ;
      RECT 1.715 0.375 1.885 3.245 ;
      RECT 2.145 0.375 2.315 2.860 ;
      RECT 2.575 0.375 2.745 3.245 ;
      RECT 3.005 0.375 3.175 2.860 ;
      RECT 3.435 0.375 3.605 3.245 ;
      RECT 3.865 0.375 4.035 2.860 ;
      RECT 4.295 0.375 4.465 3.245 ;
      RECT 4.725 0.375 4.895 2.860 ;
      RECT 5.155 0.375 5.325 3.245 ;
      RECT 5.585 0.375 5.755 2.860 ;
      RECT 6.015 0.375 6.185 3.245 ;
      RECT 6.445 0.375 6.615 2.860 ;
      RECT 6.875 0.375 7.045 3.245 ;
      RECT 7.305 0.375 7.475 2.860 ;
      RECT 8.415 0.470 8.585 1.005 ;
      RECT 8.935 0.470 9.105 2.920 ;
      RECT 10.245 0.470 10.415 2.920 ;
      RECT 8.415 1.980 8.585 2.860 ;
      RECT 0.000 3.245 11.520 3.415 ;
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
      RECT 6.875 -0.085 7.045 0.085 ;
      RECT 7.355 -0.085 7.525 0.085 ;
      RECT 7.835 -0.085 8.005 0.085 ;
      RECT 8.315 -0.085 8.485 0.085 ;
      RECT 8.795 -0.085 8.965 0.085 ;
      RECT 9.275 -0.085 9.445 0.085 ;
      RECT 9.755 -0.085 9.925 0.085 ;
      RECT 10.235 -0.085 10.405 0.085 ;
      RECT 10.715 -0.085 10.885 0.085 ;
      RECT 11.195 -0.085 11.365 0.085 ;
      RECT 8.415 0.470 8.585 0.640 ;
      RECT 8.935 0.470 9.105 0.640 ;
      RECT 10.245 0.470 10.415 0.640 ;
      RECT 0.175 2.690 0.345 2.860 ;
      RECT 1.035 2.690 1.205 2.860 ;
      RECT 2.145 2.690 2.315 2.860 ;
      RECT 3.005 2.690 3.175 2.860 ;
      RECT 3.865 2.690 4.035 2.860 ;
      RECT 4.725 2.690 4.895 2.860 ;
      RECT 5.585 2.690 5.755 2.860 ;
      RECT 6.445 2.690 6.615 2.860 ;
      RECT 7.305 2.690 7.475 2.860 ;
      RECT 8.415 2.690 8.585 2.860 ;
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
      RECT 6.875 3.245 7.045 3.415 ;
      RECT 7.355 3.245 7.525 3.415 ;
      RECT 7.835 3.245 8.005 3.415 ;
      RECT 8.315 3.245 8.485 3.415 ;
      RECT 8.795 3.245 8.965 3.415 ;
      RECT 9.275 3.245 9.445 3.415 ;
      RECT 9.755 3.245 9.925 3.415 ;
      RECT 10.235 3.245 10.405 3.415 ;
      RECT 10.715 3.245 10.885 3.415 ;
      RECT 11.195 3.245 11.365 3.415 ;
    LAYER met1 ;
      RECT 8.355 0.440 10.475 0.670 ;
      RECT 0.115 2.660 8.645 2.890 ;
  END
END hushqa_hs__slpinv_1
END LIBRARY
