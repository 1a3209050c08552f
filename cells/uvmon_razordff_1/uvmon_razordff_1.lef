VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO uvmon_razordff_1
  CLASS CORE ;
  FOREIGN uvmon_razordff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 28.520 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.328500 ;
    PORT
      LAYER li1 ;
        RECT 2.110 0.425 2.280 0.855 ;
        RECT 1.985 0.765 2.280 1.025 ;
        RECT 2.110 0.855 2.280 1.185 ;
        RECT 1.985 1.025 2.280 1.275 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.328500 ;
    PORT
      LAYER li1 ;
        RECT 13.720 0.765 14.115 1.015 ;
        RECT 13.720 0.855 13.890 1.185 ;
        RECT 13.720 1.015 14.115 1.275 ;
    END
  END D
  PIN ERR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.290175 ;
    PORT
      LAYER li1 ;
        RECT 28.125 0.255 28.375 2.180 ;
    END
  END ERR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.562100 ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.255 0.345 0.585 ;
        RECT 1.035 0.255 1.235 1.615 ;
        RECT 0.145 0.415 0.345 0.595 ;
        RECT 0.175 0.425 0.345 0.765 ;
        RECT 0.175 0.595 0.345 0.935 ;
        RECT 0.145 0.765 1.205 0.935 ;
        RECT 0.605 1.445 0.775 1.785 ;
        RECT 0.605 1.445 1.695 1.615 ;
        RECT 1.465 1.445 1.695 2.180 ;
        RECT 0.605 1.615 0.775 1.955 ;
        RECT 0.605 1.850 0.775 2.180 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 28.520 0.240 ;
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
        RECT -0.190 1.305 28.710 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 28.520 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 28.520 0.085 ;
        RECT 0.605 0.000 0.775 0.545 ;
        RECT 1.465 0.000 1.635 0.545 ;
        RECT 2.970 0.000 3.140 0.545 ;
        RECT 3.830 0.000 4.000 0.545 ;
        RECT 4.690 0.000 4.860 0.545 ;
        RECT 8.560 0.000 8.730 0.545 ;
        RECT 9.420 0.000 9.590 0.545 ;
        RECT 13.720 0.000 13.890 0.545 ;
        RECT 15.870 0.000 16.040 0.545 ;
        RECT 18.450 0.000 18.620 0.545 ;
        RECT 20.170 0.000 20.340 0.545 ;
        RECT 21.675 0.000 21.845 0.545 ;
        RECT 23.180 0.000 23.350 0.545 ;
        RECT 26.405 0.000 26.575 0.545 ;
        RECT 27.695 0.000 27.865 0.545 ;
        RECT 2.540 0.255 2.710 0.585 ;
        RECT 3.400 0.255 3.570 0.585 ;
        RECT 4.260 0.255 4.430 0.585 ;
        RECT 6.195 0.255 6.365 0.585 ;
        RECT 6.625 0.255 6.795 0.585 ;
        RECT 7.055 0.255 7.225 0.585 ;
        RECT 8.990 0.255 9.160 0.585 ;
        RECT 10.925 0.255 11.095 0.585 ;
        RECT 11.355 0.255 11.525 0.585 ;
        RECT 11.785 0.255 11.955 0.585 ;
        RECT 13.290 0.255 13.460 0.585 ;
        RECT 14.150 0.255 14.320 0.585 ;
        RECT 15.225 0.255 15.395 0.585 ;
        RECT 17.375 0.255 17.545 0.585 ;
        RECT 18.020 0.255 18.190 0.585 ;
        RECT 19.525 0.255 19.695 0.585 ;
        RECT 21.030 0.255 21.200 0.585 ;
        RECT 22.535 0.255 22.705 0.585 ;
        RECT 23.610 0.255 23.780 0.585 ;
        RECT 24.255 0.255 24.425 0.585 ;
        RECT 24.685 0.255 24.855 0.585 ;
        RECT 27.050 0.255 27.220 0.585 ;
        RECT 2.540 0.425 2.710 0.765 ;
        RECT 3.400 0.425 3.570 0.595 ;
        RECT 4.260 0.425 4.430 0.765 ;
        RECT 6.195 0.425 6.365 0.765 ;
        RECT 6.625 0.425 6.795 0.595 ;
        RECT 7.055 0.425 7.225 0.765 ;
        RECT 8.130 0.425 8.300 0.765 ;
        RECT 8.990 0.425 9.160 0.595 ;
        RECT 10.925 0.425 11.095 0.765 ;
        RECT 11.355 0.425 11.525 0.595 ;
        RECT 11.785 0.425 11.955 0.765 ;
        RECT 13.290 0.425 13.460 0.765 ;
        RECT 14.150 0.425 14.320 0.595 ;
        RECT 14.795 0.425 15.180 0.595 ;
        RECT 14.795 0.425 14.965 0.765 ;
        RECT 15.010 0.425 15.395 0.595 ;
        RECT 16.515 0.425 16.685 0.765 ;
        RECT 17.375 0.425 17.545 0.765 ;
        RECT 18.020 0.425 18.190 0.765 ;
        RECT 19.095 0.425 19.265 0.765 ;
        RECT 19.525 0.425 19.695 0.765 ;
        RECT 21.030 0.425 21.200 0.595 ;
        RECT 22.535 0.425 22.705 0.595 ;
        RECT 23.610 0.425 23.780 0.765 ;
        RECT 24.040 0.425 24.425 0.595 ;
        RECT 24.255 0.425 24.425 0.765 ;
        RECT 24.685 0.425 25.070 0.595 ;
        RECT 24.900 0.425 25.285 0.595 ;
        RECT 25.115 0.425 25.500 0.595 ;
        RECT 25.330 0.425 25.715 0.595 ;
        RECT 25.545 0.425 25.930 0.595 ;
        RECT 25.760 0.425 26.145 0.595 ;
        RECT 27.050 0.425 27.435 0.595 ;
        RECT 2.540 0.595 2.710 0.935 ;
        RECT 4.260 0.595 4.430 0.935 ;
        RECT 6.195 0.595 6.365 0.935 ;
        RECT 7.055 0.595 7.225 0.935 ;
        RECT 8.130 0.595 8.300 0.935 ;
        RECT 10.925 0.595 11.095 0.935 ;
        RECT 11.785 0.595 11.955 0.935 ;
        RECT 13.290 0.595 13.460 0.935 ;
        RECT 14.795 0.595 14.965 0.935 ;
        RECT 16.515 0.595 16.685 0.935 ;
        RECT 17.375 0.595 17.545 0.935 ;
        RECT 18.020 0.595 18.190 0.935 ;
        RECT 19.095 0.595 19.265 0.935 ;
        RECT 19.525 0.595 19.695 0.935 ;
        RECT 23.610 0.595 23.780 0.935 ;
        RECT 24.255 0.595 24.425 0.935 ;
        RECT 2.540 0.765 2.710 1.105 ;
        RECT 4.260 0.765 4.430 1.105 ;
        RECT 4.690 0.765 5.075 0.935 ;
        RECT 4.905 0.765 5.290 0.935 ;
        RECT 5.120 0.765 5.505 0.935 ;
        RECT 5.335 0.765 5.720 0.935 ;
        RECT 5.550 0.765 5.935 0.935 ;
        RECT 5.765 0.765 6.150 0.935 ;
        RECT 5.980 0.765 6.365 0.935 ;
        RECT 6.195 0.765 6.580 0.935 ;
        RECT 6.410 0.765 6.795 0.935 ;
        RECT 6.410 0.765 6.580 1.105 ;
        RECT 6.625 0.765 7.010 0.935 ;
        RECT 6.840 0.765 7.225 0.935 ;
        RECT 8.130 0.765 8.300 1.105 ;
        RECT 9.635 0.765 10.020 0.935 ;
        RECT 9.635 0.765 9.805 1.105 ;
        RECT 9.850 0.765 10.235 0.935 ;
        RECT 10.065 0.765 10.450 0.935 ;
        RECT 10.280 0.765 10.665 0.935 ;
        RECT 10.495 0.765 10.880 0.935 ;
        RECT 10.710 0.765 11.095 0.935 ;
        RECT 10.925 0.765 11.310 0.935 ;
        RECT 11.140 0.765 11.310 1.105 ;
        RECT 11.140 0.765 11.525 0.935 ;
        RECT 11.355 0.765 11.740 0.935 ;
        RECT 11.570 0.765 11.955 0.935 ;
        RECT 13.290 0.765 13.460 1.105 ;
        RECT 14.795 0.765 14.965 1.105 ;
        RECT 16.515 0.765 16.685 1.105 ;
        RECT 17.375 0.765 17.545 1.105 ;
        RECT 18.020 0.765 18.190 1.105 ;
        RECT 19.095 0.765 19.265 1.105 ;
        RECT 19.525 0.765 19.910 0.935 ;
        RECT 19.525 0.765 19.695 1.105 ;
        RECT 19.740 0.765 20.125 0.935 ;
        RECT 19.955 0.765 20.340 0.935 ;
        RECT 20.170 0.765 20.555 0.935 ;
        RECT 23.610 0.765 23.780 1.105 ;
        RECT 24.040 0.765 24.210 1.105 ;
        RECT 24.040 0.765 24.425 0.935 ;
        RECT 27.695 0.765 27.865 1.105 ;
        RECT 3.185 0.855 3.355 1.185 ;
        RECT 4.690 0.855 4.860 1.185 ;
        RECT 7.700 0.855 7.870 1.185 ;
        RECT 8.560 0.855 8.730 1.185 ;
        RECT 16.945 0.855 17.115 1.185 ;
        RECT 18.450 0.855 18.620 1.185 ;
        RECT 19.095 0.855 19.265 1.185 ;
        RECT 20.385 0.855 20.555 1.185 ;
        RECT 21.030 0.855 21.200 1.185 ;
        RECT 21.890 0.855 22.060 1.185 ;
        RECT 22.535 0.855 22.705 1.185 ;
        RECT 23.180 0.855 23.350 1.185 ;
        RECT 25.760 0.855 25.930 1.185 ;
        RECT 26.405 0.855 26.575 1.185 ;
        RECT 27.050 0.855 27.220 1.185 ;
        RECT 27.695 0.855 27.865 1.185 ;
        RECT 2.540 0.935 2.925 1.105 ;
        RECT 2.540 0.935 2.710 1.275 ;
        RECT 2.755 0.935 3.140 1.105 ;
        RECT 2.970 0.935 3.355 1.105 ;
        RECT 4.260 0.935 4.430 1.275 ;
        RECT 6.410 0.935 6.580 1.275 ;
        RECT 8.130 0.935 8.300 1.275 ;
        RECT 8.560 0.935 8.945 1.105 ;
        RECT 8.775 0.935 9.160 1.105 ;
        RECT 8.990 0.935 9.375 1.105 ;
        RECT 9.205 0.935 9.590 1.105 ;
        RECT 9.420 0.935 9.805 1.105 ;
        RECT 11.140 0.935 11.310 1.275 ;
        RECT 13.290 0.935 13.460 1.275 ;
        RECT 14.795 0.935 14.965 1.275 ;
        RECT 16.515 0.935 16.685 1.275 ;
        RECT 17.375 0.935 17.545 1.275 ;
        RECT 18.020 0.935 18.190 1.275 ;
        RECT 19.095 0.935 19.265 1.275 ;
        RECT 19.525 0.935 19.695 1.275 ;
        RECT 21.030 0.935 21.415 1.105 ;
        RECT 21.245 0.935 21.630 1.105 ;
        RECT 21.460 0.935 21.630 1.275 ;
        RECT 23.610 0.935 23.780 1.275 ;
        RECT 24.040 0.935 24.210 1.275 ;
        RECT 27.695 0.935 27.865 1.275 ;
        RECT 0.175 1.105 0.345 1.445 ;
        RECT 0.310 1.105 0.640 1.275 ;
        RECT 2.540 1.105 2.710 1.445 ;
        RECT 4.260 1.105 4.430 1.445 ;
        RECT 5.120 1.105 5.290 1.445 ;
        RECT 5.255 1.105 5.585 1.275 ;
        RECT 5.900 1.105 6.230 1.275 ;
        RECT 6.410 1.105 6.580 1.445 ;
        RECT 6.760 1.105 7.090 1.275 ;
        RECT 8.130 1.105 8.300 1.445 ;
        RECT 9.985 1.105 10.315 1.275 ;
        RECT 10.065 1.105 10.235 1.445 ;
        RECT 11.140 1.105 11.310 1.445 ;
        RECT 11.490 1.105 11.820 1.275 ;
        RECT 12.350 1.105 12.680 1.275 ;
        RECT 13.290 1.105 13.460 1.445 ;
        RECT 14.795 1.105 14.965 1.445 ;
        RECT 16.005 1.105 16.335 1.275 ;
        RECT 16.300 1.105 16.685 1.275 ;
        RECT 17.375 1.105 17.545 1.445 ;
        RECT 17.375 1.105 17.760 1.275 ;
        RECT 18.020 1.105 18.190 1.445 ;
        RECT 18.450 1.105 18.620 1.275 ;
        RECT 19.525 1.105 19.695 1.445 ;
        RECT 21.460 1.105 21.630 1.445 ;
        RECT 21.890 1.105 22.060 1.275 ;
        RECT 22.535 1.105 22.705 1.275 ;
        RECT 23.180 1.105 23.350 1.445 ;
        RECT 23.610 1.105 23.780 1.445 ;
        RECT 24.040 1.105 24.210 1.445 ;
        RECT 24.390 1.105 24.720 1.275 ;
        RECT 25.035 1.105 25.365 1.275 ;
        RECT 26.405 1.105 26.575 1.445 ;
        RECT 27.695 1.105 27.865 1.445 ;
        RECT 10.710 1.195 10.880 1.525 ;
        RECT 15.225 1.195 15.395 1.525 ;
        RECT 0.175 1.275 0.345 1.615 ;
        RECT 2.540 1.275 2.710 1.615 ;
        RECT 4.260 1.275 4.430 1.615 ;
        RECT 5.120 1.275 5.290 1.615 ;
        RECT 6.410 1.275 6.580 1.615 ;
        RECT 8.130 1.275 8.300 1.615 ;
        RECT 9.420 1.275 9.590 1.615 ;
        RECT 9.420 1.275 9.805 1.445 ;
        RECT 9.635 1.275 10.020 1.445 ;
        RECT 9.850 1.275 10.235 1.445 ;
        RECT 11.140 1.275 11.310 1.615 ;
        RECT 13.290 1.275 13.460 1.615 ;
        RECT 14.795 1.275 14.965 1.615 ;
        RECT 17.375 1.275 17.545 1.615 ;
        RECT 18.020 1.275 18.190 1.615 ;
        RECT 19.525 1.275 19.695 1.615 ;
        RECT 21.460 1.275 21.630 1.615 ;
        RECT 23.180 1.275 23.350 1.615 ;
        RECT 23.610 1.275 23.780 1.615 ;
        RECT 24.040 1.275 24.210 1.615 ;
        RECT 26.405 1.275 26.575 1.615 ;
        RECT 27.695 1.275 27.865 1.615 ;
        RECT 2.540 1.445 2.710 1.785 ;
        RECT 4.260 1.445 4.430 1.785 ;
        RECT 4.260 1.445 4.645 1.615 ;
        RECT 4.475 1.445 4.860 1.615 ;
        RECT 4.690 1.445 5.075 1.615 ;
        RECT 4.905 1.445 5.290 1.615 ;
        RECT 6.195 1.445 6.580 1.615 ;
        RECT 6.195 1.445 6.365 1.785 ;
        RECT 7.485 1.445 7.870 1.615 ;
        RECT 7.485 1.445 7.655 1.785 ;
        RECT 7.700 1.445 8.085 1.615 ;
        RECT 7.915 1.445 8.300 1.615 ;
        RECT 8.130 1.445 8.515 1.615 ;
        RECT 8.345 1.445 8.730 1.615 ;
        RECT 8.560 1.445 8.945 1.615 ;
        RECT 8.775 1.445 9.160 1.615 ;
        RECT 8.990 1.445 9.160 1.785 ;
        RECT 8.990 1.445 9.375 1.615 ;
        RECT 9.205 1.445 9.590 1.615 ;
        RECT 11.140 1.445 11.525 1.615 ;
        RECT 11.355 1.445 11.525 1.785 ;
        RECT 12.215 1.445 12.600 1.615 ;
        RECT 12.215 1.445 12.385 1.785 ;
        RECT 12.430 1.445 12.815 1.615 ;
        RECT 12.645 1.445 13.030 1.615 ;
        RECT 12.860 1.445 13.245 1.615 ;
        RECT 13.075 1.445 13.460 1.615 ;
        RECT 13.290 1.445 13.675 1.615 ;
        RECT 13.505 1.445 13.890 1.615 ;
        RECT 13.720 1.445 13.890 1.785 ;
        RECT 14.795 1.445 14.965 1.785 ;
        RECT 15.655 1.445 15.825 1.785 ;
        RECT 15.655 1.445 16.040 1.615 ;
        RECT 15.870 1.445 16.255 1.615 ;
        RECT 16.085 1.445 16.470 1.615 ;
        RECT 16.300 1.445 16.685 1.615 ;
        RECT 16.515 1.445 16.900 1.615 ;
        RECT 16.730 1.445 17.115 1.615 ;
        RECT 16.945 1.445 17.115 1.785 ;
        RECT 16.945 1.445 17.330 1.615 ;
        RECT 17.160 1.445 17.545 1.615 ;
        RECT 18.020 1.445 18.405 1.615 ;
        RECT 18.235 1.445 18.620 1.615 ;
        RECT 18.450 1.445 18.620 1.785 ;
        RECT 19.095 1.445 19.480 1.615 ;
        RECT 19.095 1.445 19.265 1.785 ;
        RECT 19.310 1.445 19.695 1.615 ;
        RECT 19.955 1.445 20.125 1.785 ;
        RECT 19.955 1.445 20.340 1.615 ;
        RECT 20.170 1.445 20.555 1.615 ;
        RECT 20.385 1.445 20.770 1.615 ;
        RECT 20.600 1.445 20.985 1.615 ;
        RECT 20.815 1.445 21.200 1.615 ;
        RECT 21.030 1.445 21.200 1.785 ;
        RECT 21.460 1.445 21.630 1.785 ;
        RECT 21.890 1.445 22.060 1.785 ;
        RECT 21.890 1.445 22.275 1.615 ;
        RECT 22.105 1.445 22.490 1.615 ;
        RECT 22.320 1.445 22.705 1.615 ;
        RECT 22.535 1.445 22.920 1.615 ;
        RECT 22.750 1.445 23.135 1.615 ;
        RECT 22.965 1.445 23.350 1.615 ;
        RECT 23.610 1.445 23.780 1.785 ;
        RECT 24.040 1.445 24.425 1.615 ;
        RECT 24.255 1.445 24.640 1.615 ;
        RECT 24.470 1.445 24.855 1.615 ;
        RECT 24.685 1.445 24.855 1.785 ;
        RECT 25.975 1.445 26.145 1.785 ;
        RECT 26.405 1.445 26.790 1.615 ;
        RECT 26.620 1.445 27.005 1.615 ;
        RECT 26.835 1.445 27.220 1.615 ;
        RECT 27.050 1.445 27.435 1.615 ;
        RECT 27.050 1.445 27.220 1.785 ;
        RECT 27.265 1.445 27.650 1.615 ;
        RECT 27.480 1.445 27.865 1.615 ;
        RECT 2.540 1.615 2.710 1.955 ;
        RECT 4.260 1.615 4.430 1.955 ;
        RECT 6.195 1.615 6.365 1.955 ;
        RECT 7.485 1.615 7.655 1.955 ;
        RECT 8.990 1.615 9.160 1.955 ;
        RECT 11.355 1.615 11.525 1.955 ;
        RECT 12.215 1.615 12.385 1.955 ;
        RECT 13.720 1.615 13.890 1.955 ;
        RECT 14.795 1.615 14.965 1.955 ;
        RECT 15.655 1.615 15.825 1.955 ;
        RECT 16.945 1.615 17.115 1.955 ;
        RECT 18.450 1.615 18.620 1.955 ;
        RECT 19.095 1.615 19.265 1.955 ;
        RECT 19.955 1.615 20.125 1.955 ;
        RECT 21.030 1.615 21.200 1.955 ;
        RECT 21.460 1.615 21.630 1.955 ;
        RECT 21.460 1.615 21.845 1.785 ;
        RECT 21.675 1.615 22.060 1.785 ;
        RECT 23.610 1.615 23.780 1.955 ;
        RECT 24.685 1.615 24.855 1.955 ;
        RECT 25.975 1.615 26.145 1.955 ;
        RECT 27.050 1.615 27.220 1.955 ;
        RECT 3.400 1.785 3.570 1.955 ;
        RECT 4.260 1.785 4.430 2.125 ;
        RECT 6.195 1.785 6.580 1.955 ;
        RECT 6.410 1.785 6.795 1.955 ;
        RECT 6.625 1.785 7.010 1.955 ;
        RECT 6.840 1.785 7.225 1.955 ;
        RECT 7.915 1.785 8.085 1.955 ;
        RECT 11.355 1.785 11.525 2.125 ;
        RECT 13.720 1.785 13.890 2.125 ;
        RECT 14.795 1.785 15.180 1.955 ;
        RECT 15.010 1.785 15.395 1.955 ;
        RECT 15.225 1.785 15.610 1.955 ;
        RECT 15.440 1.785 15.825 1.955 ;
        RECT 20.600 1.785 20.770 1.955 ;
        RECT 21.460 1.785 21.630 2.125 ;
        RECT 24.685 1.785 24.855 2.125 ;
        RECT 25.115 1.785 25.500 1.955 ;
        RECT 25.330 1.785 25.715 1.955 ;
        RECT 25.545 1.785 25.930 1.955 ;
        RECT 25.760 1.785 26.145 1.955 ;
        RECT 0.175 1.850 0.345 2.720 ;
        RECT 1.035 1.850 1.205 2.720 ;
        RECT 2.110 1.850 2.280 2.720 ;
        RECT 2.540 1.850 2.710 2.180 ;
        RECT 2.970 1.850 3.140 2.720 ;
        RECT 3.400 1.850 3.570 2.180 ;
        RECT 3.830 1.850 4.000 2.720 ;
        RECT 4.260 1.850 4.430 2.180 ;
        RECT 4.690 1.850 4.860 2.720 ;
        RECT 6.625 1.850 6.795 2.180 ;
        RECT 7.485 1.850 7.655 2.180 ;
        RECT 7.915 1.850 8.085 2.180 ;
        RECT 8.560 1.850 8.730 2.720 ;
        RECT 8.990 1.850 9.160 2.180 ;
        RECT 9.420 1.850 9.590 2.720 ;
        RECT 11.355 1.850 11.525 2.180 ;
        RECT 12.215 1.850 12.385 2.180 ;
        RECT 12.645 1.850 12.815 2.180 ;
        RECT 13.290 1.850 13.460 2.720 ;
        RECT 13.720 1.850 13.890 2.180 ;
        RECT 14.150 1.850 14.320 2.720 ;
        RECT 14.795 1.850 14.965 2.180 ;
        RECT 16.300 1.850 16.470 2.720 ;
        RECT 16.945 1.850 17.115 2.180 ;
        RECT 17.375 1.850 17.545 2.180 ;
        RECT 18.020 1.850 18.190 2.720 ;
        RECT 18.450 1.850 18.620 2.180 ;
        RECT 19.095 1.850 19.265 2.180 ;
        RECT 19.525 1.850 19.695 2.720 ;
        RECT 19.955 1.850 20.125 2.180 ;
        RECT 20.600 1.850 20.770 2.180 ;
        RECT 21.030 1.850 21.200 2.180 ;
        RECT 22.535 1.850 22.705 2.720 ;
        RECT 23.610 1.850 23.780 2.180 ;
        RECT 24.685 1.850 24.855 2.180 ;
        RECT 25.115 1.850 25.285 2.180 ;
        RECT 26.620 1.850 26.790 2.720 ;
        RECT 27.050 1.850 27.220 2.180 ;
        RECT 27.695 1.850 27.865 2.720 ;
        RECT 4.260 1.955 4.430 2.295 ;
        RECT 11.355 1.955 11.525 2.295 ;
        RECT 13.720 1.955 13.890 2.295 ;
        RECT 21.460 1.955 21.630 2.295 ;
        RECT 24.685 1.955 24.855 2.295 ;
        RECT 11.355 2.125 11.740 2.295 ;
        RECT 11.570 2.125 11.955 2.295 ;
        RECT 12.645 2.125 12.815 2.295 ;
        RECT 17.375 2.125 17.545 2.295 ;
        RECT 0.000 2.635 28.520 2.805 ;
      LAYER met1 ;
        RECT 3.340 0.395 3.630 0.625 ;
        RECT 6.565 0.395 6.855 0.625 ;
        RECT 8.070 0.395 8.360 0.625 ;
        RECT 8.930 0.395 9.220 0.625 ;
        RECT 11.295 0.395 11.585 0.625 ;
        RECT 13.230 0.395 13.520 0.625 ;
        RECT 14.090 0.395 14.380 0.625 ;
        RECT 16.455 0.395 16.745 0.625 ;
        RECT 17.960 0.395 18.250 0.625 ;
        RECT 19.035 0.395 19.325 0.625 ;
        RECT 20.970 0.395 21.260 0.625 ;
        RECT 22.475 0.395 22.765 0.625 ;
        RECT 23.980 0.395 24.270 0.625 ;
        RECT 25.915 0.395 26.205 0.625 ;
        RECT 27.205 0.395 27.495 0.625 ;
        RECT 2.770 0.440 2.910 0.750 ;
        RECT 2.770 0.440 3.125 0.580 ;
        RECT 2.985 0.440 3.340 0.580 ;
        RECT 3.200 0.440 3.555 0.580 ;
        RECT 6.640 0.440 6.995 0.580 ;
        RECT 6.855 0.440 7.210 0.580 ;
        RECT 7.070 0.440 7.425 0.580 ;
        RECT 7.285 0.440 7.640 0.580 ;
        RECT 7.500 0.440 7.855 0.580 ;
        RECT 7.715 0.440 8.070 0.580 ;
        RECT 7.930 0.440 8.285 0.580 ;
        RECT 8.145 0.440 8.500 0.580 ;
        RECT 8.360 0.440 8.715 0.580 ;
        RECT 8.575 0.440 8.930 0.580 ;
        RECT 8.790 0.440 9.145 0.580 ;
        RECT 11.370 0.440 11.725 0.580 ;
        RECT 11.585 0.440 11.940 0.580 ;
        RECT 11.800 0.440 12.155 0.580 ;
        RECT 12.015 0.440 12.370 0.580 ;
        RECT 12.230 0.440 12.585 0.580 ;
        RECT 12.445 0.440 12.800 0.580 ;
        RECT 12.660 0.440 13.015 0.580 ;
        RECT 12.875 0.440 13.230 0.580 ;
        RECT 13.090 0.440 13.445 0.580 ;
        RECT 13.305 0.440 13.660 0.580 ;
        RECT 13.520 0.440 13.875 0.580 ;
        RECT 13.735 0.440 14.090 0.580 ;
        RECT 13.950 0.440 14.305 0.580 ;
        RECT 16.530 0.440 16.885 0.580 ;
        RECT 16.745 0.440 17.100 0.580 ;
        RECT 16.960 0.440 17.315 0.580 ;
        RECT 17.175 0.440 17.530 0.580 ;
        RECT 17.390 0.440 17.745 0.580 ;
        RECT 17.605 0.440 17.960 0.580 ;
        RECT 17.820 0.440 18.175 0.580 ;
        RECT 18.035 0.440 18.390 0.580 ;
        RECT 18.250 0.440 18.605 0.580 ;
        RECT 18.465 0.440 18.820 0.580 ;
        RECT 18.680 0.440 19.035 0.580 ;
        RECT 18.895 0.440 19.250 0.580 ;
        RECT 21.045 0.440 21.400 0.580 ;
        RECT 21.260 0.440 21.615 0.580 ;
        RECT 21.475 0.440 21.830 0.580 ;
        RECT 21.690 0.440 22.045 0.580 ;
        RECT 21.905 0.440 22.260 0.580 ;
        RECT 22.120 0.440 22.475 0.580 ;
        RECT 22.335 0.440 22.690 0.580 ;
        RECT 22.550 0.440 22.905 0.580 ;
        RECT 22.765 0.440 23.120 0.580 ;
        RECT 22.980 0.440 23.335 0.580 ;
        RECT 23.195 0.440 23.550 0.580 ;
        RECT 23.410 0.440 23.765 0.580 ;
        RECT 23.625 0.440 23.980 0.580 ;
        RECT 23.840 0.440 24.195 0.580 ;
        RECT 25.990 0.440 26.345 0.580 ;
        RECT 26.205 0.440 26.345 0.750 ;
        RECT 27.280 0.440 27.635 0.580 ;
        RECT 27.495 0.440 27.850 0.580 ;
        RECT 27.710 0.440 27.850 0.750 ;
        RECT 2.770 0.610 2.910 0.920 ;
        RECT 26.205 0.610 26.345 0.920 ;
        RECT 27.710 0.610 27.850 0.920 ;
        RECT 27.635 0.735 27.925 0.965 ;
        RECT 2.770 0.780 2.910 1.090 ;
        RECT 3.125 0.780 25.990 0.920 ;
        RECT 5.995 0.780 6.135 1.305 ;
        RECT 11.585 0.780 11.725 1.305 ;
        RECT 24.485 0.780 24.625 1.305 ;
        RECT 26.205 0.780 26.560 0.920 ;
        RECT 26.420 0.780 26.560 1.090 ;
        RECT 3.125 0.905 3.415 1.135 ;
        RECT 7.640 0.905 7.930 1.135 ;
        RECT 16.885 0.905 17.175 1.135 ;
        RECT 25.700 0.905 25.990 1.135 ;
        RECT 26.990 0.905 27.280 1.135 ;
        RECT 2.770 0.950 2.910 1.260 ;
        RECT 26.420 0.950 26.775 1.090 ;
        RECT 26.635 0.950 26.990 1.090 ;
        RECT 26.850 0.950 27.205 1.090 ;
        RECT 27.065 0.950 27.205 1.260 ;
        RECT 5.920 1.075 6.210 1.305 ;
        RECT 6.780 1.075 7.070 1.305 ;
        RECT 6.855 1.075 6.995 1.600 ;
        RECT 11.510 1.075 11.800 1.305 ;
        RECT 12.370 1.075 12.660 1.305 ;
        RECT 12.445 1.075 12.585 1.600 ;
        RECT 17.530 1.075 17.820 1.305 ;
        RECT 18.390 1.075 18.680 1.305 ;
        RECT 19.035 1.075 19.325 1.305 ;
        RECT 21.830 1.075 22.120 1.305 ;
        RECT 22.475 1.075 22.765 1.305 ;
        RECT 23.550 1.075 23.840 1.305 ;
        RECT 24.410 1.075 24.700 1.305 ;
        RECT 25.055 1.075 25.345 1.305 ;
        RECT 25.130 1.075 25.270 1.600 ;
        RECT 2.555 1.120 2.695 1.430 ;
        RECT 2.555 1.120 2.910 1.260 ;
        RECT 17.605 1.120 17.960 1.260 ;
        RECT 17.820 1.120 18.175 1.260 ;
        RECT 18.035 1.120 18.390 1.260 ;
        RECT 18.250 1.120 18.605 1.260 ;
        RECT 19.110 1.120 19.465 1.260 ;
        RECT 19.325 1.120 19.680 1.260 ;
        RECT 19.540 1.120 19.895 1.260 ;
        RECT 19.755 1.120 20.110 1.260 ;
        RECT 19.970 1.120 20.325 1.260 ;
        RECT 20.185 1.120 20.540 1.260 ;
        RECT 20.400 1.120 20.755 1.260 ;
        RECT 20.615 1.120 20.970 1.260 ;
        RECT 20.830 1.120 21.185 1.260 ;
        RECT 21.045 1.120 21.400 1.260 ;
        RECT 21.260 1.120 21.615 1.260 ;
        RECT 21.475 1.120 21.830 1.260 ;
        RECT 21.690 1.120 22.045 1.260 ;
        RECT 22.550 1.120 22.905 1.260 ;
        RECT 22.765 1.120 23.120 1.260 ;
        RECT 22.980 1.120 23.335 1.260 ;
        RECT 23.195 1.120 23.550 1.260 ;
        RECT 23.410 1.120 23.765 1.260 ;
        RECT 27.065 1.120 27.205 1.430 ;
        RECT 10.650 1.245 10.940 1.475 ;
        RECT 15.165 1.245 15.455 1.475 ;
        RECT 2.555 1.290 2.695 1.600 ;
        RECT 25.990 1.290 26.345 1.430 ;
        RECT 25.990 1.290 26.130 1.600 ;
        RECT 26.205 1.290 26.560 1.430 ;
        RECT 26.420 1.290 26.775 1.430 ;
        RECT 26.635 1.290 26.990 1.430 ;
        RECT 26.850 1.290 27.205 1.430 ;
        RECT 0.115 1.415 0.405 1.645 ;
        RECT 25.915 1.415 26.205 1.645 ;
        RECT 0.190 1.460 0.330 1.770 ;
        RECT 2.555 1.460 2.695 1.770 ;
        RECT 4.060 1.460 4.415 1.600 ;
        RECT 4.060 1.460 4.200 1.770 ;
        RECT 4.275 1.460 4.630 1.600 ;
        RECT 4.490 1.460 4.845 1.600 ;
        RECT 4.705 1.460 5.060 1.600 ;
        RECT 4.920 1.460 5.275 1.600 ;
        RECT 5.135 1.460 5.490 1.600 ;
        RECT 5.350 1.460 5.705 1.600 ;
        RECT 5.565 1.460 5.920 1.600 ;
        RECT 5.780 1.460 6.135 1.600 ;
        RECT 5.995 1.460 6.350 1.600 ;
        RECT 6.210 1.460 6.565 1.600 ;
        RECT 6.425 1.460 6.780 1.600 ;
        RECT 6.640 1.460 6.995 1.600 ;
        RECT 6.780 1.460 25.345 1.600 ;
        RECT 0.190 1.630 0.330 1.940 ;
        RECT 2.555 1.630 2.910 1.770 ;
        RECT 2.770 1.630 3.125 1.770 ;
        RECT 2.985 1.630 3.340 1.770 ;
        RECT 3.200 1.630 3.555 1.770 ;
        RECT 3.415 1.630 3.770 1.770 ;
        RECT 3.415 1.630 3.555 1.940 ;
        RECT 3.630 1.630 3.985 1.770 ;
        RECT 3.845 1.630 4.200 1.770 ;
        RECT 3.340 1.755 3.630 1.985 ;
        RECT 6.995 1.755 7.285 1.985 ;
        RECT 7.855 1.755 8.145 1.985 ;
        RECT 20.540 1.755 20.830 1.985 ;
        RECT 0.190 1.800 0.330 2.110 ;
        RECT 7.070 1.800 7.425 1.940 ;
        RECT 7.285 1.800 7.640 1.940 ;
        RECT 7.500 1.800 7.855 1.940 ;
        RECT 7.715 1.800 8.070 1.940 ;
        RECT 11.370 1.800 11.510 2.110 ;
        RECT 11.370 1.800 11.725 1.940 ;
        RECT 11.585 1.800 11.940 1.940 ;
        RECT 11.800 1.800 12.155 1.940 ;
        RECT 12.015 1.800 12.370 1.940 ;
        RECT 12.230 1.800 12.585 1.940 ;
        RECT 12.445 1.800 12.800 1.940 ;
        RECT 12.660 1.800 13.015 1.940 ;
        RECT 12.875 1.800 13.230 1.940 ;
        RECT 13.090 1.800 13.445 1.940 ;
        RECT 13.305 1.800 13.660 1.940 ;
        RECT 13.520 1.800 13.875 1.940 ;
        RECT 13.735 1.800 14.090 1.940 ;
        RECT 13.950 1.800 14.305 1.940 ;
        RECT 14.165 1.800 14.520 1.940 ;
        RECT 14.380 1.800 14.735 1.940 ;
        RECT 14.595 1.800 14.950 1.940 ;
        RECT 14.810 1.800 15.165 1.940 ;
        RECT 15.025 1.800 15.380 1.940 ;
        RECT 15.240 1.800 15.595 1.940 ;
        RECT 15.455 1.800 15.810 1.940 ;
        RECT 15.670 1.800 16.025 1.940 ;
        RECT 15.885 1.800 16.240 1.940 ;
        RECT 16.100 1.800 16.455 1.940 ;
        RECT 16.315 1.800 16.670 1.940 ;
        RECT 16.530 1.800 16.885 1.940 ;
        RECT 16.745 1.800 17.100 1.940 ;
        RECT 16.960 1.800 17.315 1.940 ;
        RECT 17.175 1.800 17.530 1.940 ;
        RECT 17.390 1.800 17.745 1.940 ;
        RECT 17.605 1.800 17.960 1.940 ;
        RECT 17.820 1.800 18.175 1.940 ;
        RECT 18.035 1.800 18.390 1.940 ;
        RECT 18.250 1.800 18.605 1.940 ;
        RECT 18.465 1.800 18.820 1.940 ;
        RECT 18.680 1.800 19.035 1.940 ;
        RECT 18.895 1.800 19.250 1.940 ;
        RECT 19.110 1.800 19.465 1.940 ;
        RECT 19.325 1.800 19.680 1.940 ;
        RECT 19.540 1.800 19.895 1.940 ;
        RECT 19.755 1.800 19.895 2.110 ;
        RECT 20.615 1.800 20.970 1.940 ;
        RECT 20.830 1.800 21.185 1.940 ;
        RECT 21.045 1.800 21.400 1.940 ;
        RECT 21.260 1.800 21.615 1.940 ;
        RECT 21.475 1.800 21.830 1.940 ;
        RECT 21.690 1.800 22.045 1.940 ;
        RECT 21.905 1.800 22.045 2.110 ;
        RECT 0.190 1.970 0.330 2.280 ;
        RECT 11.370 1.970 11.510 2.280 ;
        RECT 19.755 1.970 20.110 2.110 ;
        RECT 19.970 1.970 20.325 2.110 ;
        RECT 20.185 1.970 20.325 2.280 ;
        RECT 21.905 1.970 22.045 2.280 ;
        RECT 4.200 2.095 4.490 2.325 ;
        RECT 11.725 2.095 12.015 2.325 ;
        RECT 12.585 2.095 12.875 2.325 ;
        RECT 13.660 2.095 13.950 2.325 ;
        RECT 17.315 2.095 17.605 2.325 ;
        RECT 21.400 2.095 21.690 2.325 ;
        RECT 24.625 2.095 24.915 2.325 ;
        RECT 0.190 2.140 0.545 2.280 ;
        RECT 0.405 2.140 0.760 2.280 ;
        RECT 0.620 2.140 0.975 2.280 ;
        RECT 0.835 2.140 1.190 2.280 ;
        RECT 1.050 2.140 1.405 2.280 ;
        RECT 1.265 2.140 1.620 2.280 ;
        RECT 1.480 2.140 1.835 2.280 ;
        RECT 1.695 2.140 2.050 2.280 ;
        RECT 1.910 2.140 2.265 2.280 ;
        RECT 2.125 2.140 2.480 2.280 ;
        RECT 2.340 2.140 2.695 2.280 ;
        RECT 2.555 2.140 2.910 2.280 ;
        RECT 2.770 2.140 3.125 2.280 ;
        RECT 2.985 2.140 3.340 2.280 ;
        RECT 3.200 2.140 3.555 2.280 ;
        RECT 3.415 2.140 3.770 2.280 ;
        RECT 3.630 2.140 3.985 2.280 ;
        RECT 3.845 2.140 4.200 2.280 ;
        RECT 4.060 2.140 4.415 2.280 ;
        RECT 4.275 2.140 4.630 2.280 ;
        RECT 4.490 2.140 4.845 2.280 ;
        RECT 4.705 2.140 5.060 2.280 ;
        RECT 4.920 2.140 5.275 2.280 ;
        RECT 5.135 2.140 5.490 2.280 ;
        RECT 5.350 2.140 5.705 2.280 ;
        RECT 5.565 2.140 5.920 2.280 ;
        RECT 5.780 2.140 6.135 2.280 ;
        RECT 5.995 2.140 6.350 2.280 ;
        RECT 6.210 2.140 6.565 2.280 ;
        RECT 6.425 2.140 6.780 2.280 ;
        RECT 6.640 2.140 6.995 2.280 ;
        RECT 6.855 2.140 7.210 2.280 ;
        RECT 7.070 2.140 7.425 2.280 ;
        RECT 7.285 2.140 7.640 2.280 ;
        RECT 7.500 2.140 7.855 2.280 ;
        RECT 7.715 2.140 8.070 2.280 ;
        RECT 7.930 2.140 8.285 2.280 ;
        RECT 8.145 2.140 8.500 2.280 ;
        RECT 8.360 2.140 8.715 2.280 ;
        RECT 8.575 2.140 8.930 2.280 ;
        RECT 8.790 2.140 9.145 2.280 ;
        RECT 9.005 2.140 9.360 2.280 ;
        RECT 9.220 2.140 9.575 2.280 ;
        RECT 9.435 2.140 9.790 2.280 ;
        RECT 9.650 2.140 10.005 2.280 ;
        RECT 9.865 2.140 10.220 2.280 ;
        RECT 10.080 2.140 10.435 2.280 ;
        RECT 10.295 2.140 10.650 2.280 ;
        RECT 10.510 2.140 10.865 2.280 ;
        RECT 10.725 2.140 11.080 2.280 ;
        RECT 10.940 2.140 11.295 2.280 ;
        RECT 11.155 2.140 11.510 2.280 ;
        RECT 11.800 2.140 12.155 2.280 ;
        RECT 12.015 2.140 12.370 2.280 ;
        RECT 12.230 2.140 12.585 2.280 ;
        RECT 12.445 2.140 12.800 2.280 ;
        RECT 13.735 2.140 14.090 2.280 ;
        RECT 13.950 2.140 14.305 2.280 ;
        RECT 14.165 2.140 14.520 2.280 ;
        RECT 14.380 2.140 14.735 2.280 ;
        RECT 14.595 2.140 14.950 2.280 ;
        RECT 14.810 2.140 15.165 2.280 ;
        RECT 15.025 2.140 15.380 2.280 ;
        RECT 15.240 2.140 15.595 2.280 ;
        RECT 15.455 2.140 15.810 2.280 ;
        RECT 15.670 2.140 16.025 2.280 ;
        RECT 15.885 2.140 16.240 2.280 ;
        RECT 16.100 2.140 16.455 2.280 ;
        RECT 16.315 2.140 16.670 2.280 ;
        RECT 16.530 2.140 16.885 2.280 ;
        RECT 16.745 2.140 17.100 2.280 ;
        RECT 16.960 2.140 17.315 2.280 ;
        RECT 17.175 2.140 17.530 2.280 ;
        RECT 20.185 2.140 20.540 2.280 ;
        RECT 20.400 2.140 20.755 2.280 ;
        RECT 20.615 2.140 20.970 2.280 ;
        RECT 20.830 2.140 21.185 2.280 ;
        RECT 21.045 2.140 21.400 2.280 ;
        RECT 21.260 2.140 21.615 2.280 ;
        RECT 21.905 2.140 22.260 2.280 ;
        RECT 22.120 2.140 22.475 2.280 ;
        RECT 22.335 2.140 22.690 2.280 ;
        RECT 22.550 2.140 22.905 2.280 ;
        RECT 22.765 2.140 23.120 2.280 ;
        RECT 22.980 2.140 23.335 2.280 ;
        RECT 23.195 2.140 23.550 2.280 ;
        RECT 23.410 2.140 23.765 2.280 ;
        RECT 23.625 2.140 23.980 2.280 ;
        RECT 23.840 2.140 24.195 2.280 ;
        RECT 24.055 2.140 24.410 2.280 ;
        RECT 24.270 2.140 24.625 2.280 ;
        RECT 24.485 2.140 24.840 2.280 ;
  END
END uvmon_razordff_1
END LIBRARY
