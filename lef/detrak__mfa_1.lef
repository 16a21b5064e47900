VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# written by python -m detrak.build
MACRO detrak__mfa_1
  CLASS CORE ;
  FOREIGN detrak__mfa_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.280 BY 4.080 ;
  SYMMETRY X Y ;
  SITE detrak12t ;
  PIN X
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 1.785 0.855 1.955 ;
        RECT 0.835 1.785 1.005 2.295 ;
        RECT 0.835 2.125 1.235 2.295 ;
        RECT 1.065 2.125 1.465 2.295 ;
        RECT 1.295 2.125 1.695 2.295 ;
        RECT 1.525 2.125 1.925 2.295 ;
        RECT 1.755 2.125 2.155 2.295 ;
        RECT 1.985 2.125 2.385 2.295 ;
        RECT 2.215 2.125 2.615 2.295 ;
        RECT 2.445 2.125 2.845 2.295 ;
        RECT 2.675 2.125 3.075 2.295 ;
        RECT 2.905 2.125 3.305 2.295 ;
        RECT 3.135 2.125 3.535 2.295 ;
        RECT 3.285 1.785 3.615 1.955 ;
        RECT 3.365 1.785 3.535 2.295 ;
        RECT 3.365 2.125 3.765 2.295 ;
        RECT 3.595 2.125 3.995 2.295 ;
        RECT 3.825 2.125 4.225 2.295 ;
        RECT 4.055 2.125 4.455 2.295 ;
        RECT 4.285 2.125 4.685 2.295 ;
        RECT 4.515 2.125 4.915 2.295 ;
        RECT 4.745 2.125 5.145 2.295 ;
        RECT 4.975 2.125 5.375 2.295 ;
        RECT 5.105 1.105 5.435 1.275 ;
        RECT 5.205 1.105 5.375 1.615 ;
        RECT 5.205 1.105 5.605 1.275 ;
        RECT 5.205 1.445 5.375 1.955 ;
        RECT 5.205 1.785 5.375 2.295 ;
        RECT 5.605 1.105 5.935 1.275 ;
    END
  END X
  PIN Y
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.985 1.105 1.315 1.275 ;
        RECT 1.295 1.105 1.465 1.615 ;
        RECT 1.295 1.445 1.695 1.615 ;
        RECT 1.525 1.445 1.925 1.615 ;
        RECT 1.755 1.445 2.155 1.615 ;
        RECT 1.985 1.445 2.385 1.615 ;
        RECT 2.215 1.445 2.615 1.615 ;
        RECT 2.445 1.445 2.845 1.615 ;
        RECT 2.675 1.105 2.845 1.615 ;
        RECT 2.825 1.105 3.155 1.275 ;
        RECT 3.135 1.105 3.535 1.275 ;
        RECT 3.365 1.105 3.765 1.275 ;
        RECT 3.745 1.105 4.075 1.275 ;
        RECT 4.055 1.105 4.225 1.615 ;
        RECT 4.055 1.445 4.455 1.615 ;
        RECT 4.285 1.445 4.685 1.615 ;
        RECT 4.515 1.445 4.915 1.615 ;
        RECT 4.685 1.785 5.015 1.955 ;
        RECT 4.745 1.445 4.915 1.955 ;
    END
  END Y
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.445 1.785 1.775 1.955 ;
        RECT 1.755 1.785 2.155 1.955 ;
        RECT 1.985 1.785 2.385 1.955 ;
        RECT 2.215 1.785 2.615 1.955 ;
        RECT 2.365 1.785 2.695 1.955 ;
        RECT 2.445 1.785 2.845 1.955 ;
        RECT 3.135 1.445 3.535 1.615 ;
        RECT 3.365 1.445 3.765 1.615 ;
        RECT 4.055 1.785 4.225 1.955 ;
        RECT 4.185 1.785 4.515 1.955 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.735 0.255 7.905 0.595 ;
        RECT 7.735 3.145 7.905 3.825 ;
        RECT 7.905 0.425 7.965 0.595 ;
        RECT 7.905 3.145 7.965 3.315 ;
        RECT 7.965 0.425 8.135 0.935 ;
        RECT 7.965 0.765 8.135 1.275 ;
        RECT 7.965 1.105 8.135 1.615 ;
        RECT 7.965 1.445 8.135 1.955 ;
        RECT 7.965 1.785 8.135 2.295 ;
        RECT 7.965 2.125 8.135 2.635 ;
        RECT 7.965 2.465 8.135 2.975 ;
        RECT 7.965 2.805 8.135 3.315 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.355 0.425 6.525 0.935 ;
        RECT 6.355 0.425 6.755 0.595 ;
        RECT 6.355 0.765 6.755 0.935 ;
        RECT 6.585 0.765 6.985 0.935 ;
        RECT 6.755 0.425 6.815 0.595 ;
        RECT 6.815 0.255 6.985 0.595 ;
        RECT 6.815 2.125 6.985 2.635 ;
        RECT 6.815 2.465 6.985 2.975 ;
        RECT 6.815 2.805 6.985 3.315 ;
        RECT 6.815 3.145 6.985 3.825 ;
    END
  END SUM
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.280 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.280 1.800 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.800 8.280 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 8.280 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
        RECT 0.000 -0.085 8.280 0.085 ;
        RECT 0.000 3.995 8.280 4.165 ;
        RECT 0.375 -0.085 0.545 0.595 ;
        RECT 0.375 3.145 0.545 4.165 ;
        RECT 0.835 0.255 1.005 0.595 ;
        RECT 0.835 0.425 1.005 0.935 ;
        RECT 0.835 0.765 1.235 0.935 ;
        RECT 0.835 3.145 1.005 3.825 ;
        RECT 1.065 0.765 1.465 0.935 ;
        RECT 1.295 -0.085 1.465 0.595 ;
        RECT 1.295 0.765 1.695 0.935 ;
        RECT 1.295 3.145 1.465 3.825 ;
        RECT 1.525 0.765 1.925 0.935 ;
        RECT 1.755 0.255 1.925 0.595 ;
        RECT 1.755 0.425 1.925 0.935 ;
        RECT 1.755 2.465 1.925 2.975 ;
        RECT 1.755 2.465 2.155 2.635 ;
        RECT 1.755 2.805 1.925 3.315 ;
        RECT 1.755 3.145 1.925 3.825 ;
        RECT 1.905 1.105 2.235 1.275 ;
        RECT 1.985 2.465 2.385 2.635 ;
        RECT 2.215 0.255 2.385 0.595 ;
        RECT 2.215 0.765 2.385 1.275 ;
        RECT 2.215 0.765 2.615 0.935 ;
        RECT 2.215 2.465 2.615 2.635 ;
        RECT 2.215 2.805 2.385 3.315 ;
        RECT 2.215 2.805 2.615 2.975 ;
        RECT 2.215 3.145 2.385 3.825 ;
        RECT 2.445 0.765 2.845 0.935 ;
        RECT 2.445 2.465 2.845 2.635 ;
        RECT 2.445 2.805 2.845 2.975 ;
        RECT 2.675 0.255 2.845 0.595 ;
        RECT 2.675 0.765 3.075 0.935 ;
        RECT 2.675 2.465 3.075 2.635 ;
        RECT 2.675 2.805 3.075 2.975 ;
        RECT 2.675 3.145 2.845 4.165 ;
        RECT 2.905 0.765 3.305 0.935 ;
        RECT 2.905 2.465 3.305 2.635 ;
        RECT 2.905 2.805 3.305 2.975 ;
        RECT 3.135 0.255 3.305 0.595 ;
        RECT 3.135 0.765 3.535 0.935 ;
        RECT 3.135 2.465 3.535 2.635 ;
        RECT 3.135 2.805 3.305 3.315 ;
        RECT 3.135 3.145 3.305 3.825 ;
        RECT 3.365 0.765 3.765 0.935 ;
        RECT 3.365 2.465 3.765 2.635 ;
        RECT 3.595 -0.085 3.765 0.595 ;
        RECT 3.595 0.765 3.995 0.935 ;
        RECT 3.595 2.465 3.995 2.635 ;
        RECT 3.595 3.145 3.765 4.165 ;
        RECT 3.825 0.765 4.225 0.935 ;
        RECT 3.825 2.465 4.225 2.635 ;
        RECT 4.055 0.255 4.225 0.595 ;
        RECT 4.055 0.765 4.455 0.935 ;
        RECT 4.055 2.465 4.455 2.635 ;
        RECT 4.055 2.805 4.225 3.315 ;
        RECT 4.055 2.805 4.455 2.975 ;
        RECT 4.055 3.145 4.225 3.825 ;
        RECT 4.285 0.765 4.685 0.935 ;
        RECT 4.285 2.465 4.685 2.635 ;
        RECT 4.285 2.805 4.685 2.975 ;
        RECT 4.515 0.255 4.685 0.595 ;
        RECT 4.515 0.425 4.685 0.935 ;
        RECT 4.515 0.765 4.685 1.275 ;
        RECT 4.515 2.465 4.915 2.635 ;
        RECT 4.515 2.805 4.915 2.975 ;
        RECT 4.515 3.145 4.685 3.825 ;
        RECT 4.745 2.465 5.145 2.635 ;
        RECT 4.745 2.805 5.145 2.975 ;
        RECT 4.975 0.255 5.145 0.595 ;
        RECT 4.975 0.765 5.375 0.935 ;
        RECT 4.975 2.465 5.375 2.635 ;
        RECT 4.975 2.805 5.375 2.975 ;
        RECT 4.975 3.145 5.145 3.825 ;
        RECT 5.205 0.765 5.605 0.935 ;
        RECT 5.205 2.465 5.605 2.635 ;
        RECT 5.205 2.805 5.605 2.975 ;
        RECT 5.435 -0.085 5.605 0.595 ;
        RECT 5.435 0.765 5.835 0.935 ;
        RECT 5.435 2.465 5.835 2.635 ;
        RECT 5.435 2.805 5.835 2.975 ;
        RECT 5.435 3.145 5.605 4.165 ;
        RECT 5.665 0.765 6.065 0.935 ;
        RECT 5.665 2.125 6.065 2.295 ;
        RECT 5.665 2.465 6.065 2.635 ;
        RECT 5.665 2.805 6.065 2.975 ;
        RECT 5.895 0.255 6.065 0.595 ;
        RECT 5.895 0.425 6.065 0.935 ;
        RECT 5.895 1.445 6.065 1.955 ;
        RECT 5.895 1.445 6.295 1.615 ;
        RECT 5.895 1.785 6.065 2.295 ;
        RECT 5.895 2.465 6.295 2.635 ;
        RECT 5.895 2.805 6.065 3.315 ;
        RECT 5.895 3.145 6.065 3.825 ;
        RECT 6.125 1.105 6.295 1.615 ;
        RECT 6.125 1.105 6.525 1.275 ;
        RECT 6.125 2.465 6.525 2.635 ;
        RECT 6.355 1.105 6.755 1.275 ;
        RECT 6.355 1.785 6.525 2.295 ;
        RECT 6.355 1.785 6.755 1.955 ;
        RECT 6.355 2.125 6.525 2.635 ;
        RECT 6.585 1.105 6.985 1.275 ;
        RECT 6.585 1.785 6.985 1.955 ;
        RECT 6.815 1.105 7.215 1.275 ;
        RECT 6.965 1.785 7.295 1.955 ;
        RECT 7.045 1.105 7.445 1.275 ;
        RECT 7.275 -0.085 7.445 0.595 ;
        RECT 7.275 3.145 7.445 4.165 ;
        RECT 7.425 1.105 7.755 1.275 ;
    LAYER met1 ;
        RECT 2.155 0.395 2.445 0.625 ;
        RECT 2.155 2.435 2.445 2.665 ;
        RECT 2.230 0.440 2.370 0.920 ;
        RECT 2.230 0.780 2.370 1.260 ;
        RECT 2.230 1.120 2.370 1.600 ;
        RECT 2.230 1.460 2.370 1.940 ;
        RECT 2.230 1.800 2.370 2.280 ;
        RECT 2.230 2.140 2.370 2.620 ;
        RECT 2.615 1.755 2.905 1.985 ;
        RECT 2.690 1.800 3.060 1.940 ;
        RECT 2.920 1.800 3.290 1.940 ;
        RECT 3.075 1.415 3.365 1.645 ;
        RECT 3.150 1.460 3.290 1.940 ;
        RECT 3.150 1.800 3.520 1.940 ;
        RECT 3.380 1.800 3.750 1.940 ;
        RECT 3.610 1.800 3.980 1.940 ;
        RECT 3.840 1.800 4.210 1.940 ;
        RECT 3.995 0.395 4.285 0.625 ;
        RECT 3.995 1.755 4.285 1.985 ;
        RECT 4.070 0.440 4.210 0.920 ;
        RECT 4.070 0.780 4.440 0.920 ;
        RECT 4.300 0.780 4.670 0.920 ;
        RECT 4.455 1.075 4.745 1.305 ;
        RECT 4.455 3.115 4.745 3.345 ;
        RECT 4.530 0.780 4.900 0.920 ;
        RECT 4.530 1.120 4.670 1.600 ;
        RECT 4.530 1.460 4.670 1.940 ;
        RECT 4.530 1.800 4.670 2.280 ;
        RECT 4.530 2.140 4.670 2.620 ;
        RECT 4.530 2.140 4.900 2.280 ;
        RECT 4.530 2.480 4.670 2.960 ;
        RECT 4.530 2.820 4.670 3.300 ;
        RECT 4.760 0.780 5.130 0.920 ;
        RECT 4.760 2.140 5.130 2.280 ;
        RECT 4.915 0.735 5.205 0.965 ;
        RECT 4.990 2.140 5.360 2.280 ;
        RECT 5.220 2.140 5.590 2.280 ;
        RECT 5.450 2.140 5.820 2.280 ;
        RECT 5.605 2.095 5.895 2.325 ;
        RECT 6.755 0.735 7.045 0.965 ;
        RECT 6.755 2.095 7.045 2.325 ;
        RECT 6.830 0.780 6.970 1.260 ;
        RECT 6.830 1.120 6.970 1.600 ;
        RECT 6.830 1.460 6.970 1.940 ;
        RECT 6.830 1.800 6.970 2.280 ;
  END
END detrak__mfa_1

END LIBRARY
