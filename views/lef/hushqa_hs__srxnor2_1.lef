# Written by hushqa draw from the layout of hushqa_hs__srxnor2_1; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO hushqa_hs__srxnor2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN hushqa_hs__srxnor2_1 ;
  SIZE 8.160 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.355 1.160 3.525 2.490 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.035 1.160 4.205 2.120 ;
    END
  END B
  PIN SLP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.725 1.160 1.895 1.490 ;
    END
  END SLP
  PIN SLPB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.045 1.160 1.215 1.490 ;
    END
  END SLPB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 8.160 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 8.160 3.575 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.735 1.210 5.905 2.985 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 8.160 0.085 ;
      RECT 0.175 0.085 0.345 2.920 ;
      RECT 1.385 0.085 1.555 1.005 ;
      RECT 0.705 0.470 0.875 2.920 ;
      RECT 3.695 0.470 3.865 1.005 ;
      RECT 6.415 0.470 6.585 1.005 ;
      RECT 2.065 0.675 2.235 2.940 ;
      RECT 2.495 0.675 2.665 3.245 ;
      RECT 3.015 0.675 3.185 2.525 ;
      RECT 4.375 0.675 4.545 1.005 ;
      RECT 5.055 0.675 5.225 1.380 ;
      RECT 5.735 0.675 5.905 1.005 ;
      RECT 7.095 0.675 7.265 1.010 ;
      RECT 4.715 0.840 4.885 1.490 ;
      RECT 5.395 0.840 5.565 1.490 ;
      RECT 7.775 0.840 7.945 2.525 ;
      RECT 6.075 1.160 6.245 2.490 ;
      RECT 6.755 1.160 6.925 2.120 ;
      RECT 7.435 1.160 7.605 2.120 ;
      RECT 3.695 1.855 3.865 2.860 ;
      RECT 7.095 1.855 7.265 2.860 ;
      RECT 1.385 1.930 1.555 3.245 ;
      RECT 4.375 1.975 4.545 2.985 ;
      RECT 5.055 1.975 5.225 2.985 ;
      RECT 6.415 1.975 6.585 2.985 ;
      RECT 0.000 3.245 8.160 3.415 ;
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
      RECT 0.705 0.470 0.875 0.640 ;
      RECT 3.695 0.470 3.865 0.640 ;
      RECT 6.415 0.470 6.585 0.640 ;
      RECT 3.015 0.840 3.185 1.010 ;
      RECT 4.715 0.840 4.885 1.010 ;
      RECT 5.395 0.840 5.565 1.010 ;
      RECT 7.095 0.840 7.265 1.010 ;
      RECT 7.775 0.840 7.945 1.010 ;
      RECT 5.055 1.210 5.225 1.380 ;
      RECT 5.735 1.210 5.905 1.380 ;
      RECT 4.035 1.950 4.205 2.120 ;
      RECT 6.755 1.950 6.925 2.120 ;
      RECT 7.435 1.950 7.605 2.120 ;
      RECT 3.355 2.320 3.525 2.490 ;
      RECT 6.075 2.320 6.245 2.490 ;
      RECT 2.065 2.690 2.235 2.860 ;
      RECT 3.695 2.690 3.865 2.860 ;
      RECT 4.375 2.690 4.545 2.860 ;
      RECT 7.095 2.690 7.265 2.860 ;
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
    LAYER met1 ;
      RECT 0.645 0.440 6.645 0.670 ;
      RECT 2.955 0.810 4.945 1.040 ;
      RECT 5.335 0.810 8.005 1.040 ;
      RECT 4.995 1.180 5.965 1.410 ;
      RECT 3.975 1.920 7.665 2.150 ;
      RECT 3.295 2.290 6.305 2.520 ;
      RECT 2.005 2.660 7.325 2.890 ;
  END
END hushqa_hs__srxnor2_1
END LIBRARY
