VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
SITE ovgate_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 5.440 ;
END ovgate_site
MACRO ovgate__buf_16
  CLASS CORE ;
  FOREIGN ovgate__buf_16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.900 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovgate_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 6.900 0.000 ;
      LAYER met1 ;
        RECT 0.000 -0.480 6.900 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.440 6.900 5.610 ;
      LAYER met1 ;
        RECT 0.000 4.960 6.900 5.920 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 5.270 0.315 5.440 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 0.000 0.315 0.170 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.756000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.530 0.775 2.730 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.124800 ;
    PORT
      LAYER li1 ;
        RECT 4.745 1.360 4.915 3.240 ;
    END
  END X
  OBS
      LAYER nwell ;
        RECT 0.000 5.270 0.145 5.440 ;
        RECT 0.315 5.270 6.900 5.440 ;
        RECT 0.000 2.720 6.900 5.270 ;
      LAYER pwell ;
        RECT 0.435 0.370 6.465 1.470 ;
      LAYER li1 ;
        RECT 0.000 5.270 6.900 5.440 ;
        RECT 0.605 3.255 0.775 5.270 ;
        RECT 1.065 1.860 1.235 4.945 ;
        RECT 1.525 3.255 1.695 5.270 ;
        RECT 2.445 3.255 2.615 5.270 ;
        RECT 2.905 3.070 3.075 4.945 ;
        RECT 3.365 3.255 3.535 5.270 ;
        RECT 3.825 3.070 3.995 4.945 ;
        RECT 4.285 3.255 4.455 5.270 ;
        RECT 4.745 3.240 4.915 4.945 ;
        RECT 5.205 3.255 5.375 5.270 ;
        RECT 5.665 3.070 5.835 4.945 ;
        RECT 6.125 3.255 6.295 5.270 ;
        RECT 2.905 2.900 4.745 3.070 ;
        RECT 4.915 2.900 5.835 3.070 ;
        RECT 2.445 1.860 2.615 2.730 ;
        RECT 1.065 1.530 2.615 1.860 ;
        RECT 0.605 0.170 0.775 1.255 ;
        RECT 1.065 0.585 1.235 1.530 ;
        RECT 1.525 0.170 1.695 1.255 ;
        RECT 2.445 0.170 2.615 1.255 ;
        RECT 2.905 0.585 3.075 2.900 ;
        RECT 3.365 0.170 3.535 1.255 ;
        RECT 3.825 0.585 3.995 2.900 ;
        RECT 4.285 0.170 4.455 1.255 ;
        RECT 4.745 0.585 4.915 1.360 ;
        RECT 5.205 0.170 5.375 1.255 ;
        RECT 5.665 0.585 5.835 2.900 ;
        RECT 6.125 0.170 6.295 1.255 ;
        RECT 0.000 0.000 6.900 0.170 ;
  END
END ovgate__buf_16
MACRO ovgate__buf_4
  CLASS CORE ;
  FOREIGN ovgate__buf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovgate_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 3.680 0.000 ;
      LAYER met1 ;
        RECT 0.000 -0.480 3.680 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.440 3.680 5.610 ;
      LAYER met1 ;
        RECT 0.000 4.960 3.680 5.920 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 5.270 0.315 5.440 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 0.000 0.315 0.170 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.530 0.775 2.730 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.781200 ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.360 2.615 3.240 ;
    END
  END X
  OBS
      LAYER nwell ;
        RECT 0.000 5.270 0.145 5.440 ;
        RECT 0.315 5.270 3.680 5.440 ;
        RECT 0.000 2.720 3.680 5.270 ;
      LAYER pwell ;
        RECT 1.815 1.050 3.245 1.470 ;
        RECT 0.435 0.370 3.245 1.050 ;
      LAYER li1 ;
        RECT 0.000 5.270 3.680 5.440 ;
        RECT 0.605 4.185 0.775 5.270 ;
        RECT 1.065 1.860 1.235 4.855 ;
        RECT 1.985 3.255 2.155 5.270 ;
        RECT 2.445 3.240 2.615 4.945 ;
        RECT 2.905 3.255 3.075 5.270 ;
        RECT 1.985 1.860 2.155 2.730 ;
        RECT 1.065 1.530 2.155 1.860 ;
        RECT 0.605 0.170 0.775 0.875 ;
        RECT 1.065 0.545 1.235 1.530 ;
        RECT 1.985 0.170 2.155 1.255 ;
        RECT 2.445 0.585 2.615 1.360 ;
        RECT 2.905 0.170 3.075 1.255 ;
        RECT 0.000 0.000 3.680 0.170 ;
  END
