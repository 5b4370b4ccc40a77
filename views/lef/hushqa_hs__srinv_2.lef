# Written by hushqa draw from the layout of hushqa_hs__srinv_2; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO hushqa_hs__srinv_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN hushqa_hs__srinv_2 ;
  SIZE 4.800 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.685 1.160 3.855 1.490 ;
    END
  END A
  PIN SLP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.515 1.360 0.685 1.750 ;
    END
  END SLP
  PIN SLPB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.195 1.160 1.365 1.490 ;
    END
  END SLPB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 4.800 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 4.800 3.575 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.025 0.675 4.195 2.620 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 4.800 0.085 ;
      RECT 0.175 0.085 0.345 2.920 ;
      RECT 1.535 0.085 1.705 1.005 ;
      RECT 0.855 0.470 1.025 2.920 ;
      RECT 3.345 0.470 3.515 1.005 ;
      RECT 4.455 0.470 4.625 1.005 ;
      RECT 2.055 0.675 2.225 3.245 ;
      RECT 2.485 0.675 2.655 2.940 ;
      RECT 1.535 1.930 1.705 2.940 ;
      RECT 2.915 1.930 3.085 3.245 ;
      RECT 3.345 1.950 3.515 2.860 ;
      RECT 4.455 1.950 4.625 2.860 ;
      RECT 0.000 3.245 4.800 3.415 ;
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
      RECT 0.855 0.470 1.025 0.640 ;
      RECT 3.345 0.470 3.515 0.640 ;
      RECT 4.455 0.470 4.625 0.640 ;
      RECT 1.535 2.690 1.705 2.860 ;
      RECT 2.485 2.690 2.655 2.860 ;
      RECT 3.345 2.690 3.515 2.860 ;
      RECT 4.455 2.690 4.625 2.860 ;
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
    LAYER met1 ;
      RECT 0.795 0.440 4.685 0.670 ;
      RECT 1.475 2.660 4.685 2.890 ;
  END
END hushqa_hs__srinv_2
END LIBRARY
