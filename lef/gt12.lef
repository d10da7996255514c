# glidetrack lef --template gt12 inv_1 tap_1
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
        RECT 0.525 1.425 0.855 1.635 ;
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
    ANTENNADIFFAREA 0.992700 ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.860 1.235 2.950 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.175 0.085 0.345 1.190 ;
      RECT 0.175 1.940 0.345 3.995 ;
      RECT 0.000 3.995 1.840 4.165 ;
  END
END sky130_gt_sc_gt12__inv_1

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

END LIBRARY
