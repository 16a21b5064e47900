VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# written by python -m detrak.build
MACRO detrak__pa2_1
  CLASS CORE ;
  FOREIGN detrak__pa2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.280 BY 4.080 ;
  SYMMETRY X Y ;
  SITE detrak12t ;
  PIN X
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.505 1.105 0.835 1.275 ;
        RECT 0.605 1.105 0.775 1.615 ;
        RECT 0.605 1.445 1.005 1.615 ;
        RECT 0.835 1.445 1.235 1.615 ;
        RECT 1.065 1.445 1.465 1.615 ;
        RECT 1.295 1.445 1.695 1.615 ;
        RECT 1.465 1.785 1.795 1.955 ;
        RECT 1.525 1.445 1.695 1.955 ;
    END
  END X
  PIN Y
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.785 0.775 2.295 ;
        RECT 0.605 1.785 1.005 1.955 ;
        RECT 0.835 1.785 1.235 1.955 ;
        RECT 0.965 1.785 1.295 1.955 ;
        RECT 1.065 1.785 1.235 2.295 ;
        RECT 1.065 2.125 1.235 2.635 ;
        RECT 1.065 2.465 1.465 2.635 ;
        RECT 1.295 2.465 1.695 2.635 ;
        RECT 1.525 2.465 1.925 2.635 ;
        RECT 1.755 2.465 2.155 2.635 ;
        RECT 1.985 2.465 2.385 2.635 ;
        RECT 2.215 2.465 2.615 2.635 ;
        RECT 2.445 2.465 2.615 2.975 ;
        RECT 5.145 1.105 5.475 1.275 ;
        RECT 5.435 1.105 5.605 1.615 ;
        RECT 5.435 1.445 5.835 1.615 ;
    END
  END Y
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 0.765 3.765 0.935 ;
        RECT 3.365 1.105 3.765 1.275 ;
        RECT 3.365 2.125 3.765 2.295 ;
        RECT 3.595 0.765 3.765 1.275 ;
        RECT 3.595 1.105 3.995 1.275 ;
        RECT 3.595 2.125 3.995 2.295 ;
        RECT 3.745 1.105 4.075 1.275 ;
        RECT 3.825 2.125 4.225 2.295 ;
        RECT 4.055 2.125 4.455 2.295 ;
        RECT 4.285 2.125 4.685 2.295 ;
        RECT 4.515 2.125 4.915 2.295 ;
        RECT 4.745 1.785 4.915 2.295 ;
        RECT 4.745 1.785 5.145 1.955 ;
        RECT 5.105 1.785 5.435 1.955 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.895 0.255 6.065 0.595 ;
        RECT 5.895 0.425 6.065 0.935 ;
        RECT 5.895 0.765 6.295 0.935 ;
        RECT 5.895 3.145 6.065 3.825 ;
        RECT 6.065 3.145 6.125 3.315 ;
        RECT 6.125 0.765 6.295 1.275 ;
        RECT 6.125 1.105 6.525 1.275 ;
        RECT 6.125 3.145 6.525 3.315 ;
        RECT 6.355 2.125 6.525 2.635 ;
        RECT 6.355 2.465 6.525 2.975 ;
        RECT 6.355 2.805 6.525 3.315 ;
    END
  END COUT
  PIN SUM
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
        RECT 0.145 0.425 0.315 0.935 ;
        RECT 0.145 0.765 0.315 1.275 ;
        RECT 0.145 0.765 0.545 0.935 ;
        RECT 0.145 2.465 0.315 2.975 ;
        RECT 0.145 2.805 0.315 3.315 ;
        RECT 0.315 0.425 0.375 0.595 ;
        RECT 0.315 3.145 0.375 3.315 ;
        RECT 0.375 0.255 0.545 0.595 ;
        RECT 0.375 0.765 0.775 0.935 ;
        RECT 0.375 3.145 0.545 3.825 ;
        RECT 0.605 0.765 1.005 0.935 ;
        RECT 0.835 -0.085 1.005 0.595 ;
        RECT 0.835 0.765 1.235 0.935 ;
        RECT 0.835 3.145 1.005 4.165 ;
        RECT 1.005 1.105 1.335 1.275 ;
        RECT 1.065 0.765 1.465 0.935 ;
        RECT 1.295 0.255 1.465 0.595 ;
        RECT 1.295 0.765 1.695 0.935 ;
        RECT 1.295 1.105 1.695 1.275 ;
        RECT 1.295 3.145 1.465 3.825 ;
        RECT 1.525 0.765 1.925 0.935 ;
        RECT 1.525 2.125 1.925 2.295 ;
        RECT 1.755 0.255 1.925 0.595 ;
        RECT 1.755 0.765 2.155 0.935 ;
        RECT 1.755 2.125 2.155 2.295 ;
        RECT 1.755 2.805 1.925 3.315 ;
        RECT 1.755 2.805 2.155 2.975 ;
        RECT 1.755 3.145 1.925 3.825 ;
        RECT 1.885 1.105 2.215 1.275 ;
        RECT 1.985 0.765 2.155 1.275 ;
        RECT 1.985 1.445 2.155 1.955 ;
        RECT 1.985 1.445 2.385 1.615 ;
        RECT 1.985 1.785 2.155 2.295 ;
        RECT 1.985 2.125 2.385 2.295 ;
        RECT 2.215 0.255 2.385 0.595 ;
        RECT 2.215 1.445 2.615 1.615 ;
        RECT 2.215 2.125 2.615 2.295 ;
        RECT 2.215 3.145 2.385 3.825 ;
        RECT 2.385 0.425 2.445 0.595 ;
        RECT 2.385 1.105 2.715 1.275 ;
        RECT 2.445 0.425 2.615 0.935 ;
        RECT 2.445 0.765 2.615 1.275 ;
        RECT 2.445 1.105 2.615 1.615 ;
        RECT 2.445 1.785 2.845 1.955 ;
        RECT 2.445 2.125 2.845 2.295 ;
        RECT 2.675 2.125 3.075 2.295 ;
        RECT 2.675 3.145 2.845 4.165 ;
        RECT 2.805 1.785 3.135 1.955 ;
        RECT 2.905 0.425 3.075 0.935 ;
        RECT 2.905 0.765 3.075 1.275 ;
        RECT 2.905 1.105 3.075 1.615 ;
        RECT 2.905 2.125 3.075 2.635 ;
        RECT 2.905 2.465 3.305 2.635 ;
        RECT 2.905 2.805 3.305 2.975 ;
        RECT 3.075 0.425 3.135 0.595 ;
        RECT 3.135 0.255 3.305 0.595 ;
        RECT 3.135 1.785 3.535 1.955 ;
        RECT 3.135 2.465 3.535 2.635 ;
        RECT 3.135 2.805 3.305 3.315 ;
        RECT 3.135 2.805 3.535 2.975 ;
        RECT 3.135 3.145 3.305 3.825 ;
        RECT 3.305 1.785 3.635 1.955 ;
        RECT 3.365 1.445 3.535 1.955 ;
        RECT 3.365 1.445 3.765 1.615 ;
        RECT 3.365 2.465 3.765 2.635 ;
        RECT 3.595 -0.085 3.765 0.595 ;
        RECT 3.595 1.445 3.995 1.615 ;
        RECT 3.595 2.465 3.995 2.635 ;
        RECT 3.825 1.445 4.225 1.615 ;
        RECT 3.825 1.785 4.225 1.955 ;
        RECT 3.825 2.465 3.995 2.975 ;
        RECT 3.825 2.465 4.225 2.635 ;
        RECT 3.825 2.805 3.995 3.315 ;
        RECT 3.995 3.145 4.055 3.315 ;
        RECT 4.055 0.255 4.225 0.595 ;
        RECT 4.055 1.445 4.455 1.615 ;
        RECT 4.055 2.465 4.455 2.635 ;
        RECT 4.055 3.145 4.225 3.825 ;
        RECT 4.205 1.785 4.535 1.955 ;
        RECT 4.285 0.765 4.455 1.275 ;
        RECT 4.285 0.765 4.685 0.935 ;
        RECT 4.285 1.445 4.685 1.615 ;
        RECT 4.285 2.465 4.685 2.635 ;
        RECT 4.285 2.805 4.685 2.975 ;
        RECT 4.515 0.255 4.685 0.595 ;
        RECT 4.515 0.425 4.685 0.935 ;
        RECT 4.515 1.445 4.915 1.615 ;
        RECT 4.515 2.465 4.915 2.635 ;
        RECT 4.515 2.805 4.685 3.315 ;
        RECT 4.515 2.805 4.915 2.975 ;
        RECT 4.515 3.145 4.685 3.825 ;
        RECT 4.645 1.105 4.975 1.275 ;
        RECT 4.745 1.105 4.915 1.615 ;
        RECT 4.745 2.465 5.145 2.635 ;
        RECT 4.745 2.805 5.145 2.975 ;
        RECT 4.975 0.255 5.145 0.595 ;
        RECT 4.975 0.425 5.145 0.935 ;
        RECT 4.975 0.765 5.375 0.935 ;
        RECT 4.975 2.465 5.375 2.635 ;
        RECT 4.975 2.805 5.375 2.975 ;
        RECT 4.975 3.145 5.145 3.825 ;
        RECT 5.205 2.125 5.375 2.635 ;
        RECT 5.205 2.805 5.605 2.975 ;
        RECT 5.435 -0.085 5.605 0.595 ;
        RECT 5.435 2.805 5.835 2.975 ;
        RECT 5.435 3.145 5.605 4.165 ;
        RECT 5.605 1.785 5.935 1.955 ;
        RECT 5.665 2.805 6.065 2.975 ;
        RECT 5.895 1.785 6.065 2.295 ;
        RECT 5.895 1.785 6.295 1.955 ;
        RECT 5.895 2.125 6.065 2.635 ;
        RECT 5.895 2.465 6.065 2.975 ;
        RECT 6.125 1.445 6.295 1.955 ;
        RECT 6.125 1.445 6.525 1.615 ;
        RECT 6.355 1.445 6.755 1.615 ;
        RECT 6.585 1.445 6.985 1.615 ;
        RECT 6.815 0.255 6.985 0.595 ;
        RECT 6.815 0.425 6.985 0.935 ;
        RECT 6.815 0.765 7.215 0.935 ;
        RECT 6.815 1.105 6.985 1.615 ;
        RECT 6.815 2.125 6.985 2.635 ;
        RECT 6.815 2.125 7.215 2.295 ;
        RECT 6.815 2.465 6.985 2.975 ;
        RECT 6.815 2.805 6.985 3.315 ;
        RECT 6.815 3.145 6.985 3.825 ;
        RECT 6.945 1.105 7.275 1.275 ;
        RECT 7.045 0.765 7.445 0.935 ;
        RECT 7.045 1.785 7.215 2.295 ;
        RECT 7.045 1.785 7.445 1.955 ;
        RECT 7.275 -0.085 7.445 0.595 ;
        RECT 7.275 0.765 7.675 0.935 ;
        RECT 7.275 1.445 7.445 1.955 ;
        RECT 7.275 1.445 7.675 1.615 ;
        RECT 7.275 3.145 7.445 4.165 ;
        RECT 7.445 1.105 7.775 1.275 ;
        RECT 7.505 0.765 7.675 1.275 ;
        RECT 7.505 1.105 7.675 1.615 ;
    LAYER met1 ;
        RECT 0.085 1.075 0.375 1.305 ;
        RECT 0.085 2.435 0.375 2.665 ;
        RECT 0.160 1.120 0.300 1.600 ;
        RECT 0.160 1.460 0.300 1.940 ;
        RECT 0.160 1.800 0.300 2.280 ;
        RECT 0.160 2.140 0.300 2.620 ;
        RECT 0.850 2.480 0.990 2.960 ;
        RECT 0.850 2.480 1.220 2.620 ;
        RECT 0.850 2.820 0.990 3.300 ;
        RECT 0.850 3.160 0.990 3.640 ;
        RECT 0.850 3.500 1.220 3.640 ;
        RECT 1.080 0.440 1.220 0.920 ;
        RECT 1.080 0.440 1.450 0.580 ;
        RECT 1.080 0.780 1.220 1.260 ;
        RECT 1.080 1.120 1.220 1.600 ;
        RECT 1.080 1.460 1.220 1.940 ;
        RECT 1.080 1.800 1.220 2.280 ;
        RECT 1.080 2.140 1.220 2.620 ;
        RECT 1.080 3.500 1.450 3.640 ;
        RECT 1.220 0.440 1.235 0.625 ;
        RECT 1.235 0.395 1.525 0.625 ;
        RECT 1.235 3.115 1.525 3.345 ;
        RECT 1.310 3.160 1.680 3.300 ;
        RECT 1.310 3.500 1.680 3.640 ;
        RECT 1.465 1.075 1.755 1.305 ;
        RECT 1.465 2.095 1.755 2.325 ;
        RECT 1.525 3.115 1.540 3.300 ;
        RECT 1.540 1.120 1.680 1.600 ;
        RECT 1.540 1.460 1.680 1.940 ;
        RECT 1.540 1.800 1.680 2.280 ;
        RECT 1.540 2.140 1.680 2.620 ;
        RECT 1.540 2.480 1.680 2.960 ;
        RECT 1.540 2.820 1.680 3.300 ;
        RECT 1.540 3.500 1.910 3.640 ;
        RECT 1.695 0.395 1.985 0.625 ;
        RECT 1.770 0.440 1.910 0.920 ;
        RECT 1.770 0.780 2.140 0.920 ;
        RECT 1.770 3.500 2.140 3.640 ;
        RECT 1.925 2.775 2.215 3.005 ;
        RECT 2.000 0.780 2.140 1.260 ;
        RECT 2.000 1.120 2.140 1.600 ;
        RECT 2.000 1.460 2.140 1.940 ;
        RECT 2.000 1.800 2.140 2.280 ;
        RECT 2.000 1.800 2.370 1.940 ;
        RECT 2.000 2.140 2.140 2.620 ;
        RECT 2.000 2.480 2.140 2.960 ;
        RECT 2.000 3.500 2.370 3.640 ;
        RECT 2.155 3.455 2.445 3.685 ;
        RECT 2.230 1.800 2.600 1.940 ;
        RECT 2.385 1.755 2.675 1.985 ;
        RECT 2.385 2.775 2.675 3.005 ;
        RECT 2.460 2.820 2.600 3.300 ;
        RECT 2.460 3.160 2.830 3.300 ;
        RECT 2.690 3.160 2.830 3.640 ;
        RECT 2.690 3.500 3.060 3.640 ;
        RECT 2.845 1.415 3.135 1.645 ;
        RECT 2.845 2.775 3.135 3.005 ;
        RECT 2.920 1.460 3.060 1.940 ;
        RECT 2.920 1.800 3.060 2.280 ;
        RECT 2.920 2.140 3.060 2.620 ;
        RECT 2.920 2.480 3.060 2.960 ;
        RECT 2.920 3.500 3.290 3.640 ;
        RECT 3.150 3.500 3.520 3.640 ;
        RECT 3.305 2.095 3.595 2.325 ;
        RECT 3.305 2.775 3.595 3.005 ;
        RECT 3.380 1.460 3.520 1.940 ;
        RECT 3.380 1.460 3.750 1.600 ;
        RECT 3.380 1.800 3.520 2.280 ;
        RECT 3.380 2.820 3.750 2.960 ;
        RECT 3.380 3.500 3.750 3.640 ;
        RECT 3.610 1.460 3.980 1.600 ;
        RECT 3.610 2.820 3.980 2.960 ;
        RECT 3.610 3.500 3.980 3.640 ;
        RECT 3.765 1.075 4.055 1.305 ;
        RECT 3.765 1.755 4.055 1.985 ;
        RECT 3.840 1.120 3.980 1.600 ;
        RECT 3.840 1.800 3.980 2.280 ;
        RECT 3.840 2.140 3.980 2.620 ;
        RECT 3.840 2.480 3.980 2.960 ;
        RECT 3.840 3.500 4.210 3.640 ;
        RECT 3.995 0.395 4.285 0.625 ;
        RECT 4.070 0.440 4.210 0.920 ;
        RECT 4.070 0.780 4.440 0.920 ;
        RECT 4.070 3.500 4.440 3.640 ;
        RECT 4.225 1.075 4.515 1.305 ;
        RECT 4.225 2.775 4.515 3.005 ;
        RECT 4.300 0.780 4.670 0.920 ;
        RECT 4.300 1.120 4.440 1.600 ;
        RECT 4.300 1.460 4.440 1.940 ;
        RECT 4.300 1.800 4.440 2.280 ;
        RECT 4.300 2.140 4.440 2.620 ;
        RECT 4.300 2.480 4.440 2.960 ;
        RECT 4.300 3.500 4.670 3.640 ;
        RECT 4.530 0.780 4.900 0.920 ;
        RECT 4.530 3.500 4.900 3.640 ;
        RECT 4.760 0.780 4.900 1.260 ;
        RECT 4.760 1.120 4.900 1.600 ;
        RECT 4.760 1.460 4.900 1.940 ;
        RECT 4.760 1.800 4.900 2.280 ;
        RECT 4.760 2.140 4.900 2.620 ;
        RECT 4.760 2.480 4.900 2.960 ;
        RECT 4.760 2.820 4.900 3.300 ;
        RECT 4.760 3.160 5.130 3.300 ;
        RECT 4.760 3.500 5.130 3.640 ;
        RECT 4.900 3.115 4.915 3.300 ;
        RECT 4.915 3.115 5.205 3.345 ;
        RECT 4.990 3.500 5.360 3.640 ;
        RECT 5.145 0.735 5.435 0.965 ;
        RECT 5.145 2.095 5.435 2.325 ;
        RECT 5.220 0.780 5.360 1.260 ;
        RECT 5.220 1.120 5.360 1.600 ;
        RECT 5.220 1.460 5.360 1.940 ;
        RECT 5.220 1.800 5.360 2.280 ;
        RECT 5.220 3.500 5.590 3.640 ;
        RECT 5.450 2.820 5.590 3.300 ;
        RECT 5.450 2.820 5.820 2.960 ;
        RECT 5.450 3.160 5.590 3.640 ;
        RECT 5.605 1.415 5.895 1.645 ;
        RECT 5.680 1.460 5.820 1.940 ;
        RECT 5.680 1.800 5.820 2.280 ;
        RECT 5.680 2.140 5.820 2.620 ;
        RECT 5.680 2.480 5.820 2.960 ;
        RECT 6.295 1.075 6.585 1.305 ;
        RECT 6.295 2.095 6.585 2.325 ;
        RECT 6.370 1.120 6.510 1.600 ;
        RECT 6.370 1.460 6.510 1.940 ;
        RECT 6.370 1.800 6.510 2.280 ;
  END
END detrak__pa2_1

END LIBRARY
