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
        RECT 1.420 0.470 1.940 1.010 ;
        RECT 1.770 1.010 1.940 3.640 ;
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
        RECT 1.420 0.470 1.940 1.010 ;
        RECT 1.770 1.010 1.940 3.640 ;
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
        RECT 0.600 1.485 0.770 1.580 ;
        RECT 0.600 1.580 0.840 2.120 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.420 0.470 1.940 1.010 ;
        RECT 1.770 1.010 1.940 3.640 ;
        RECT 3.330 0.515 3.500 3.640 ;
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
      RECT 0.210 0.515 0.380 3.640 ;
      RECT 0.990 0.085 1.160 1.185 ;
      RECT 0.990 2.290 1.160 3.985 ;
      RECT 1.380 1.210 1.550 1.815 ;
      RECT 2.160 1.210 2.330 1.815 ;
      RECT 2.550 0.085 2.720 1.185 ;
      RECT 2.550 2.290 2.720 3.985 ;
      RECT 2.940 1.210 3.110 1.815 ;
      RECT 3.720 1.210 3.890 1.815 ;
      RECT 4.110 0.085 4.280 1.185 ;
      RECT 4.110 2.290 4.280 3.985 ;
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
      RECT 1.770 1.580 1.940 1.750 ;
      RECT 2.075 -0.085 2.245 0.085 ;
      RECT 2.075 3.985 2.245 4.155 ;
      RECT 2.160 1.210 2.330 1.380 ;
      RECT 2.555 -0.085 2.725 0.085 ;
      RECT 2.555 3.985 2.725 4.155 ;
      RECT 2.940 1.210 3.110 1.380 ;
      RECT 3.035 -0.085 3.205 0.085 ;
      RECT 3.035 3.985 3.205 4.155 ;
      RECT 3.330 1.580 3.500 1.750 ;
      RECT 3.515 -0.085 3.685 0.085 ;
      RECT 3.515 3.985 3.685 4.155 ;
      RECT 3.720 1.210 3.890 1.380 ;
      RECT 3.995 -0.085 4.165 0.085 ;
      RECT 3.995 3.985 4.165 4.155 ;
      RECT 4.475 -0.085 4.645 0.085 ;
      RECT 4.475 3.985 4.645 4.155 ;
    LAYER met1 ;
      RECT 0.150 1.180 3.950 1.410 ;
      RECT 1.710 1.550 3.560 1.780 ;
  END
END yarcs_buf_x4

MACRO yarcs_c2asym_f0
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
        RECT 1.875 1.580 2.445 2.120 ;
        RECT 2.275 1.485 2.445 1.580 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.555 1.580 0.885 2.120 ;
        RECT 0.715 1.485 0.885 1.580 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.495 1.210 1.665 1.815 ;
        RECT 3.445 0.470 3.755 1.010 ;
        RECT 3.445 1.010 3.615 3.640 ;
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
      RECT 0.325 0.515 0.495 1.185 ;
      RECT 0.325 2.290 0.495 3.985 ;
      RECT 1.105 0.515 1.275 2.490 ;
      RECT 1.885 0.515 2.055 1.185 ;
      RECT 1.885 2.290 2.055 3.640 ;
      RECT 2.665 0.085 2.835 1.185 ;
      RECT 2.665 2.290 2.835 3.985 ;
      RECT 3.055 1.825 3.225 2.490 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.985 0.325 4.155 ;
      RECT 0.325 0.840 0.495 1.010 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.985 0.805 4.155 ;
      RECT 1.105 2.320 1.275 2.490 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.115 3.985 1.285 4.155 ;
      RECT 1.495 1.210 1.665 1.380 ;
      RECT 1.595 -0.085 1.765 0.085 ;
      RECT 1.595 3.985 1.765 4.155 ;
      RECT 1.885 0.840 2.055 1.010 ;
      RECT 1.885 2.320 2.055 2.490 ;
      RECT 2.075 -0.085 2.245 0.085 ;
      RECT 2.075 3.985 2.245 4.155 ;
      RECT 2.555 -0.085 2.725 0.085 ;
      RECT 2.555 3.985 2.725 4.155 ;
      RECT 3.035 -0.085 3.205 0.085 ;
      RECT 3.035 3.985 3.205 4.155 ;
      RECT 3.055 2.320 3.225 2.490 ;
      RECT 3.445 1.210 3.615 1.380 ;
      RECT 3.515 -0.085 3.685 0.085 ;
      RECT 3.515 3.985 3.685 4.155 ;
    LAYER met1 ;
      RECT 0.265 0.810 2.115 1.040 ;
      RECT 1.045 2.290 3.285 2.520 ;
      RECT 1.435 1.180 3.675 1.410 ;
  END
