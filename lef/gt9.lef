# glidetrack lef --template gt9 inv_1 tap_1
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sky130_gt_sc_gt9__inv_1
  CLASS CORE ;
  FOREIGN sky130_gt_sc_gt9__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.229800 ;
    PORT
      LAYER li1 ;
        RECT 0.525 1.055 0.855 1.265 ;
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
        RECT 0.000 0.000 1.840 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.030 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.992700 ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.510 1.235 2.300 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.175 0.085 0.345 0.840 ;
      RECT 0.175 1.480 0.345 2.635 ;
      RECT 0.000 2.635 1.840 2.805 ;
  END
END sky130_gt_sc_gt9__inv_1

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

END LIBRARY
