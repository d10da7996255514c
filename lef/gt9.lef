# glidetrack lef --template gt9 inv_1 dff_1 tap_1 trimode_hdr_1 trimode_hdr_4
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sky130_gt_sc_gt9__inv_1
  CLASS CORE ;
  FOREIGN sky130_gt_sc_gt9__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.229800 ;
    PORT
      LAYER li1 ;
        RECT 0.365 1.060 0.695 1.270 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.570 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.730000 ;
    PORT
      LAYER li1 ;
        RECT 0.985 0.300 1.155 2.300 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.175 0.085 0.345 0.610 ;
      RECT 0.175 1.480 0.345 2.635 ;
      RECT 0.000 2.635 1.380 2.805 ;
  END
END sky130_gt_sc_gt9__inv_1

MACRO sky130_gt_sc_gt9__dff_1
  CLASS CORE ;
  FOREIGN sky130_gt_sc_gt9__dff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.120 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.159000 ;
    PORT
      LAYER li1 ;
        RECT 0.515 0.825 0.845 1.035 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 1.950 0.825 2.280 1.035 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.120 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.120 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 10.310 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 10.120 2.960 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.643500 ;
    PORT
      LAYER li1 ;
        RECT 5.585 0.415 5.755 2.300 ;
    END
  END Q
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 10.120 0.085 ;
      RECT 0.720 0.085 0.890 0.610 ;
      RECT 1.905 0.085 2.075 0.610 ;
      RECT 4.005 0.085 4.175 0.610 ;
      RECT 6.265 0.085 6.435 0.610 ;
      RECT 9.045 0.085 9.215 0.610 ;
      RECT 0.175 0.300 0.345 2.310 ;
      RECT 1.385 0.300 1.555 2.310 ;
      RECT 3.000 0.300 3.170 2.420 ;
      RECT 4.845 0.300 5.015 1.105 ;
      RECT 7.655 0.300 7.825 2.420 ;
      RECT 9.590 0.300 9.760 2.420 ;
      RECT 5.925 0.425 6.095 1.360 ;
      RECT 8.545 0.425 8.875 1.035 ;
      RECT 2.570 0.765 2.740 1.275 ;
      RECT 3.340 0.765 3.510 1.165 ;
      RECT 7.225 0.765 7.395 1.165 ;
      RECT 8.085 0.765 8.255 1.275 ;
      RECT 3.800 0.825 4.130 1.105 ;
      RECT 3.800 1.105 5.015 1.275 ;
      RECT 4.845 1.275 5.015 2.420 ;
      RECT 0.875 1.420 1.205 1.630 ;
      RECT 3.340 1.445 3.510 1.910 ;
      RECT 7.225 1.445 7.395 1.910 ;
      RECT 9.090 1.445 9.420 1.850 ;
      RECT 2.570 1.510 2.740 1.955 ;
      RECT 8.085 1.510 8.255 1.955 ;
      RECT 4.345 1.640 4.675 2.295 ;
      RECT 6.605 1.640 6.935 2.295 ;
      RECT 0.720 1.830 0.890 2.635 ;
      RECT 1.905 2.110 2.075 2.635 ;
      RECT 4.005 2.110 4.175 2.635 ;
      RECT 6.265 2.110 6.435 2.635 ;
      RECT 9.045 2.110 9.215 2.635 ;
      RECT 0.000 2.635 10.120 2.805 ;
    LAYER met1 ;
      RECT 5.865 0.395 6.155 0.440 ;
      RECT 8.565 0.395 8.855 0.440 ;
      RECT 9.530 0.395 9.820 0.440 ;
      RECT 5.865 0.440 9.820 0.580 ;
      RECT 5.865 0.580 6.155 0.625 ;
      RECT 8.565 0.580 8.855 0.625 ;
      RECT 9.530 0.580 9.820 0.625 ;
      RECT 1.325 0.735 1.615 0.780 ;
      RECT 3.280 0.735 3.570 0.780 ;
      RECT 7.165 0.735 7.455 0.780 ;
      RECT 1.325 0.780 7.455 0.920 ;
      RECT 1.325 0.920 1.615 0.965 ;
      RECT 3.280 0.920 3.570 0.965 ;
      RECT 7.165 0.920 7.455 0.965 ;
      RECT 0.115 1.075 0.405 1.120 ;
      RECT 2.510 1.075 2.800 1.120 ;
      RECT 8.025 1.075 8.315 1.120 ;
      RECT 0.115 1.120 8.315 1.260 ;
      RECT 0.115 1.260 0.405 1.460 ;
      RECT 2.510 1.260 2.800 1.305 ;
      RECT 8.025 1.260 8.315 1.305 ;
      RECT 0.895 1.415 1.185 1.460 ;
      RECT 3.280 1.415 3.570 1.460 ;
      RECT 7.165 1.415 7.455 1.460 ;
      RECT 7.595 1.415 7.885 1.460 ;
      RECT 9.110 1.415 9.400 1.460 ;
      RECT 0.115 1.460 7.455 1.600 ;
      RECT 7.595 1.460 9.400 1.600 ;
      RECT 0.115 1.600 0.405 1.645 ;
      RECT 0.895 1.600 1.185 1.645 ;
      RECT 3.280 1.600 3.570 1.645 ;
      RECT 7.165 1.600 7.455 1.645 ;
      RECT 7.595 1.600 7.885 1.645 ;
      RECT 9.110 1.600 9.400 1.645 ;
      RECT 1.325 1.755 1.615 1.800 ;
      RECT 2.510 1.755 2.800 1.800 ;
      RECT 8.025 1.755 8.315 1.800 ;
      RECT 1.325 1.800 8.315 1.940 ;
      RECT 1.325 1.940 1.615 1.985 ;
      RECT 2.510 1.940 2.800 1.985 ;
      RECT 8.025 1.940 8.315 1.985 ;
      RECT 2.940 2.095 3.230 2.140 ;
      RECT 4.365 2.095 4.655 2.140 ;
      RECT 6.625 2.095 6.915 2.140 ;
      RECT 2.940 2.140 6.915 2.280 ;
      RECT 2.940 2.280 3.230 2.325 ;
      RECT 4.365 2.280 4.655 2.325 ;
      RECT 6.625 2.280 6.915 2.325 ;
  END