END yarcs_c2asym_f0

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
        RECT 0.600 1.485 1.550 1.815 ;
        RECT 0.600 1.815 0.840 2.120 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.060 1.210 2.260 1.750 ;
        RECT 2.090 0.470 2.260 1.210 ;
        RECT 2.090 1.750 2.260 1.815 ;
        RECT 3.650 0.470 3.820 1.815 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.870 1.210 3.040 1.580 ;
        RECT 2.870 1.580 3.370 2.120 ;
        RECT 4.820 0.515 4.990 3.640 ;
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
      RECT 0.210 0.515 0.380 1.185 ;
      RECT 0.210 2.290 0.380 3.640 ;
      RECT 0.990 0.085 1.160 1.185 ;
      RECT 0.990 2.290 1.160 3.985 ;
      RECT 2.480 0.515 2.650 3.640 ;
      RECT 3.260 0.515 3.430 1.185 ;
      RECT 3.260 2.290 3.430 3.640 ;
      RECT 4.040 0.085 4.210 1.185 ;
      RECT 4.040 2.290 4.210 3.985 ;
      RECT 4.430 1.825 4.600 2.860 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.985 0.325 4.155 ;
      RECT 0.210 0.840 0.380 1.010 ;
      RECT 0.210 2.320 0.380 2.490 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.985 0.805 4.155 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.115 3.985 1.285 4.155 ;
      RECT 1.595 -0.085 1.765 0.085 ;
      RECT 1.595 3.985 1.765 4.155 ;
      RECT 2.075 -0.085 2.245 0.085 ;
      RECT 2.075 3.985 2.245 4.155 ;
      RECT 2.090 0.470 2.260 0.640 ;
      RECT 2.480 2.690 2.650 2.860 ;
      RECT 2.555 -0.085 2.725 0.085 ;
      RECT 2.555 3.985 2.725 4.155 ;
      RECT 2.870 1.210 3.040 1.380 ;
      RECT 3.035 -0.085 3.205 0.085 ;
      RECT 3.035 3.985 3.205 4.155 ;
      RECT 3.260 0.840 3.430 1.010 ;
      RECT 3.260 2.320 3.430 2.490 ;
      RECT 3.515 -0.085 3.685 0.085 ;
      RECT 3.515 3.985 3.685 4.155 ;
      RECT 3.650 0.470 3.820 0.640 ;
      RECT 3.995 -0.085 4.165 0.085 ;
      RECT 3.995 3.985 4.165 4.155 ;
      RECT 4.430 2.690 4.600 2.860 ;
      RECT 4.475 -0.085 4.645 0.085 ;
      RECT 4.475 3.985 4.645 4.155 ;
      RECT 4.820 1.210 4.990 1.380 ;
      RECT 4.955 -0.085 5.125 0.085 ;
      RECT 4.955 3.985 5.125 4.155 ;
    LAYER met1 ;
      RECT 0.150 0.810 3.490 1.040 ;
      RECT 0.150 2.290 3.490 2.520 ;
      RECT 2.030 0.440 3.880 0.670 ;
      RECT 2.420 2.660 4.660 2.890 ;
      RECT 2.810 1.180 5.050 1.410 ;
  END
END yarcs_c2sym_f0

