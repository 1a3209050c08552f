VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO uvmon_inv_4
  CLASS CORE ;
  FOREIGN uvmon_inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.966000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.345 1.325 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 4.330 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 4.140 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.901600 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.300 0.775 0.630 ;
        RECT 1.465 0.300 1.695 2.025 ;
        RECT 0.605 0.510 0.775 0.850 ;
        RECT 2.325 0.510 2.495 0.850 ;
        RECT 2.755 0.510 2.925 0.850 ;
        RECT 0.605 0.680 0.775 1.020 ;
        RECT 2.325 0.680 2.495 1.020 ;
        RECT 2.755 0.680 2.925 1.020 ;
        RECT 0.605 0.850 0.775 1.190 ;
        RECT 2.325 0.850 2.495 1.190 ;
        RECT 2.755 0.850 2.925 1.190 ;
        RECT 0.605 1.020 0.775 1.360 ;
        RECT 2.325 1.020 2.495 1.360 ;
        RECT 2.755 1.020 2.925 1.360 ;
        RECT 2.755 1.105 3.355 1.360 ;
        RECT 0.605 1.190 0.775 1.530 ;
        RECT 2.325 1.190 2.495 1.530 ;
        RECT 3.185 1.190 3.355 1.530 ;
        RECT 0.605 1.360 0.775 1.700 ;
        RECT 2.325 1.360 2.495 1.700 ;
        RECT 3.185 1.360 3.355 1.700 ;
        RECT 0.605 1.695 0.775 2.025 ;
        RECT 2.325 1.695 2.495 2.025 ;
        RECT 3.185 1.695 3.355 2.025 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 4.140 0.085 ;
        RECT 0.175 0.000 0.345 0.545 ;
        RECT 1.035 0.000 1.205 0.545 ;
        RECT 1.895 0.000 2.065 0.545 ;
        RECT 0.175 1.850 0.345 2.720 ;
        RECT 1.035 1.850 1.205 2.720 ;
        RECT 1.895 1.850 2.065 2.720 ;
        RECT 2.755 1.850 2.925 2.720 ;
        RECT 3.615 1.850 3.785 2.720 ;
        RECT 0.000 2.635 4.140 2.805 ;
      LAYER met1 ;
        RECT 0.545 0.480 0.835 0.710 ;
        RECT 1.405 0.480 1.695 0.710 ;
        RECT 2.265 0.480 2.555 0.710 ;
        RECT 2.695 0.480 2.985 0.710 ;
        RECT 0.620 0.525 0.975 0.665 ;
        RECT 0.835 0.525 1.190 0.665 ;
        RECT 1.050 0.525 1.405 0.665 ;
        RECT 1.265 0.525 1.620 0.665 ;
        RECT 1.480 0.525 1.835 0.665 ;
        RECT 1.695 0.525 2.050 0.665 ;
        RECT 1.910 0.525 2.265 0.665 ;
        RECT 2.125 0.525 2.480 0.665 ;
        RECT 2.340 0.525 2.695 0.665 ;
        RECT 2.555 0.525 2.910 0.665 ;
  END
END uvmon_inv_4
END LIBRARY
