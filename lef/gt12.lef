# glidetrack lef --template gt12 inv_1 dff_1 tap_1 trimode_hdr_1 trimode_hdr_4
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sky130_gt_sc_gt12__inv_1
  CLASS CORE ;
  FOREIGN sky130_gt_sc_gt12__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE gt12site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.229800 ;
    PORT
      LAYER li1 ;
        RECT 0.365 0.825 0.695 1.035 ;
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
        RECT 0.000 0.000 1.380 1.765 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.765 1.570 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.730000 ;
    PORT
      LAYER li1 ;
        RECT 0.985 0.300 1.155 3.660 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.175 0.085 0.345 0.610 ;
      RECT 0.175 2.840 0.345 3.995 ;
      RECT 0.000 3.995 1.380 4.165 ;
  END
END sky130_gt_sc_gt12__inv_1

MACRO sky130_gt_sc_gt12__dff_1
  CLASS CORE ;
  FOREIGN sky130_gt_sc_gt12__dff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.660 BY 4.080 ;
  SYMMETRY X Y ;
  SITE gt12site ;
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
        RECT 0.000 -0.240 9.660 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.660 1.765 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.765 9.850 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 9.660 4.320 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 5.585 0.415 5.755 3.660 ;
    END
  END Q
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 9.660 0.085 ;
      RECT 0.720 0.085 0.890 0.610 ;
      RECT 1.905 0.085 2.075 0.610 ;
      RECT 4.005 0.085 4.175 0.610 ;
      RECT 6.050 0.085 6.220 0.610 ;
      RECT 8.545 0.085 8.715 0.610 ;
      RECT 0.175 0.300 0.345 3.670 ;
      RECT 1.385 0.300 1.555 3.670 ;
      RECT 3.000 0.300 3.170 3.780 ;
      RECT 4.845 0.300 5.015 1.105 ;
      RECT 7.450 0.300 7.620 3.780 ;
      RECT 9.200 0.300 9.370 3.780 ;
      RECT 2.570 0.765 2.740 1.275 ;
      RECT 3.340 0.765 3.510 1.165 ;
      RECT 7.020 0.765 7.190 1.165 ;
      RECT 7.880 0.765 8.050 1.275 ;
      RECT 3.800 0.825 4.130 1.105 ;
      RECT 8.340 0.825 8.670 1.615 ;
      RECT 5.925 0.960 6.095 1.615 ;
      RECT 3.800 1.105 5.015 1.275 ;
      RECT 4.845 1.275 5.015 3.780 ;
      RECT 0.875 2.780 1.205 2.990 ;
      RECT 3.340 2.805 3.510 3.270 ;
      RECT 7.020 2.805 7.190 3.270 ;
      RECT 8.700 2.805 9.030 3.210 ;
      RECT 2.570 2.870 2.740 3.315 ;
      RECT 7.880 2.870 8.050 3.315 ;
      RECT 4.345 3.000 4.675 3.655 ;
      RECT 6.400 3.000 6.730 3.655 ;
      RECT 0.720 3.190 0.890 3.995 ;
      RECT 1.905 3.470 2.075 3.995 ;
      RECT 4.005 3.470 4.175 3.995 ;
      RECT 6.050 3.470 6.220 3.995 ;
      RECT 8.545 3.470 8.715 3.995 ;
      RECT 0.000 3.995 9.660 4.165 ;
    LAYER met1 ;
      RECT 1.325 0.735 1.615 0.780 ;
      RECT 3.280 0.735 3.570 0.780 ;
      RECT 6.960 0.735 7.250 0.780 ;
      RECT 1.325 0.780 7.250 0.920 ;
      RECT 1.325 0.920 1.615 0.965 ;
      RECT 3.280 0.920 3.570 0.965 ;
      RECT 6.960 0.920 7.250 0.965 ;
      RECT 0.115 1.075 0.405 1.120 ;
      RECT 2.510 1.075 2.800 1.120 ;
      RECT 7.820 1.075 8.110 1.120 ;
      RECT 0.115 1.120 8.110 1.260 ;
      RECT 0.115 1.260 0.405 1.305 ;
      RECT 2.510 1.260 2.800 1.305 ;
      RECT 7.820 1.260 8.110 1.305 ;
      RECT 5.865 1.415 6.155 1.460 ;
      RECT 8.360 1.415 8.650 1.460 ;
      RECT 9.140 1.415 9.430 1.460 ;
      RECT 5.865 1.460 9.430 1.600 ;
      RECT 5.865 1.600 6.155 1.645 ;
      RECT 8.360 1.600 8.650 1.645 ;
      RECT 9.140 1.600 9.430 1.645 ;
      RECT 0.115 2.775 0.405 2.820 ;
      RECT 0.895 2.775 1.185 2.820 ;
      RECT 3.280 2.775 3.570 2.820 ;
      RECT 6.960 2.775 7.250 2.820 ;
      RECT 7.390 2.775 7.680 2.820 ;
      RECT 8.720 2.775 9.010 2.820 ;
      RECT 0.115 2.820 7.250 2.960 ;
      RECT 7.390 2.820 9.010 2.960 ;
      RECT 0.115 2.960 0.405 3.005 ;
      RECT 0.895 2.960 1.185 3.005 ;
      RECT 3.280 2.960 3.570 3.005 ;
      RECT 6.960 2.960 7.250 3.005 ;
      RECT 7.390 2.960 7.680 3.005 ;
      RECT 8.720 2.960 9.010 3.005 ;
      RECT 1.325 3.115 1.615 3.160 ;
      RECT 2.510 3.115 2.800 3.160 ;
      RECT 7.820 3.115 8.110 3.160 ;
      RECT 1.325 3.160 8.110 3.300 ;
      RECT 1.325 3.300 1.615 3.345 ;
      RECT 2.510 3.300 2.800 3.345 ;
      RECT 7.820 3.300 8.110 3.345 ;
      RECT 2.940 3.455 3.230 3.500 ;
      RECT 4.365 3.455 4.655 3.500 ;
      RECT 6.420 3.455 6.710 3.500 ;
      RECT 2.940 3.500 6.710 3.640 ;
      RECT 2.940 3.640 3.230 3.685 ;
      RECT 4.365 3.640 4.655 3.685 ;
      RECT 6.420 3.640 6.710 3.685 ;
  END
