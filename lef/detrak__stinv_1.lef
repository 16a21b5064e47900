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
        RECT 3.725 1.105 4.055 1.275 ;
        RECT 4.055 1.105 4.225 1.615 ;
        RECT 4.055 1.445 4.455 1.615 ;
        RECT 4.225 1.105 4.555 1.275 ;
        RECT 4.285 1.445 4.455 1.955 ;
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
        RECT 0.145 2.805 0.315 3.315 ;
        RECT 0.145 2.805 0.545 2.975 ;
        RECT 0.315 0.765 0.375 0.935 ;
        RECT 0.315 3.145 0.375 3.315 ;
        RECT 0.375 0.255 0.545 0.935 ;
        RECT 0.375 2.465 0.545 2.975 ;
        RECT 0.375 2.465 0.775 2.635 ;
        RECT 0.375 3.145 0.545 3.825 ;
        RECT 0.605 2.465 1.005 2.635 ;
        RECT 0.835 2.465 1.005 2.975 ;
        RECT 0.835 2.805 1.235 2.975 ;
        RECT 1.065 2.805 1.465 2.975 ;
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
        RECT 0.525 1.105 0.855 1.275 ;
        RECT 0.605 1.105 0.775 1.615 ;
        RECT 0.605 1.105 1.005 1.275 ;
        RECT 0.605 1.445 0.775 1.955 ;
        RECT 0.605 1.785 0.775 2.295 ;
        RECT 0.605 2.125 1.005 2.295 ;
        RECT 0.835 -0.085 1.005 0.935 ;
        RECT 0.835 1.105 1.235 1.275 ;
        RECT 0.835 2.125 1.235 2.295 ;
        RECT 0.835 3.145 1.005 4.165 ;
        RECT 1.005 1.785 1.335 1.955 ;
        RECT 1.065 1.105 1.465 1.275 ;
        RECT 1.065 2.125 1.465 2.295 ;
        RECT 1.295 0.255 1.465 0.935 ;
        RECT 1.295 0.765 1.465 1.275 ;
        RECT 1.295 1.785 1.465 1.955 ;
        RECT 1.295 2.125 1.695 2.295 ;
        RECT 1.295 3.145 1.465 3.825 ;
        RECT 1.465 3.145 1.525 3.315 ;
        RECT 1.525 2.125 1.695 2.635 ;
        RECT 1.525 2.465 1.925 2.635 ;
        RECT 1.525 3.145 1.925 3.315 ;
        RECT 1.755 2.465 2.155 2.635 ;
        RECT 2.215 0.255 2.385 0.935 ;
        RECT 2.215 1.105 2.615 1.275 ;
        RECT 2.215 1.785 2.385 1.955 ;
        RECT 2.215 2.805 2.385 3.315 ;
        RECT 2.215 2.805 2.615 2.975 ;
        RECT 2.215 3.145 2.385 3.825 ;
        RECT 2.365 1.785 2.695 1.955 ;
        RECT 2.445 1.105 2.845 1.275 ;
        RECT 2.445 2.125 2.615 2.635 ;
        RECT 2.445 2.125 2.845 2.295 ;
        RECT 2.445 2.465 2.615 2.975 ;
        RECT 2.675 0.255 2.845 0.935 ;
        RECT 2.675 1.105 3.075 1.275 ;
        RECT 2.675 2.125 3.075 2.295 ;
        RECT 2.675 3.145 2.845 3.825 ;
        RECT 2.845 3.485 2.905 3.655 ;
        RECT 2.905 1.105 3.075 1.615 ;
        RECT 2.905 1.445 3.305 1.615 ;
        RECT 2.905 1.785 3.075 2.295 ;
        RECT 2.905 1.785 3.305 1.955 ;
        RECT 2.905 3.485 3.305 3.655 ;
        RECT 3.135 0.425 3.305 0.935 ;
        RECT 3.135 0.425 3.535 0.595 ;
        RECT 3.135 0.765 3.535 0.935 ;
        RECT 3.135 1.445 3.535 1.615 ;
        RECT 3.135 1.785 3.535 1.955 ;
        RECT 3.365 1.445 3.765 1.615 ;
        RECT 3.365 1.785 3.765 1.955 ;
        RECT 3.365 2.125 3.535 2.635 ;
        RECT 3.365 2.465 3.765 2.635 ;
        RECT 3.365 2.805 3.535 3.315 ;
        RECT 3.365 2.805 3.765 2.975 ;
        RECT 3.535 0.425 3.595 0.595 ;
        RECT 3.535 0.765 3.595 0.935 ;
        RECT 3.535 3.145 3.595 3.315 ;
        RECT 3.595 0.255 3.765 0.935 ;
        RECT 3.595 1.785 3.995 1.955 ;
        RECT 3.595 2.465 3.765 2.975 ;
        RECT 3.595 3.145 3.765 3.825 ;
        RECT 3.825 1.785 3.995 2.295 ;
        RECT 3.825 2.125 4.225 2.295 ;
        RECT 4.055 0.255 4.225 0.935 ;
        RECT 4.055 2.125 4.455 2.295 ;
        RECT 4.055 3.145 4.225 3.825 ;
        RECT 4.285 2.125 4.685 2.295 ;
        RECT 4.515 -0.085 4.685 0.935 ;
        RECT 4.515 2.125 4.915 2.295 ;
        RECT 4.515 3.145 4.685 4.165 ;
        RECT 4.685 0.765 4.745 0.935 ;
        RECT 4.685 3.145 4.745 3.315 ;
        RECT 4.745 0.765 4.915 1.275 ;
        RECT 4.745 1.105 4.915 1.615 ;
        RECT 4.745 1.445 4.915 1.955 ;
        RECT 4.745 1.785 4.915 2.295 ;
        RECT 4.745 2.805 4.915 3.315 ;
    LAYER met1 ;
        RECT 0.085 1.415 0.375 1.645 ;
        RECT 0.085 2.095 0.375 2.325 ;
        RECT 0.160 1.460 0.300 1.940 ;
        RECT 0.160 1.800 0.530 1.940 ;
        RECT 0.160 2.140 0.300 2.620 ;
        RECT 0.160 2.480 0.300 2.960 ;
        RECT 0.160 2.820 0.300 3.300 ;
        RECT 0.160 3.160 0.530 3.300 ;
        RECT 0.300 1.460 0.390 1.940 ;
        RECT 0.315 0.395 0.605 0.625 ;
        RECT 0.390 0.440 0.760 0.580 ;
        RECT 0.390 1.460 0.530 1.940 ;
        RECT 0.390 1.460 0.760 1.600 ;
        RECT 0.390 3.160 0.760 3.300 ;
        RECT 0.620 0.440 0.990 0.580 ;
        RECT 0.620 1.460 0.990 1.600 ;
        RECT 0.620 2.480 0.760 2.960 ;
        RECT 0.620 2.480 0.990 2.620 ;
        RECT 0.620 2.820 0.760 3.300 ;
        RECT 0.620 3.160 0.760 3.640 ;
        RECT 0.620 3.500 0.990 3.640 ;
        RECT 0.760 2.480 0.850 2.960 ;
        RECT 0.760 2.820 0.850 3.300 ;
        RECT 0.760 3.160 0.850 3.640 ;
        RECT 0.775 2.775 1.065 3.005 ;
        RECT 0.850 0.440 1.220 0.580 ;
        RECT 0.850 0.780 0.990 1.260 ;
        RECT 0.850 0.780 1.220 0.920 ;
        RECT 0.850 1.120 0.990 1.600 ;
        RECT 0.850 2.480 0.990 2.960 ;
        RECT 0.850 2.820 0.990 3.300 ;
        RECT 0.850 3.160 0.990 3.640 ;
        RECT 1.080 0.440 1.220 0.920 ;
        RECT 1.235 1.755 1.525 1.985 ;
        RECT 1.310 1.800 1.450 2.280 ;
        RECT 1.310 2.140 1.680 2.280 ;
        RECT 1.540 2.140 1.910 2.280 ;
        RECT 1.695 3.115 1.985 3.345 ;
        RECT 1.770 2.140 2.140 2.280 ;
        RECT 1.770 3.160 2.140 3.300 ;
        RECT 1.925 2.435 2.215 2.665 ;
        RECT 1.985 3.115 2.000 3.300 ;
        RECT 2.000 2.140 2.370 2.280 ;
        RECT 2.000 2.480 2.140 2.960 ;
        RECT 2.000 2.820 2.140 3.300 ;
        RECT 2.155 0.395 2.445 0.625 ;
        RECT 2.155 1.075 2.445 1.305 ;
        RECT 2.155 1.755 2.445 1.985 ;
        RECT 2.230 0.440 2.600 0.580 ;
        RECT 2.230 0.780 2.370 1.260 ;
        RECT 2.230 0.780 2.600 0.920 ;
        RECT 2.230 1.800 2.370 2.280 ;
        RECT 2.230 2.140 2.600 2.280 ;
        RECT 2.460 0.440 2.830 0.580 ;
        RECT 2.460 0.780 2.830 0.920 ;
        RECT 2.460 2.140 2.830 2.280 ;
        RECT 2.615 0.735 2.905 0.965 ;
        RECT 2.690 0.440 3.060 0.580 ;
        RECT 2.690 1.120 2.830 1.600 ;
        RECT 2.690 1.120 3.060 1.260 ;
        RECT 2.690 1.460 3.060 1.600 ;
        RECT 2.690 2.140 3.060 2.280 ;
        RECT 2.830 1.260 2.920 1.460 ;
        RECT 2.920 0.440 3.290 0.580 ;
        RECT 2.920 1.120 3.290 1.260 ;
        RECT 2.920 1.260 3.060 1.460 ;
        RECT 2.920 1.460 3.060 1.940 ;
        RECT 2.920 1.460 3.290 1.600 ;
        RECT 2.920 1.800 3.060 2.280 ;
        RECT 2.920 1.800 3.290 1.940 ;
        RECT 3.060 1.260 3.150 1.460 ;
        RECT 3.060 1.800 3.150 2.280 ;
        RECT 3.075 3.455 3.365 3.685 ;
        RECT 3.150 0.440 3.520 0.580 ;
        RECT 3.150 0.780 3.290 1.260 ;
        RECT 3.150 0.780 3.520 0.920 ;
        RECT 3.150 1.120 3.290 1.600 ;
        RECT 3.150 1.800 3.290 2.280 ;
        RECT 3.150 2.140 3.520 2.280 ;
        RECT 3.150 3.500 3.520 3.640 ;
        RECT 3.290 0.780 3.305 0.965 ;
        RECT 3.290 2.095 3.305 2.280 ;
        RECT 3.305 0.735 3.595 0.965 ;
        RECT 3.305 2.095 3.595 2.325 ;
        RECT 3.380 0.440 3.750 0.580 ;
        RECT 3.380 3.500 3.750 3.640 ;
        RECT 3.535 1.415 3.825 1.645 ;
        RECT 3.610 0.440 3.980 0.580 ;
        RECT 3.610 1.120 3.750 1.600 ;
        RECT 3.610 1.120 3.980 1.260 ;
        RECT 3.610 3.500 3.980 3.640 ;
        RECT 3.840 0.440 4.210 0.580 ;
        RECT 3.840 1.120 4.210 1.260 ;
        RECT 3.840 3.160 3.980 3.640 ;
        RECT 3.840 3.160 4.210 3.300 ;
        RECT 3.980 3.160 4.070 3.640 ;
        RECT 3.995 0.735 4.285 0.965 ;
        RECT 3.995 3.455 4.285 3.685 ;
        RECT 4.070 0.440 4.440 0.580 ;
        RECT 4.070 0.780 4.210 1.260 ;
        RECT 4.070 3.160 4.210 3.640 ;
        RECT 4.300 0.440 4.670 0.580 ;
        RECT 4.300 2.140 4.440 2.620 ;
        RECT 4.300 2.140 4.670 2.280 ;
        RECT 4.300 2.480 4.670 2.620 ;
        RECT 4.530 0.440 4.900 0.580 ;
        RECT 4.530 2.140 4.900 2.280 ;
        RECT 4.530 2.480 4.670 2.960 ;
        RECT 4.530 2.820 4.670 3.300 ;
        RECT 4.530 3.160 4.900 3.300 ;
        RECT 4.670 2.775 4.685 2.960 ;
        RECT 4.670 2.820 4.760 3.300 ;
        RECT 4.685 2.775 4.975 3.005 ;
        RECT 4.760 0.440 4.900 0.920 ;
        RECT 4.760 0.780 4.900 1.260 ;
        RECT 4.760 1.120 4.900 1.600 ;
        RECT 4.760 1.460 4.900 1.940 ;
        RECT 4.760 1.800 4.900 2.280 ;
        RECT 4.760 2.820 4.900 3.300 ;
  END
END detrak__stinv_1

END LIBRARY
