VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# written by python -m detrak.build
MACRO detrak__ha_1
  CLASS CORE ;
  FOREIGN detrak__ha_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 4.080 ;
  SYMMETRY X Y ;
  SITE detrak12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.885 1.785 2.215 1.955 ;
        RECT 1.985 1.445 2.155 1.955 ;
        RECT 1.985 1.445 2.385 1.615 ;
        RECT 1.985 1.785 2.155 2.295 ;
        RECT 2.215 1.445 2.615 1.615 ;
        RECT 2.445 1.445 2.845 1.615 ;
        RECT 2.675 1.445 3.075 1.615 ;
        RECT 2.845 1.105 3.175 1.275 ;
        RECT 2.905 1.105 3.075 1.615 ;
        RECT 2.905 1.105 3.305 1.275 ;
        RECT 3.135 1.105 3.535 1.275 ;
        RECT 3.365 1.105 3.765 1.275 ;
        RECT 3.595 1.105 3.995 1.275 ;
        RECT 3.825 1.105 4.225 1.275 ;
        RECT 4.205 1.105 4.535 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.105 0.775 1.615 ;
        RECT 0.605 1.445 1.005 1.615 ;
        RECT 0.835 1.445 1.235 1.615 ;
        RECT 0.965 1.105 1.295 1.275 ;
        RECT 1.065 1.105 1.235 1.615 ;
        RECT 1.065 1.445 1.465 1.615 ;
        RECT 1.295 1.445 1.695 1.615 ;
        RECT 1.525 1.445 1.695 1.955 ;
        RECT 1.525 1.785 1.695 2.295 ;
        RECT 1.525 2.125 1.695 2.635 ;
        RECT 1.525 2.465 1.925 2.635 ;
        RECT 1.755 2.465 2.155 2.635 ;
        RECT 1.985 2.465 2.385 2.635 ;
        RECT 2.215 2.465 2.615 2.635 ;
        RECT 2.385 1.785 2.715 1.955 ;
        RECT 2.445 1.785 2.615 2.295 ;
        RECT 2.445 2.125 2.615 2.635 ;
    END
  END B
  PIN COUT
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
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.425 0.315 0.935 ;
        RECT 0.145 0.765 0.315 1.275 ;
        RECT 0.145 1.105 0.315 1.615 ;
        RECT 0.145 1.445 0.315 1.955 ;
        RECT 0.145 1.785 0.315 2.295 ;
        RECT 0.145 2.125 0.315 2.635 ;
        RECT 0.145 3.145 0.315 3.315 ;
        RECT 0.315 0.425 0.375 0.595 ;
        RECT 0.315 3.145 0.375 3.315 ;
        RECT 0.375 0.255 0.545 0.595 ;
        RECT 0.375 3.145 0.545 3.825 ;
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
        RECT 0.505 1.785 0.835 1.955 ;
        RECT 0.605 1.785 0.775 2.295 ;
        RECT 0.605 2.125 0.775 2.635 ;
        RECT 0.605 2.465 0.775 2.975 ;
        RECT 0.605 2.805 1.005 2.975 ;
        RECT 0.835 -0.085 1.005 0.595 ;
        RECT 0.835 2.805 1.235 2.975 ;
        RECT 0.835 3.145 1.005 4.165 ;
        RECT 1.005 1.785 1.335 1.955 ;
        RECT 1.065 0.765 1.465 0.935 ;
        RECT 1.065 2.805 1.465 2.975 ;
        RECT 1.295 0.255 1.465 0.595 ;
        RECT 1.295 0.425 1.465 0.935 ;
        RECT 1.295 2.805 1.695 2.975 ;
        RECT 1.295 3.145 1.465 3.825 ;
        RECT 1.465 1.105 1.795 1.275 ;
        RECT 1.525 2.805 1.925 2.975 ;
        RECT 1.755 0.255 1.925 0.595 ;
        RECT 1.755 1.105 2.155 1.275 ;
        RECT 1.755 2.805 1.925 3.315 ;
        RECT 1.755 3.145 1.925 3.825 ;
        RECT 2.215 0.255 2.385 0.595 ;
        RECT 2.215 0.425 2.385 0.935 ;
        RECT 2.215 0.765 2.615 0.935 ;
        RECT 2.215 3.145 2.385 3.825 ;
        RECT 2.345 1.105 2.675 1.275 ;
        RECT 2.445 0.765 2.845 0.935 ;
        RECT 2.675 -0.085 2.845 0.595 ;
        RECT 2.675 0.765 3.075 0.935 ;
        RECT 2.675 3.145 2.845 4.165 ;
        RECT 2.905 0.765 3.305 0.935 ;
        RECT 2.905 1.785 3.075 2.295 ;
        RECT 2.905 2.125 3.075 2.635 ;
        RECT 2.905 2.465 3.075 2.975 ;
        RECT 3.135 0.255 3.305 0.595 ;
        RECT 3.135 0.765 3.535 0.935 ;
        RECT 3.135 3.145 3.305 3.825 ;
        RECT 3.305 0.425 3.365 0.595 ;
        RECT 3.305 3.145 3.365 3.315 ;
        RECT 3.365 0.425 3.535 0.595 ;
        RECT 3.365 0.765 3.765 0.935 ;
        RECT 3.365 2.125 3.535 2.635 ;
        RECT 3.365 2.125 3.765 2.295 ;
        RECT 3.365 2.465 3.535 2.975 ;
        RECT 3.365 2.805 3.535 3.315 ;
        RECT 3.595 0.765 3.995 0.935 ;
        RECT 3.595 1.445 3.765 1.955 ;
        RECT 3.595 1.785 3.765 2.295 ;
        RECT 3.825 0.765 4.225 0.935 ;
        RECT 4.055 0.255 4.225 0.595 ;
        RECT 4.055 0.765 4.455 0.935 ;
        RECT 4.055 1.445 4.455 1.615 ;
        RECT 4.055 3.145 4.225 4.165 ;
        RECT 4.285 0.765 4.685 0.935 ;
        RECT 4.285 1.445 4.455 1.955 ;
        RECT 4.285 1.785 4.455 2.295 ;
        RECT 4.285 2.125 4.685 2.295 ;
        RECT 4.515 0.255 4.685 0.595 ;
        RECT 4.515 0.765 4.915 0.935 ;
        RECT 4.515 2.125 4.685 2.635 ;
        RECT 4.515 2.125 4.915 2.295 ;
        RECT 4.515 2.465 4.685 2.975 ;
        RECT 4.515 2.805 4.685 3.315 ;
        RECT 4.515 3.145 4.685 3.825 ;
        RECT 4.645 1.785 4.975 1.955 ;
        RECT 4.745 0.765 4.915 1.275 ;
        RECT 4.745 1.105 4.915 1.615 ;
        RECT 4.745 1.445 4.915 1.955 ;
        RECT 4.745 2.125 5.145 2.295 ;
        RECT 4.975 -0.085 5.145 0.595 ;
        RECT 4.975 2.125 5.375 2.295 ;
        RECT 4.975 3.145 5.145 4.165 ;
        RECT 5.145 1.785 5.475 1.955 ;
        RECT 5.205 1.785 5.375 2.295 ;
    LAYER met1 ;
        RECT 0.085 2.435 0.375 2.665 ;
        RECT 0.085 3.115 0.375 3.345 ;
        RECT 0.160 2.480 0.300 2.960 ;
        RECT 0.160 2.820 0.300 3.300 ;
        RECT 1.005 0.735 1.295 0.965 ;
        RECT 1.005 1.755 1.295 1.985 ;
        RECT 1.080 0.780 1.220 1.260 ;
        RECT 1.080 1.120 1.220 1.600 ;
        RECT 1.080 1.460 1.220 1.940 ;
        RECT 1.080 1.800 1.220 2.280 ;
        RECT 1.080 2.140 1.220 2.620 ;
        RECT 1.080 2.480 1.220 2.960 ;
        RECT 1.080 2.820 1.220 3.300 ;
        RECT 1.080 3.160 1.450 3.300 ;
        RECT 1.235 3.455 1.525 3.685 ;
        RECT 1.310 3.160 1.680 3.300 ;
        RECT 1.310 3.500 1.680 3.640 ;
        RECT 1.465 2.775 1.755 3.005 ;
        RECT 1.540 0.440 1.680 0.920 ;
        RECT 1.540 0.440 1.910 0.580 ;
        RECT 1.540 0.780 1.680 1.260 ;
        RECT 1.540 1.120 1.680 1.600 ;
        RECT 1.540 1.460 1.680 1.940 ;
        RECT 1.540 1.800 1.680 2.280 ;
        RECT 1.540 2.140 1.680 2.620 ;
        RECT 1.540 2.480 1.680 2.960 ;
        RECT 1.540 3.160 1.910 3.300 ;
        RECT 1.540 3.500 1.910 3.640 ;
        RECT 1.680 0.440 1.695 0.625 ;
        RECT 1.695 0.395 1.985 0.625 ;
        RECT 1.770 3.160 2.140 3.300 ;
        RECT 1.770 3.500 2.140 3.640 ;
        RECT 1.925 1.075 2.215 1.305 ;
        RECT 2.000 0.780 2.140 1.260 ;
        RECT 2.000 0.780 2.370 0.920 ;
        RECT 2.000 3.160 2.370 3.300 ;
        RECT 2.000 3.500 2.370 3.640 ;
        RECT 2.155 3.115 2.445 3.345 ;
        RECT 2.230 0.780 2.600 0.920 ;
        RECT 2.230 2.480 2.370 2.960 ;
        RECT 2.230 2.480 2.600 2.620 ;
        RECT 2.230 2.820 2.370 3.300 ;
        RECT 2.230 3.500 2.600 3.640 ;
        RECT 2.385 1.075 2.675 1.305 ;
        RECT 2.460 0.440 2.600 0.920 ;
        RECT 2.460 0.440 2.830 0.580 ;
        RECT 2.460 1.120 2.600 1.600 ;
        RECT 2.460 1.460 2.600 1.940 ;
        RECT 2.460 1.800 2.600 2.280 ;
        RECT 2.460 2.140 2.600 2.620 ;
        RECT 2.460 3.500 2.830 3.640 ;
        RECT 2.690 0.440 3.060 0.580 ;
        RECT 2.690 3.500 3.060 3.640 ;
        RECT 2.845 0.735 3.135 0.965 ;
        RECT 2.845 1.755 3.135 1.985 ;
        RECT 2.845 2.775 3.135 3.005 ;
        RECT 2.920 0.440 3.290 0.580 ;
        RECT 2.920 0.780 3.060 1.260 ;
        RECT 2.920 1.120 3.060 1.600 ;
        RECT 2.920 1.460 3.060 1.940 ;
        RECT 2.920 2.820 3.060 3.300 ;
        RECT 2.920 3.160 3.060 3.640 ;
        RECT 3.150 0.440 3.520 0.580 ;
        RECT 3.305 0.395 3.595 0.625 ;
        RECT 3.380 0.440 3.520 0.920 ;
        RECT 3.380 0.780 3.750 0.920 ;
        RECT 3.535 1.415 3.825 1.645 ;
        RECT 3.610 0.780 3.750 1.260 ;
        RECT 3.610 1.120 3.750 1.600 ;
        RECT 3.995 0.395 4.285 0.625 ;
        RECT 3.995 1.415 4.285 1.645 ;
        RECT 4.070 0.440 4.210 0.920 ;
        RECT 4.070 0.780 4.210 1.260 ;
        RECT 4.070 1.120 4.210 1.600 ;
  END
END detrak__ha_1

END LIBRARY
