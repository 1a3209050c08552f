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
        RECT 0.145 0.765 0.345 1.105 ;
        RECT 0.175 0.995 0.345 1.325 ;
        RECT 0.145 1.105 0.345 1.275 ;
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
        RECT 0.605 0.255 0.775 0.585 ;
        RECT 1.465 0.255 1.695 2.180 ;
        RECT 0.605 0.415 0.775 0.595 ;
        RECT 0.605 0.425 0.775 0.765 ;
        RECT 0.605 0.595 0.775 0.935 ;
        RECT 0.605 0.765 0.775 1.105 ;
        RECT 0.605 0.765 0.990 0.935 ;
        RECT 0.820 0.765 1.205 0.935 ;
        RECT 1.035 0.765 1.420 0.935 ;
        RECT 1.250 0.765 1.635 0.935 ;
        RECT 0.605 0.935 0.775 1.275 ;
        RECT 0.605 1.105 0.775 1.445 ;
        RECT 0.605 1.275 0.775 1.615 ;
        RECT 0.605 1.445 0.775 1.785 ;
        RECT 1.465 1.445 1.850 1.615 ;
        RECT 1.680 1.445 2.065 1.615 ;
        RECT 1.895 1.445 2.280 1.615 ;
        RECT 2.110 1.445 2.495 1.615 ;
        RECT 2.325 1.445 2.495 1.785 ;
        RECT 2.325 1.445 2.710 1.615 ;
        RECT 2.540 1.445 2.925 1.615 ;
        RECT 2.755 1.445 3.140 1.615 ;
        RECT 2.970 1.445 3.355 1.615 ;
        RECT 3.185 1.445 3.355 1.785 ;
        RECT 0.605 1.615 0.775 1.955 ;
        RECT 2.325 1.615 2.495 1.955 ;
        RECT 3.185 1.615 3.355 1.955 ;
        RECT 0.605 1.850 0.775 2.180 ;
        RECT 2.325 1.850 2.495 2.180 ;
        RECT 3.185 1.850 3.355 2.180 ;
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
  END
END uvmon_inv_4
END LIBRARY
