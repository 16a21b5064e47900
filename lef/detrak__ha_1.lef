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
        RECT 1.505 1.250 1.695 1.580 ;
        RECT 1.525 1.445 1.695 1.955 ;
        RECT 1.525 1.785 1.925 1.955 ;
        RECT 1.755 1.785 2.155 1.955 ;
        RECT 1.985 1.785 2.385 1.955 ;
        RECT 2.215 1.785 2.615 1.955 ;
        RECT 2.445 1.785 2.845 1.955 ;
        RECT 2.675 1.785 3.075 1.955 ;
        RECT 2.905 1.775 3.075 2.105 ;
        RECT 2.905 1.785 3.075 2.295 ;
        RECT 2.905 2.125 3.075 2.635 ;
        RECT 2.905 2.465 3.075 2.975 ;
        RECT 2.905 2.805 3.305 2.975 ;
        RECT 3.135 2.805 3.535 2.975 ;
        RECT 3.365 2.805 3.765 2.975 ;
        RECT 3.595 2.805 3.995 2.975 ;
        RECT 3.825 1.775 3.995 2.105 ;
        RECT 3.825 1.785 3.995 2.295 ;
        RECT 3.825 1.785 4.225 1.955 ;
        RECT 3.825 2.805 4.225 2.975 ;
        RECT 4.055 1.785 4.455 1.955 ;
        RECT 4.055 2.805 4.455 2.975 ;
        RECT 4.285 1.250 4.475 1.580 ;
        RECT 4.285 1.445 4.455 1.955 ;
        RECT 4.285 1.785 4.455 2.295 ;
        RECT 4.285 2.125 4.455 2.635 ;
        RECT 4.285 2.465 4.455 2.975 ;
        RECT 4.285 2.465 4.685 2.635 ;
        RECT 4.515 2.465 4.915 2.635 ;
        RECT 4.745 2.465 5.145 2.635 ;
        RECT 4.975 2.465 5.375 2.635 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.345 1.250 3.535 1.580 ;
        RECT 3.365 1.105 3.535 1.615 ;
        RECT 3.365 1.445 3.535 1.955 ;
        RECT 3.365 1.785 3.535 2.295 ;
        RECT 3.365 2.125 3.535 2.635 ;
        RECT 3.365 2.465 3.765 2.635 ;
        RECT 3.595 2.465 3.995 2.635 ;
    END
  END B
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.425 0.315 0.935 ;
        RECT 0.145 0.765 0.315 1.275 ;
        RECT 0.145 1.105 0.315 1.615 ;
        RECT 0.145 1.445 0.315 1.955 ;
        RECT 0.145 1.785 0.315 2.295 ;
        RECT 0.145 2.125 0.545 2.295 ;
        RECT 0.315 0.425 0.375 0.595 ;
        RECT 0.375 0.255 0.545 0.595 ;
        RECT 0.375 2.125 0.545 2.635 ;
        RECT 0.375 2.465 0.545 2.975 ;
        RECT 0.375 2.805 0.545 3.315 ;
        RECT 0.375 3.145 0.545 3.825 ;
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
        RECT 5.605 3.485 5.665 3.655 ;
        RECT 5.665 0.425 5.835 0.935 ;
        RECT 5.665 0.765 5.835 1.275 ;
        RECT 5.665 3.485 5.835 3.655 ;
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
        RECT 0.605 0.765 0.775 1.275 ;
        RECT 0.605 0.765 1.005 0.935 ;
        RECT 0.605 1.105 0.775 1.615 ;
        RECT 0.605 1.445 0.775 1.955 ;
        RECT 0.835 -0.085 1.005 0.595 ;
        RECT 0.835 0.765 1.235 0.935 ;
        RECT 0.835 3.145 1.005 4.165 ;
        RECT 1.065 0.765 1.465 0.935 ;
        RECT 1.065 1.775 1.235 2.105 ;
        RECT 1.295 0.255 1.465 0.595 ;
        RECT 1.295 0.765 1.695 0.935 ;
        RECT 1.295 2.805 1.465 3.315 ;
        RECT 1.295 3.145 1.465 3.825 ;
        RECT 1.525 0.765 1.925 0.935 ;
        RECT 1.525 2.125 1.695 2.635 ;
        RECT 1.525 2.465 1.925 2.635 ;
        RECT 1.755 0.255 1.925 0.595 ;
        RECT 1.755 0.425 1.925 0.935 ;
        RECT 1.755 2.465 2.155 2.635 ;
        RECT 1.755 2.805 2.155 2.975 ;
        RECT 1.755 3.145 1.925 4.165 ;
        RECT 1.985 1.105 2.155 1.275 ;
        RECT 1.985 1.250 2.155 1.580 ;
        RECT 1.985 2.465 2.155 2.975 ;
        RECT 2.215 3.145 2.385 3.825 ;
        RECT 2.445 0.425 2.615 0.935 ;
        RECT 2.445 0.765 2.615 1.275 ;
        RECT 2.445 1.105 2.615 1.615 ;
        RECT 2.445 1.250 2.635 1.580 ;
        RECT 2.445 2.125 2.615 2.635 ;
        RECT 2.445 2.465 2.615 2.975 ;
        RECT 2.615 0.425 2.675 0.595 ;
        RECT 2.675 0.255 2.845 0.595 ;
        RECT 2.675 3.145 2.845 3.825 ;
        RECT 3.135 -0.085 3.305 0.595 ;
        RECT 3.135 0.765 3.535 0.935 ;
        RECT 3.135 3.145 3.305 3.825 ;
        RECT 3.365 0.765 3.765 0.935 ;
        RECT 3.595 0.255 3.765 0.595 ;
        RECT 3.595 0.425 3.765 0.935 ;
        RECT 3.595 3.145 3.765 4.165 ;
        RECT 3.825 1.105 3.995 1.275 ;
        RECT 3.825 1.250 3.995 1.580 ;
        RECT 4.055 0.255 4.225 0.595 ;
        RECT 4.055 0.425 4.225 0.935 ;
        RECT 4.055 0.765 4.455 0.935 ;
        RECT 4.055 3.145 4.225 3.825 ;
        RECT 4.285 0.765 4.685 0.935 ;
        RECT 4.515 0.255 4.685 0.595 ;
        RECT 4.515 0.765 4.915 0.935 ;
        RECT 4.745 0.765 4.915 1.275 ;
        RECT 4.745 0.765 5.145 0.935 ;
        RECT 4.745 1.775 4.915 2.105 ;
        RECT 4.745 1.785 4.915 2.295 ;
        RECT 4.745 1.785 5.145 1.955 ;
        RECT 4.975 -0.085 5.145 0.595 ;
        RECT 4.975 0.765 5.375 0.935 ;
        RECT 4.975 1.785 5.375 1.955 ;
        RECT 4.975 3.145 5.145 4.165 ;
        RECT 5.205 0.765 5.375 1.275 ;
        RECT 5.205 1.250 5.395 1.580 ;
    LAYER met1 ;
        RECT 0.390 0.780 0.530 1.260 ;
        RECT 0.390 0.780 0.760 0.920 ;
        RECT 0.390 1.120 0.530 1.600 ;
        RECT 0.390 1.460 0.530 1.940 ;
        RECT 0.390 1.800 0.760 1.940 ;
        RECT 0.530 0.780 0.545 0.965 ;
        RECT 0.530 1.755 0.545 1.940 ;
        RECT 0.545 0.735 0.835 0.965 ;
        RECT 0.545 1.755 0.835 1.985 ;
        RECT 0.620 1.800 0.760 2.280 ;
        RECT 0.620 2.140 0.760 2.620 ;
        RECT 0.620 2.480 0.990 2.620 ;
        RECT 0.850 2.480 1.220 2.620 ;
        RECT 1.005 1.755 1.295 1.985 ;
        RECT 1.080 1.460 1.220 1.940 ;
        RECT 1.080 1.460 1.450 1.600 ;
        RECT 1.080 2.480 1.450 2.620 ;
        RECT 1.235 2.775 1.525 3.005 ;
        RECT 1.310 1.460 1.680 1.600 ;
        RECT 1.310 2.480 1.450 2.960 ;
        RECT 1.465 2.095 1.755 2.325 ;
        RECT 1.540 0.440 1.680 0.920 ;
        RECT 1.540 0.440 1.910 0.580 ;
        RECT 1.540 0.780 1.680 1.260 ;
        RECT 1.540 1.120 1.680 1.600 ;
        RECT 1.540 1.460 1.680 1.940 ;
        RECT 1.540 1.800 1.680 2.280 ;
        RECT 1.540 3.160 1.680 3.640 ;
        RECT 1.540 3.160 1.910 3.300 ;
        RECT 1.540 3.500 1.910 3.640 ;
        RECT 1.695 2.775 1.985 3.005 ;
        RECT 1.770 0.440 2.140 0.580 ;
        RECT 1.770 2.820 1.910 3.300 ;
        RECT 1.770 3.500 2.140 3.640 ;
        RECT 1.925 1.075 2.215 1.305 ;
        RECT 2.000 0.440 2.370 0.580 ;
        RECT 2.000 1.120 2.370 1.260 ;
        RECT 2.000 1.460 2.140 1.940 ;
        RECT 2.000 1.460 2.370 1.600 ;
        RECT 2.000 1.800 2.140 2.280 ;
        RECT 2.000 2.140 2.140 2.620 ;
        RECT 2.000 2.480 2.370 2.620 ;
        RECT 2.000 3.500 2.370 3.640 ;
        RECT 2.155 3.455 2.445 3.685 ;
        RECT 2.215 1.075 2.230 1.260 ;
        RECT 2.230 0.440 2.600 0.580 ;
        RECT 2.230 0.780 2.370 1.260 ;
        RECT 2.230 0.780 2.600 0.920 ;
        RECT 2.230 1.460 2.600 1.600 ;
        RECT 2.230 2.480 2.600 2.620 ;
        RECT 2.370 0.780 2.460 1.260 ;
        RECT 2.385 1.415 2.675 1.645 ;
        RECT 2.385 2.095 2.675 2.325 ;
        RECT 2.385 2.775 2.675 3.005 ;
        RECT 2.460 0.440 2.830 0.580 ;
        RECT 2.460 0.780 2.600 1.260 ;
        RECT 2.460 1.120 2.830 1.260 ;
        RECT 2.460 2.140 2.830 2.280 ;
        RECT 2.460 2.480 2.830 2.620 ;
        RECT 2.460 2.820 2.600 3.300 ;
        RECT 2.460 3.160 2.830 3.300 ;
        RECT 2.600 0.780 2.690 1.260 ;
        RECT 2.615 3.455 2.905 3.685 ;
        RECT 2.690 0.440 3.060 0.580 ;
        RECT 2.690 0.780 2.830 1.260 ;
        RECT 2.690 0.780 3.060 0.920 ;
        RECT 2.690 2.140 3.060 2.280 ;
        RECT 2.690 2.480 3.060 2.620 ;
        RECT 2.690 3.160 3.060 3.300 ;
        RECT 2.690 3.500 3.060 3.640 ;
        RECT 2.920 0.440 3.290 0.580 ;
        RECT 2.920 0.780 3.290 0.920 ;
        RECT 2.920 1.460 3.060 1.940 ;
        RECT 2.920 1.460 3.290 1.600 ;
        RECT 2.920 1.800 3.060 2.280 ;
        RECT 2.920 2.480 3.060 2.960 ;
        RECT 2.920 2.820 3.290 2.960 ;
        RECT 2.920 3.160 3.290 3.300 ;
        RECT 2.920 3.500 3.290 3.640 ;
        RECT 3.075 0.735 3.365 0.965 ;
        RECT 3.075 3.115 3.365 3.345 ;
        RECT 3.150 0.440 3.520 0.580 ;
        RECT 3.150 0.780 3.290 1.260 ;
        RECT 3.150 0.780 3.520 0.920 ;
        RECT 3.150 1.120 3.290 1.600 ;
        RECT 3.150 2.820 3.520 2.960 ;
        RECT 3.150 3.500 3.520 3.640 ;
        RECT 3.380 0.440 3.750 0.580 ;
        RECT 3.380 0.780 3.750 0.920 ;
        RECT 3.380 2.820 3.750 2.960 ;
        RECT 3.380 3.500 3.750 3.640 ;
        RECT 3.610 0.440 3.980 0.580 ;
        RECT 3.610 0.780 3.980 0.920 ;
        RECT 3.610 1.120 3.750 1.600 ;
        RECT 3.610 1.120 3.980 1.260 ;
        RECT 3.610 1.460 3.980 1.600 ;
        RECT 3.610 2.820 3.750 3.300 ;
        RECT 3.610 3.160 3.980 3.300 ;
        RECT 3.610 3.500 3.980 3.640 ;
        RECT 3.750 1.120 3.765 1.305 ;
        RECT 3.750 1.305 3.765 1.415 ;
        RECT 3.750 1.415 3.765 1.460 ;
        RECT 3.765 1.075 4.055 1.305 ;
        RECT 3.765 1.305 3.840 1.415 ;
        RECT 3.765 1.415 3.840 1.460 ;
        RECT 3.840 0.440 4.210 0.580 ;
        RECT 3.840 0.780 4.210 0.920 ;
        RECT 3.840 1.305 3.980 1.415 ;
        RECT 3.840 1.415 3.980 1.460 ;
        RECT 3.840 1.460 4.210 1.600 ;
        RECT 3.840 3.160 4.210 3.300 ;
        RECT 3.840 3.500 4.210 3.640 ;
        RECT 3.980 1.120 4.070 1.260 ;
        RECT 3.980 1.305 3.995 1.415 ;
        RECT 3.980 1.415 3.995 1.460 ;
        RECT 3.995 1.305 4.055 1.415 ;
        RECT 3.995 1.415 4.055 1.460 ;
        RECT 3.995 3.115 4.285 3.345 ;
        RECT 4.055 1.120 4.070 1.305 ;
        RECT 4.055 1.305 4.070 1.415 ;
        RECT 4.055 1.415 4.070 1.460 ;
        RECT 4.070 0.440 4.440 0.580 ;
        RECT 4.070 0.780 4.440 0.920 ;
        RECT 4.070 1.120 4.210 1.600 ;
        RECT 4.070 1.120 4.440 1.260 ;
        RECT 4.070 1.460 4.210 1.940 ;
        RECT 4.070 1.800 4.440 1.940 ;
        RECT 4.070 2.820 4.210 3.300 ;
        RECT 4.070 2.820 4.440 2.960 ;
        RECT 4.070 3.500 4.440 3.640 ;
        RECT 4.210 1.120 4.300 1.600 ;
        RECT 4.210 1.460 4.300 1.940 ;
        RECT 4.300 0.440 4.670 0.580 ;
        RECT 4.300 0.780 4.670 0.920 ;
        RECT 4.300 1.120 4.440 1.600 ;
        RECT 4.300 1.460 4.440 1.940 ;
        RECT 4.300 1.800 4.440 2.280 ;
        RECT 4.300 2.140 4.440 2.620 ;
        RECT 4.300 2.480 4.440 2.960 ;
        RECT 4.300 3.500 4.670 3.640 ;
        RECT 4.455 0.395 4.745 0.625 ;
        RECT 4.530 0.780 4.900 0.920 ;
        RECT 4.530 3.160 4.670 3.640 ;
        RECT 4.530 3.160 4.900 3.300 ;
        RECT 4.685 1.075 4.975 1.305 ;
        RECT 4.760 0.780 5.130 0.920 ;
        RECT 4.760 1.120 4.900 1.600 ;
        RECT 4.760 1.460 4.900 1.940 ;
        RECT 4.760 1.800 4.900 2.280 ;
        RECT 4.760 2.140 4.900 2.620 ;
        RECT 4.760 2.480 4.900 2.960 ;
        RECT 4.760 2.820 4.900 3.300 ;
        RECT 4.990 0.780 5.360 0.920 ;
        RECT 5.145 1.755 5.435 1.985 ;
        RECT 5.220 0.780 5.360 1.260 ;
        RECT 5.220 1.120 5.360 1.600 ;
        RECT 5.220 1.460 5.360 1.940 ;
        RECT 5.605 1.075 5.895 1.305 ;
        RECT 5.605 3.455 5.895 3.685 ;
        RECT 5.680 1.120 5.820 1.600 ;
        RECT 5.680 1.460 5.820 1.940 ;
        RECT 5.680 1.800 5.820 2.280 ;
        RECT 5.680 2.140 5.820 2.620 ;
        RECT 5.680 2.480 5.820 2.960 ;
        RECT 5.680 2.820 5.820 3.300 ;
        RECT 5.680 3.160 5.820 3.640 ;
  END
END detrak__ha_1

END LIBRARY
