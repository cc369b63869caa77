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

MACRO yarcs_buf_x1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.600 1.485 0.770 1.580 ;
        RECT 0.600 1.580 0.840 2.120 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.420 2.320 1.940 3.230 ;
        RECT 1.770 0.515 1.940 2.320 ;
        RECT 1.770 3.230 1.940 3.640 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 2.400 4.310 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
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
      RECT 0.000 -0.085 2.400 0.085 ;
      RECT 0.000 3.985 2.400 4.155 ;
      RECT 0.210 0.515 0.380 3.640 ;
      RECT 0.990 0.085 1.160 1.185 ;
      RECT 0.990 2.290 1.160 3.985 ;
      RECT 1.380 1.210 1.550 1.815 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.985 0.325 4.155 ;
      RECT 0.210 1.210 0.380 1.380 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.985 0.805 4.155 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.115 3.985 1.285 4.155 ;
      RECT 1.380 1.210 1.550 1.380 ;
      RECT 1.595 -0.085 1.765 0.085 ;
      RECT 1.595 3.985 1.765 4.155 ;
      RECT 2.075 -0.085 2.245 0.085 ;
      RECT 2.075 3.985 2.245 4.155 ;
    LAYER met1 ;
      RECT 0.150 1.180 1.610 1.410 ;
  END
END yarcs_buf_x1

MACRO yarcs_buf_x2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.600 1.485 0.770 1.580 ;
        RECT 0.600 1.580 0.840 2.120 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.420 2.320 1.940 3.230 ;
        RECT 1.770 0.515 1.940 2.320 ;
        RECT 1.770 3.230 1.940 3.640 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 3.360 4.310 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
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
      RECT 0.000 -0.085 3.360 0.085 ;
      RECT 0.000 3.985 3.360 4.155 ;
      RECT 0.210 0.515 0.380 3.640 ;
      RECT 0.990 0.085 1.160 1.185 ;
      RECT 0.990 2.290 1.160 3.985 ;
      RECT 1.380 1.210 1.550 1.815 ;
      RECT 2.160 1.210 2.330 1.815 ;
      RECT 2.550 0.085 2.720 1.185 ;
      RECT 2.550 2.290 2.720 3.985 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.985 0.325 4.155 ;
      RECT 0.210 1.210 0.380 1.380 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.985 0.805 4.155 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.115 3.985 1.285 4.155 ;
      RECT 1.380 1.210 1.550 1.380 ;
      RECT 1.595 -0.085 1.765 0.085 ;
      RECT 1.595 3.985 1.765 4.155 ;
      RECT 2.075 -0.085 2.245 0.085 ;
      RECT 2.075 3.985 2.245 4.155 ;
      RECT 2.160 1.210 2.330 1.380 ;
      RECT 2.555 -0.085 2.725 0.085 ;
      RECT 2.555 3.985 2.725 4.155 ;
      RECT 3.035 -0.085 3.205 0.085 ;
      RECT 3.035 3.985 3.205 4.155 ;
    LAYER met1 ;
      RECT 0.150 1.180 2.390 1.410 ;
  END
END yarcs_buf_x2

MACRO yarcs_buf_x4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.610 0.470 0.830 1.655 ;
        RECT 0.610 1.655 0.780 1.815 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.780 0.470 1.950 3.640 ;
        RECT 3.340 0.470 3.510 2.320 ;
        RECT 3.340 2.320 3.860 3.230 ;
        RECT 3.340 3.230 3.510 3.640 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 4.800 4.310 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.800 0.240 ;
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
      RECT 0.000 -0.085 4.800 0.085 ;
      RECT 0.000 3.985 4.800 4.155 ;
      RECT 0.220 0.515 0.390 3.640 ;
      RECT 1.000 0.085 1.170 1.185 ;
      RECT 1.000 2.290 1.170 3.985 ;
      RECT 1.390 1.485 1.560 1.815 ;
      RECT 2.170 1.485 2.340 1.815 ;
      RECT 2.560 0.085 2.730 1.185 ;
      RECT 2.560 2.290 2.730 3.985 ;
      RECT 2.950 1.485 3.120 1.815 ;
      RECT 3.730 1.485 3.900 1.815 ;
      RECT 4.120 0.085 4.290 1.185 ;
      RECT 4.120 2.290 4.290 3.985 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.985 0.325 4.155 ;
      RECT 0.220 1.580 0.390 1.750 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.985 0.805 4.155 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.115 3.985 1.285 4.155 ;
      RECT 1.390 1.580 1.560 1.750 ;
      RECT 1.595 -0.085 1.765 0.085 ;
      RECT 1.595 3.985 1.765 4.155 ;
      RECT 1.780 0.470 1.950 0.640 ;
      RECT 2.075 -0.085 2.245 0.085 ;
      RECT 2.075 3.985 2.245 4.155 ;
      RECT 2.170 1.580 2.340 1.750 ;
      RECT 2.555 -0.085 2.725 0.085 ;
      RECT 2.555 3.985 2.725 4.155 ;
      RECT 2.950 1.580 3.120 1.750 ;
      RECT 3.035 -0.085 3.205 0.085 ;
      RECT 3.035 3.985 3.205 4.155 ;
      RECT 3.340 0.470 3.510 0.640 ;
      RECT 3.515 -0.085 3.685 0.085 ;
      RECT 3.515 3.985 3.685 4.155 ;
      RECT 3.730 1.580 3.900 1.750 ;
      RECT 3.995 -0.085 4.165 0.085 ;
      RECT 3.995 3.985 4.165 4.155 ;
      RECT 4.475 -0.085 4.645 0.085 ;
      RECT 4.475 3.985 4.645 4.155 ;
    LAYER met1 ;
      RECT 0.160 1.550 3.960 1.780 ;
      RECT 1.720 0.440 3.570 0.670 ;
  END
