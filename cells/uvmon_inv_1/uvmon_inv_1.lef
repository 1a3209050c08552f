VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO uvmon_inv_1
  CLASS CORE ;
  FOREIGN uvmon_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241500 ;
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
        RECT 0.000 -0.240 1.380 0.240 ;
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
    ANTENNADIFFAREA 0.277900 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.255 0.775 0.585 ;
        RECT 0.605 0.415 0.775 0.595 ;
        RECT 0.605 0.425 0.775 0.765 ;
        RECT 0.605 0.595 0.775 0.935 ;
        RECT 0.605 0.765 0.775 1.105 ;
        RECT 0.605 0.935 0.775 1.275 ;
        RECT 0.605 1.105 0.775 1.445 ;
        RECT 0.605 1.275 0.775 1.615 ;
        RECT 0.605 1.445 0.775 1.785 ;
        RECT 0.605 1.615 0.775 1.955 ;
        RECT 0.605 1.850 0.775 2.180 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.175 0.000 0.345 0.545 ;
        RECT 0.175 1.850 0.345 2.720 ;
        RECT 1.035 1.850 1.205 2.720 ;
        RECT 0.000 2.635 1.380 2.805 ;
  END
END uvmon_inv_1
END LIBRARY