END ovgate__buf_4
MACRO ovgate__clkbuf_16
  CLASS CORE ;
  FOREIGN ovgate__clkbuf_16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.900 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovgate_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 6.900 0.000 ;
      LAYER met1 ;
        RECT 0.000 -0.480 6.900 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.440 6.900 5.610 ;
      LAYER met1 ;
        RECT 0.000 4.960 6.900 5.920 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 5.270 0.315 5.440 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 0.000 0.315 0.170 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.636000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.530 0.775 2.730 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.628800 ;
    PORT
      LAYER li1 ;
        RECT 4.745 1.360 4.915 3.240 ;
    END
  END X
  OBS
      LAYER nwell ;
        RECT 0.000 5.270 0.145 5.440 ;
        RECT 0.315 5.270 6.900 5.440 ;
        RECT 0.000 2.720 6.900 5.270 ;
      LAYER pwell ;
        RECT 0.435 0.370 6.465 1.070 ;
      LAYER li1 ;
        RECT 0.000 5.270 6.900 5.440 ;
        RECT 0.605 3.255 0.775 5.270 ;
        RECT 1.065 1.860 1.235 4.945 ;
        RECT 1.525 3.255 1.695 5.270 ;
        RECT 2.445 3.255 2.615 5.270 ;
        RECT 2.905 3.070 3.075 4.945 ;
        RECT 3.365 3.255 3.535 5.270 ;
        RECT 3.825 3.070 3.995 4.945 ;
        RECT 4.285 3.255 4.455 5.270 ;
        RECT 4.745 3.240 4.915 4.945 ;
        RECT 5.205 3.255 5.375 5.270 ;
        RECT 5.665 3.070 5.835 4.945 ;
        RECT 6.125 3.255 6.295 5.270 ;
        RECT 2.905 2.900 4.745 3.070 ;
        RECT 4.915 2.900 5.835 3.070 ;
        RECT 2.445 1.860 2.615 2.730 ;
        RECT 1.065 1.530 2.615 1.860 ;
        RECT 0.605 0.170 0.775 0.885 ;
        RECT 1.065 0.555 1.235 1.530 ;
        RECT 1.525 0.170 1.695 0.885 ;
        RECT 2.445 0.170 2.615 0.885 ;
        RECT 2.905 0.555 3.075 2.900 ;
        RECT 3.365 0.170 3.535 0.885 ;
        RECT 3.825 0.555 3.995 2.900 ;
        RECT 4.285 0.170 4.455 0.885 ;
        RECT 4.745 0.555 4.915 1.360 ;
        RECT 5.205 0.170 5.375 0.885 ;
        RECT 5.665 0.555 5.835 2.900 ;
        RECT 6.125 0.170 6.295 0.885 ;
        RECT 0.000 0.000 6.900 0.170 ;
  END
END ovgate__clkbuf_16
MACRO ovgate__decap_8
  CLASS CORE SPACER ;
  FOREIGN ovgate__decap_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovgate_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 3.680 0.000 ;
      LAYER met1 ;
        RECT 0.000 -0.480 3.680 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.440 3.680 5.610 ;
      LAYER met1 ;
        RECT 0.000 4.960 3.680 5.920 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 5.270 0.315 5.440 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 0.000 0.315 0.170 ;
    END
  END VNB
  OBS
      LAYER nwell ;
        RECT 0.000 5.270 0.145 5.440 ;
        RECT 0.315 5.270 3.680 5.440 ;
        RECT 0.000 2.720 3.680 5.270 ;
      LAYER pwell ;
        RECT 0.435 0.370 3.245 2.510 ;
      LAYER li1 ;
        RECT 0.000 5.270 3.680 5.440 ;
        RECT 0.605 2.570 0.775 5.270 ;
        RECT 2.905 3.245 3.075 5.270 ;
        RECT 0.605 0.170 0.775 2.285 ;
        RECT 2.905 0.170 3.075 3.050 ;
        RECT 0.000 0.000 3.680 0.170 ;
  END
END ovgate__decap_8
MACRO ovgate__fill_1
  CLASS CORE SPACER ;
  FOREIGN ovgate__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovgate_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 0.460 0.000 ;
      LAYER met1 ;
        RECT 0.000 -0.480 0.460 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.440 0.460 5.610 ;
      LAYER met1 ;
        RECT 0.000 4.960 0.460 5.920 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 5.270 0.315 5.440 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 0.000 0.315 0.170 ;
    END
  END VNB
  OBS
      LAYER nwell ;
        RECT 0.000 5.270 0.145 5.440 ;
        RECT 0.315 5.270 0.460 5.440 ;
        RECT 0.000 2.720 0.460 5.270 ;
      LAYER li1 ;
        RECT 0.000 5.270 0.460 5.440 ;
        RECT 0.000 0.000 0.460 0.170 ;
  END