END yarcs_buf_x4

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
        RECT 0.665 1.485 1.915 1.815 ;
        RECT 1.445 1.210 1.915 1.485 ;
        RECT 1.445 1.815 1.915 2.120 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.995 2.690 2.325 3.600 ;
        RECT 2.155 1.825 2.325 2.690 ;
        RECT 3.715 1.825 3.885 2.860 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.935 1.485 3.105 1.815 ;
        RECT 4.885 0.470 5.195 1.380 ;
        RECT 4.885 1.380 5.055 3.640 ;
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
      RECT 0.275 0.515 0.445 1.185 ;
      RECT 0.275 2.290 0.445 3.640 ;
      RECT 1.055 0.085 1.225 1.185 ;
      RECT 1.055 2.290 1.225 3.985 ;
      RECT 2.545 0.515 2.715 3.640 ;
      RECT 3.325 0.515 3.495 1.185 ;
      RECT 3.325 2.290 3.495 3.640 ;
      RECT 4.105 0.085 4.275 1.185 ;
      RECT 4.105 2.290 4.275 3.985 ;
      RECT 4.495 1.825 4.665 2.155 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.985 0.325 4.155 ;
      RECT 0.275 0.840 0.445 1.010 ;
      RECT 0.275 2.320 0.445 2.490 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.985 0.805 4.155 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.115 3.985 1.285 4.155 ;
      RECT 1.595 -0.085 1.765 0.085 ;
      RECT 1.595 3.985 1.765 4.155 ;
      RECT 2.075 -0.085 2.245 0.085 ;
      RECT 2.075 3.985 2.245 4.155 ;
      RECT 2.155 2.690 2.325 2.860 ;
      RECT 2.545 1.950 2.715 2.120 ;
      RECT 2.555 -0.085 2.725 0.085 ;
      RECT 2.555 3.985 2.725 4.155 ;
      RECT 2.935 1.580 3.105 1.750 ;
      RECT 3.035 -0.085 3.205 0.085 ;
      RECT 3.035 3.985 3.205 4.155 ;
      RECT 3.325 0.840 3.495 1.010 ;
      RECT 3.325 2.320 3.495 2.490 ;
      RECT 3.515 -0.085 3.685 0.085 ;
      RECT 3.515 3.985 3.685 4.155 ;
      RECT 3.715 2.690 3.885 2.860 ;
      RECT 3.995 -0.085 4.165 0.085 ;
      RECT 3.995 3.985 4.165 4.155 ;
      RECT 4.475 -0.085 4.645 0.085 ;
      RECT 4.475 3.985 4.645 4.155 ;
      RECT 4.495 1.950 4.665 2.120 ;
      RECT 4.885 1.580 5.055 1.750 ;
      RECT 4.955 -0.085 5.125 0.085 ;
      RECT 4.955 3.985 5.125 4.155 ;
    LAYER met1 ;
      RECT 0.215 0.810 3.555 1.040 ;
      RECT 0.215 2.290 3.555 2.520 ;
      RECT 2.095 2.660 3.945 2.890 ;
      RECT 2.485 1.920 4.725 2.150 ;
      RECT 2.875 1.550 5.115 1.780 ;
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

MACRO yarcs_inv_x1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.615 0.840 0.825 1.750 ;
        RECT 0.655 1.750 0.825 1.815 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.045 0.470 1.355 1.380 ;
        RECT 1.045 1.380 1.215 3.640 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 1.440 4.310 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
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
      RECT 0.000 -0.085 1.440 0.085 ;
      RECT 0.000 3.985 1.440 4.155 ;
      RECT 0.265 0.085 0.435 1.185 ;
      RECT 0.265 2.290 0.435 3.985 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.985 0.325 4.155 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.985 0.805 4.155 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.115 3.985 1.285 4.155 ;
  END
END yarcs_inv_x1