MACRO yarcs_c2vb_f0
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.600 1.580 0.840 2.120 ;
        RECT 0.600 2.120 0.770 2.860 ;
        RECT 2.160 1.825 2.330 2.860 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.380 1.825 1.550 2.490 ;
        RECT 4.310 1.580 4.810 2.120 ;
        RECT 4.310 2.120 4.480 2.490 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.940 1.825 3.110 2.860 ;
        RECT 5.390 0.470 5.650 1.010 ;
        RECT 5.480 1.010 5.650 3.640 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 6.240 4.310 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.240 0.240 ;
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
      RECT 0.000 -0.085 6.240 0.085 ;
      RECT 0.000 3.985 6.240 4.155 ;
      RECT 0.210 0.085 0.380 1.185 ;
      RECT 0.210 2.290 0.380 3.985 ;
      RECT 0.990 0.515 1.160 1.185 ;
      RECT 0.990 2.290 1.160 3.640 ;
      RECT 1.770 0.515 1.940 3.640 ;
      RECT 2.550 0.470 2.720 1.185 ;
      RECT 2.550 2.290 2.720 3.640 ;
      RECT 3.330 0.515 3.500 1.185 ;
      RECT 3.330 2.290 3.500 3.640 ;
      RECT 3.920 0.470 4.090 1.185 ;
      RECT 3.920 2.290 4.090 3.640 ;
      RECT 4.700 0.085 4.870 1.185 ;
      RECT 4.700 2.290 4.870 3.985 ;
      RECT 5.090 1.210 5.260 1.815 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.985 0.325 4.155 ;
      RECT 0.600 2.690 0.770 2.860 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.985 0.805 4.155 ;
      RECT 0.990 0.840 1.160 1.010 ;
      RECT 0.990 3.060 1.160 3.230 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.115 3.985 1.285 4.155 ;
      RECT 1.380 2.320 1.550 2.490 ;
      RECT 1.595 -0.085 1.765 0.085 ;
      RECT 1.595 3.985 1.765 4.155 ;
      RECT 1.770 1.210 1.940 1.380 ;
      RECT 2.075 -0.085 2.245 0.085 ;
      RECT 2.075 3.985 2.245 4.155 ;
      RECT 2.160 2.690 2.330 2.860 ;
      RECT 2.550 0.470 2.720 0.640 ;
      RECT 2.550 3.430 2.720 3.600 ;
      RECT 2.555 -0.085 2.725 0.085 ;
      RECT 2.555 3.985 2.725 4.155 ;
      RECT 2.940 2.690 3.110 2.860 ;
      RECT 3.035 -0.085 3.205 0.085 ;
      RECT 3.035 3.985 3.205 4.155 ;
      RECT 3.330 0.840 3.500 1.010 ;
      RECT 3.330 3.060 3.500 3.230 ;
      RECT 3.515 -0.085 3.685 0.085 ;
      RECT 3.515 3.985 3.685 4.155 ;
      RECT 3.920 0.470 4.090 0.640 ;
      RECT 3.920 3.430 4.090 3.600 ;
      RECT 3.995 -0.085 4.165 0.085 ;
      RECT 3.995 3.985 4.165 4.155 ;
      RECT 4.310 2.320 4.480 2.490 ;
      RECT 4.475 -0.085 4.645 0.085 ;
      RECT 4.475 3.985 4.645 4.155 ;
      RECT 4.955 -0.085 5.125 0.085 ;
      RECT 4.955 3.985 5.125 4.155 ;
      RECT 5.090 1.210 5.260 1.380 ;
      RECT 5.435 -0.085 5.605 0.085 ;
      RECT 5.435 3.985 5.605 4.155 ;
      RECT 5.480 2.690 5.650 2.860 ;
      RECT 5.915 -0.085 6.085 0.085 ;
      RECT 5.915 3.985 6.085 4.155 ;
    LAYER met1 ;
      RECT 0.540 2.660 2.390 2.890 ;
      RECT 0.930 0.810 3.560 1.040 ;
      RECT 0.930 3.030 3.560 3.260 ;
      RECT 1.320 2.290 4.540 2.520 ;
      RECT 1.710 1.180 5.320 1.410 ;
      RECT 2.490 0.440 4.150 0.670 ;
      RECT 2.490 3.400 4.150 3.630 ;
      RECT 2.880 2.660 5.710 2.890 ;
  END
END yarcs_c2vb_f0