END ovgate__fill_1
MACRO ovgate__fill_2
  CLASS CORE SPACER ;
  FOREIGN ovgate__fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovgate_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 0.920 0.000 ;
      LAYER met1 ;
        RECT 0.000 -0.480 0.920 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.440 0.920 5.610 ;
      LAYER met1 ;
        RECT 0.000 4.960 0.920 5.920 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 5.270 0.315 5.440 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 0.000 0.315 0.170 ;
    END
  END VNB
  OBS
      LAYER nwell ;
        RECT 0.000 5.270 0.145 5.440 ;
        RECT 0.315 5.270 0.920 5.440 ;
        RECT 0.000 2.720 0.920 5.270 ;
      LAYER li1 ;
        RECT 0.000 5.270 0.920 5.440 ;
        RECT 0.000 0.000 0.920 0.170 ;
  END
END ovgate__fill_2
MACRO ovgate__fill_4
  CLASS CORE SPACER ;
  FOREIGN ovgate__fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovgate_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 1.840 0.000 ;
      LAYER met1 ;
        RECT 0.000 -0.480 1.840 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.440 1.840 5.610 ;
      LAYER met1 ;
        RECT 0.000 4.960 1.840 5.920 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 5.270 0.315 5.440 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 0.000 0.315 0.170 ;
    END
  END VNB
  OBS
      LAYER nwell ;
        RECT 0.000 5.270 0.145 5.440 ;
        RECT 0.315 5.270 1.840 5.440 ;
        RECT 0.000 2.720 1.840 5.270 ;
      LAYER li1 ;
        RECT 0.000 5.270 1.840 5.440 ;
        RECT 0.000 0.000 1.840 0.170 ;
  END
END ovgate__fill_4
MACRO ovgate__inv_16
  CLASS CORE ;
  FOREIGN ovgate__inv_16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovgate_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 5.060 0.000 ;
      LAYER met1 ;
        RECT 0.000 -0.480 5.060 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.440 5.060 5.610 ;
      LAYER met1 ;
        RECT 0.000 4.960 5.060 5.920 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 5.270 0.315 5.440 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 0.000 0.315 0.170 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.024000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.530 0.775 2.730 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.124800 ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.360 3.075 3.240 ;
    END
  END Y
  OBS
      LAYER nwell ;
        RECT 0.000 5.270 0.145 5.440 ;
        RECT 0.315 5.270 5.060 5.440 ;
        RECT 0.000 2.720 5.060 5.270 ;
      LAYER pwell ;
        RECT 0.435 0.370 4.625 1.470 ;
      LAYER li1 ;
        RECT 0.000 5.270 5.060 5.440 ;
        RECT 0.605 3.255 0.775 5.270 ;
        RECT 1.065 3.070 1.235 4.945 ;
        RECT 1.525 3.255 1.695 5.270 ;
        RECT 1.985 3.070 2.155 4.945 ;
        RECT 2.445 3.255 2.615 5.270 ;
        RECT 2.905 3.240 3.075 4.945 ;
        RECT 3.365 3.255 3.535 5.270 ;
        RECT 3.825 3.070 3.995 4.945 ;
        RECT 4.285 3.255 4.455 5.270 ;
        RECT 1.065 2.900 2.905 3.070 ;
        RECT 3.075 2.900 3.995 3.070 ;
        RECT 0.605 0.170 0.775 1.255 ;
        RECT 1.065 0.585 1.235 2.900 ;
        RECT 1.525 0.170 1.695 1.255 ;
        RECT 1.985 0.585 2.155 2.900 ;
        RECT 2.445 0.170 2.615 1.255 ;
        RECT 2.905 0.585 3.075 1.360 ;
        RECT 3.365 0.170 3.535 1.255 ;
        RECT 3.825 0.585 3.995 2.900 ;
        RECT 4.285 0.170 4.455 1.255 ;
        RECT 0.000 0.000 5.060 0.170 ;
  END