MACRO yarcs_inv_x2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.600 1.210 0.770 1.815 ;
        RECT 1.380 1.210 1.550 1.580 ;
        RECT 1.380 1.580 1.980 2.120 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.990 0.515 1.160 2.320 ;
        RECT 0.990 2.320 1.410 3.230 ;
        RECT 0.990 3.230 1.160 3.640 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 2.400 4.310 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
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
      RECT 0.000 -0.085 2.400 0.085 ;
      RECT 0.000 3.985 2.400 4.155 ;
      RECT 0.210 0.085 0.380 1.185 ;
      RECT 0.210 2.290 0.380 3.985 ;
      RECT 1.770 0.085 1.940 1.185 ;
      RECT 1.770 2.290 1.940 3.985 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.985 0.325 4.155 ;
      RECT 0.600 1.210 0.770 1.380 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.985 0.805 4.155 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.115 3.985 1.285 4.155 ;
      RECT 1.380 1.210 1.550 1.380 ;
      RECT 1.595 -0.085 1.765 0.085 ;
      RECT 1.595 3.985 1.765 4.155 ;
      RECT 2.075 -0.085 2.245 0.085 ;
      RECT 2.075 3.985 2.245 4.155 ;
    LAYER met1 ;
      RECT 0.540 1.180 1.610 1.410 ;
  END
END yarcs_inv_x2

MACRO yarcs_inv_x4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.600 1.210 0.770 1.815 ;
        RECT 1.380 1.210 1.550 1.815 ;
        RECT 1.990 1.580 2.330 2.120 ;
        RECT 2.160 1.210 2.330 1.580 ;
        RECT 2.940 1.210 3.110 1.815 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.990 0.470 1.160 3.640 ;
        RECT 2.550 0.470 2.720 1.580 ;
        RECT 2.550 1.580 2.730 2.490 ;
        RECT 2.550 2.490 2.720 3.640 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 3.840 4.310 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.840 0.240 ;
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
      RECT 0.000 -0.085 3.840 0.085 ;
      RECT 0.000 3.985 3.840 4.155 ;
      RECT 0.210 0.085 0.380 1.185 ;
      RECT 0.210 2.290 0.380 3.985 ;
      RECT 1.770 0.085 1.940 1.185 ;
      RECT 1.770 2.290 1.940 3.985 ;
      RECT 3.330 0.085 3.500 1.185 ;
      RECT 3.330 2.290 3.500 3.985 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.985 0.325 4.155 ;
      RECT 0.600 1.210 0.770 1.380 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.985 0.805 4.155 ;
      RECT 0.990 0.470 1.160 0.640 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.115 3.985 1.285 4.155 ;
      RECT 1.380 1.210 1.550 1.380 ;
      RECT 1.595 -0.085 1.765 0.085 ;
      RECT 1.595 3.985 1.765 4.155 ;
      RECT 2.075 -0.085 2.245 0.085 ;
      RECT 2.075 3.985 2.245 4.155 ;
      RECT 2.160 1.210 2.330 1.380 ;
      RECT 2.550 0.470 2.720 0.640 ;
      RECT 2.555 -0.085 2.725 0.085 ;
      RECT 2.555 3.985 2.725 4.155 ;
      RECT 2.940 1.210 3.110 1.380 ;
      RECT 3.035 -0.085 3.205 0.085 ;
      RECT 3.035 3.985 3.205 4.155 ;
      RECT 3.515 -0.085 3.685 0.085 ;
      RECT 3.515 3.985 3.685 4.155 ;
    LAYER met1 ;
      RECT 0.540 1.180 3.170 1.410 ;
      RECT 0.930 0.440 2.780 0.670 ;
  END
END yarcs_inv_x4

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

MACRO yarcs_tiehi
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.045 2.290 1.215 2.320 ;
        RECT 1.045 2.320 1.355 3.230 ;
        RECT 1.045 3.230 1.215 3.640 ;
    END
  END HI
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 1.440 4.310 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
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
      RECT 0.000 -0.085 1.440 0.085 ;
      RECT 0.000 3.985 1.440 4.155 ;
      RECT 0.265 0.085 0.435 1.185 ;
      RECT 0.265 2.290 0.435 3.985 ;
      RECT 0.655 1.485 1.215 1.815 ;
      RECT 1.045 0.515 1.215 1.485 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.985 0.325 4.155 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.985 0.805 4.155 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.115 3.985 1.285 4.155 ;
  END
END yarcs_tiehi

MACRO yarcs_tielo
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.045 0.470 1.355 1.380 ;
    END
  END LO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 1.440 4.310 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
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
      RECT 0.000 -0.085 1.440 0.085 ;
      RECT 0.000 3.985 1.440 4.155 ;
      RECT 0.265 0.085 0.435 1.185 ;
      RECT 0.265 2.290 0.435 3.985 ;
      RECT 0.655 1.825 1.215 2.155 ;
      RECT 1.045 2.155 1.215 3.640 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.985 0.325 4.155 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.985 0.805 4.155 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.115 3.985 1.285 4.155 ;
  END
END yarcs_tielo

END LIBRARY
