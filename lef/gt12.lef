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
        RECT 0.365 1.520 0.695 1.730 ;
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
        RECT 0.985 0.630 1.155 2.950 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.175 0.085 0.345 0.960 ;
      RECT 0.175 1.940 0.345 3.995 ;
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
        RECT 0.515 1.175 0.845 1.385 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 2.205 1.175 2.535 1.385 ;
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
        RECT 5.620 0.575 5.790 2.950 ;
    END
  END Q
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 9.660 0.085 ;
      RECT 0.720 0.085 0.890 0.960 ;
      RECT 2.090 0.085 2.260 0.960 ;
      RECT 4.260 0.085 4.430 0.960 ;
      RECT 6.085 0.085 6.255 0.960 ;
      RECT 8.580 0.085 8.750 0.960 ;
      RECT 0.175 0.630 0.345 2.960 ;
      RECT 1.570 0.630 1.740 2.960 ;
      RECT 3.165 0.630 3.335 2.900 ;
      RECT 5.100 0.630 5.270 2.900 ;
      RECT 7.485 0.630 7.655 2.900 ;
      RECT 9.235 0.630 9.405 2.900 ;
      RECT 2.825 0.765 2.995 1.515 ;
      RECT 7.915 0.765 8.085 1.515 ;
      RECT 3.595 1.105 3.765 1.515 ;
      RECT 7.055 1.105 7.225 1.515 ;
      RECT 4.055 1.175 4.385 1.615 ;
      RECT 8.375 1.175 8.705 1.615 ;
      RECT 5.960 1.310 6.130 1.710 ;
      RECT 2.825 1.785 2.995 2.370 ;
      RECT 7.915 1.785 8.085 2.370 ;
      RECT 1.060 1.880 1.390 2.295 ;
      RECT 3.595 1.970 3.765 2.370 ;
      RECT 7.055 1.970 7.225 2.370 ;
      RECT 4.600 2.100 4.930 2.635 ;
      RECT 6.435 2.100 6.765 2.635 ;
      RECT 8.735 2.100 9.065 2.310 ;
      RECT 0.720 2.290 0.890 3.995 ;
      RECT 2.090 2.570 2.260 3.995 ;
      RECT 4.260 2.570 4.430 3.995 ;
      RECT 6.085 2.570 6.255 3.995 ;
      RECT 8.580 2.570 8.750 3.995 ;
      RECT 0.000 3.995 9.660 4.165 ;
    LAYER met1 ;
      RECT 0.115 0.735 0.405 0.780 ;
      RECT 2.765 0.735 3.055 0.780 ;
      RECT 7.855 0.735 8.145 0.780 ;
      RECT 0.115 0.780 8.145 0.920 ;
      RECT 0.115 0.920 0.405 0.965 ;
      RECT 2.765 0.920 3.055 0.965 ;
      RECT 7.855 0.920 8.145 0.965 ;
      RECT 1.510 1.075 1.800 1.120 ;
      RECT 3.535 1.075 3.825 1.120 ;
      RECT 6.995 1.075 7.285 1.120 ;
      RECT 1.510 1.120 7.285 1.260 ;
      RECT 1.510 1.260 1.800 1.305 ;
      RECT 3.535 1.260 3.825 1.305 ;
      RECT 6.995 1.260 7.285 1.305 ;
      RECT 4.075 1.415 4.365 1.460 ;
      RECT 5.040 1.415 5.330 1.460 ;
      RECT 5.900 1.415 6.190 1.460 ;
      RECT 8.395 1.415 8.685 1.460 ;
      RECT 9.175 1.415 9.465 1.460 ;
      RECT 4.075 1.460 5.330 1.600 ;
      RECT 5.900 1.460 9.465 1.600 ;
      RECT 4.075 1.600 4.365 1.645 ;
      RECT 5.040 1.600 5.330 1.645 ;
      RECT 5.900 1.600 6.190 1.645 ;
      RECT 8.395 1.600 8.685 1.645 ;
      RECT 9.175 1.600 9.465 1.645 ;
      RECT 1.510 1.755 1.800 1.800 ;
      RECT 2.765 1.755 3.055 1.800 ;
      RECT 7.855 1.755 8.145 1.800 ;
      RECT 1.510 1.800 8.145 1.940 ;
      RECT 1.510 1.940 1.800 1.985 ;
      RECT 2.765 1.940 3.055 1.985 ;
      RECT 7.855 1.940 8.145 1.985 ;
      RECT 0.115 2.095 0.405 2.140 ;
      RECT 1.080 2.095 1.370 2.140 ;
      RECT 3.535 2.095 3.825 2.140 ;
      RECT 6.995 2.095 7.285 2.140 ;
      RECT 7.425 2.095 7.715 2.140 ;
      RECT 8.755 2.095 9.045 2.140 ;
      RECT 0.115 2.140 7.285 2.280 ;
      RECT 7.425 2.140 9.045 2.280 ;
      RECT 0.115 2.280 0.405 2.325 ;
      RECT 1.080 2.280 1.370 2.325 ;
      RECT 3.535 2.280 3.825 2.325 ;
      RECT 6.995 2.280 7.285 2.325 ;
      RECT 7.425 2.280 7.715 2.325 ;
      RECT 8.755 2.280 9.045 2.325 ;
      RECT 3.105 2.435 3.395 2.480 ;
      RECT 4.620 2.435 4.910 2.480 ;
      RECT 6.455 2.435 6.745 2.480 ;
      RECT 3.105 2.480 6.745 2.620 ;
      RECT 3.105 2.620 3.395 2.665 ;
      RECT 4.620 2.620 4.910 2.665 ;
      RECT 6.455 2.620 6.745 2.665 ;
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