END sky130_gt_sc_gt12__dff_1

MACRO sky130_gt_sc_gt12__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN sky130_gt_sc_gt12__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE gt12site ;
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
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.460 0.085 ;
      RECT 0.145 0.085 0.315 1.150 ;
      RECT 0.145 2.010 0.315 3.995 ;
      RECT 0.000 3.995 0.460 4.165 ;
  END
END sky130_gt_sc_gt12__tap_1

MACRO sky130_gt_sc_gt12__trimode_hdr_1
  CLASS CORE ;
  FOREIGN sky130_gt_sc_gt12__trimode_hdr_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.740 BY 8.160 ;
  SYMMETRY X Y ;
  SITE gt12site ;
  PIN DROWSY
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER li1 ;
        RECT 4.665 6.525 4.995 6.735 ;
    END
  END DROWSY
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 2.365 1.425 2.695 1.635 ;
    END
  END SLEEP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.565 3.440 1.885 3.700 ;
        RECT 2.045 3.440 2.365 3.700 ;
        RECT 4.690 3.440 5.010 3.700 ;
        RECT 5.765 3.440 6.085 3.700 ;
        RECT 6.625 3.440 6.945 3.700 ;
        RECT 1.565 4.460 1.885 4.720 ;
        RECT 3.740 4.460 4.060 4.720 ;
        RECT 4.690 4.460 5.010 4.720 ;
        RECT 5.765 4.460 6.085 4.720 ;
        RECT 6.625 4.460 6.945 4.720 ;
      LAYER met2 ;
        RECT 1.595 3.410 1.855 3.840 ;
        RECT 2.075 3.410 2.335 3.840 ;
        RECT 4.720 3.410 4.980 3.840 ;
        RECT 5.795 3.410 6.055 3.840 ;
        RECT 6.655 3.410 6.915 3.840 ;
        RECT 1.595 3.840 6.915 4.320 ;
        RECT 1.595 4.320 1.855 4.750 ;
        RECT 3.770 4.320 4.030 4.750 ;
        RECT 4.720 4.320 4.980 4.750 ;
        RECT 5.795 4.320 6.055 4.750 ;
        RECT 6.655 4.320 6.915 4.750 ;
      LAYER nwell ;
        RECT 1.460 1.765 7.280 6.395 ;
    END
  END VDD
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.740 0.240 ;
        RECT 0.000 7.920 8.740 8.400 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 8.740 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 8.740 0.085 ;
      RECT 1.640 0.085 1.810 1.150 ;
      RECT 2.120 0.085 2.290 1.190 ;
      RECT 3.385 0.085 3.555 1.190 ;
      RECT 2.865 0.860 3.035 1.445 ;
      RECT 3.815 0.860 3.985 1.445 ;
      RECT 3.285 1.425 3.615 1.445 ;
      RECT 4.205 1.425 4.535 1.445 ;
      RECT 2.865 1.445 3.615 1.615 ;
      RECT 3.815 1.445 4.535 1.615 ;
      RECT 2.865 1.615 3.035 2.320 ;
      RECT 3.285 1.615 3.615 1.635 ;
      RECT 3.815 1.615 3.985 2.320 ;
      RECT 4.205 1.615 4.535 1.635 ;
      RECT 2.120 1.990 2.290 3.655 ;
      RECT 3.385 1.990 3.555 6.170 ;
      RECT 1.640 2.010 1.810 3.700 ;
      RECT 4.765 2.030 4.935 3.720 ;
      RECT 5.840 2.030 6.010 3.720 ;
      RECT 6.700 2.030 6.870 3.720 ;
      RECT 5.410 2.045 5.580 3.995 ;
      RECT 6.270 2.045 6.440 3.995 ;
      RECT 0.000 3.995 3.215 4.165 ;
      RECT 3.725 3.995 8.740 4.165 ;
      RECT 2.120 4.165 2.290 6.170 ;
      RECT 5.410 4.165 5.580 6.115 ;
      RECT 6.270 4.165 6.440 6.115 ;
      RECT 4.765 4.440 4.935 6.130 ;
      RECT 5.840 4.440 6.010 6.130 ;
      RECT 6.700 4.440 6.870 6.130 ;
      RECT 1.640 4.460 1.810 6.150 ;
      RECT 3.815 4.505 3.985 6.170 ;
      RECT 4.245 5.840 4.415 6.545 ;
      RECT 2.365 6.525 2.695 6.545 ;
      RECT 2.365 6.545 4.415 6.715 ;
      RECT 2.365 6.715 2.695 6.735 ;
      RECT 4.245 6.715 4.415 7.300 ;
      RECT 3.815 6.970 3.985 8.075 ;
      RECT 1.640 7.010 1.810 8.075 ;
      RECT 0.000 8.075 8.740 8.245 ;
  END
