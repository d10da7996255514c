# glidetrack lef --template gt12 inv_1 dff_1 tap_1 trimode_hdr_1 trimode_hdr_4
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sky130_gt_sc_gt12__inv_1
  CLASS CORE ;
  FOREIGN sky130_gt_sc_gt12__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE gt12site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.229800 ;
    PORT
      LAYER li1 ;
        RECT 0.525 0.825 0.855 1.035 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 1.765 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.765 2.030 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.715800 ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.300 1.235 3.660 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.355 0.085 0.525 0.610 ;
      RECT 0.355 2.840 0.525 3.995 ;
      RECT 0.000 3.995 1.840 4.165 ;
  END
END sky130_gt_sc_gt12__inv_1

MACRO sky130_gt_sc_gt12__dff_1
  CLASS CORE ;
  FOREIGN sky130_gt_sc_gt12__dff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.040 BY 4.080 ;
  SYMMETRY X Y ;
  SITE gt12site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.159000 ;
    PORT
      LAYER li1 ;
        RECT 0.985 0.825 1.315 1.035 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 2.825 0.825 3.155 1.035 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.040 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 11.040 1.765 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.765 11.230 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 11.040 4.320 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.775500 ;
    PORT
      LAYER li1 ;
        RECT 6.585 0.415 6.755 3.660 ;
    END
  END Q
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 11.040 0.085 ;
      RECT 1.280 0.085 1.450 0.610 ;
      RECT 2.465 0.085 2.635 0.610 ;
      RECT 5.050 0.085 5.220 0.610 ;
      RECT 7.220 0.085 7.390 0.610 ;
      RECT 9.805 0.085 9.975 0.610 ;
      RECT 0.355 0.300 0.525 3.670 ;
      RECT 1.945 0.300 2.115 3.670 ;
      RECT 3.875 0.300 4.045 3.780 ;
      RECT 5.890 0.300 6.060 1.105 ;
      RECT 8.620 0.300 8.790 3.780 ;
      RECT 10.460 0.300 10.630 3.780 ;
      RECT 4.215 0.765 4.545 1.035 ;
      RECT 8.110 0.765 8.440 1.035 ;
      RECT 3.365 0.825 3.695 1.275 ;
      RECT 4.755 0.825 5.085 1.105 ;
      RECT 8.970 0.825 9.300 1.275 ;
      RECT 9.510 0.825 9.840 1.615 ;
      RECT 6.925 1.055 7.255 1.615 ;
      RECT 4.755 1.105 6.060 1.275 ;
      RECT 5.890 1.275 6.060 3.780 ;
      RECT 1.435 2.780 1.765 2.990 ;
      RECT 4.215 2.805 4.545 3.210 ;
      RECT 8.110 2.805 8.440 3.210 ;
      RECT 9.960 2.805 10.290 3.210 ;
      RECT 3.365 3.000 3.695 3.315 ;
      RECT 5.390 3.000 5.720 3.655 ;
      RECT 7.570 3.000 7.900 3.655 ;
      RECT 8.970 3.000 9.300 3.315 ;
      RECT 1.280 3.190 1.450 3.995 ;
      RECT 2.465 3.470 2.635 3.995 ;
      RECT 5.050 3.470 5.220 3.995 ;
      RECT 7.220 3.470 7.390 3.995 ;
      RECT 9.805 3.470 9.975 3.995 ;
      RECT 0.000 3.995 11.040 4.165 ;
    LAYER met1 ;
      RECT 1.885 0.735 2.175 0.780 ;
      RECT 4.235 0.735 4.525 0.780 ;
      RECT 8.130 0.735 8.420 0.780 ;
      RECT 1.885 0.780 8.420 0.920 ;
      RECT 1.885 0.920 2.175 0.965 ;
      RECT 4.235 0.920 4.525 0.965 ;
      RECT 8.130 0.920 8.420 0.965 ;
      RECT 0.295 1.075 0.585 1.120 ;
      RECT 3.385 1.075 3.675 1.120 ;
      RECT 8.990 1.075 9.280 1.120 ;
      RECT 0.295 1.120 9.280 1.260 ;
      RECT 0.295 1.260 0.585 1.305 ;
      RECT 3.385 1.260 3.675 1.305 ;
      RECT 8.990 1.260 9.280 1.305 ;
      RECT 6.945 1.415 7.235 1.460 ;
      RECT 9.530 1.415 9.820 1.460 ;
      RECT 10.400 1.415 10.690 1.460 ;
      RECT 6.945 1.460 10.690 1.600 ;
      RECT 6.945 1.600 7.235 1.645 ;
      RECT 9.530 1.600 9.820 1.645 ;
      RECT 10.400 1.600 10.690 1.645 ;
      RECT 0.295 2.775 0.585 2.820 ;
      RECT 1.455 2.775 1.745 2.820 ;
      RECT 4.235 2.775 4.525 2.820 ;
      RECT 8.130 2.775 8.420 2.820 ;
      RECT 8.560 2.775 8.850 2.820 ;
      RECT 9.980 2.775 10.270 2.820 ;
      RECT 0.295 2.820 8.420 2.960 ;
      RECT 8.560 2.820 10.270 2.960 ;
      RECT 0.295 2.960 0.585 3.005 ;
      RECT 1.455 2.960 1.745 3.005 ;
      RECT 4.235 2.960 4.525 3.005 ;
      RECT 8.130 2.960 8.420 3.005 ;
      RECT 8.560 2.960 8.850 3.005 ;
      RECT 9.980 2.960 10.270 3.005 ;
      RECT 1.885 3.115 2.175 3.160 ;
      RECT 3.385 3.115 3.675 3.160 ;
      RECT 8.990 3.115 9.280 3.160 ;
      RECT 1.885 3.160 9.280 3.300 ;
      RECT 1.885 3.300 2.175 3.345 ;
      RECT 3.385 3.300 3.675 3.345 ;
      RECT 8.990 3.300 9.280 3.345 ;
      RECT 3.815 3.455 4.105 3.500 ;
      RECT 5.410 3.455 5.700 3.500 ;
      RECT 7.590 3.455 7.880 3.500 ;
      RECT 3.815 3.500 7.880 3.640 ;
      RECT 3.815 3.640 4.105 3.685 ;
      RECT 5.410 3.640 5.700 3.685 ;
      RECT 7.590 3.640 7.880 3.685 ;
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