END ovgate__inv_16
MACRO ovgate__inv_2
  CLASS CORE ;
  FOREIGN ovgate__inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovgate_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 1.840 0.000 ;
      LAYER met1 ;
        RECT 0.000 -0.480 1.840 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.440 1.840 5.610 ;
      LAYER met1 ;
        RECT 0.000 4.960 1.840 5.920 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 5.270 0.315 5.440 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 0.000 0.315 0.170 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.378000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.530 0.775 2.730 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.705600 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.360 1.235 3.240 ;
    END
  END Y
  OBS
      LAYER nwell ;
        RECT 0.000 5.270 0.145 5.440 ;
        RECT 0.315 5.270 1.840 5.440 ;
        RECT 0.000 2.720 1.840 5.270 ;
      LAYER pwell ;
        RECT 0.435 0.370 1.405 1.470 ;
      LAYER li1 ;
        RECT 0.000 5.270 1.840 5.440 ;
        RECT 0.605 3.255 0.775 5.270 ;
        RECT 1.065 3.240 1.235 4.945 ;
        RECT 0.605 0.170 0.775 1.255 ;
        RECT 1.065 0.585 1.235 1.360 ;
        RECT 0.000 0.000 1.840 0.170 ;
  END
END ovgate__inv_2
MACRO ovgate__inv_4
  CLASS CORE ;
  FOREIGN ovgate__inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovgate_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 2.300 0.000 ;
      LAYER met1 ;
        RECT 0.000 -0.480 2.300 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.440 2.300 5.610 ;
      LAYER met1 ;
        RECT 0.000 4.960 2.300 5.920 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 5.270 0.315 5.440 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 0.000 0.315 0.170 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.756000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.530 0.775 2.730 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.781200 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.360 1.235 3.240 ;
    END
  END Y
  OBS
      LAYER nwell ;
        RECT 0.000 5.270 0.145 5.440 ;
        RECT 0.315 5.270 2.300 5.440 ;
        RECT 0.000 2.720 2.300 5.270 ;
      LAYER pwell ;
        RECT 0.435 0.370 1.865 1.470 ;
      LAYER li1 ;
        RECT 0.000 5.270 2.300 5.440 ;
        RECT 0.605 3.255 0.775 5.270 ;
        RECT 1.065 3.240 1.235 4.945 ;
        RECT 1.525 3.255 1.695 5.270 ;
        RECT 0.605 0.170 0.775 1.255 ;
        RECT 1.065 0.585 1.235 1.360 ;
        RECT 1.525 0.170 1.695 1.255 ;
        RECT 0.000 0.000 2.300 0.170 ;
  END
END ovgate__inv_4
MACRO ovgate__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN ovgate__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovgate_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 0.920 0.000 ;
      LAYER met1 ;
        RECT 0.000 -0.480 0.920 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.440 0.920 5.610 ;
      LAYER met1 ;
        RECT 0.000 4.960 0.920 5.920 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 5.270 0.315 5.440 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 0.000 0.315 0.170 ;
    END
  END VNB
  OBS
      LAYER nwell ;
        RECT 0.000 5.270 0.145 5.440 ;
        RECT 0.315 5.270 0.920 5.440 ;
        RECT 0.000 2.720 0.920 5.270 ;
      LAYER pwell ;
        RECT 0.140 0.375 0.780 1.045 ;
        RECT 0.145 0.170 0.315 0.375 ;
      LAYER li1 ;
        RECT 0.000 5.270 0.920 5.440 ;
        RECT 0.375 4.565 0.545 5.270 ;
        RECT 0.375 0.170 0.545 0.875 ;
        RECT 0.000 0.000 0.920 0.170 ;
  END
END ovgate__tap_1
MACRO ovgate__tie_1
  CLASS CORE ;
  FOREIGN ovgate__tie_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovgate_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 1.840 0.000 ;
      LAYER met1 ;
        RECT 0.000 -0.480 1.840 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.440 1.840 5.610 ;
      LAYER met1 ;
        RECT 0.000 4.960 1.840 5.920 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 5.270 0.315 5.440 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 0.000 0.315 0.170 ;
    END
  END VNB
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.117600 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.940 0.775 3.070 ;
    END
  END LO
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.235200 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.530 1.235 4.080 ;
    END
  END HI
  OBS
      LAYER nwell ;
        RECT 0.000 5.270 0.145 5.440 ;
        RECT 0.315 5.270 1.840 5.440 ;
        RECT 0.000 2.720 1.840 5.270 ;
      LAYER pwell ;
        RECT 0.435 0.370 1.405 1.050 ;
      LAYER li1 ;
        RECT 0.000 5.270 1.840 5.440 ;
        RECT 0.605 4.185 0.775 5.270 ;
        RECT 1.065 4.080 1.235 4.855 ;
        RECT 0.605 0.545 0.775 0.940 ;
        RECT 1.065 0.170 1.235 0.875 ;
        RECT 0.000 0.000 1.840 0.170 ;
  END
END ovgate__tie_1
END LIBRARY