END sky130_gt_sc_gt12__trimode_hdr_1

MACRO sky130_gt_sc_gt12__trimode_hdr_4
  CLASS CORE ;
  FOREIGN sky130_gt_sc_gt12__trimode_hdr_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.800 BY 8.160 ;
  SYMMETRY X Y ;
  SITE gt12site ;
  PIN DROWSY
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER li1 ;
        RECT 4.665 6.525 4.995 6.735 ;
    END
  END DROWSY
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 2.365 1.425 2.695 1.635 ;
    END
  END SLEEP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.565 3.440 1.885 3.700 ;
        RECT 2.045 3.440 2.365 3.700 ;
        RECT 4.690 3.440 5.010 3.700 ;
        RECT 5.765 3.440 6.085 3.700 ;
        RECT 6.625 3.440 6.945 3.700 ;
        RECT 7.485 3.440 7.805 3.700 ;
        RECT 8.345 3.440 8.665 3.700 ;
        RECT 9.205 3.440 9.525 3.700 ;
        RECT 10.065 3.440 10.385 3.700 ;
        RECT 10.925 3.440 11.245 3.700 ;
        RECT 11.785 3.440 12.105 3.700 ;
        RECT 1.565 4.460 1.885 4.720 ;
        RECT 3.740 4.460 4.060 4.720 ;
        RECT 4.690 4.460 5.010 4.720 ;
        RECT 5.765 4.460 6.085 4.720 ;
        RECT 6.625 4.460 6.945 4.720 ;
        RECT 7.485 4.460 7.805 4.720 ;
        RECT 8.345 4.460 8.665 4.720 ;
        RECT 9.205 4.460 9.525 4.720 ;
        RECT 10.065 4.460 10.385 4.720 ;
        RECT 10.925 4.460 11.245 4.720 ;
        RECT 11.785 4.460 12.105 4.720 ;
      LAYER met2 ;
        RECT 1.595 3.410 1.855 3.840 ;
        RECT 2.075 3.410 2.335 3.840 ;
        RECT 4.720 3.410 4.980 3.840 ;
        RECT 5.795 3.410 6.055 3.840 ;
        RECT 6.655 3.410 6.915 3.840 ;
        RECT 7.515 3.410 7.775 3.840 ;
        RECT 8.375 3.410 8.635 3.840 ;
        RECT 9.235 3.410 9.495 3.840 ;
        RECT 10.095 3.410 10.355 3.840 ;
        RECT 10.955 3.410 11.215 3.840 ;
        RECT 11.815 3.410 12.075 3.840 ;
        RECT 1.595 3.840 12.075 4.320 ;
        RECT 1.595 4.320 1.855 4.750 ;
        RECT 3.770 4.320 4.030 4.750 ;
        RECT 4.720 4.320 4.980 4.750 ;
        RECT 5.795 4.320 6.055 4.750 ;
        RECT 6.655 4.320 6.915 4.750 ;
        RECT 7.515 4.320 7.775 4.750 ;
        RECT 8.375 4.320 8.635 4.750 ;
        RECT 9.235 4.320 9.495 4.750 ;
        RECT 10.095 4.320 10.355 4.750 ;
        RECT 10.955 4.320 11.215 4.750 ;
        RECT 11.815 4.320 12.075 4.750 ;
      LAYER nwell ;
        RECT 1.460 1.765 12.340 6.395 ;
    END
  END VDD
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 13.800 0.240 ;
        RECT 0.000 7.920 13.800 8.400 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 13.800 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 13.800 0.085 ;
      RECT 1.640 0.085 1.810 1.150 ;
      RECT 2.120 0.085 2.290 1.190 ;
      RECT 3.385 0.085 3.555 1.190 ;
      RECT 2.865 0.860 3.035 1.445 ;
      RECT 3.815 0.860 3.985 1.445 ;
      RECT 3.285 1.425 3.615 1.445 ;
      RECT 4.205 1.425 4.535 1.445 ;
      RECT 2.865 1.445 3.615 1.615 ;
      RECT 3.815 1.445 4.535 1.615 ;
      RECT 2.865 1.615 3.035 2.320 ;
      RECT 3.285 1.615 3.615 1.635 ;
      RECT 3.815 1.615 3.985 2.320 ;
      RECT 4.205 1.615 4.535 1.635 ;
      RECT 2.120 1.990 2.290 3.655 ;
      RECT 3.385 1.990 3.555 6.170 ;
      RECT 1.640 2.010 1.810 3.700 ;
      RECT 4.765 2.030 4.935 3.720 ;
      RECT 5.840 2.030 6.010 3.720 ;
      RECT 6.700 2.030 6.870 3.720 ;
      RECT 7.560 2.030 7.730 3.720 ;
      RECT 8.420 2.030 8.590 3.720 ;
      RECT 9.280 2.030 9.450 3.720 ;
      RECT 10.140 2.030 10.310 3.720 ;
      RECT 11.000 2.030 11.170 3.720 ;
      RECT 11.860 2.030 12.030 3.720 ;
      RECT 5.410 2.045 5.580 3.995 ;
      RECT 6.270 2.045 6.440 3.995 ;
      RECT 7.130 2.045 7.300 3.995 ;
      RECT 7.990 2.045 8.160 3.995 ;
      RECT 8.850 2.045 9.020 3.995 ;
      RECT 9.710 2.045 9.880 3.995 ;
      RECT 10.570 2.045 10.740 3.995 ;
      RECT 11.430 2.045 11.600 3.995 ;
      RECT 0.000 3.995 3.215 4.165 ;
      RECT 3.725 3.995 13.800 4.165 ;
      RECT 2.120 4.165 2.290 6.170 ;
      RECT 5.410 4.165 5.580 6.115 ;
      RECT 6.270 4.165 6.440 6.115 ;
      RECT 7.130 4.165 7.300 6.115 ;
      RECT 7.990 4.165 8.160 6.115 ;
      RECT 8.850 4.165 9.020 6.115 ;
      RECT 9.710 4.165 9.880 6.115 ;
      RECT 10.570 4.165 10.740 6.115 ;
      RECT 11.430 4.165 11.600 6.115 ;
      RECT 4.765 4.440 4.935 6.130 ;
      RECT 5.840 4.440 6.010 6.130 ;
      RECT 6.700 4.440 6.870 6.130 ;
      RECT 7.560 4.440 7.730 6.130 ;
      RECT 8.420 4.440 8.590 6.130 ;
      RECT 9.280 4.440 9.450 6.130 ;
      RECT 10.140 4.440 10.310 6.130 ;
      RECT 11.000 4.440 11.170 6.130 ;
      RECT 11.860 4.440 12.030 6.130 ;
      RECT 1.640 4.460 1.810 6.150 ;
      RECT 3.815 4.505 3.985 6.170 ;
      RECT 4.245 5.840 4.415 6.545 ;
      RECT 2.365 6.525 2.695 6.545 ;
      RECT 2.365 6.545 4.415 6.715 ;
      RECT 2.365 6.715 2.695 6.735 ;
      RECT 4.245 6.715 4.415 7.300 ;
      RECT 3.815 6.970 3.985 8.075 ;
      RECT 1.640 7.010 1.810 8.075 ;
      RECT 0.000 8.075 13.800 8.245 ;
  END
END sky130_gt_sc_gt12__trimode_hdr_4

END LIBRARY
