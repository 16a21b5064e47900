VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# written by python -m detrak.build
MACRO detrak__pa1_1
  CLASS CORE ;
  FOREIGN detrak__pa1_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 4.080 ;
  SYMMETRY X Y ;
  SITE detrak12t ;
  PIN X
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.375 0.765 0.545 1.275 ;
        RECT 0.375 0.765 0.775 0.935 ;
        RECT 0.375 1.105 0.545 1.615 ;
        RECT 0.375 1.445 0.775 1.615 ;
        RECT 0.505 1.785 0.835 1.955 ;
        RECT 0.605 0.765 1.005 0.935 ;
        RECT 0.605 1.445 0.775 1.955 ;
        RECT 0.835 0.765 1.235 0.935 ;
        RECT 1.065 0.765 1.465 0.935 ;
        RECT 1.295 0.765 1.695 0.935 ;
        RECT 1.465 1.105 1.795 1.275 ;
        RECT 1.525 0.765 1.695 1.275 ;
    END
  END X
  PIN Y
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.005 1.785 1.335 1.955 ;
        RECT 1.295 1.785 1.695 1.955 ;
        RECT 1.525 1.445 1.695 1.955 ;
        RECT 1.525 1.445 1.925 1.615 ;
        RECT 1.755 1.445 2.155 1.615 ;
        RECT 1.985 1.105 2.155 1.615 ;
        RECT 1.985 1.105 2.385 1.275 ;
        RECT 2.345 1.105 2.675 1.275 ;
    END
  END Y
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.515 1.445 4.685 1.955 ;
        RECT 4.665 1.785 4.995 1.955 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.135 0.255 3.305 0.595 ;
        RECT 3.135 3.145 3.305 3.825 ;
        RECT 3.305 0.425 3.365 0.595 ;
        RECT 3.305 3.145 3.365 3.315 ;
        RECT 3.365 0.425 3.535 0.935 ;
        RECT 3.365 0.765 3.535 1.275 ;
        RECT 3.365 1.105 3.535 1.615 ;
        RECT 3.365 1.445 3.535 1.955 ;
        RECT 3.365 1.785 3.535 2.295 ;
        RECT 3.365 2.805 3.535 3.315 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.435 0.255 5.605 0.595 ;
        RECT 5.435 3.145 5.605 3.825 ;
        RECT 5.605 0.425 5.665 0.595 ;
        RECT 5.605 3.145 5.665 3.315 ;
        RECT 5.665 0.425 5.835 0.935 ;
        RECT 5.665 0.765 5.835 1.275 ;
        RECT 5.665 1.105 5.835 1.615 ;
        RECT 5.665 1.445 5.835 1.955 ;
        RECT 5.665 1.785 5.835 2.295 ;
        RECT 5.665 2.125 5.835 2.635 ;
        RECT 5.665 2.465 5.835 2.975 ;
        RECT 5.665 2.805 5.835 3.315 ;
    END
  END SUM
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.980 1.800 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.800 5.980 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 5.980 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
        RECT 0.000 -0.085 5.980 0.085 ;
        RECT 0.000 3.995 5.980 4.165 ;
        RECT 0.145 0.425 0.315 0.595 ;
        RECT 0.145 2.125 0.315 2.635 ;
        RECT 0.145 2.125 0.545 2.295 ;
        RECT 0.145 2.465 0.315 2.975 ;
        RECT 0.145 2.805 0.315 3.315 ;
        RECT 0.315 0.425 0.375 0.595 ;
        RECT 0.315 3.145 0.375 3.315 ;
        RECT 0.375 0.255 0.545 0.595 ;
        RECT 0.375 2.125 0.775 2.295 ;
        RECT 0.375 3.145 0.545 3.825 ;
        RECT 0.605 2.125 1.005 2.295 ;
        RECT 0.835 -0.085 1.005 0.595 ;
        RECT 0.835 2.125 1.235 2.295 ;
        RECT 0.835 3.145 1.005 4.165 ;
        RECT 0.965 1.105 1.295 1.275 ;
        RECT 1.065 1.105 1.235 1.615 ;
        RECT 1.065 2.125 1.465 2.295 ;
        RECT 1.065 2.465 1.465 2.635 ;
        RECT 1.295 0.255 1.465 0.595 ;
        RECT 1.295 2.125 1.695 2.295 ;
        RECT 1.295 2.465 1.465 2.975 ;
        RECT 1.295 2.465 1.695 2.635 ;
        RECT 1.295 2.805 1.465 3.315 ;
        RECT 1.295 3.145 1.465 3.825 ;
        RECT 1.525 2.125 1.925 2.295 ;
        RECT 1.525 2.465 1.925 2.635 ;
        RECT 1.755 0.255 1.925 0.595 ;
        RECT 1.755 2.125 2.155 2.295 ;
        RECT 1.755 2.465 2.155 2.635 ;
        RECT 1.755 2.805 1.925 3.315 ;
        RECT 1.755 2.805 2.155 2.975 ;
        RECT 1.755 3.145 1.925 3.825 ;
        RECT 1.885 1.785 2.215 1.955 ;
        RECT 1.985 1.785 2.155 2.295 ;
        RECT 1.985 2.125 2.385 2.295 ;
        RECT 1.985 2.465 2.385 2.635 ;
        RECT 1.985 2.805 2.385 2.975 ;
        RECT 2.215 0.255 2.385 0.595 ;
        RECT 2.215 0.425 2.385 0.935 ;
        RECT 2.215 0.765 2.615 0.935 ;
        RECT 2.215 2.125 2.615 2.295 ;
        RECT 2.215 2.465 2.615 2.635 ;
        RECT 2.215 2.805 2.615 2.975 ;
        RECT 2.215 3.145 2.385 3.825 ;
        RECT 2.385 1.785 2.715 1.955 ;
        RECT 2.445 2.125 2.845 2.295 ;
        RECT 2.445 2.805 2.845 2.975 ;
        RECT 2.675 -0.085 2.845 0.595 ;
        RECT 2.675 2.125 3.075 2.295 ;
        RECT 2.675 2.805 3.075 2.975 ;
        RECT 2.675 3.145 2.845 4.165 ;
        RECT 2.845 1.105 3.175 1.275 ;
        RECT 2.905 1.105 3.075 1.615 ;
        RECT 2.905 1.445 3.075 1.955 ;
        RECT 2.905 1.785 3.075 2.295 ;
        RECT 2.905 2.465 3.075 2.975 ;
        RECT 2.905 2.465 3.305 2.635 ;
        RECT 3.135 2.465 3.535 2.635 ;
        RECT 3.365 2.465 3.765 2.635 ;
        RECT 3.595 2.465 3.995 2.635 ;
        RECT 3.825 1.785 3.995 2.295 ;
        RECT 3.825 1.785 4.225 1.955 ;
        RECT 3.825 2.125 3.995 2.635 ;
        RECT 4.055 0.255 4.225 0.595 ;
        RECT 4.055 0.425 4.225 0.935 ;
        RECT 4.055 0.765 4.455 0.935 ;
        RECT 4.055 1.105 4.225 1.615 ;
        RECT 4.055 1.445 4.225 1.955 ;
        RECT 4.055 3.145 4.225 4.165 ;
        RECT 4.205 1.105 4.535 1.275 ;
        RECT 4.285 0.765 4.685 0.935 ;
        RECT 4.515 0.255 4.685 0.595 ;
        RECT 4.515 0.765 4.915 0.935 ;
        RECT 4.515 2.125 4.685 2.635 ;
        RECT 4.515 2.125 4.915 2.295 ;
        RECT 4.515 2.465 4.685 2.975 ;
        RECT 4.515 2.805 4.685 3.315 ;
        RECT 4.515 3.145 4.685 3.825 ;
        RECT 4.745 0.765 5.145 0.935 ;
        RECT 4.745 2.125 5.145 2.295 ;
        RECT 4.975 -0.085 5.145 0.595 ;
        RECT 4.975 0.765 5.375 0.935 ;
        RECT 4.975 2.125 5.375 2.295 ;
        RECT 4.975 3.145 5.145 4.165 ;
        RECT 5.125 1.105 5.455 1.275 ;
        RECT 5.205 0.765 5.375 1.275 ;
        RECT 5.205 1.105 5.375 1.615 ;
        RECT 5.205 1.445 5.375 1.955 ;
        RECT 5.205 1.785 5.375 2.295 ;
    LAYER met1 ;
        RECT 0.085 0.395 0.375 0.625 ;
        RECT 0.085 2.095 0.375 2.325 ;
        RECT 0.160 0.440 0.300 0.920 ;
        RECT 0.160 0.780 0.300 1.260 ;
        RECT 0.160 1.120 0.300 1.600 ;
        RECT 0.160 1.460 0.300 1.940 ;
        RECT 0.160 1.800 0.300 2.280 ;
        RECT 0.620 1.120 0.760 1.600 ;
        RECT 0.620 1.120 0.990 1.260 ;
        RECT 0.620 1.460 0.760 1.940 ;
        RECT 0.620 1.800 0.760 2.280 ;
        RECT 0.620 2.140 0.760 2.620 ;
        RECT 0.620 2.480 0.760 2.960 ;
        RECT 0.620 2.820 0.760 3.300 ;
        RECT 0.620 3.160 0.990 3.300 ;
        RECT 0.850 1.120 1.220 1.260 ;
        RECT 0.850 3.160 1.220 3.300 ;
        RECT 1.005 1.415 1.295 1.645 ;
        RECT 1.005 2.435 1.295 2.665 ;
        RECT 1.080 0.440 1.220 0.920 ;
        RECT 1.080 0.440 1.450 0.580 ;
        RECT 1.080 0.780 1.220 1.260 ;
        RECT 1.080 1.460 1.220 1.940 ;
        RECT 1.080 1.800 1.220 2.280 ;
        RECT 1.080 2.140 1.220 2.620 ;
        RECT 1.080 3.160 1.450 3.300 ;
        RECT 1.220 0.440 1.235 0.625 ;
        RECT 1.235 0.395 1.525 0.625 ;
        RECT 1.310 3.160 1.680 3.300 ;
        RECT 1.540 3.160 1.910 3.300 ;
        RECT 1.695 0.395 1.985 0.625 ;
        RECT 1.695 2.775 1.985 3.005 ;
        RECT 1.770 0.440 2.140 0.580 ;
        RECT 1.770 2.140 1.910 2.620 ;
        RECT 1.770 2.140 2.140 2.280 ;
        RECT 1.770 2.480 1.910 2.960 ;
        RECT 1.770 3.160 2.140 3.300 ;
        RECT 1.985 0.440 2.000 0.625 ;
        RECT 2.000 0.440 2.140 0.920 ;
        RECT 2.000 0.780 2.140 1.260 ;
        RECT 2.000 1.120 2.140 1.600 ;
        RECT 2.000 1.460 2.140 1.940 ;
        RECT 2.000 1.800 2.140 2.280 ;
        RECT 2.000 3.160 2.370 3.300 ;
        RECT 2.155 3.115 2.445 3.345 ;
        RECT 2.385 0.735 2.675 0.965 ;
        RECT 2.385 1.755 2.675 1.985 ;
        RECT 2.385 2.435 2.675 2.665 ;
        RECT 2.460 0.780 2.600 1.260 ;
        RECT 2.460 1.120 2.600 1.600 ;
        RECT 2.460 1.460 2.600 1.940 ;
        RECT 2.460 1.800 2.600 2.280 ;
        RECT 2.460 2.140 2.600 2.620 ;
        RECT 3.305 2.095 3.595 2.325 ;
        RECT 3.305 2.775 3.595 3.005 ;
        RECT 3.380 2.140 3.520 2.620 ;
        RECT 3.380 2.480 3.520 2.960 ;
  END
END detrak__pa1_1

END LIBRARY