END sky130_gt_sc_gt9__dff_1

MACRO sky130_gt_sc_gt9__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN sky130_gt_sc_gt9__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.460 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.460 0.085 ;
      RECT 0.145 0.085 0.315 0.745 ;
      RECT 0.145 1.625 0.315 2.635 ;
      RECT 0.000 2.635 0.460 2.805 ;
  END
END sky130_gt_sc_gt9__tap_1

MACRO sky130_gt_sc_gt9__trimode_hdr_1
  CLASS CORE ;
  FOREIGN sky130_gt_sc_gt9__trimode_hdr_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.740 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN DROWSY
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER li1 ;
        RECT 4.665 4.175 4.995 4.385 ;
    END
  END DROWSY
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 2.365 1.055 2.695 1.265 ;
    END
  END SLEEP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.565 2.080 1.885 2.340 ;
        RECT 2.045 2.080 2.365 2.340 ;
        RECT 4.690 2.080 5.010 2.340 ;
        RECT 5.765 2.080 6.085 2.340 ;
        RECT 6.625 2.080 6.945 2.340 ;
        RECT 1.565 3.100 1.885 3.360 ;
        RECT 3.740 3.100 4.060 3.360 ;
        RECT 4.690 3.100 5.010 3.360 ;
        RECT 5.765 3.100 6.085 3.360 ;
        RECT 6.625 3.100 6.945 3.360 ;
      LAYER met2 ;
        RECT 1.595 2.050 1.855 2.480 ;
        RECT 2.075 2.050 2.335 2.480 ;
        RECT 4.720 2.050 4.980 2.480 ;
        RECT 5.795 2.050 6.055 2.480 ;
        RECT 6.655 2.050 6.915 2.480 ;
        RECT 1.595 2.480 6.915 2.960 ;
        RECT 1.595 2.960 1.855 3.390 ;
        RECT 3.770 2.960 4.030 3.390 ;
        RECT 4.720 2.960 4.980 3.390 ;
        RECT 5.795 2.960 6.055 3.390 ;
        RECT 6.655 2.960 6.915 3.390 ;
      LAYER nwell ;
        RECT 1.460 1.305 7.280 4.135 ;
    END
  END VDD
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.740 0.240 ;
        RECT 0.000 5.200 8.740 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 8.740 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 8.740 0.085 ;
      RECT 1.640 0.085 1.810 0.745 ;
      RECT 2.120 0.085 2.290 0.840 ;
      RECT 3.385 0.085 3.555 0.840 ;
      RECT 2.865 0.510 3.035 1.075 ;
      RECT 3.815 0.510 3.985 1.075 ;
      RECT 3.285 1.055 3.615 1.075 ;
      RECT 4.205 1.055 4.535 1.075 ;
      RECT 2.865 1.075 3.615 1.245 ;
      RECT 3.815 1.075 4.535 1.245 ;
      RECT 2.865 1.245 3.035 1.860 ;
      RECT 3.285 1.245 3.615 1.265 ;
      RECT 3.815 1.245 3.985 1.860 ;
      RECT 4.205 1.245 4.535 1.265 ;
      RECT 2.120 1.530 2.290 2.295 ;
      RECT 3.385 1.530 3.555 3.910 ;
      RECT 5.410 1.535 5.580 2.635 ;
      RECT 6.270 1.535 6.440 2.635 ;
      RECT 1.640 1.625 1.810 2.295 ;
      RECT 4.765 1.630 4.935 2.300 ;
      RECT 5.840 1.630 6.010 2.300 ;
      RECT 6.700 1.630 6.870 2.300 ;
      RECT 0.000 2.635 3.215 2.805 ;
      RECT 3.725 2.635 8.740 2.805 ;
      RECT 2.120 2.805 2.290 3.910 ;
      RECT 5.410 2.805 5.580 3.905 ;
      RECT 6.270 2.805 6.440 3.905 ;
      RECT 4.765 3.140 4.935 3.810 ;
      RECT 5.840 3.140 6.010 3.810 ;
      RECT 6.700 3.140 6.870 3.810 ;
      RECT 1.640 3.145 1.810 3.815 ;
      RECT 3.815 3.145 3.985 3.910 ;
      RECT 4.245 3.580 4.415 4.195 ;
      RECT 2.365 4.175 2.695 4.195 ;
      RECT 2.365 4.195 4.415 4.365 ;
      RECT 2.365 4.365 2.695 4.385 ;
      RECT 4.245 4.365 4.415 4.930 ;
      RECT 3.815 4.600 3.985 5.355 ;
      RECT 1.640 4.695 1.810 5.355 ;
      RECT 0.000 5.355 8.740 5.525 ;
  END