MACRO yarcs_c2wf_f0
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
        RECT 2.935 1.210 3.305 1.750 ;
        RECT 3.135 1.750 3.305 1.815 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.425 1.825 2.595 1.950 ;
        RECT 2.425 1.950 2.855 2.490 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.100 0.840 1.270 1.210 ;
        RECT 1.100 1.210 1.300 1.750 ;
        RECT 1.100 1.750 1.270 1.815 ;
        RECT 4.305 0.515 4.475 3.640 ;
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
      RECT 0.210 0.085 0.380 1.265 ;
      RECT 0.210 2.290 0.380 3.985 ;
      RECT 2.010 0.935 2.180 2.860 ;
      RECT 3.525 0.085 3.695 1.185 ;
      RECT 3.525 2.290 3.695 3.985 ;
      RECT 3.915 1.825 4.085 2.860 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.985 0.325 4.155 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.985 0.805 4.155 ;
      RECT 1.100 0.840 1.270 1.010 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.115 3.985 1.285 4.155 ;
      RECT 1.595 -0.085 1.765 0.085 ;
      RECT 1.595 3.985 1.765 4.155 ;
      RECT 2.010 2.690 2.180 2.860 ;
      RECT 2.075 -0.085 2.245 0.085 ;
      RECT 2.075 3.985 2.245 4.155 ;
      RECT 2.555 -0.085 2.725 0.085 ;
      RECT 2.555 3.985 2.725 4.155 ;
      RECT 3.035 -0.085 3.205 0.085 ;
      RECT 3.035 3.985 3.205 4.155 ;
      RECT 3.515 -0.085 3.685 0.085 ;
      RECT 3.515 3.985 3.685 4.155 ;
      RECT 3.915 2.690 4.085 2.860 ;
      RECT 3.995 -0.085 4.165 0.085 ;
      RECT 3.995 3.985 4.165 4.155 ;
      RECT 4.305 0.840 4.475 1.010 ;
      RECT 4.475 -0.085 4.645 0.085 ;
      RECT 4.475 3.985 4.645 4.155 ;
    LAYER met1 ;
      RECT 1.040 0.810 4.535 1.040 ;
      RECT 1.950 2.660 4.145 2.890 ;
  END
END yarcs_c2wf_f0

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
        RECT 0.615 1.210 0.825 1.750 ;
        RECT 0.655 1.750 0.825 1.815 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.045 0.470 1.355 1.010 ;
        RECT 1.045 1.010 1.215 3.640 ;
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
        RECT 0.990 0.470 1.410 1.010 ;
        RECT 0.990 1.010 1.160 3.640 ;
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
        RECT 0.990 0.515 1.160 3.640 ;
        RECT 2.550 0.470 2.730 1.010 ;
        RECT 2.550 1.010 2.720 3.640 ;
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
      RECT 0.990 2.320 1.160 2.490 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.115 3.985 1.285 4.155 ;
      RECT 1.380 1.210 1.550 1.380 ;
      RECT 1.595 -0.085 1.765 0.085 ;
      RECT 1.595 3.985 1.765 4.155 ;
      RECT 2.075 -0.085 2.245 0.085 ;
      RECT 2.075 3.985 2.245 4.155 ;
      RECT 2.160 1.210 2.330 1.380 ;
      RECT 2.550 2.320 2.720 2.490 ;
      RECT 2.555 -0.085 2.725 0.085 ;
      RECT 2.555 3.985 2.725 4.155 ;
      RECT 2.940 1.210 3.110 1.380 ;
      RECT 3.035 -0.085 3.205 0.085 ;
      RECT 3.035 3.985 3.205 4.155 ;
      RECT 3.515 -0.085 3.685 0.085 ;
      RECT 3.515 3.985 3.685 4.155 ;
    LAYER met1 ;
      RECT 0.540 1.180 3.170 1.410 ;
      RECT 0.930 2.290 2.780 2.520 ;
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
  CLASS CORE TIEHIGH ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.045 1.950 1.355 2.490 ;
        RECT 1.045 2.490 1.215 3.640 ;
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
      RECT 0.655 1.210 0.825 1.815 ;
      RECT 1.045 0.515 1.215 1.380 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.985 0.325 4.155 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.985 0.805 4.155 ;
      RECT 0.655 1.210 0.825 1.380 ;
      RECT 1.045 1.210 1.215 1.380 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.115 3.985 1.285 4.155 ;
    LAYER met1 ;
      RECT 0.595 1.180 1.275 1.410 ;
  END
END yarcs_tiehi

MACRO yarcs_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.045 0.470 1.355 1.010 ;
        RECT 1.045 1.010 1.215 1.185 ;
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
