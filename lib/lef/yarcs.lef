# yarcs cell LEF, written by generators/lef.py from build/gds/*.gds; do not edit.
# Use with the sky130hs tech LEF (its layer pitches equal the hvl tracks).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE unithv
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END unithv

MACRO yarcs_c2sym_f0
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.300 1.565 3.035 1.735 ;
        RECT 3.035 0.470 3.205 1.735 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.080 1.905 3.785 2.075 ;
        RECT 2.555 2.075 2.725 2.860 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.100 0.515 0.380 3.640 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 5.280 4.310 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.280 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.280 0.085 ;
      RECT 0.000 3.985 5.280 4.155 ;
      RECT 0.600 1.825 0.770 2.155 ;
      RECT 0.990 0.085 1.160 1.185 ;
      RECT 0.990 2.290 1.160 3.985 ;
      RECT 1.770 0.515 1.940 1.185 ;
      RECT 1.770 2.290 1.940 3.030 ;
      RECT 1.770 3.030 4.820 3.200 ;
      RECT 1.770 3.200 1.940 3.640 ;
      RECT 2.550 0.085 2.720 1.185 ;
      RECT 2.550 3.370 2.720 3.985 ;
      RECT 4.040 0.515 4.210 2.620 ;
      RECT 4.430 1.485 4.600 1.815 ;
      RECT 4.820 0.515 4.990 1.185 ;
      RECT 4.820 2.290 4.990 3.640 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.985 0.325 4.155 ;
      RECT 0.210 1.580 0.380 1.750 ;
      RECT 0.600 1.950 0.770 2.120 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.985 0.805 4.155 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.115 3.985 1.285 4.155 ;
      RECT 1.595 -0.085 1.765 0.085 ;
      RECT 1.595 3.985 1.765 4.155 ;
      RECT 1.770 0.840 1.940 1.010 ;
      RECT 2.075 -0.085 2.245 0.085 ;
      RECT 2.075 3.985 2.245 4.155 ;
      RECT 2.555 -0.085 2.725 0.085 ;
      RECT 2.555 3.985 2.725 4.155 ;
      RECT 3.035 -0.085 3.205 0.085 ;
      RECT 3.035 3.985 3.205 4.155 ;
      RECT 3.515 -0.085 3.685 0.085 ;
      RECT 3.515 3.985 3.685 4.155 ;
      RECT 3.995 -0.085 4.165 0.085 ;
      RECT 3.995 3.985 4.165 4.155 ;
      RECT 4.040 1.950 4.210 2.120 ;
      RECT 4.430 1.580 4.600 1.750 ;
      RECT 4.475 -0.085 4.645 0.085 ;
      RECT 4.475 3.985 4.645 4.155 ;
      RECT 4.820 0.840 4.990 1.010 ;
      RECT 4.955 -0.085 5.125 0.085 ;
      RECT 4.955 3.985 5.125 4.155 ;
    LAYER met1 ;
      RECT 0.150 1.550 4.660 1.780 ;
      RECT 0.540 1.920 4.270 2.150 ;
      RECT 1.710 0.810 5.050 1.040 ;
  END
END yarcs_c2sym_f0

MACRO yarcs_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 0.480 4.310 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.480 0.085 ;
      RECT 0.000 3.985 0.480 4.155 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.985 0.325 4.155 ;
  END
END yarcs_fill_1

MACRO yarcs_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 0.960 4.310 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.960 0.085 ;
      RECT 0.000 3.985 0.960 4.155 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.985 0.325 4.155 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.985 0.805 4.155 ;
  END
END yarcs_fill_2

MACRO yarcs_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 0.960 4.310 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.960 0.085 ;
      RECT 0.000 3.985 0.960 4.155 ;
      RECT 0.395 0.085 0.565 1.215 ;
      RECT 0.395 2.350 0.565 3.985 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.985 0.325 4.155 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.985 0.805 4.155 ;
  END
END yarcs_tap

END LIBRARY