END sky130_gt_sc_gt9__trimode_hdr_1

MACRO sky130_gt_sc_gt9__trimode_hdr_4
  CLASS CORE ;
  FOREIGN sky130_gt_sc_gt9__trimode_hdr_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.800 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN DROWSY
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER li1 ;
        RECT 4.665 4.175 4.995 4.385 ;
    END
  END DROWSY
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 2.365 1.055 2.695 1.265 ;
    END
  END SLEEP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.565 2.080 1.885 2.340 ;
        RECT 2.045 2.080 2.365 2.340 ;
        RECT 4.690 2.080 5.010 2.340 ;
        RECT 5.765 2.080 6.085 2.340 ;
        RECT 6.625 2.080 6.945 2.340 ;
        RECT 7.485 2.080 7.805 2.340 ;
        RECT 8.345 2.080 8.665 2.340 ;
        RECT 9.205 2.080 9.525 2.340 ;
        RECT 10.065 2.080 10.385 2.340 ;
        RECT 10.925 2.080 11.245 2.340 ;
        RECT 11.785 2.080 12.105 2.340 ;
        RECT 1.565 3.100 1.885 3.360 ;
        RECT 3.740 3.100 4.060 3.360 ;
        RECT 4.690 3.100 5.010 3.360 ;
        RECT 5.765 3.100 6.085 3.360 ;
        RECT 6.625 3.100 6.945 3.360 ;
        RECT 7.485 3.100 7.805 3.360 ;
        RECT 8.345 3.100 8.665 3.360 ;
        RECT 9.205 3.100 9.525 3.360 ;
        RECT 10.065 3.100 10.385 3.360 ;
        RECT 10.925 3.100 11.245 3.360 ;
        RECT 11.785 3.100 12.105 3.360 ;
      LAYER met2 ;
        RECT 1.595 2.050 1.855 2.480 ;
        RECT 2.075 2.050 2.335 2.480 ;
        RECT 4.720 2.050 4.980 2.480 ;
        RECT 5.795 2.050 6.055 2.480 ;
        RECT 6.655 2.050 6.915 2.480 ;
        RECT 7.515 2.050 7.775 2.480 ;
        RECT 8.375 2.050 8.635 2.480 ;
        RECT 9.235 2.050 9.495 2.480 ;
        RECT 10.095 2.050 10.355 2.480 ;
        RECT 10.955 2.050 11.215 2.480 ;
        RECT 11.815 2.050 12.075 2.480 ;
        RECT 1.595 2.480 12.075 2.960 ;
        RECT 1.595 2.960 1.855 3.390 ;
        RECT 3.770 2.960 4.030 3.390 ;
        RECT 4.720 2.960 4.980 3.390 ;
        RECT 5.795 2.960 6.055 3.390 ;
        RECT 6.655 2.960 6.915 3.390 ;
        RECT 7.515 2.960 7.775 3.390 ;
        RECT 8.375 2.960 8.635 3.390 ;
        RECT 9.235 2.960 9.495 3.390 ;
        RECT 10.095 2.960 10.355 3.390 ;
        RECT 10.955 2.960 11.215 3.390 ;
        RECT 11.815 2.960 12.075 3.390 ;
      LAYER nwell ;
        RECT 1.460 1.305 12.340 4.135 ;
    END
  END VDD
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 13.800 0.240 ;
        RECT 0.000 5.200 13.800 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 13.800 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 13.800 0.085 ;
      RECT 1.640 0.085 1.810 0.745 ;
      RECT 2.120 0.085 2.290 0.840 ;
      RECT 3.385 0.085 3.555 0.840 ;
      RECT 2.865 0.510 3.035 1.075 ;
      RECT 3.815 0.510 3.985 1.075 ;
      RECT 3.285 1.055 3.615 1.075 ;
      RECT 4.205 1.055 4.535 1.075 ;
      RECT 2.865 1.075 3.615 1.245 ;
      RECT 3.815 1.075 4.535 1.245 ;
      RECT 2.865 1.245 3.035 1.860 ;
      RECT 3.285 1.245 3.615 1.265 ;
      RECT 3.815 1.245 3.985 1.860 ;
      RECT 4.205 1.245 4.535 1.265 ;
      RECT 2.120 1.530 2.290 2.295 ;
      RECT 3.385 1.530 3.555 3.910 ;
      RECT 5.410 1.535 5.580 2.635 ;
      RECT 6.270 1.535 6.440 2.635 ;
      RECT 7.130 1.535 7.300 2.635 ;
      RECT 7.990 1.535 8.160 2.635 ;
      RECT 8.850 1.535 9.020 2.635 ;
      RECT 9.710 1.535 9.880 2.635 ;
      RECT 10.570 1.535 10.740 2.635 ;
      RECT 11.430 1.535 11.600 2.635 ;
      RECT 1.640 1.625 1.810 2.295 ;
      RECT 4.765 1.630 4.935 2.300 ;
      RECT 5.840 1.630 6.010 2.300 ;
      RECT 6.700 1.630 6.870 2.300 ;
      RECT 7.560 1.630 7.730 2.300 ;
      RECT 8.420 1.630 8.590 2.300 ;
      RECT 9.280 1.630 9.450 2.300 ;
      RECT 10.140 1.630 10.310 2.300 ;
      RECT 11.000 1.630 11.170 2.300 ;
      RECT 11.860 1.630 12.030 2.300 ;
      RECT 0.000 2.635 3.215 2.805 ;
      RECT 3.725 2.635 13.800 2.805 ;
      RECT 2.120 2.805 2.290 3.910 ;
      RECT 5.410 2.805 5.580 3.905 ;
      RECT 6.270 2.805 6.440 3.905 ;
      RECT 7.130 2.805 7.300 3.905 ;
      RECT 7.990 2.805 8.160 3.905 ;
      RECT 8.850 2.805 9.020 3.905 ;
      RECT 9.710 2.805 9.880 3.905 ;
      RECT 10.570 2.805 10.740 3.905 ;
      RECT 11.430 2.805 11.600 3.905 ;
      RECT 4.765 3.140 4.935 3.810 ;
      RECT 5.840 3.140 6.010 3.810 ;
      RECT 6.700 3.140 6.870 3.810 ;
      RECT 7.560 3.140 7.730 3.810 ;
      RECT 8.420 3.140 8.590 3.810 ;
      RECT 9.280 3.140 9.450 3.810 ;
      RECT 10.140 3.140 10.310 3.810 ;
      RECT 11.000 3.140 11.170 3.810 ;
      RECT 11.860 3.140 12.030 3.810 ;
      RECT 1.640 3.145 1.810 3.815 ;
      RECT 3.815 3.145 3.985 3.910 ;
      RECT 4.245 3.580 4.415 4.195 ;
      RECT 2.365 4.175 2.695 4.195 ;
      RECT 2.365 4.195 4.415 4.365 ;
      RECT 2.365 4.365 2.695 4.385 ;
      RECT 4.245 4.365 4.415 4.930 ;
      RECT 3.815 4.600 3.985 5.355 ;
      RECT 1.640 4.695 1.810 5.355 ;
      RECT 0.000 5.355 13.800 5.525 ;
  END
END sky130_gt_sc_gt9__trimode_hdr_4

END LIBRARY
