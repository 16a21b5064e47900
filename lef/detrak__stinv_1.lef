VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# written by python -m detrak.build
MACRO detrak__stinv_1
  CLASS CORE ;
  FOREIGN detrak__stinv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 4.080 ;
  SYMMETRY X Y ;
  SITE detrak12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.725 1.785 4.055 1.955 ;
        RECT 4.055 1.445 4.225 1.955 ;
        RECT 4.225 1.785 4.555 1.955 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.315 1.275 ;
        RECT 0.145 1.105 0.315 1.615 ;
        RECT 0.145 1.445 0.315 1.955 ;
        RECT 0.145 1.785 0.315 2.295 ;
        RECT 0.145 2.125 0.315 2.635 ;
        RECT 0.145 2.465 0.315 2.975 ;
        RECT 0.145 2.805 0.315 3.315 ;
        RECT 0.315 0.765 0.375 0.935 ;
        RECT 0.315 3.145 0.375 3.315 ;
        RECT 0.375 0.255 0.545 0.935 ;
        RECT 0.375 3.145 0.545 3.825 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.060 1.800 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.800 5.060 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 5.060 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
        RECT 0.000 -0.085 5.060 0.085 ;
        RECT 0.000 3.995 5.060 4.165 ;
        RECT 0.525 1.785 0.855 1.955 ;
        RECT 0.835 -0.085 1.005 0.935 ;
        RECT 0.835 1.445 1.235 1.615 ;
        RECT 0.835 1.785 1.235 1.955 ;
        RECT 0.835 3.145 1.005 4.165 ;
        RECT 0.985 1.105 1.315 1.275 ;
        RECT 1.065 1.445 1.465 1.615 ;
        RECT 1.065 1.785 1.465 1.955 ;
        RECT 1.295 0.255 1.465 0.935 ;
        RECT 1.295 1.105 1.695 1.275 ;
        RECT 1.295 1.445 1.695 1.615 ;
        RECT 1.295 1.785 1.465 2.295 ;
        RECT 1.295 2.125 1.465 2.635 ;
        RECT 1.295 2.465 1.465 2.975 ;
        RECT 1.295 2.805 1.465 3.315 ;
        RECT 1.295 3.145 1.465 3.825 ;
        RECT 1.525 1.105 1.925 1.275 ;
        RECT 1.525 1.445 1.925 1.615 ;
        RECT 1.755 1.105 2.155 1.275 ;
        RECT 1.755 1.445 1.925 1.955 ;
        RECT 1.755 1.785 1.925 2.295 ;
        RECT 1.755 2.125 1.925 2.635 ;
        RECT 1.755 2.465 1.925 2.975 ;
        RECT 1.755 2.805 1.925 3.315 ;
        RECT 1.755 3.145 2.155 3.315 ;
        RECT 1.985 1.105 2.385 1.275 ;
        RECT 2.155 3.145 2.215 3.315 ;
        RECT 2.215 0.255 2.385 0.935 ;
        RECT 2.215 1.445 2.385 1.955 ;
        RECT 2.215 1.785 2.615 1.955 ;
        RECT 2.215 3.145 2.385 3.825 ;
        RECT 2.365 1.105 2.695 1.275 ;
        RECT 2.445 1.785 2.615 2.295 ;
        RECT 2.445 2.125 2.615 2.635 ;
        RECT 2.445 2.465 2.845 2.635 ;
        RECT 2.675 0.255 2.845 0.935 ;
        RECT 2.675 1.105 3.075 1.275 ;
        RECT 2.675 2.465 3.075 2.635 ;
        RECT 2.675 3.145 2.845 3.825 ;
        RECT 2.845 0.425 2.905 0.595 ;
        RECT 2.845 3.145 2.905 3.315 ;
        RECT 2.905 0.425 3.305 0.595 ;
        RECT 2.905 1.105 3.305 1.275 ;
        RECT 2.905 2.465 3.305 2.635 ;
        RECT 2.905 3.145 3.305 3.315 ;
        RECT 3.135 0.765 3.305 1.275 ;
        RECT 3.135 0.765 3.535 0.935 ;
        RECT 3.135 1.105 3.305 1.615 ;
        RECT 3.135 1.445 3.535 1.615 ;
        RECT 3.135 2.465 3.535 2.635 ;
        RECT 3.135 2.805 3.305 3.315 ;
        RECT 3.135 2.805 3.535 2.975 ;
        RECT 3.365 1.445 3.535 1.955 ;
        RECT 3.365 1.785 3.535 2.295 ;
        RECT 3.365 2.125 3.765 2.295 ;
        RECT 3.365 2.465 3.765 2.635 ;
        RECT 3.365 2.805 3.765 2.975 ;
        RECT 3.535 0.765 3.595 0.935 ;
        RECT 3.595 0.255 3.765 0.935 ;
        RECT 3.595 2.465 3.995 2.635 ;
        RECT 3.595 2.805 3.995 2.975 ;
        RECT 3.595 3.145 3.765 3.825 ;
        RECT 3.825 2.465 4.225 2.635 ;
        RECT 3.825 2.805 4.225 2.975 ;
        RECT 4.055 0.255 4.225 0.935 ;
        RECT 4.055 2.465 4.455 2.635 ;
        RECT 4.055 2.805 4.225 3.315 ;
        RECT 4.055 3.145 4.225 3.825 ;
        RECT 4.285 2.465 4.685 2.635 ;
        RECT 4.515 -0.085 4.685 0.935 ;
        RECT 4.515 2.465 4.685 2.975 ;
        RECT 4.515 2.805 4.685 3.315 ;
        RECT 4.515 3.145 4.685 4.165 ;
    LAYER met1 ;
        RECT 0.775 0.735 1.065 0.965 ;
        RECT 0.775 1.415 1.065 1.645 ;
        RECT 0.850 0.780 0.990 1.260 ;
        RECT 0.850 1.120 0.990 1.600 ;
        RECT 1.235 0.735 1.525 0.965 ;
        RECT 1.235 1.755 1.525 1.985 ;
        RECT 1.310 0.780 1.450 1.260 ;
        RECT 1.310 1.120 1.450 1.600 ;
        RECT 1.310 1.460 1.450 1.940 ;
        RECT 2.155 0.735 2.445 0.965 ;
        RECT 2.155 1.415 2.445 1.645 ;
        RECT 2.230 0.780 2.370 1.260 ;
        RECT 2.230 1.120 2.370 1.600 ;
        RECT 3.075 0.395 3.365 0.625 ;
        RECT 3.150 0.440 3.520 0.580 ;
        RECT 3.380 0.440 3.750 0.580 ;
        RECT 3.535 2.095 3.825 2.325 ;
        RECT 3.535 3.115 3.825 3.345 ;
        RECT 3.610 0.440 3.980 0.580 ;
        RECT 3.610 2.140 3.750 2.620 ;
        RECT 3.610 2.480 3.750 2.960 ;
        RECT 3.610 2.820 3.750 3.300 ;
        RECT 3.840 0.440 4.210 0.580 ;
        RECT 3.995 0.395 4.285 0.625 ;
  END
END detrak__stinv_1

END LIBRARY
